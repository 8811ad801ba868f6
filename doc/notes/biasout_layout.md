# Bias outputs layout

The bias outputs (ashref_biasout) are drawn by layout/ashref_biasout.py, which writes build/layout/ashref_biasout.gds with the kit's MOS PCells, Metal2 channel tracks and Metal3 spines, in the same pattern as the core. The block takes IREF, the core's copy of its branch current, into an NMOS diode and hands four 1:1 copies out on IB0 to IB3. It also holds the EN inverter pair that drives ENI, the switch XMOFF that holds the sinks off while EN is low, and the pull-down stack on EN. You rebuild the GDS and its picture with:

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout python3 scripts/klayout_build.py --tmp-root build/tmp/biasout layout/ashref_biasout.py build/layout/ashref_biasout.gds -rd png=doc/ashref_biasout.png
```

![ashref_biasout](../ashref_biasout.png)

## Floorplan

The cell is 121.5 by 29.5 µm, as the build script prints it (3581.9 µm² in `signoff run signoff/ashref_biasout.toml -j 2`). Rows are stacked from the bottom up, with a routing channel between every row and tap.

| Rows, bottom to top | Contents |
|---|---|
| substrate tap | VSS |
| sink row | the diode and the four sinks, two fingers each, a dummy at each end |
| substrate tap | VSS |
| NMOS row | XMPD1 to XMPD4 next to the EN spine, then XMINN, XMBUFN and XMOFF |
| substrate tap | VSS |
| NWell tap | VDD |
| PMOS row | XMINP and XMBUFP |
| NWell tap | VDD |

The NWell and its two taps end 1 µm past the PMOS row instead of spanning the block. Nets that have tracks in more than one channel are joined by Metal3 spines at the left edge, ordered from the block outward as IREF, VSS, VDD, ENI, enb, EN, so the EN port lies on the outer edge beside the pull-down stack and IREF is kept away from the enable nets. The sink outputs IB0 to IB3 have one track each in the channel above the sink row, and these tracks run on to the right edge, where the level above picks them up.

## Matching

Every device of the mirror is drawn as two single fingers (w = 1 µm, l = 8 µm, one kit PCell each) placed symmetrically about the middle of the row:

```
D IB0 IB1 IB2 IB3 N N IB3 IB2 IB1 IB0 D
```

N is the diode and D a dummy, so the diode and all four sinks share one centroid. All fingers have their source on the left and their gates joined by a poly bar below. The schematic, spice/ashref_biasout.spice, writes each finger as its own instance (XMNA, XMNB, XMS0A to XMS3B) and the two dummies (XMDL, XMDR) with every terminal on VSS. LVS merges the two fingers of each device, because they share all four nets. The script prints the fingers it placed (`sink row: D 2, IB0 2, IB1 2, IB2 2, IB3 2, IREF 2`), and the schematic must be kept to that count.

## Ports and labels

Every port is labelled on the metal of the top cell, on its Metal3 spine where it has one and otherwise on its Metal2 track.

| Net | Kind | Label on |
|---|---|---|
| VDD, VSS, EN, IREF, ENI | port | Metal3 spine |
| IB0, IB1, IB2, IB3 | port | Metal2 track, right edge |
| enb | inner net | Metal3 spine |

## Checks

| Check | Command | Result |
|---|---|---|
| quick match | `signoff extract signoff/ashref_biasout.toml ashref_biasout` | wrote build/extracted/ashref_biasout.spice |
| kit rules | `python3 scripts/kit_rules.py build/layout/ashref_biasout.gds --top ashref_biasout` | violations = 0 |
| whole configuration | `signoff run signoff/ashref_biasout.toml -j 2` | SIGNOFF PASS: drc no violation, lvs "21 devices and 9 ports match", pex, spec |

The row sinks_typical is judged at the typical corner only, on the extracted block, with the other blocks from their schematics (benches/vref.sp through benches/common/blocks.inc).

| Figure | Extracted layout, `signoff run` | Schematic, `signoff sim ... vref --corner typical --schematic` | Limit |
|---|---|---|---|
| vref.ibias_err_pct, worst sink | 2.0949 % | 2.0949 % | at most 10 % |
| vref.isink_ua, mean sink | 5.1047 µA | 5.1047 µA | |

The two agree because the bench reads the settled currents, which the wiring capacitance does not change. The error is the systematic offset of all four sinks together (the mean sits 2.1 % above 5 µA), since mismatch is not simulated in this row.

## Wiring capacitance of the extracted block

From build/signoff/ashref_biasout/netlists/ashref_biasout.spice, written by `signoff run signoff/ashref_biasout.toml -j 2` (capacitance only, 205.1 fF in all), summed over every capacitor on each net:

| Net | Extracted (fF) | Largest parts (fF) |
|---|---|---|
| IREF | 78.5 | 66.8 to VSS, 7.6 to IB0 |
| IB0 | 25.7 | 13.5 to IB1, 7.6 to IREF |
| IB1 | 27.7 | 13.5 to IB0, 12.0 to IB2 |
| IB2 | 24.9 | 12.0 to IB1, 10.5 to IB3 |
| IB3 | 17.4 | 10.5 to IB2, 6.7 to VSS |
| EN | 25.2 | 11.0 to enb, 7.8 to VDD |
| enb | 33.4 | 11.0 to EN, 10.4 to ENI |
| ENI | 18.6 | 10.4 to enb, 5.5 to VSS |

IREF carries 78.5 fF against the 20 fF that its estimate in the schematic stood for. The 7.6 fF from IB0 to IREF comes from the two tracks lying side by side in the channel above the sink row, so a step on IB0 couples into the gates of every sink. The sink outputs couple to each other through their neighbouring tracks (10 to 14 fF each).

## Design failures

No design failure was met while drawing the block. The first build spanned the NWell and its taps across the whole 121 µm width for two small PMOS. That was a floorplan choice rather than a failure, and the well now ends just past the PMOS row.
