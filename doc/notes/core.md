# Core

The core is a beta-multiplier with a low-voltage cascode PMOS mirror. The unit NMOS M1 is diode-connected and its gate is the raw reference VGN. M2 holds K units of M1 with R0 in its source, and R0's bottom end (RB) goes to the trim ladder. At midscale the ladder is a plain rppd of the same width as R0, so the core sees R0 + R_tmid.

## Sizes

Every ratio is set by finger count at one finger width, exactly as layout/ashref_core.py draws it, because this kit's lv devices carry more current per µm in wide fingers than in narrow ones.

| Item | Value | Reason |
|---|---|---|
| Unit (ashref_unit) | 17 gates of 1.1 µm by 0.19 µm in series on one active strip, inner nodes its own | 0.19 µm gates put the zero-TC point of this narrow strip at 0.647 V |
| M1 | 2 units (XM1_1, XM1_2), diode-connected | 7.1 µm² of gate for matching |
| M2 | 16 units (XM2_1 to XM2_16), K = 8 | ratio by unit count |
| Dummies | 6 units with every terminal on VSS | both ends of every row of the array |
| R0 | 4 segments of rppd, 1 µm by 19.5 µm (rtop to RB) | with the midscale ladder, the zero-TC overdrive at 5.0 µA |
| Midscale ladder | 43.7 µm of the same rppd, RB to VSS, switch included | code 16 of ashref_trim |
| M3, M4 | sg13_lv_pmos, 4 fingers of 4 µm by 4 µm | 64 µm² each for low flicker noise, and a V_SG that leaves M4C its margin at fast |
| M3C, M4C | sg13_lv_pmos, 20 fingers of 4 µm by 0.5 µm | weak inversion, small V_SG |
| Cascode bias | one unit (XMCB_1) into XMPB, sg13_lv_pmos 3.5 µm by 4 µm | a diode of the mirror's own length at 2.3 times its current density |
| Start-up resistor | rppd, 1 µm by 20 µm (sua to sub) | |

The start-up path runs from VDD through a PMOS enabled by the inverted EN, the start-up resistor and an NMOS (gate startgate) into VGN. An NMOS with its gate at VGN pulls startgate low once VGN passes its threshold, against a PMOS pull-up 30 µm long that draws about 0.2 µA. While EN is low, startgate is held low, VGN is pulled to VSS and VGP and VCP are pulled to VDD. The inner nets that benches probe are rtop (top of R0), sua and sub (ends of the start-up resistor), and all three are labelled in the layout.

## Results

The first circuit wrote M1 as one 2 µm finger per gate position, M2 as one 16 µm finger and the PMOS devices as 20 µm single fingers. The re-centred core is written unit by unit as drawn. The first column comes from `signoff sim signoff/ashref.toml core_ztc --corner CORNER --samples 0` on the first circuit's schematic (rtmid_len = 60u). The new figures come from the extracted core in the runs of `make core-curves`, that is `signoff sim runs/crossings.toml core_ztc --corner CORNER --samples 0 --at rtmid_len=...` with the point at rtmid_len = 43.7u (run folders build/core_curves/CORNER).

| Figure | typical, first | typical, new | slow, first | slow, new | fast, first | fast, new |
|---|---|---|---|---|---|---|
| VGN at −20 °C (V) | 0.6497 | 0.6500 | 0.6904 | 0.6895 | 0.6082 | 0.6093 |
| VGN at 27 °C (V) | 0.6467 | 0.6466 | 0.6871 | 0.6858 | 0.6072 | 0.6081 |
| VGN at 85 °C (V) | 0.6499 | 0.6500 | 0.6889 | 0.6875 | 0.6141 | 0.6154 |
| Zero-TC point (°C) | 31 | 32 | 39 | 42 | 11 | 12 |
| Core branch current at 27 °C (µA) | 5.14 | 5.04 | 4.56 | 4.31 | 5.84 | 5.92 |
| Voltage across R0 at 27 °C (mV) | 129.8 | 102.3 | 126.7 | 96.1 | 132.7 | 108.4 |
| Supply current of the core, 40 µs after EN (µA) | 12.8 | 12.8 | 10.4 | 9.9 | 16.4 | 17.3 |

At the resistor crossings at 27 °C the new core gives 0.7242 V (ss, rppd at bcs, 1.08 V) and 0.5697 V (ff, rppd at wcs, 1.32 V), from the same runs. The untrimmed VREF of the whole IP at typical is 0.6469 V (`signoff sim signoff/ashref.toml vref --corner typical --samples 0`, extracted core), so the nominal stays 0.647 V.

The drift of VGN alone with its own ladder at midscale is the row core_drift of the drawn core. `signoff sim signoff/ashref_core.toml core --corner CORNER` gives 54.1, 50.4 and 124.6 ppm/°C at typical, slow and fast on the extracted core.

The mismatch of VGN alone at slow is 2.58 mV sigma over 40 samples (0.40% of nominal), from `signoff sim signoff/ashref.toml core_ztc --corner slow --samples 40 --schematic`.

## Design failures met

**Wide single fingers gave an effective K of 14.7.** The first circuit wrote M1 as one 2 µm finger and M2 as one 16 µm finger per gate position, and this kit's lv NMOS carries more current per µm in the wider finger. Written as the 1 µm units that the layout draws, with 0.2 µm gates, the same core gave 0.616 V and 3.64 µA at typical (`signoff sim signoff/ashref.toml core_ztc --corner typical --samples 0 --schematic`). The narrow strip's higher threshold and lower current per µm moved the zero-TC point down. A 1.1 µm strip with 0.19 µm gates brings VGN back to 0.647 V, and R0 with the midscale ladder falls from 158 µm to 121.7 µm of rppd for 5.0 µA.

**Cascode bias out of balance.** In raw ngspice sweeps of the core alone, a 3 µm bias diode left M4C 23 mV into triode at fast, and 40/1 µm cascodes with a 4 µm diode left M3 12 mV below saturation at slow, code 0. The 3.5 µm diode with weak-inversion cascodes of 80/0.5 µm keeps every device above saturation at the codes that the trim search uses.


**Zero-TC point too high with 0.13 µm gates.** With N = 13, P = 4, W = 0.9 µm and K = 8, the core reached 0.660 V only at 9.7 µA and −0.31 mV/K, and its zero-TC point sat at 0.83 V with about 34 µA. K = 2 and K = 4 gave 0.82 to 0.83 V, and a 3 µm unit width gave 0.88 V. The stack's V_GS at 5 µA falls 0.48 mV/K and its own zero-TC bias is near V_GS = 1.0 V, so the loop's current rises too little with temperature to cancel the threshold near 0.63 V. Stacks of longer gates move the zero-TC point down (about 0.66 to 0.68 V at 0.18 µm, 0.645 V at 0.2 µm, 0.61 V at 0.22 µm and 0.53 V at 0.3 µm). The core uses 0.2 µm gates, which puts the zero-TC point at 0.647 V and keeps the corners at +6.2% and −6.1%. Switches keep L = 0.13 µm.

**Core off during the DC sweep.** The EN source held its time-zero value of 0 V in the DC analysis, so the temperature sweep found the core disabled. The source now has a DC value of VDD beside its PWL edge.

**Zero-current state in the DC sweep at the slow corner.** The operating point at −20 °C failed gmin and source stepping, and the transient operating point that ngspice then ran settled in the zero-current state. The sweep now runs from 85 °C down to −20 °C, so each point starts from the live solution of the one before. The DC value at the corner's temperature matches the transient's.
