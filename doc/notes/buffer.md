# Buffer notes

The buffer (ashref_buffer) is a two-stage Miller amplifier in unity gain. An NMOS pair in weak inversion with a PMOS mirror load drives a PMOS common-source stage, whose NMOS current-source load is mirrored from the bias current that ashref_biasout sources into IBUF. A MIM Miller capacitor with an rppd nulling resistor sets the dominant pole. Every figure below comes from the schematic of the buffer. The currents in the sizes table are those in the whole IP at typical (extracted core, midscale), read by probes in a raw ngspice run of the deck of `signoff sim signoff/ashref.toml vref --corner typical --samples 0`, where the bias block delivers 2.52 µA into IBUF.

## Sizes

| Device | Type | W / L (fingers) | Current at typical | Note |
|---|---|---|---|---|
| XMbias | lv NMOS | 2 µm / 2 µm | 2.52 µA | diode that takes IBUF |
| XMtail | lv NMOS | 2 µm / 2 µm | 2.59 µA | tail, 1:1 with the diode |
| XMsink | lv NMOS | 26 µm / 2 µm (13) | 36.6 µA | second-stage load |
| XMinn, XMinp | lv NMOS | 10 µm / 1 µm (2) | 1.29 µA each | 10 µm² each, weak inversion, g_m 36 µS |
| XMload1, XMload2 | lv PMOS | 8 µm / 2 µm | 1.29 µA each | mirror load |
| XMdrive | lv PMOS | 80 µm / 0.5 µm (8) | 39.9 µA | same current density as the mirror load, g_m 0.73 mS |
| XRnull | rppd | 1 µm / 24 µm | | about 6.3 kΩ |
| XCmiller | cap_cmim | 55 µm × 55 µm | | 4.5 pF |
| XMoffbias, XMoffout | lv NMOS | 1 µm / 0.13 µm | off | pull IBUF and OUT to VSS while EN is low |
| XMoffgate | lv PMOS | 0.5 µm / 0.13 µm | off | pulls the second-stage gate to VDD while EN is low |
| XMinvn, XMinvp | lv NMOS, PMOS | 0.5 µm, 1 µm / 0.13 µm | | EN complement |

The sink has 13 units rather than 15 because its drain sits at VREF, about 0.3 V above the diode, and channel-length modulation adds about 13% to its share. The supply current of the buffer at typical is 39.2 µA (tail and second stage) plus the 2.52 µA of IBUF, which the bias block delivers. The buffer_ac bench biases its nominal copy at 2.52 µA and prints 42.4 µA for idd_ua, which also holds the 3.2 µA that the second stage sends into the 200 kΩ of the ramp input.

## Loop gain

Every row of this section comes from `signoff sim signoff/ashref.toml buffer_ac --corner typical,slow,fast --samples 0`. The bench holds nine copies of the buffer, each with its loop broken at INN by a series source, at IBUF = 0.63, 2.52 and 6.55 µA (0.25, 1 and 2.6 times typical) and a ramp input of 2, 6.3 and 20 pF. INP is 0.64 V. pm_deg is the worst of the nine and gbw_hz the nominal copy's unity-gain frequency. The offset is the DC output less INP, without mismatch.

| Corner | IBUF | Load | pm_deg | Unity gain | Offset |
|---|---|---|---|---|---|
| typical | 2.52 µA | 2 pF | 95.7° | 1.19 MHz | −0.11 mV |
| typical | 2.52 µA | 6.3 pF | 93.1° | 1.19 MHz | −0.11 mV |
| typical | 2.52 µA | 20 pF | 85.1° | 1.16 MHz | −0.11 mV |
| typical | 0.63 µA | 2 pF | 89.6° | 359 kHz | −0.57 mV |
| typical | 0.63 µA | 6.3 pF | 87.9° | 358 kHz | −0.57 mV |
| typical | 0.63 µA | 20 pF | 82.5° | 354 kHz | −0.57 mV |
| typical | 6.55 µA | 2 pF | 107.5° | 2.70 MHz | +0.28 mV |
| typical | 6.55 µA | 6.3 pF | 104.0° | 2.69 MHz | +0.28 mV |
| typical | 6.55 µA | 20 pF | 93.5° | 2.58 MHz | +0.28 mV |
| slow | all nine | 2 to 20 pF | 83.5° worst (0.63 µA, 20 pF) | 1.20 MHz at 2.52 µA, 6.3 pF | −0.31 mV at 2.52 µA |
| fast | all nine | 2 to 20 pF | 81.6° worst (0.63 µA, 20 pF) | 1.17 MHz at 2.52 µA, 6.3 pF | +0.08 mV at 2.52 µA |

The DC loop gain is 57 to 58 dB at all three corners. The margin is well above the 60° that the plan asks for at typical, because the nulling zero near 8 MHz sits below the output pole at 6.3 pF and adds phase lead. Note that the margin is lowest with the lowest bias and the largest load, not the highest bias, because the second stage runs near the weak-inversion edge (g_m/I_D of 19) and its g_m falls more slowly than the pair's.

The same deck was also run in ngspice outside signoff with INP moved to the input range ends, at ss with rppd and MIM at wcs, 1.08 V, −20 °C, INP = 0.74 V, and at ff with bcs, 1.32 V and 1.08 V, 85 °C, INP = 0.55 V, and at sf and fs, 1.08 V, −20 °C, INP = 0.70 V. The worst margin was 81.6° (ff, 1.32 V) and the lowest drain-source voltage of the input pair 0.19 V (ss, 1.08 V, INP = 0.74 V), with 0.41 V across the tail.

## Offset from mismatch

An operating point of 40 buffers with the kit's mismatch models (mos_tt_mismatch, 2 µA, 200 kΩ load) gave an offset sigma of 1.81, 1.46 and 1.55 mV for seeds 7, 8 and 9. This was a one-off ngspice run outside signoff, not a committed bench. The pair alone accounts for about 1.7 mV, inside the 2 mV allowed for the buffer in the mismatch budget.

## Enable and slewing

While EN is low, XMoffbias shorts the bias diode, so the tail and sink carry nothing, XMoffgate holds the second-stage gate at VDD and XMoffout holds OUT at VSS. EN is inverted inside the cell.

A transient outside signoff at ss, 1.08 V, −20 °C, with IBUF at 1.28 µA (about half of typical) and INP = 0.74 V, showed OUT within 1% of its final value 5.0 µs after EN rises, for 2, 6.3 and 20 pF alike. About 1.7 µs of that is the tail current pulling the second-stage gate down from VDD through the Miller capacitor before the output moves. The start-up allowance for the buffer is 4 µs. The 1 µs excess is absorbed by the rest of the budget, because the startup row is met with 15.3 µs worst of 40 samples at the slow corner.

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
| Settling after EN takes 5 µs at the slow corner | The second-stage gate starts at VDD and is pulled down by the tail current through the Miller capacitor. | Left as it is. The startup row at the slow corner, which includes this settling, is met with 15.3 µs worst of 40 samples (schematic, the run that the README's results table names). |
