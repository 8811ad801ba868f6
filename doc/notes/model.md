# Model

The real-number model (model/ashref_vref.sv) gives VREF from the beta multiplier's square law with V_TN(T), β1(T) and R(code, T), plus the buffer's offset, a line term and a start-up delay. The model bench (benches/model_run.py) takes every parameter from block runs at the corner and compares the model with a DC temperature sweep of the whole IP at midscale. model/README.md lists each parameter and the run that sets it.

## Results

Each line comes from the model bench in the clean-clone CI run at commit f5a6227 (`signoff sim signoff/ashref.toml model --corner CORNER --samples 0` runs the same), with every analog block simulated from its extracted layout: the core from signoff, the ladder, the buffer and the bias outputs from `make extracted`, and the decoder from its gate netlist. The effective V_TN and β are read from the closed loop, and R0's length and the ladder's segments from the schematics, which are written as drawn.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| err_mv (row model_agreement, at most 2 mV) | 0.0979 | 0.0689 | 0.2166 |
| worst temperature | 85 °C | 85 °C | 85 °C |
| code_err_mv, VGN at codes 0, 8, 16, 24, 31 against the core runs | 2.49 | 1.18 | 3.75 |
| r0_kohm | 20.3195 | 22.3235 | 18.3156 |
| icore_ua (midscale, 27 °C) | 5.037 | 4.314 | 5.890 |
| vtn27_mv | 400.26 | 454.50 | 347.01 |
| offset_mv | −0.205 | −0.371 | −0.104 |
| startup_us | 2.676 | 7.807 | 1.654 |

On the extracted core with the other blocks from their schematics, the same bench gave err_mv of 0.0997, 0.0753 and 0.2073 mV, offsets of −0.095, −0.278 and 0.013 mV and start-up delays of 4.565, 9.191 and 2.667 µs, in 44 to 51 s a corner. The change was not split between the blocks.

`make model-records` runs the three corners one after another and writes the records (runs/model). They were last written on the circuit of commit 936ece4 (model/README.md).

## Planted fault

tests/faults/r0_wrong_length.patch types R0's segment length as 15.9 µm in place of 19.5 µm, in layout/ashref_core.py and spice/ashref_core.spice alike, so LVS still matches. It was applied with `patch -p1` to a copy of the project, the core was redrawn with `make layout`, and the vref and model benches were run there at typical on the extracted core.

| Figure | Without the fault | With the fault |
|---|---|---|
| bias_typical, ibias_err_pct (at most 10%) | 2.10 | 23.26 (fails) |
| vref_typical (V) | 0.6465 | 0.6718 |
| supply_current (µA) | 83.3 | 100.08 |
| model r0_kohm | 20.320 | 16.620 |
| model icore_ua | 5.037 | 6.118 |
| model err_mv | 0.0997 | 0.1103 |

The model follows the shorter R0 (R0_UM falls from 78.0 to 63.6 µm), so it still agrees with the transistors, and the fault is caught by the row on the sinks.

A first faults check on two cores (`signoff run signoff/ashref.toml --only faults -j 3`) gave no verdict, because its clean run of the whole specification ran one simulation at a time and hit its 60-minute limit. In the full `signoff run` of CI on 8 cores the faults check catches this fault, with bias_typical at 23.26% at typical (README results).

## Design failures met

**Linear threshold and a plain mobility power law missed by 3.2 mV.** With V_TN linear in temperature and β1 = BETA_27 · (T/T0)^−m, both fitted to the core at midscale on 22 temperatures, the model's VGN was 3.2 mV low at 85 °C and 1.7 mV high near 27 °C at typical. The effective square-law threshold of M1, which runs in moderate inversion, bends with temperature, and so does the exponent of its current factor (0.76 here, far from the 1.8 of strong inversion). A quadratic V_TN and an exponent that grows with ln(T/T0) bring the fit within 0.06 mV on all 22 temperatures at typical when fitted on five of them.

**One threshold and current factor for every code missed by 16 mV.** At typical, 25 °C, the square-law V_TN solved from the core runs goes from 0.374 V at code 0 to 0.428 V at code 31, and β1 from 129 to 198 µA/V², because the inversion level follows the code. With the midscale values the model was 16 mV off at code 0. Terms in x = ln(R_mid / R) fitted at 27 °C alone left up to 10.6 mV at the temperature ends, because the threshold's share grows with temperature. Scaling the threshold term with T/T0, as a thermal voltage scales, leaves the code errors in the results table (2.5, 1.2 and 3.75 mV at the worst code and temperature).

**Operating points of the other codes fell back to source stepping.** Each code's DC sweep started from a .nodeset of VGN, VGP and VCP alone. Gmin stepping failed at most codes and corners, and source stepping failed once (slow, midscale), which voids the run. The bench now starts the midscale core from EN in a 20 µs transient, writes every node with wrnodev, and starts each code from the solution of its neighbour (16 to 8 to 0, 16 to 24 to 31). No code needs stepping since.

**Five cores in one deck took 52 s.** Sweeping five copies of the extracted core over 22 temperatures in one deck took 52 s against 7 s for one copy. Each code now runs in its own deck at five temperatures, about 1.5 s each.

**Ladder temperature terms bent at the fast corner.** The ladder's resistance at each temperature was split into body, heads and switch by a fit over the 32 codes. At ff with rppd at bcs and 85 °C, the open taps leak, the split leaves residuals of up to 4.5 Ω, and the body's coefficient came out lower at 85 °C than at 58.75 °C. The quadratic TC fitted to it put the model's R at midscale 0.65% low at 85 °C, and err_mv was 1.96 mV at fast. TC1 and TC2 now come from R0 and the midscale ladder, each measured whole, less the heads and switch, so R(16, T) is that of the core's own resistor. err_mv at fast fell to 0.21 mV. The other codes keep the leak's error, which is part of the fast corner's 3.75 mV code error.
