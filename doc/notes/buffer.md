# Buffer notes

The buffer (ashref_buffer) is a two-stage amplifier in unity gain. An NMOS pair in weak inversion with a PMOS mirror load drives a PMOS common-source stage, whose NMOS current-source load is mirrored from the bias current that ashref_biasout sources into IBUF. Each device of the pair is split into two halves of its length, and the compensation capacitor runs from the output to the node between the halves on the STAGE1 side (SPLITP), not to STAGE1 itself. The upper half then acts as a common-gate stage that carries the compensation current into STAGE1, and STAGE1 is left to follow VDD, so the drive's gate-source voltage holds still when the supply moves (see Supply rejection). Every figure below comes from the schematic of the buffer. The currents in the sizes table are those in the whole IP at typical (extracted core, midscale, 20 pF), read by probes in a raw ngspice run of the rejection deck that `signoff sim signoff/ashref.toml psrr --corner typical --samples 0 --at cload=20p` writes, where the bias block delivers 2.52 µA into IBUF.

## Sizes

| Device | Type | W / L (fingers) | Current at typical | Note |
|---|---|---|---|---|
| XMbias | lv NMOS | 2 µm / 2 µm | 2.52 µA | diode that takes IBUF |
| XMtail | lv NMOS | 2 µm / 2 µm | 2.53 µA | tail, 1:1 with the diode |
| XMsink | lv NMOS | 26 µm / 2 µm (13) | 36.6 µA | second-stage load |
| XMinn_low, XMinp_low | lv NMOS | 10 µm / 0.5 µm (2) | 1.27 µA each | lower halves of the pair, 16 mV across them |
| XMinn_high, XMinp_high | lv NMOS | 10 µm / 0.5 µm (2) | 3.32 µA each | upper halves, 10 µm² per pair device in all, weak inversion |
| XMboostp, XMboostn | lv NMOS | 4 µm / 8 µm | 2.05 µA each | extra current through the upper halves |
| XMload1, XMload2 | lv PMOS | 20 µm / 2 µm (2) | 3.32 µA each | mirror load |
| XMdrive | lv PMOS | 80 µm / 0.5 µm (8) | 39.9 µA | g_m near 0.7 mS |
| XCcomp | cap_cmim | 55 µm × 55 µm | | 4.5 pF, OUT to SPLITP |
| XMoffbias, XMoffout | lv NMOS | 1 µm / 0.13 µm | off | pull IBUF and OUT to VSS while EN is low |
| XMoffgate | lv PMOS | 0.5 µm / 0.13 µm | off | pulls the second-stage gate to VDD while EN is low |
| XMinvn, XMinvp | lv NMOS, PMOS | 0.5 µm, 1 µm / 0.13 µm | | EN complement |

The reasons for the new sizes:

- The pair keeps its 10 µm² and its 1 µm of total length, so its offset and its DC gain stay as they were. The halves are equal, because the lower half only needs to stay in its linear region and the upper half needs the length for gain.
- The upper halves carry about 2 µA more than the pair (XMboostp, XMboostn), which lowers the impedance at SPLITP to about 1/(3.3 µA/n·V_T). Without it, the compensation current saw about 28 kΩ, the loop's zero at 1/(2π·28 kΩ·4.5 pF) fell near 1.3 MHz and the loop gain flattened near unity above it (see Design problems met).
- The bias devices are 8 µm long and in strong inversion, because a mismatch in their currents enters STAGE1 unattenuated. With one 2 µm × 2 µm unit each, the offset sigma rose to 2.23 mV. Only their match to each other matters, so they are not units of the bias diode.
- The mirror load is 2.5 times as wide for 2.6 times the current, at the same length, so its gate-source voltage barely rises and the pair keeps 0.33 V from its tail to STAGE1 at slow (buffer_ac, nominal copy).
- The compensation capacitor keeps its 4.5 pF. The nulling resistor is gone, because the upper half's own 1/g_m plays its part.

The sink has 13 units rather than 15 because its drain sits at VREF, about 0.3 V above the diode, and channel-length modulation adds about 13% to its share. The supply current of the IP at typical is 87.3 µA (vref bench), of which the buffer takes 46.5 µA (buffer_ac bench, nominal copy, with the 3.2 µA that the second stage sends into the 200 kΩ of the ramp input); before the split pair it was 83.3 µA.

## Loop gain

Every row of this section comes from `signoff sim signoff/ashref.toml buffer_ac --corner CORNER --samples 0`, run for each corner in turn. The bench holds nine copies of the buffer, each with its loop broken at INN by a series source, at IBUF = 0.63, 2.52 and 6.55 µA (0.25, 1 and 2.6 times typical) and a ramp input of 2, 6.3 and 20 pF. INP is 0.64 V. The offset is the DC output less INP, without mismatch.

| Corner | IBUF | 2 pF | 6.3 pF | 20 pF | Unity gain at 6.3 pF | Offset |
|---|---|---|---|---|---|---|
| typical | 0.63 µA | 104.9° | 104.3° | 102.3° | | −0.24 mV |
| typical | 2.52 µA | 102.2° | 101.1° | 97.7° | 3.11 MHz | −0.02 mV |
| typical | 6.55 µA | 99.0° | 97.5° | 92.4° | | +0.13 mV |
| slow | 0.63 µA | 104.5° | 103.8° | 101.4° | | −0.12 mV |
| slow | 2.52 µA | 102.1° | 100.9° | 97.0° | 3.59 MHz | +0.06 mV |
| slow | 6.55 µA | 99.1° | 97.4° | 92.0° | | +0.18 mV |
| fast | 0.63 µA | 105.2° | 104.6° | 102.8° | | −0.39 mV |
| fast | 2.52 µA | 102.1° | 101.1° | 98.0° | 2.81 MHz | −0.08 mV |
| fast | 6.55 µA | 98.7° | 97.3° | 92.6° | | +0.13 mV |

The DC loop gain is 58.7 to 60.5 dB. The unity-gain frequency is about 3 MHz against 1.2 MHz with Miller compensation, because the loop's gain no longer falls as 1/f above about 1 MHz but levels off where the compensation current's path through the upper half sets it. The margin is lowest with the highest bias and the largest load. The pair's drain-source voltage is 0.33 V at slow (nominal copy, the whole pair from TAIL to STAGE1) and the tail keeps 0.27 V.

The crossings outside signoff (ss with rppd and MIM at wcs, 1.08 V, −20 °C, INP = 0.74 V, and the ff and sf/fs cases) were run on the Miller-compensated buffer only and have not been rerun on this one.

The stability bench (whole IP, loop broken at INN, midscale) gives 97.7°, 97.7° and 96.7° at 20 pF at typical, slow and fast, and at least 100.3° at 2 and 6.3 pF (`signoff sim signoff/ashref.toml stability --corner CORNER --samples 0 -j 3 --at cload=2p,6.3p,20p`).

## Offset from mismatch

`signoff sim signoff/ashref.toml buffer_ac --corner typical --samples 40 -j 3` holds 120 buffers at nominal bias (three per sample). Their offset sigma is 1.88 mV with this buffer, 1.97 mV with the Miller-compensated one and 2.23 mV with the upper-half bias drawn as one 2 µm × 2 µm unit each. The pair alone accounts for about 1.7 mV, inside the 2 mV allowed for the buffer in the mismatch budget. The mismatch row gives a sigma of 0.604% of nominal over 40 samples at slow with this buffer (`signoff sim signoff/ashref.toml vref --corner slow --samples 40 -j 3`, extracted core, other blocks from schematics).

## Enable and slewing

While EN is low, XMoffbias shorts the bias diode, so the tail and sink carry nothing, XMoffgate holds the second-stage gate at VDD and XMoffout holds OUT at VSS. EN is inverted inside the cell.

A transient outside signoff at ss, 1.08 V, −20 °C, with IBUF at 1.28 µA (about half of typical) and INP = 0.74 V, showed OUT within 1% of its final value 5.0 µs after EN rises, for 2, 6.3 and 20 pF alike. About 1.7 µs of that is the tail current pulling the second-stage gate down from VDD before the output moves (measured on the Miller-compensated buffer). The start-up allowance for the buffer is 4 µs. The 1 µs excess is absorbed by the rest of the budget, because the startup row is met. With the split pair, `signoff sim signoff/ashref.toml startup --corner slow --samples 4 -j 3` gives 12.24 to 13.18 µs over four samples and 12.05 µs without mismatch.

## Supply rejection

The IP shares a 1.2 V supply with the column logic, so ripple at the row rate goes into the ramp's reference. With Miller compensation, VREF followed VDD above about 10 kHz (−21.0 dB at 100 kHz and −3.3 dB at 1 MHz, typical, 20 pF). The core's own VGN rejects 41 dB at 100 kHz and 24 dB at 1 MHz, so the buffer added the rest.

### Where the supply enters

The table splits the supply's transfer by the parts that see it. `python3 benches/psrr_paths.py RUN_FOLDER [BUFFER]` reruns the rejection deck of a finished psrr run from its settled state with the buffer on its own supply node and its drive on another, and gives each part the AC in turn. Both columns come from the folder of `signoff sim signoff/ashref.toml psrr --corner typical --samples 0 --at cload=20p` (extracted core, other blocks from schematics), the left with the Miller-compensated buffer of the previous revision, the right with the split pair.

| Rejection (dB) at 1 kHz, 10 kHz, 100 kHz, 1 MHz | Miller | Split pair |
|---|---|---|
| VREF, every block on VDD | 44.2, 39.3, 21.0, 3.3 | 44.6, 44.5, 39.6, 22.5 |
| VGN | 45.1, 45.0, 41.2, 24.4 | 45.1, 45.0, 41.2, 24.5 |
| STAGE1 (it should follow VDD, 0 dB) | 0.0, 0.0, 0.1, 0.7 | 0.0, 0.0, 0.0, 0.1 |
| the drive's V_SG | 45.8, 45.7, 43.4, 17.7 | 45.7, 45.7, 45.1, 33.1 |
| VREF, buffer on a clean supply | 45.1, 45.0, 41.4, 27.0 | 45.1, 45.0, 41.4, 25.2 |
| VREF, only the buffer on VDD | 60.3, 41.6, 21.6, 3.7 | 70.2, 68.5, 53.2, 34.0 |
| VREF, only the drive on VDD | 27.3, 27.2, 20.5, 3.7 | 29.2, 29.2, 29.2, 27.9 |
| VREF, the buffer less its drive on VDD | 27.4, 27.4, 27.4, 29.4 | 29.3, 29.3, 29.3, 29.9 |

With Miller compensation the buffer's own path was the whole loss above 10 kHz. The drive and the rest of the buffer each inject about 27 dB at low frequency and cancel, because the mirror load and the drive move together. Above the dominant pole the capacitor ties STAGE1 to VREF, so for STAGE1 to follow VDD the pair must drive a current of 2πf·C·v_DD through it, which needs an input error of v_DD·f/GBW: −21.6 dB at 100 kHz and −1.6 dB at 1 MHz for a 1.2 MHz loop, as measured. The mirror's capacitances were the other suspect, and the buffer less its drive shows no rise with frequency. With the capacitor returned to SPLITP, whose potential is set from VSS through the lower half, STAGE1 follows VDD without a current through the capacitor, the buffer's own path falls to 53 dB at 100 kHz and 34 dB at 1 MHz, and VREF is set by VGN.

### Compensation tried

Each row is a buffer netlist that differs from the committed one only as stated, run at typical by rerunning the loop-gain deck of the stability bench and the rejection deck of the psrr bench in ngspice from the settled state of `signoff sim signoff/ashref.toml stability --corner typical --samples 0 --at cload=2p` and `signoff sim signoff/ashref.toml psrr --corner typical --samples 0 --at cload=20p` (extracted core, other blocks from schematics). The first row was a full stability run. Rejection is at 1 kHz, 10 kHz, 100 kHz and 1 MHz, 20 pF, where it was read.

| Netlist | Phase margin, 2 pF / 20 pF | Rejection (dB) | Outcome |
|---|---|---|---|
| split pair, 4.5 pF to SPLITP through the 6 kΩ nulling resistor, no upper-half bias, 8 µm loads | 131.9° / 2.7° (6.3 pF: operating point 110 mV off) | | unstable |
| the same without the nulling resistor | 118.6° / 18.8° | | unstable at 20 pF |
| 1.9 pF (36 µm square) | 103.3° / 30.1° | | unstable at 20 pF |
| 1.0 pF (26 µm square) | 82.6° / 23.9° | | unstable at 20 pF |
| 0.49 pF (18 µm square) | 51.7° / 9.6° | 44.6, 44.5, 40.3, 23.2 | peaks to −3.4 dB near the crossing |
| 1.9 pF, two 2 µm × 2 µm units through each upper half, 40 µm loads | 77.5° / 54.5° | 44.2, 44.2, 40.3, 23.5 | margin too thin |
| 1.9 pF, four units, 40 µm loads | 71.9° / 45.7° | | worse |
| 3.0 pF (45 µm square), two units, 40 µm loads | 87.4° / 74.4° | | |
| 4.5 pF, two units, 40 µm loads | 94.4° / 87.6° | 44.2, 44.2, 39.9, 23.0 | 10 µA more supply |
| 4.5 pF, one unit, 20 µm loads | 101.3° / 96.2° | 45.3, 45.2, 39.9, 22.6 | offset sigma 2.23 mV |
| 4.5 pF, 8 µm × 8 µm bias, 20 µm loads | 98.5° / 91.9° | 48.7, 48.5, 41.1, 23.0 | 4.8 µA each, supply 92.8 µA, VREF 1.4 mV high |
| 4.5 pF, 4 µm × 8 µm bias, 20 µm loads (committed) | 102.4° / 97.7° | 44.6, 44.5, 39.6, 22.5 | 2.05 µA each, supply 87.3 µA |

A smaller capacitor does not help, because the crossing rises faster than the zero. More current through the upper halves moves the zero up, and the full 4.5 pF keeps the crossing below the output pole.

### Bench

The psrr bench (benches/psrr_run.py, a command bench on the core's netlist) brings the part up with a 20 µs transient from EN, turns its final node voltages into .nodeset values, solves the operating point, prints VREF, the R0 drop and the supply current, and runs the AC analysis (10 Hz to 10 MHz, 20 points a decade, supply source at AC 1) only if VREF lies within 0.3 to 0.95 V, R0 carries more than a quarter of its typical drop and the supply current exceeds the typical core current. The script rejects an operating point more than 5 mV from the settled VREF. A third run starts from the same nodes, holds 0.5 µs, steps the supply by 100 mV in 100 ns (down at typical and fast, up at slow, so the supply stays within 1.08 to 1.32 V) and prints VREF's largest excursion from its final value and the time until it stays within 0.6 mV.

| Corner, load | 1 kHz | 10 kHz | 100 kHz | 1 MHz | Worst to 10 kHz | Worst to 10 MHz | VGN at 1 kHz, 100 kHz, 1 MHz | Step | Back within 0.6 mV |
|---|---|---|---|---|---|---|---|---|---|
| typical, 2 pF | 44.6 | 44.5 | 39.6 | 22.6 | 44.5 | 14.3 | 45.1, 41.2, 24.5 | 9.24 mV | 0.35 µs |
| typical, 20 pF | 44.6 | 44.5 | 39.6 | 22.5 | 44.5 | 11.0 | 45.1, 41.2, 24.5 | 9.48 mV | 0.35 µs |
| slow, 2 pF | 41.7 | 41.7 | 38.1 | 21.9 | 41.7 | 13.8 | 42.2, 39.5, 23.8 | 9.31 mV | 0.36 µs |
| slow, 20 pF | 41.7 | 41.7 | 38.1 | 21.9 | 41.7 | 10.2 | 42.2, 39.5, 23.8 | 9.75 mV | 0.36 µs |
| fast, 2 pF | 45.6 | 45.5 | 40.4 | 23.2 | 45.5 | 14.8 | 45.9, 41.8, 25.0 | 8.75 mV | 0.33 µs |
| fast, 20 pF | 45.6 | 45.5 | 40.4 | 23.1 | 45.5 | 12.1 | 45.9, 41.8, 25.0 | 9.20 mV | 0.34 µs |

Rejection in dB, from `signoff sim signoff/ashref.toml psrr --corner CORNER --samples 0 -j 2 --at cload=2p,20p` for each corner (extracted core, other blocks from schematics). The Miller-compensated buffer gave 44.2, 21.3 and 3.5 dB at 1 kHz, 100 kHz and 1 MHz at typical, 20 pF (core from its schematic), and 41.1, 19.4 and 2.5 dB at slow, 20 pF (extracted core), with a 65 to 67 mV excursion on the step. Each case takes 24 to 29 s of one core: 12 to 21 s for the settling transient, 2.3 s for the AC run and 5 to 6 s for the step.

Above about 2 MHz the rejection still falls to 10 to 15 dB, where the loop has no gain left and the drive's gate-drain capacitance and the compensation capacitor couple VDD to VREF.

## Kick recovery and output limits

A ramp generator switches its sampling capacitor onto VREF once a row. The kick bench (benches/kick_run.py, with benches/kick_post.py) settles the part from EN, starts from the settled operating point after the same live check as the psrr bench, and switches a 2 pF MIM capacitor through a transmission gate and 80 Ω of rppd (about 100 Ω in all) onto VREF twice on one part: at 0.3 µs with the plate held at VSS until then, and at 3.7 µs after the switch has opened at 3.3 µs and the plate has been pulled to VDD. It prints each kick's largest excursion from VREF before the first kick and the time until VREF stays within 0.6 mV (one step of a 10-bit ramp of 0.6 V), and fails when VREF moves before the first kick, when the core's R0 drop is below a quarter of typical before a kick or at the end of a window, or when VREF is still outside the band at the end of a window. The transient takes steps of at most 10 ns for the 6.7 µs it runs.

| Corner, load, code | From VSS | From VDD | Recovery |
|---|---|---|---|
| typical, 2 pF, 16 | 528 mV, 0.32 µs | 253 mV, 0.24 µs | 0.32 µs |
| typical, 2 pF, 0 | 614 mV, 0.53 µs | 295 mV, 0.42 µs | 0.53 µs |
| typical, 20 pF, 16 | 58.1 mV, 0.30 µs | 48.7 mV, 0.27 µs | 0.30 µs |
| typical, 20 pF, 0 | 54.2 mV, 0.59 µs | 56.9 mV, 0.55 µs | 0.59 µs |
| slow, 2 pF, 16 | 373 mV, 0.32 µs | 177 mV, 0.22 µs | 0.32 µs |
| slow, 2 pF, 0 | 451 mV, 0.54 µs | 213 mV, 0.41 µs | 0.54 µs |
| slow, 20 pF, 16 | 60.8 mV, 0.32 µs | 33.9 mV, 0.26 µs | 0.32 µs |
| slow, 20 pF, 0 | 59.7 mV, 0.53 µs | 40.3 mV, 0.45 µs | 0.53 µs |
| fast, 2 pF, 16 | 636 mV, 0.28 µs | 320 mV, 0.21 µs | 0.28 µs |
| fast, 2 pF, 0 | 656 mV, 0.47 µs | 373 mV, 0.35 µs | 0.47 µs |
| fast, 20 pF, 16 | 55.5 mV, 0.32 µs | 62.6 mV, 0.30 µs | 0.32 µs |
| fast, 20 pF, 0 | 46.5 mV, 0.53 µs | 72.9 mV, 0.52 µs | 0.53 µs |

Excursion and time back within 0.6 mV after each kick, from `signoff sim signoff/ashref.toml kick --corner CORNER --samples 0 -j 3 --at cload=2p,20p --at trimcode=16,0` for each corner (extracted core, other blocks from schematics). Each case takes 37 to 48 s of one core, 12 to 21 s of it for the settling transient.

At 2 pF a kick from VSS first pulls VREF down by charge sharing (about 270 mV at typical), and the drive then slews it up past its value for about 20 ns, to 1.17 V at typical, before the sink brings it back. The excursion column is that overshoot. With Miller compensation the same case peaked at 0.89 V and recovered in 0.22 µs (0.48 µs from VDD), read from a raw run of that case's deck with the previous buffer netlist. At slow, code 0, 2 pF the kick from VSS dips the core's R0 drop from 40 to 22 mV for a moment, through the pair's gate capacitance to VGN. It is back in well under a microsecond.

The output stage stays class A. Its sink is 13 units of the buffer's bias and follows the core current, but even at the lowest core current (slow, code 0) it brings VREF back within 0.6 mV in 0.54 µs, well inside 2 µs, so no class-AB sink is needed. The DC limits come from `python3 benches/output_limits.py FOLDER`, which sweeps a current source on VREF in each direction from the settled state of a kick run (20 pF folders, the ramp input's 200 kΩ included) and reports where VREF leaves 1% and 0.6 mV of its unloaded value.

| Corner, code | Source within 1% | Source within 0.6 mV | Sink within 1% | Sink within 0.6 mV |
|---|---|---|---|---|
| typical, 16 | 271 µA | 13.9 µA | 39.7 µA | 11.4 µA |
| typical, 0 | 232 µA | 11.1 µA | 20.0 µA | 8.0 µA |
| slow, 16 | 258 µA | 11.4 µA | 32.0 µA | 9.4 µA |
| slow, 0 | 214 µA | 8.8 µA | 16.5 µA | 6.4 µA |
| fast, 16 | 289 µA | 16.3 µA | 51.0 µA | 13.6 µA |
| fast, 0 | 239 µA | 13.1 µA | 25.0 µA | 9.5 µA |

The sink limit within 1% is the class-A sink itself, and beyond it VREF rises toward VDD. The 0.6 mV limits are set by the loop's finite DC gain.

## Stability bench

The stability bench (benches/stability_run.py) is a command bench on the top cell (ashref_open, in `ashref_loopbed` of benches/fixtures.inc) with its loop broken at INN by a series source and the trim code at 10000. It runs ngspice twice. The first run brings the part up with a 20 µs transient from EN and writes every node voltage at its end (wrnodev). The second run takes those voltages as .nodeset values, solves the operating point with EN held high, and writes the loop gain to loop_gain.txt only if VREF is above 0.3 V and R0 carries more than a quarter of its typical drop. The script rejects an operating point more than 5 mV from the settled VREF, and then benches/stability_post.py prints pm_deg, the margin at the first downward unity crossing (measure/phase.py). Each step fails with no figure when a file is missing or garbled, ngspice reports an error or the gain never crosses unity.

A plain operating point of the whole IP does not converge at the slow corner (ss, 1.08 V, −20 °C) once the graded ladder is in place, not even from a .nodeset on a dozen analog nodes, while a .nodeset on every node converges at once. That is why the bench takes its starting guess from its own transient.

## Design problems met

| Problem | Cause | Fix |
|---|---|---|
| DC loop gain of 54 dB in the first cut | The halo implants give a 0.5 µm input device only about 20 of intrinsic gain in weak inversion. | Pair lengthened to 1 µm at the same area, mirror load and drive widened, 58 dB. |
| Pair drain-source voltage of 0.15 V at ss, 1.08 V, −20 °C, INP = 0.74 V | The PMOS mirror load (W/L of 2) dropped 0.55 V, and a longer or shorter pair barely moves its gate-source voltage in weak inversion. | Mirror load and second stage widened together (W/L of 4 and 160), 0.19 V. |
| Second stage took 34 µA instead of 30 µA | Channel-length modulation in the 2 µm sink with 0.3 V more drain voltage than the diode. | 13 units instead of 15. |
| A crossing that is not found would report the previous copy's value | A failed meas in ngspice keeps its old value. | The bench clears each result before its meas and prints no pm_deg if any copy fails. |
| The operating point of the top cell failed at the slow corner | Gmin stepping, source stepping and the transient operating point all fail at ss, 1.08 V, −20 °C, even from a .nodeset on VGN and VGP or on a dozen analog nodes. | Two runs, the second starting from every node voltage at the end of a start-up transient, with the live check before the AC analysis. |
| Settling after EN takes 5 µs at the slow corner | The second-stage gate starts at VDD and is pulled down by the tail current through the Miller capacitor. | Left as it is. The startup row at the slow corner, which includes this settling, was met with 15.3 µs worst of 40 samples (schematic, the run that the README's results table names), and with the split pair by 13.18 µs worst of 4 samples. |
| First split-pair compensation: phase margin of 2.7° at typical, 20 pF, and an operating point 110 mV from the settled state at 6.3 pF | The compensation current reached STAGE1 through the upper half's 1/g_m (about 28 kΩ at 1.3 µA in weak inversion) and the nulling resistor in series. The loop's zero fell near 1.3 MHz and its gain levelled off near unity above it, so it crossed near 10 MHz, beyond the output pole at 20 pF. | Nulling resistor removed and about 2 µA more through each upper half (see Supply rejection, attempts). |
| Offset sigma of 2.23 mV with one bias unit through each upper half | The two units' current mismatch enters STAGE1 and the mirror unattenuated. | Upper-half bias drawn 4 µm by 8 µm in strong inversion, 1.88 mV. |
| The kick post-script declared a live core dead | It judged the R0 drop at its lowest, and a kick at slow, code 0, 2 pF dips it from 40 to 22 mV for a moment. | The core is judged before each kick and at the end of each window. |
| The first kick deck took 65 to 77 s per case | It settled two parts for 20 µs each in one 24 µs transient. | A command bench that settles one part once and kicks it twice from the operating point, 37 to 48 s. |
| The supply step reran the 20 µs start-up | The step deck started from EN low. | The step starts from the settled operating point, 5 to 6 s. |
| The line bench's operating point failed at ss with rppd at bcs, −20 °C, where the sweep starts at 1.32 V, with the split pair | Gmin stepping, source stepping and the transient operating point all failed from the deck's one nodeset on VGP (`make crossings` at commit b14e783). The new nodes between the pair's halves started far from their live values. | Nodesets on STAGE1, the mirror, the tail and both split nodes in benches/line.sp. The three corners give the same dv_mv as before, and the five crossings run (1.27 to 1.86 mV). |
