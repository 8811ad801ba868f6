# Trimmed drift

Every shipped part is trimmed at 27 °C, so the drift that you see in use is that of the part at its trimmed code, not at midscale. The trim bench finds that code itself and then sweeps the part from −20 to 85 °C (trim notes). The stretch row trimmed_drift holds the box drift of that sweep to 250 ppm/°C at every corner. It is met at typical and slow and missed at fast.

## What sets it

In the square law the reference is VREF = V_TN + V_ov, with V_ov = (2/(R·β1))(1 − 1/√K). With β1 falling as T^−m and R rising with its TC α_R, the slope at 27 °C is

dVREF/dT = dV_TN/dT + V_ov(27 °C) · (m/T − α_R)

Trim sets VREF(27 °C) to the target V_nom, so V_ov(27 °C) = V_nom − V_TN(27 °C) whatever R0, K and the spread of R·β1 are. The trimmed slope then depends on V_nom, on the unit's threshold at 27 °C and on its slope, and on m and α_R, which the corners move little. A part whose threshold is low needs more overdrive to reach V_nom, so it rises with temperature. A part whose threshold is high falls.

The runs bear this out. The two ff crossings trim to codes 22 and 29, with rppd at opposite corners and supplies of 1.08 and 1.32 V, and both give a linear term of +258.1 ppm/°C. Within one corner, the linear term grows by 4.13 to 4.24 ppm/°C for every mV that the trimmed VREF lies higher, the same at slow, typical and fast. The trim_codes design bench (in runs/crossings.toml) runs the same search and then sweeps midscale and the codes four either side of the chosen one as well, here with `signoff sim runs/crossings.toml trim_codes --corner CORNER --samples 0 -j 1 --at temp=27` (typical without `--at`, its own temperature being 27 °C), extracted core:

| Corner | Codes compared | VREF at 27 °C (V) | Linear term (ppm/°C) | Slope of the linear term (ppm/°C per mV) |
|---|---|---|---|---|
| slow | 4 and 12 | 0.62775 and 0.66654 | −267.7 and −107.3 | 4.136 |
| typical | 12 and 20 | 0.62580 and 0.67288 | −95.3 and +99.1 | 4.130 |
| fast | 17 and 25 | 0.61470 and 0.67265 | +114.6 and +360.5 | 4.243 |

Each corner's linear term therefore vanishes at one VREF, its zero-TC point at 27 °C: 0.6921 V at slow, 0.6484 V at typical and 0.5869 V at fast. Less the model's effective threshold at 27 °C (454.5, 400.3 and 347.0 mV, model notes), the zero-TC overdrive is 238, 248 and 240 mV. The corners' zero-TC points are thus spread by their thresholds alone, about 105 mV from slow to fast, and a part trimmed to 0.647 V sits 45 mV below its zero-TC point at slow and 60 mV above it at fast.

The curvature follows the overdrive as well. It rises with the code within each corner (at fast +2.40, +2.48, +2.79 and +3.10 ppm/°C² at codes 16, 17, 21 and 25, same runs) and with the trimmed overdrive across corners (+1.09, +1.95 and +2.79 ppm/°C² at slow, typical and fast).

## Results

The figures are printed by the trim bench on the extracted core with the other blocks from their schematics. The corners come from `signoff sim signoff/ashref.toml trim --corner CORNER --samples 0 -j 1 --out build/runs/trim-CORNER`, and the crossings from `make -j2 CASE_CORES=1 runs/results/trim-CORNER.txt` (results files runs/results/trim-CORNER.txt). Every crossing is searched and trimmed at 27 °C. The linear term and the curvature come from a quadratic fit about 27 °C, whose largest residual is 0.053 mV over all eight runs. The last column is the box drift that the curvature alone would give.

| Corner | Code | VREF at 27 °C (V) | VREF at −20 / 85 °C (V) | drift_ppm | Linear (ppm/°C) | Curvature (ppm/°C²) | Curvature alone (ppm/°C) |
|---|---|---|---|---|---|---|---|
| typical | 16 | 0.64650 | 0.64956 / 0.65042 | 57.67 | −8.0 | +1.946 | 62.4 |
| slow | 8 | 0.64721 | 0.65443 / 0.64261 | 173.9 | −185.5 | +1.092 | 35.0 |
| fast | 21 | 0.64352 | 0.64026 / 0.65849 | 270.6 | +240.1 | +2.792 | 89.5 |
| ss_bcs_cold | 2 | 0.64463 | 0.65205 / 0.63970 | 182.5 | −194.0 | +1.072 | 34.3 |
| ff_low_hot | 22 | 0.64878 | 0.64495 / 0.66451 | 287.3 | +258.1 | +2.783 | 89.1 |
| ff_wcs_hot | 29 | 0.64998 | 0.64619 / 0.66585 | 288.3 | +258.1 | +2.824 | 90.5 |
| sf_cold | 11 | 0.64866 | 0.65367 / 0.64853 | 86.36 | −91.5 | +1.527 | 48.9 |
| fs_cold | 21 | 0.64837 | 0.64810 / 0.65800 | 156.5 | +120.7 | +2.351 | 75.3 |

These runs were made with the buffer as it was before its split-pair compensation (buffer notes). With the split-pair buffer the CI run at commit b14e783 prints the figures below from the same bench (extracted core, other blocks from schematics). The codes are unchanged, and the buffer's offset moves the drift by at most 4.7 ppm/°C.

| Corner | Code | drift_ppm | Linear (ppm/°C) | Curvature (ppm/°C²) |
|---|---|---|---|---|
| typical | 16 | 55.01 | −12.0 | +1.930 |
| slow | 8 | 177.0 | −188.5 | +1.074 |
| fast | 21 | 265.9 | +235.5 | +2.776 |

The crossings were rerun with the split-pair buffer on a clean clone at commit b14e783 (`make crossings JOBS=6`, results files runs/results/trim-CORNER.txt): 185.5 ppm/°C at ss_bcs_cold (code 2), 281.4 at ff_low_hot (code 22), 283.4 at ff_wcs_hot (code 29), 88.76 at sf_cold (code 11) and 151.7 at fs_cold (code 21), with the same codes as before. The analysis below was not rerun with the present buffer.

The typical, slow and fast figures of the first table agree with those that the design review of the built specification (finding 22) read from the drift deck with TRIM forced to the same codes (57.8, 173.9 and 270.6 ppm/°C). The sweep and its fit took 2.8 to 4.1 s of each run, against 188 to 203 s for the search. At midscale the same sweep gives 57.67, 47.96 and 128.7 ppm/°C at typical, slow and fast, with linear terms of −8.0, −32.5 and +82.0 ppm/°C (trim_codes runs above). The drift bench gives 57.79, 47.95 and 128.7 ppm/°C (`signoff sim signoff/ashref.toml drift --corner typical,slow,fast --samples 0 -j 1`, extracted core). The 0.12 ppm/°C at typical is 8 µV of VREF, within the solver's tolerance, because the drift bench sweeps down from 85 °C and the trim bench outwards from 27 °C.

## The fast corner's figure

At fast the trimmed part rises 15.0 mV from 27 to 85 °C and falls 3.3 mV from 27 to −20 °C. Its linear term, +240.1 ppm/°C, would give 240.1 ppm/°C of box drift alone, and its curvature 89.5 ppm/°C alone. Together they give 270.6 ppm/°C, because the curvature adds to the rise at the hot end and takes a little from the cold end, where the linear term and the curvature have opposite signs. The linear term is thus 89% of the figure, and it comes from the threshold, as shown above. The part trims 3.5 mV below nominal (error_pct 0.538%), and at nominal its linear term would be +254.9 ppm/°C (3.48 mV at 4.243 ppm/°C per mV), as at the ff crossings.

Leakage does not cause the hot-end rise. At ff and 85 °C with the part at code 21, the open taps, the power-down switches and the start-up path draw 10.8 nA together against a core current of 8.80 µA, 0.12% of it (table below). Even if all of it bypassed the whole ladder, V_ov would fall by at most 0.12% of its value there (about 0.35 V), so about 0.4 mV at 85 °C and far less at 27 °C, which is 6 ppm/°C at most of the 270.6 ppm/°C. The currents into VGN and VGP are 0.35 and 0.91 nA, 4·10⁻⁵ and 1·10⁻⁴ of the branch current, which move VREF by tens of µV. The curvature is the devices' own, and the leakage bench's VGN at 85 °C (0.65816 V) agrees with the trim bench's VREF there (0.65849 V) to within 0.33 mV.

## Leakage at ff, 85 °C

The leakage design bench (benches/design/leakage.sp, in runs/crossings.toml) puts the core on the trim ladder with the SEL line of the deck parameter trimcode driven high, checks that the core is alive and prints the whole drain current of each off device (PSP's ide, which includes junction and gate currents). It reads device currents, which the extraction renumbers, so it runs on the schematic core. No row judges it, so it stays outside CI. You run it with:

```
signoff sim runs/crossings.toml leakage --corner fast --samples 0 --schematic --at trimcode=21,16
```

| Current at ff, 1.32 V, 85 °C | Code 21 (trimmed) | Code 16 (midscale) |
|---|---|---|
| Core current (M4) | 8.804 µA | 6.790 µA |
| Selected tap | 8.798 µA | 6.780 µA |
| Open taps, NMOS halves, together | 8.24 nA | 12.49 nA |
| Largest open tap | 0.92 nA | 1.03 nA |
| PMOS halves of all 32 taps | 0.250 nA | 0.250 nA |
| Power-down NMOS on VGN | 0.351 nA | 0.338 nA |
| Power-down PMOS on VGP | 0.911 nA | 0.891 nA |
| Power-down PMOS on VCP | 1.006 nA | 0.973 nA |
| Start-up path into VGN | 3.2 pA | 3.2 pA |
| All of the above, per core current | 1222 ppm | 2200 ppm |
| Highest ladder node (RB) | 53.4 mV | 70.2 mV |

At the ff crossings at their trimmed codes the sum is 1138 ppm (ff_low_hot, code 22) and 595 ppm (ff_wcs_hot, code 29), from the same command with `--corner ff_low_hot --at trimcode=22` and `--corner ff_wcs_hot --at trimcode=29`. At slow, code 8, it is 0.9 ppm. The operating point at fast, code 21, needed source stepping after gmin stepping failed. The bench's live check passed, and VGN agrees with the trim bench as said above.

## Centring the zero-TC point

No re-centring is made here. The question is how far the trimmed parts could be balanced by moving every corner's zero-TC point against the target, and what the untrimmed rows would pay.

Raising the zero-TC points by δ against V_nom lowers every trimmed linear term by about 4.17 ppm/°C per mV of δ (the slopes above), and it lowers the untrimmed linear terms by as much when the midscale VREF is kept where it is. The model below takes each run's linear term and curvature from the tables above, adds the same shift S to every linear term and recomputes the box drift of V/V27 = 1 + L·x + c·x² (x = T − 27 °C) on the bench's 43 points. It reproduces the measured figures to within 0.6 ppm/°C at S = 0.

| Case | S (ppm/°C) | δ (mV) | Trimmed parts, worst | Trimmed typical | Untrimmed typical | Untrimmed slow | Untrimmed fast |
|---|---|---|---|---|---|---|---|
| present design | 0 | 0 | 288.3 at ff_wcs_hot (run) | 57.7 | 57.7 | 48.0 | 128.7 |
| slow and fast balanced | −50.9 | 12.2 | 224.5 at slow and fast, 241.1 at ff_wcs_hot | 71.5 | 71.5 | 79.9 | 95.0 |
| every corner and crossing balanced | −55.1 | 13.2 | 237.3 at ss_bcs_cold and ff_wcs_hot | 74.0 | 74.0 | 82.9 | 92.4 |

The balance that covers every corner and crossing needs the zero-TC points about 13 mV higher than the target. You could reach it in two ways:

- Lower the trim target to about 0.634 V and leave the core alone. The untrimmed rows (drift, drift_typical, vref_corners) do not change at all, but the typical part is then trimmed 13 mV below its own zero-TC point, which the specification's "at its zero-TC point" does not allow. The ladder must also reach about 12 mV further down, because ss_bcs_cold now reaches only 0.6336 V at code 0 against a target less three sigma of 0.622 V.
- Raise the unit's threshold by about 13 mV (shorter gates in this kit) and lengthen R0 so that midscale stays at 0.647 V. The untrimmed parts then sit 13 mV below their zero-TC points. drift would become 74.0, 82.9 and 92.4 ppm/°C at typical, slow and fast, drift_typical 74.0 ppm/°C, all still within their limits. vref_corners stays where it is to first order (0.6891 V at slow, 0.6152 V at fast), because the midscale resistance is set to hold typical at 0.647 V. The core, the ladder and both signed-off layouts would be redone.

Either way the spread that remains is the thresholds'. The linear terms run from −194.0 to +258.1 ppm/°C, so a balanced centring leaves ±226 ppm/°C of linear term plus the curvature, 237 ppm/°C at the worst crossings for a nominal part. A part's own mismatch then adds to it, because trim turns a mismatch that moves the untrimmed VREF into overdrive just as it does a corner's threshold. Four mismatch samples at fast show it (`signoff sim runs/crossings.toml trim --corner fast --samples 4 -j 2 --out build/runs/trim-fast-samples`, extracted core):

| Part | Midscale VREF (V) | Code | Trimmed VREF (V) | Linear (ppm/°C) | Linear at 0.647 V (ppm/°C) | drift_ppm |
|---|---|---|---|---|---|---|
| nominal | 0.60746 | 21 | 0.64352 | +240.1 | +254.9 | 270.6 |
| sample 1 | 0.59813 | 23 | 0.64838 | +297.4 | +291.5 | 329.1 |
| sample 2 | 0.60453 | 22 | 0.64772 | +269.7 | +266.6 | 300.4 |
| sample 3 | 0.61166 | 21 | 0.64822 | +245.3 | +240.1 | 275.6 |
| sample 4 | 0.60660 | 22 | 0.65001 | +262.6 | +249.8 | 293.3 |

The column "Linear at 0.647 V" removes each part's trim residual at 4.243 ppm/°C per mV. What is left falls by about 3.8 ppm/°C for every mV that the part's midscale VREF lies higher (samples 1 and 3). With the 0.598% sigma of VREF from 300 samples at slow (3.87 mV, crossings notes), that is a sigma of about 15 ppm/°C in the trimmed slope, and about 45 ppm/°C at three sigma. The four samples alone give a sigma of 22.3 ppm/°C in drift_ppm, which four samples can only roughly estimate. A balanced centring would therefore leave three-sigma parts near 280 ppm/°C at the worst crossings, so centring alone cannot hold 250 ppm/°C. A second trim, of the temperature slope, measured at two temperatures, is the way past it. The 40-sample trim sets of `make mismatch` now print every sample's trimmed drift as well, but they take 75 to 78 minutes of the whole machine each and were not run again for this note.

## Aim missed

The aim of at most 250 ppm/°C is missed at fast (270.6 ppm/°C with the previous buffer, 265.9 ppm/°C with the split-pair one, 298.7 ppm/°C with the common-gate one) and at the ff crossings (287.3 and 288.3 ppm/°C with the previous buffer, 281.4 and 283.4 ppm/°C with the split-pair one, 284.5 and 285.6 ppm/°C with the common-gate one). No design change is made in this work, so all three attempts below are measurement and analysis, and none of them changes a figure. The row stays printed with its figure at fast. That was 265.9 ppm/°C at code 21 with the split-pair buffer (CI run at commit b14e783), and it is 298.7 ppm/°C at code 22 with the buffer's common-gate compensation branch (CI run at commit bbfa5bc), because the fast part lies 0.559% from nominal, almost midway between codes 21 and 22, and the new buffer's small change of offset moved the search to the higher code. At the ff crossings it is 284.5 and 285.6 ppm/°C (`make crossings` at 2021363).

| Attempt | What was done | Figure | Run and netlist |
|---|---|---|---|
| 1. Measurement | Trimmed drift at the code that the trim bench's own search picks, at the three corners and five crossings | 270.6 ppm/°C at fast, 288.3 at ff_wcs_hot | trim bench runs of the results table, extracted core |
| 2. Analysis of the fast figure | Quadratic fit at the trimmed code, and the leakage of the open taps, switches and start-up path at ff, 85 °C | linear +240.1 ppm/°C, curvature 89.5 ppm/°C alone, leakage 0.12% of the core current (at most 6 ppm/°C) | trim bench at fast (extracted core), leakage bench at fast, codes 21 and 16 (schematic core) |
| 3. Analysis of a balanced centring | Shift of every linear term, box drift recomputed from the fitted terms, and the trimmed drift of four mismatch samples at fast | 237.3 ppm/°C for nominal parts, near 280 ppm/°C at three sigma | model from the fitted terms above, slopes from the trim_codes design bench, samples from the trim bench with `--samples 4` (extracted core) |

A neighbouring code is no way out. In the same search at fast, code 20 reads 0.63624 V, 1.66% below nominal, which misses trim_accuracy, and code 22 reads 0.65077 V, 7.25 mV above code 21, which would add about 31 ppm/°C to the linear term.

## Failures met

**A breakpoint that fired at every step.** The first trial of the stops in the search (a raw ngspice run of a small RC deck) wrote the second node file 20 ns after the first, because a `stop when time > t` stays set after it fires and stops the run again at every later step. The bench now deletes each stop after it fires and sets the next one before it resumes. The bench also reads the time that each node file records and refuses a file written outside its code's dwell, and a test covers it.

**Loop variables in probes.** A raw ngspice trial of the leakage bench's loop read zero for every device, with no error, because ngspice did not substitute `$k` in `@n.xmn$k.nsg13_lv_nmos[ide]`. Written as `xmn{$k}` the probe reads the device. In node names the other way round holds: the first leakage run stopped because `v(xladder.n{$k})` was not found, and `v(xladder.n$k)` is. The tables above come from the mended deck.

**Design runs searched at the wrong temperature.** The first trim_codes runs at slow and fast searched at −20 and 85 °C, because no row of that design bench fixes its temperature (the trim rows fix 27 °C only for the bench named trim). Their steps are the hot and cold steps quoted in the trim notes, and the slopes above come from the runs with `--at temp=27`.
