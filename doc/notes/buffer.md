# Buffer notes

The buffer (ashref_buffer) is a two-stage amplifier in unity gain. An NMOS pair in weak inversion with a PMOS mirror load drives a PMOS common-source stage, whose NMOS current-source load is mirrored from the bias current that ashref_biasout sources into IBUF. Each device of the pair is split into two halves of its length for gain. The compensation capacitor runs from the output to the source (COMP) of a common-gate device, XMcomp, whose drain is STAGE1 and whose gate sits on the filtered reference. XMcomp carries the capacitor's current into STAGE1, so STAGE1 is left to follow VDD and the drive's gate-source voltage holds still when the supply moves (see Supply rejection). A twin, XMcompn, draws the same current from the mirror side, so the two loads stay balanced. The reference reaches the pair through an rppd and MIM low-pass (INPF). Every figure below comes from the schematic of the buffer. The currents in the sizes table are those in the whole IP at typical (extracted core, midscale, 20 pF), read by probes in a raw ngspice run of the rejection deck that `signoff sim signoff/ashref.toml psrr --corner typical,slow,fast --samples 0 --at cload=20p --at trimcode=16,0` writes (the datasheet's run, `make datasheet`), where the bias block delivers 2.52 µA into IBUF.

## Sizes

| Device | Type | W / L (fingers) | Current at typical | Note |
|---|---|---|---|---|
| XMbias | lv NMOS | 2 µm / 2 µm | 2.52 µA | diode that takes IBUF, the unit of every NMOS mirror below |
| XMtail | lv NMOS | 2 µm / 2 µm | 2.55 µA | tail, 1:1 with the diode |
| XMsink | lv NMOS | 26 µm / 2 µm (13) | 36.6 µA | second-stage load |
| XRfil1 to XRfil4 | rppd | 0.5 µm / 12 µm each | | 25 kΩ in four equal segments, INP to INPF |
| XCfil | cap_cmim | 33 µm × 33 µm | | 1.6 pF, INPF to VSS |
| XMinn_low, XMinp_low | lv NMOS | 10 µm / 0.5 µm (2) | 1.27 µA each | lower halves of the pair |
| XMinn_high, XMinp_high | lv NMOS | 10 µm / 0.5 µm (2) | 1.27 µA each | upper halves, 10 µm² per pair device in all, weak inversion |
| XMcomp, XMcompn | lv NMOS | 10 µm / 0.5 µm (2) | 4.81 µA each | common-gate devices on STAGE1 and on the mirror |
| XMcsinkp1a to XMcsinkn6c | lv NMOS | 2 µm / 2 µm, six stacks of three a side | 0.80 µA a stack | sinks of the common-gate devices, 1.9 times the bias |
| XMload1, XMload2 | lv PMOS | 80 µm / 4 µm (8) | 6.08 µA each | mirror load |
| XMdrive | lv PMOS | 80 µm / 0.5 µm (8) | 39.9 µA | g_m near 0.7 mS |
| XCcomp | cap_cmim | 55 µm × 55 µm | | 4.5 pF, OUT to COMP |
| XMoffbias, XMoffout | lv NMOS | 1 µm / 0.13 µm | off | pull IBUF and OUT to VSS while EN is low |
| XMoffgate | lv PMOS | 0.5 µm / 0.13 µm | off | pulls the second-stage gate to VDD while EN is low |
| XMinvn, XMinvp | lv NMOS, PMOS | 0.5 µm, 1 µm / 0.13 µm | | EN complement |

The reasons for the sizes:

- The pair keeps its 10 µm² and its 1 µm of total length, so its offset and its DC gain stay as they were. Its halves carry the pair's own current and nothing else.
- XMcomp's source sees only its sinks, so every bit of the capacitor's current reaches STAGE1. Its source conductance, 4.8 µA/V_T or about 185 µS, is five times the pair's g_m, which puts the loop's zero far above its crossing and keeps the inner loop through the drive, the load and the capacitor well damped (see Compensation).
- The sinks are stacks of the bias diode's own unit, so the ratio of the compensation current to the tail holds over corners and codes. Their mismatch enters STAGE1 unattenuated, so each side has 18 units (72 µm²) in stacks of three.
- The mirror load carries the pair and the compensation branch, 6.1 µA. At 80 µm by 4 µm it runs at the current density of the former 20 µm by 2 µm load, so the drive's systematic offset, and with it the drift, stay as they were, and the area keeps its mismatch and noise low against the pair's g_m.
- The capacitor keeps its 4.5 pF. Its bottom plate, which carries the larger parasitic, is on OUT.
- The filter's MIM takes the supply current that the pair's and the common-gate devices' gates couple in from STAGE1 and the mirror, and 25 kΩ keeps that current off the core's VGN. Its pole is near 4 MHz (see Supply rejection and Design problems met).

The sink has 13 units rather than 15 because its drain sits at VREF, about 0.3 V above the diode, and channel-length modulation adds about 13% to its share. The supply current of the IP at typical is 93.4 µA in the same probe run, of which the buffer takes 52.0 µA (buffer_ac bench, nominal copy, with the 3.2 µA that the second stage sends into the 200 kΩ of the ramp input). With the split-pair compensation it was 87.9 µA.

## Loop gain

Every row of this section comes from `signoff sim signoff/ashref.toml buffer_ac --corner typical,slow,fast --samples 0 -j 3` (the buffer's schematic alone). The bench holds nine copies of the buffer, each with its loop broken at INN by a series source, at IBUF = 0.63, 2.52 and 6.55 µA (0.25, 1 and 2.6 times typical) and a ramp input of 2, 6.3 and 20 pF. INP is 0.64 V. Its post-script (benches/post/buffer_ac_post.py) reads each copy's loop gain to 1 GHz and prints the gain margin, where the phase first reaches −180°, and the peak of 1/|1+T|. The unity-gain frequency, the DC gain and the offset (DC output less INP, without mismatch) are those of the 6.3 pF copy.

| Corner | IBUF | Phase margin, 2 / 6.3 / 20 pF | Gain margin (dB) | Peak of 1/\|1+T\| | Unity gain | DC gain | Offset |
|---|---|---|---|---|---|---|---|
| typical | 0.63 µA | 98.7° / 98.5° / 97.9° | 18.6 / 18.8 / 19.9 | 1.20 / 1.25 / 1.24 | 0.38 MHz | 61.5 dB | −0.49 mV |
| typical | 2.52 µA | 94.9° / 94.6° / 93.5° | 19.9 / 20.9 / 22.6 | 1.17 / 1.20 / 1.18 | 1.24 MHz | 61.8 dB | −0.21 mV |
| typical | 6.55 µA | 92.3° / 91.9° / 90.4° | 20.2 / 21.5 / 23.5 | 1.16 / 1.18 / 1.16 | 2.65 MHz | 60.7 dB | +0.08 mV |
| slow | 0.63 µA | 99.0° / 98.9° / 98.2° | 18.4 / 18.7 / 19.9 | 1.21 / 1.25 / 1.24 | 0.37 MHz | 61.6 dB | −0.55 mV |
| slow | 2.52 µA | 95.4° / 95.1° / 94.1° | 19.8 / 20.8 / 22.6 | 1.18 / 1.20 / 1.18 | 1.25 MHz | 61.2 dB | −0.33 mV |
| slow | 6.55 µA | 93.0° / 92.5° / 91.1° | 20.2 / 21.5 / 23.6 | 1.17 / 1.18 / 1.16 | 2.66 MHz | 59.6 dB | −0.10 mV |
| fast | 0.63 µA | 98.3° / 98.0° / 97.3° | 18.9 / 19.0 / 20.0 | 1.19 / 1.24 / 1.23 | 0.39 MHz | 60.5 dB | −0.55 mV |
| fast | 2.52 µA | 94.3° / 93.9° / 92.8° | 20.0 / 20.9 / 22.6 | 1.17 / 1.19 / 1.17 | 1.24 MHz | 61.6 dB | −0.10 mV |
| fast | 6.55 µA | 91.7° / 91.2° / 89.7° | 20.1 / 21.3 / 23.3 | 1.16 / 1.18 / 1.16 | 2.61 MHz | 61.1 dB | +0.29 mV |

The loop falls at 20 dB a decade through unity, near g_m1/(2π·C_c). Above the crossing it dips and then rises to a local peak well below unity, the resonance of the inner loop through the drive, the load and the capacitor, before it falls for good: the gain margin is at least 18.4 dB and 1/|1+T| never exceeds 1.25 for any bias level or load. The pair's drain-source voltage is 0.32 V at slow (nominal copy, the whole pair from TAIL to STAGE1) and the tail keeps 0.28 V.

In the whole IP the stability bench gives the figures of the README's table at every corner, and at codes 0 and 31 as well. In the CI run of the README (every analog block extracted) the loop crosses unity at 0.50 to 2.74 MHz, and, read from the loop_gain.txt files of the same runs, the local peak above the crossing lies 11.5 to 14.0 dB below unity, between 8.7 and 91 MHz. The highest is −11.5 dB at 8.7 MHz (slow, 20 pF, code 0). On the schematics the same figures were 0.51 to 2.75 MHz and 11.1 to 13.6 dB. The crossings on the drawn blocks (doc/notes/crossings.md) give at least 88.62° of phase margin, 20.86 dB of gain margin and a peak of 1.195 at every crossing, load and code.

The drawn buffer keeps these margins. Its extraction adds 2.4 fF on each split node, 76.6 fF on STAGE1 (34.9 fF of it to MIRROR), 56.6 fF on COMP and 50.9 fF on OUT, and its own configuration (`signoff run signoff/ashref_buffer.toml -j 2`, extracted buffer, other blocks from their schematics) gives a phase margin of 91.3 to 95.9°, a gain margin of 21.5 to 23.9 dB and a peak of 1/|1+T| of at most 1.184 over the three corners and loads. The floorplan, the matching and the extracted capacitance of every sensitive net are in the buffer layout notes.

## Compensation

The split-pair buffer that this one replaces returned the capacitor to the node between the halves of the pair on the STAGE1 side (SPLITP), with 2.05 µA more through each upper half from two 4 µm by 8 µm sinks. Its phase margin was 97.7°, but above its first unity crossing (3.2 MHz at typical, 20 pF) the loop gain levelled off between −2.3 and −4 dB from 5 to 15 MHz, while its phase fell through −180° at 18 MHz: a gain margin of 6.7 dB and a peak of 1/|1+T| of 1.99.

Two things set that plateau. The capacitor's current entering SPLITP divided between the upper half, which carried it into STAGE1, and the lower half, which sat in its linear region with 16 mV across it. The part through the lower half crossed TAIL into the other half of the pair and came back through the mirror into STAGE1 with the opposite sign. More current through the upper halves lowered SPLITP, pushed the lower halves deeper into their linear region and so sent a larger share the wrong way, which is why a stronger boost raised the loop gain below the crossing instead of lowering it. Above the loop's zero, the inner loop from STAGE1 through the drive, the load and the capacitor back into STAGE1 has two integrators and little damping, so it resonates, near 17 MHz at typical, 20 pF.

Each row below is a buffer netlist that differs from the split-pair buffer only as stated, run at typical, midscale, 20 pF by a raw ngspice run of the stability bench's two decks (the settling transient, then the loop gain from its end state) with that netlist, every other block from its schematic as in the bench.

| Netlist | Loop gain at 1 MHz | Phase margin | Gain margin | Peak of 1/\|1+T\| | Outcome |
|---|---|---|---|---|---|
| split pair, 4 µm by 8 µm boost sinks (the former netlist) | 9.0 dB | 97.7° | 6.73 dB at 18.0 MHz | 1.99 | the plateau |
| boost sinks 8 µm by 8 µm | 11.9 dB | 91.9° | 8.63 dB | 1.69 | |
| boost sinks 16 µm by 8 µm | 16.1 dB | 83.6° | 9.93 dB | 1.58 | about 12 µA more supply |
| tail of two units in series | 6.0 dB | 98.4° | 7.91 dB | 1.77 | |
| tail of two units in series, boost sinks 16 µm by 8 µm | 15.4 dB | 84.8° | 10.35 dB | 1.54 | peak over 1.5 |
| tail of two units in series, boost of six stacks of two units, 10 sink units | | 88.4° | 10.36 dB | 1.53 | peak over 1.5, VREF 3.7 mV high |
| capacitor 3.0 pF (45 µm square) | 12.3 dB | 87.1° | 7.01 dB | 1.95 | |
| capacitor 6.0 pF (63 µm square) | 6.7 dB | 102.1° | 6.52 dB | 2.02 | |
| drive of six fingers | 9.0 dB | 98.1° | 7.02 dB | 1.91 | |
| halves of 0.3 µm (lower) and 0.7 µm (upper) | 6.2 dB | 98.7° | 6.77 dB | 1.97 | |
| halves of 0.7 µm (lower) and 0.3 µm (upper) | 11.5 dB | 92.6° | 6.56 dB | 2.05 | |
| no boost sinks | 6.2 dB | 109.9° | 2.03 dB | 5.40 | |
| capacitor on STAGE1 (plain Miller, for comparison) | 4.6 dB | 66.7° | 19.41 dB | 1.32 | the supply reaches VREF through the drive |
| plain 1 µm pair, separate common-gate devices with four stacks of two units each | | 100.6° | 16.23 dB | 1.33 | DC gain 55.8 dB |
| split pair, separate common-gate devices with four stacks of two units each, 40 µm by 2 µm loads | | 99.7° | 15.34 dB | 1.33 | DC gain 60.4 dB, supply 93.6 µA |

None of the changes to the split pair reached both aims, and the ones that came near spent current and moved VREF. A separate common-gate device, whose source carries nothing but the capacitor's current and its own sink, sends all of that current into STAGE1, and the loop falls through unity and stays below it. Keeping the split pair for its DC gain, the committed netlist adds the filter (see Supply rejection), stacks of three units for matching, and the 80 µm by 4 µm load (see Offset from mismatch).

The load was chosen on three netlists that differ only in the load, each with the filter. Drift is from `signoff sim signoff/ashref.toml drift --corner CORNER --samples 0` (extracted core), the offset sigma from `signoff sim signoff/ashref.toml buffer_ac --corner typical --samples 40` (6.3 pF copy, buffer schematic), the noise from `signoff sim signoff/ashref.toml noise --corner typical --samples 0` (extracted core), and the gain margin from raw runs of the stability decks as above, worst of the cases run.

| Load | VREF at typical | Drift at typical and fast | Offset sigma | Noise | Gain margin |
|---|---|---|---|---|---|
| 40 µm / 2 µm (4) | 0.64644 V | 56.45, 127.6 ppm/°C | 2.03 mV | 73.3 µV | 14.15 dB (slow, 2 pF, code 0) |
| 40 µm / 4 µm (4) | 0.64765 V | 64.34, 136.6 ppm/°C | 1.81 mV | 68.5 µV (with a 100 kΩ filter) | 17.66 dB (slow, 2 pF, code 0, with a 100 kΩ filter) |
| 80 µm / 4 µm (8), committed | 0.64640 V | 56.08, 126.9 ppm/°C | 1.80 mV | 67.2 µV | 18.79 dB (slow, 2 pF, code 0) |

The 40 µm by 4 µm load runs at twice the current per unit of W/L of the other two, so the drive's systematic offset rose by 1.2 mV and its change over temperature added 9 to 11 ppm/°C of drift. The 80 µm by 4 µm load has the aspect ratio of the 40 µm by 2 µm one and four times its area.

## Offset from mismatch

`signoff sim signoff/ashref.toml buffer_ac --corner typical --samples 40 -j 2` gives the offset of every copy on 40 samples. The 6.3 pF copy at nominal bias has a sigma of 1.80 mV, against 1.88 mV for the split-pair buffer, 1.97 mV for the Miller-compensated one and 2.23 mV for the split pair with its upper-half bias drawn as one 2 µm × 2 µm unit each. The other two copies at nominal bias give 2.24 and 2.73 mV, and the copies at a quarter of the bias 2.35 to 3.45 mV. Copies of one netlist differ by that much, which shows how loosely 40 samples fix a sigma. The pair alone accounts for about 1.7 mV. The compensation branch's sinks and the mirror load add their current mismatch against the pair's g_m, which is why the sinks are 72 µm² a side and the load 320 µm² a device. The mismatch row gives a sigma of 0.446% of nominal over 40 samples at slow (CI run of the README at f5a6227, every analog block extracted).

## Enable and slewing

While EN is low, XMoffbias shorts the bias diode, so the tail, the sinks and the compensation branch carry nothing, XMoffgate holds the second-stage gate at VDD and XMoffout holds OUT at VSS. EN is inverted inside the cell.

A transient outside signoff at ss, 1.08 V, −20 °C, with IBUF at 1.28 µA (about half of typical) and INP = 0.74 V, showed OUT within 1% of its final value 5.0 µs after EN rises, for 2, 6.3 and 20 pF alike. About 1.7 µs of that is the tail current pulling the second-stage gate down from VDD before the output moves (measured on the Miller-compensated buffer). The start-up allowance for the buffer is 4 µs. With the present buffer drawn, every other block drawn too and the start-up sensed by a unit of M1, the startup row gives 13.33 to 14.95 µs over its 40 samples at slow (the README's CI run at f5a6227), against 12.51 to 16.09 µs on the schematic buffer with the extracted core (CI run at b7916ad) and 13.18 µs at worst with the split pair, so the row keeps 3.4 µs of its 20 µs.

## Supply rejection

The IP shares a 1.2 V supply with the column logic, so ripple at the row rate goes into the ramp's reference. With Miller compensation, VREF followed VDD above about 10 kHz (−21.0 dB at 100 kHz and −3.3 dB at 1 MHz, typical, 20 pF), because the capacitor tied STAGE1 to VREF (see Where the supply enters). Returning the capacitor to a node whose potential is set from VSS lets STAGE1 follow VDD, and the common-gate device's source (COMP) is such a node, as the split node was.

### Input filter

At code 0 the core current is at its lowest and so is the core's own rejection. With the split-pair buffer the rejection deck at slow, 20 pF, code 0 gave 19.60 dB at 1 MHz, with VGN itself at 21.20 dB. Part of VGN's ripple was the buffer's: the pair's gates couple STAGE1 and the mirror, which follow VDD, back into VGN. A MIM on the gates (INPF) takes that current, and an rppd from VGN keeps it off the core. Each row is a raw ngspice run of the psrr bench's decks (the settling transient, then the rejection from its end state) with the buffer netlist as stated, extracted core, 20 pF, code 0. The settle check is the trim bench's largest movement over the end of a dwell at slow, from `signoff sim signoff/ashref.toml trim --corner slow --samples 0` on that netlist.

| Netlist | VREF at 1 MHz, slow | VGN at 1 MHz, slow | VREF at 1 MHz, typical | Worst to 100 MHz, slow | Trim settle check at slow |
|---|---|---|---|---|---|
| split pair (the former netlist) | 19.60 dB | 21.20 dB | 20.37 dB | 2.9 dB at 10 MHz | |
| common-gate branch of four stacks of two units a side, 40 µm by 2 µm loads, no filter | 19.77 dB | 20.81 dB | 20.38 dB | 3.4 dB at 11.2 MHz | |
| common-gate branch as committed, 40 µm by 2 µm loads, 100 kΩ and 1.6 pF | 23.89 dB | 24.64 dB | 23.95 dB | 14.3 dB at 11.2 MHz | failed, code 19 moved 0.721 mV against 0.476 mV |
| 50 kΩ and 1.6 pF, 40 µm by 4 µm loads | 22.28 dB | 25.11 dB | 22.38 dB | 13.7 dB at 10 MHz | 0.416 mV against 0.480 mV |
| 25 kΩ and 1.6 pF, 40 µm by 4 µm loads | 21.73 dB | 25.04 dB | 21.91 dB | 12.8 dB at 10 MHz | 0.282 mV against 0.480 mV |
| 10 kΩ and 1.6 pF, 40 µm by 4 µm loads | 21.44 dB | 24.79 dB | 21.66 dB | 11.7 dB at 10 MHz | |
| 100 kΩ and 0.8 pF, 40 µm by 4 µm loads | 20.86 dB | 23.23 dB | 21.02 dB | 13.3 dB at 10 MHz | |
| 50 kΩ and 0.8 pF, 40 µm by 4 µm loads | 20.35 dB | 23.06 dB | 20.64 dB | 12.2 dB at 10 MHz | |

The MIM does most of the work: even 10 kΩ lifts VGN by 4 dB, while a smaller MIM loses most of it. The 100 kΩ filter's time constant, about 0.2 µs with its rppd and MIM at wcs (from their values), added to each trim code's settling at slow, and the 1 µs dwells of the codes above midscale could not absorb it. 25 kΩ puts the pole near 4 MHz, and the committed netlist keeps at least 21.3 dB at 1 MHz (CI run below).

### Where the supply enters

The table splits the supply's transfer by the parts that see it. `python3 benches/design/psrr_paths.py RUN_FOLDER [BUFFER]` reruns the rejection deck of a finished psrr run from its settled state with the buffer on its own supply node and its drive on another, and gives each part the AC in turn. Both columns come from the folder of `signoff sim signoff/ashref.toml psrr --corner typical --samples 0 --at cload=20p` (extracted core, other blocks from schematics), the left with the Miller-compensated buffer of the previous revision, the right with the split pair.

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

### Split-pair compensation tried

Each row is a buffer netlist that differs from the split-pair netlist that came before the common-gate branch only as stated, run at typical by rerunning the loop-gain deck of the stability bench and the rejection deck of the psrr bench in ngspice from the settled state of `signoff sim signoff/ashref.toml stability --corner typical --samples 0 --at cload=2p` and `signoff sim signoff/ashref.toml psrr --corner typical --samples 0 --at cload=20p` (extracted core, other blocks from schematics). The first row was a full stability run. Rejection is at 1 kHz, 10 kHz, 100 kHz and 1 MHz, 20 pF, where it was read.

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
| 4.5 pF, 4 µm × 8 µm bias, 20 µm loads (the split-pair netlist) | 102.4° / 97.7° | 44.6, 44.5, 39.6, 22.5 | 2.05 µA each, supply 87.3 µA |

A smaller capacitor does not help, because the crossing rises faster than the zero. More current through the upper halves moves the zero up, and the full 4.5 pF keeps the crossing below the output pole.


### Bench

The psrr bench (benches/psrr_run.py, a command bench on the core's netlist) runs at the trim code that signoff passes (midscale unless a row names another). It brings the part up with a 20 µs transient from EN, turns its final node voltages into .nodeset values, solves the operating point, prints VREF, the R0 drop and the supply current, and runs the AC analysis (10 Hz to 100 MHz, 20 points a decade, supply source at AC 1) only if VREF lies within 0.3 to 0.95 V, R0 carries more than a quarter of its typical drop and the supply current exceeds the typical core current. The script rejects an operating point more than 5 mV from the settled VREF. It prints the rejection at 1 kHz, 10 kHz, 100 kHz and 1 MHz, the worst from 10 Hz to 10 kHz, and the worst over the whole sweep with its frequency. A third run starts from the same nodes, holds 0.5 µs, steps the supply by 100 mV in 100 ns (down at typical and fast, up at slow, so the supply stays within 1.08 to 1.32 V) and prints VREF's largest excursion from its final value and the time until it stays within 0.6 mV.

| Corner, load, code | 1 kHz | 10 kHz | 100 kHz | 1 MHz | Worst to 100 MHz | VGN at 1 kHz, 100 kHz, 1 MHz | Step | Back within 0.6 mV |
|---|---|---|---|---|---|---|---|---|
| typical, 2 pF, 16 | 44.2 | 44.1 | 37.9 | 22.4 | 6.9 at 63.1 MHz | 45.1, 41.0, 26.6 | 7.17 mV | 0.55 µs |
| typical, 2 pF, 0 | 49.9 | 48.8 | 35.1 | 21.6 | 5.8 at 35.5 MHz | 51.6, 39.6, 25.1 | 7.90 mV | 0.88 µs |
| typical, 20 pF, 16 | 44.2 | 44.1 | 37.9 | 22.4 | 14.9 at 19.9 MHz | 45.1, 41.0, 26.6 | 7.34 mV | 0.55 µs |
| typical, 20 pF, 0 | 49.9 | 48.8 | 35.1 | 21.4 | 13.4 at 11.2 MHz | 51.6, 39.6, 25.1 | 8.05 mV | 0.88 µs |
| slow, 2 pF, 16 | 41.0 | 40.9 | 36.1 | 22.0 | 6.4 at 56.2 MHz | 42.2, 39.3, 26.4 | 6.77 mV | 0.61 µs |
| slow, 2 pF, 0 | 46.5 | 45.7 | 33.5 | 21.4 | 5.1 at 31.6 MHz | 48.7, 38.5, 25.0 | 7.46 mV | 0.99 µs |
| slow, 20 pF, 16 | 41.0 | 40.9 | 36.1 | 21.9 | 14.6 at 17.8 MHz | 42.2, 39.3, 26.4 | 7.00 mV | 0.61 µs |
| slow, 20 pF, 0 | 46.5 | 45.7 | 33.5 | 21.3 | 13.0 at 10.0 MHz | 48.7, 38.5, 25.0 | 7.66 mV | 0.99 µs |
| fast, 2 pF, 16 | 45.6 | 45.5 | 39.0 | 22.9 | 7.1 at 70.8 MHz | 45.9, 41.6, 26.6 | 7.16 mV | 0.48 µs |
| fast, 2 pF, 0 | 51.9 | 50.6 | 36.5 | 21.6 | 6.7 at 39.8 MHz | 52.8, 40.3, 25.2 | 7.81 mV | 0.73 µs |
| fast, 20 pF, 16 | 45.6 | 45.5 | 39.0 | 22.8 | 15.0 at 22.4 MHz | 45.9, 41.6, 26.6 | 7.33 mV | 0.48 µs |
| fast, 20 pF, 0 | 51.9 | 50.6 | 36.5 | 21.5 | 14.0 at 12.6 MHz | 52.8, 40.3, 25.2 | 7.94 mV | 0.73 µs |

Rejection in dB from the clean-clone CI run at b7916ad (psrr rows at 2 and 20 pF, codes 16 and 0, extracted core, other blocks from schematics). With every block drawn (the README's CI run at c9ff37a) every case keeps at least 22.2 dB at 1 MHz, and the datasheet gives that run's table. At 1 MHz every case keeps at least 21.3 dB, where the split pair gave 19.60 dB at slow, 20 pF, code 0. Above the loop's bandwidth the rejection falls to its worst: 13.0 to 15.0 dB between 10 and 22 MHz at 20 pF, and 5.1 to 7.1 dB between 32 and 71 MHz at 2 pF, where the loop has no gain left and the drive's gate-drain capacitance and the compensation capacitor couple VDD to VREF.

## Kick recovery and output limits

A ramp generator switches its sampling capacitor onto VREF once a row. The kick bench (benches/kick_run.py, with benches/post/kick_post.py) settles the part from EN, starts from the settled operating point after the same live check as the psrr bench, and switches a 2 pF MIM capacitor through a transmission gate and 80 Ω of rppd (about 100 Ω in all) onto VREF twice on one part: at 0.3 µs with the plate held at VSS until then, and at 3.7 µs after the switch has opened at 3.3 µs and the plate has been pulled to VDD. For each kick it prints the largest excursion above and below VREF before the first kick, the number of times VREF leaves a ±10 mV band around it, and the time until VREF stays within 0.6 mV (one step of a 10-bit ramp of 0.6 V). It fails when VREF moves before the first kick, when the core's R0 drop is below a quarter of typical before a kick or at the end of a window, or when VREF is still outside the band at the end of a window. The transient takes steps of at most 10 ns for the 6.7 µs it runs.

| Corner, load, code | Plate from VSS: above / below, exits, back within 0.6 mV | Plate from VDD: above / below, exits, back within 0.6 mV |
|---|---|---|
| typical, 2 pF, 16 | 527.9 / 262.5 mV, 5, 0.43 µs | 251.9 / 45.7 mV, 4, 0.36 µs |
| typical, 2 pF, 0 | 617.5 / 240.7 mV, 5, 0.35 µs | 294.7 / 41.5 mV, 4, 0.62 µs |
| typical, 20 pF, 16 | 46.9 / 56.8 mV, 3, 0.33 µs | 48.5 / 17.0 mV, 2, 0.27 µs |
| typical, 20 pF, 0 | 47.0 / 50.9 mV, 3, 0.65 µs | 56.8 / 19.0 mV, 2, 0.63 µs |
| slow, 2 pF, 16 | 373.0 / 253.8 mV, 5, 0.61 µs | 177.0 / 40.4 mV, 4, 0.42 µs |
| slow, 2 pF, 0 | 452.1 / 245.3 mV, 4, 1.06 µs | 213.0 / 40.4 mV, 4, 0.88 µs |
| slow, 20 pF, 16 | 52.4 / 50.3 mV, 3, 0.45 µs | 33.8 / 12.7 mV, 2, 0.25 µs |
| slow, 20 pF, 0 | 56.9 / 49.5 mV, 3, 0.94 µs | 40.4 / 14.7 mV, 2, 0.57 µs |
| fast, 2 pF, 16 | 623.7 / 258.3 mV, 5, 0.28 µs | 318.6 / 48.9 mV, 4, 0.27 µs |
| fast, 2 pF, 0 | 666.3 / 223.5 mV, 5, 0.63 µs | 372.3 / 38.3 mV, 4, 0.21 µs |
| fast, 20 pF, 16 | 39.0 / 55.2 mV, 3, 0.22 µs | 62.3 / 19.6 mV, 2, 0.23 µs |
| fast, 20 pF, 0 | 36.0 / 46.4 mV, 3, 0.38 µs | 72.7 / 17.7 mV, 2, 0.37 µs |

Figures from the clean-clone CI run at b7916ad (kick rows, extracted core, other blocks from schematics). With every block drawn (the README's CI run at c9ff37a) the worst recovery is 1.25 µs at the same point, and the datasheet gives that run's table. The worst recovery is 1.06 µs (slow, 2 pF, code 0, plate from VSS), against 0.54 µs with the split pair, because the loop now falls through unity at its integrator's own frequency, 0.51 MHz at slow, code 0, 20 pF (the stability run of the same CI run at b7916ad, schematics), where the split pair's plateau had pushed its crossing up. At 2 pF a kick from VSS first pulls VREF down by charge sharing (to 0.384 V at typical, 262 mV below), and the drive then slews it up past its value within about 10 ns, to 1.17 V at typical, before the sink brings it back. That overshoot is a large-signal event: the pair is fully steered, STAGE1 is pulled down by the tail and the compensation branch together, and the drive's gate can only be lifted again by those few microamperes. VREF then rings at about 40 MHz, each swing about half the one before (0.662, 0.630, 0.647 and 0.638 V from 87 to 124 ns after the kick, the datasheet's kick run at commit 2021363), leaves the ±10 mV band four or five times in all and settles within 0.43 µs at typical (doc/plots/kick.png). The ring is the same inner-loop resonance that lifts the loop gain to its local peak near 55 MHz at 2 pF. At 20 pF VREF leaves the band three times at most and moves by 73 mV at most.

The output stage stays class A. Its sink is 13 units of the buffer's bias and follows the core current, but even at the lowest core current (slow, code 0) it brings VREF back within 0.6 mV in 1.06 µs (1.25 µs with every block drawn), inside 2 µs, so no class-AB sink is needed. The DC limits come from `python3 benches/design/output_limits.py FOLDER`, which sweeps a current source on VREF in each direction from the settled state of a kick run (the CI run's 20 pF folders, the ramp input's 200 kΩ included) and reports where VREF leaves 1% and 0.6 mV of its unloaded value. The sweep stops at 300 µA.

| Corner, code | Source within 1% | Source within 0.6 mV | Sink within 1% | Sink within 0.6 mV |
|---|---|---|---|---|
| typical, 16 | beyond 300 µA | 18.1 µA | 39.8 µA | 14.0 µA |
| typical, 0 | beyond 300 µA | 15.0 µA | 20.1 µA | 9.7 µA |
| slow, 16 | beyond 300 µA | 16.1 µA | 32.0 µA | 12.2 µA |
| slow, 0 | beyond 300 µA | 13.6 µA | 16.5 µA | 8.6 µA |
| fast, 16 | beyond 300 µA | 18.9 µA | 50.6 µA | 15.0 µA |
| fast, 0 | beyond 300 µA | 14.8 µA | 24.8 µA | 10.1 µA |

The sink limit within 1% is the class-A sink itself, and beyond it VREF rises toward VDD. The 0.6 mV limits are set by the loop's finite DC gain.

## Stability bench

The stability bench (benches/stability_run.py) is a command bench of the buffer on the top cell (ashref_open, in `ashref_loopbed` of benches/common/fixtures.inc), with its loop broken at INN by a series source and the trim code that signoff passes (midscale unless a row names another). Its cell is the buffer, so every other block, the core included, comes from its schematic. It runs ngspice twice. The first run brings the part up with a 20 µs transient from EN and writes every node voltage at its end (wrnodev). The second run takes those voltages as .nodeset values, solves the operating point with EN held high, and writes the loop gain from 10 Hz to 1 GHz to loop_gain.txt only if VREF is above 0.3 V and R0 carries more than a quarter of its typical drop. The script rejects an operating point more than 5 mV from the settled VREF, and then benches/post/stability_post.py prints (measure/phase.py):

- pm_deg, the least phase margin over every downward unity crossing,
- gain_margin_db, how far the gain lies below unity where the unwrapped phase first reaches −180°, with its frequency (where the phase never gets there, the distance below unity of the highest gain above the first crossing, a lower bound, and the bench says so),
- loop_peaking, the peak of 1/|1+T| over the sweep, with its frequency.

Each step fails with no figure when a file is missing or garbled, ngspice reports an error, the gain never crosses unity, or the loop does not start as a negative-feedback loop (gain above unity and phase within 90° of zero at 10 Hz).

A plain operating point of the whole IP does not converge at the slow corner (ss, 1.08 V, −20 °C) once the graded ladder is in place, not even from a .nodeset on a dozen analog nodes, while a .nodeset on every node converges at once. That is why the bench takes its starting guess from its own transient. The noise bench (benches/noise_run.py) now starts the same way, because the plain noise deck's operating point failed at typical with the common-gate branch (see Design problems met).

## Design problems met

| Problem | Cause | Fix |
|---|---|---|
| DC loop gain of 54 dB in the first cut | The halo implants give a 0.5 µm input device only about 20 of intrinsic gain in weak inversion. | Pair lengthened to 1 µm at the same area, mirror load and drive widened, 58 dB. |
| Pair drain-source voltage of 0.15 V at ss, 1.08 V, −20 °C, INP = 0.74 V | The PMOS mirror load (W/L of 2) dropped 0.55 V, and a longer or shorter pair barely moves its gate-source voltage in weak inversion. | Mirror load and second stage widened together (W/L of 4 and 160), 0.19 V. |
| Second stage took 34 µA instead of 30 µA | Channel-length modulation in the 2 µm sink with 0.3 V more drain voltage than the diode. | 13 units instead of 15. |
| A crossing that is not found would report the previous copy's value | A failed meas in ngspice keeps its old value. | The bench clears each result before its meas and prints no pm_deg if any copy fails. |
| The operating point of the top cell failed at the slow corner | Gmin stepping, source stepping and the transient operating point all fail at ss, 1.08 V, −20 °C, even from a .nodeset on VGN and VGP or on a dozen analog nodes. | Two runs, the second starting from every node voltage at the end of a start-up transient, with the live check before the AC analysis. |
| Settling after EN takes 5 µs at the slow corner | The second-stage gate starts at VDD and is pulled down by the tail current through the Miller capacitor. | Left as it is. The startup row at the slow corner, which includes this settling, was met with 15.3 µs worst of 40 samples (schematic, the run that the README's results table names), and with the split pair by 13.18 µs worst of 4 samples. |
| First split-pair compensation: phase margin of 2.7° at typical, 20 pF, and an operating point 110 mV from the settled state at 6.3 pF | The compensation current reached STAGE1 through the upper half's 1/g_m (about 28 kΩ at 1.3 µA in weak inversion) and the nulling resistor in series. The loop's zero fell near 1.3 MHz and its gain levelled off near unity above it, so it crossed near 10 MHz, beyond the output pole at 20 pF. | Nulling resistor removed and about 2 µA more through each upper half (see Split-pair compensation tried). |
| Offset sigma of 2.23 mV with one bias unit through each upper half | The two units' current mismatch enters STAGE1 and the mirror unattenuated. | Upper-half bias drawn 4 µm by 8 µm in strong inversion, 1.88 mV. |
| The kick post-script declared a live core dead | It judged the R0 drop at its lowest, and a kick at slow, code 0, 2 pF dips it from 40 to 22 mV for a moment. | The core is judged before each kick and at the end of each window. |
| The first kick deck took 65 to 77 s per case | It settled two parts for 20 µs each in one 24 µs transient. | A command bench that settles one part once and kicks it twice from the operating point, 37 to 48 s. |
| The supply step reran the 20 µs start-up | The step deck started from EN low. | The step starts from the settled operating point, 5 to 6 s. |
| The line bench's operating point failed at ss with rppd at bcs, −20 °C, where the sweep starts at 1.32 V, with the split pair | Gmin stepping, source stepping and the transient operating point all failed from the deck's one nodeset on VGP (`make crossings` at commit b14e783). The new nodes between the pair's halves started far from their live values. | Nodesets on STAGE1, the mirror, the tail and both split nodes in benches/line.sp. The three corners give the same dv_mv as before, and the five crossings run (1.27 to 1.86 mV). |
| Gain margin of 5.8 to 8.2 dB and a peak of 1/\|1+T\| up to 2.10 with the split-pair compensation, 97.7° of phase margin (stability bench's own loop gain, every corner, load and code 0 and 31) | Part of the capacitor's current left SPLITP through the lower half, which sat in its linear region, crossed TAIL and came back through the mirror with the opposite sign, more of it the more boost current there was. Above the loop's zero the inner loop through the drive, the load and the capacitor resonated near 15 to 25 MHz. | A common-gate device of its own carries the capacitor's current into STAGE1, with sinks of 1.9 bias units (see Compensation). At least 18.79 dB and at most 1.214 at every corner, load and code (CI). |
| Rejection of 19.60 dB at 1 MHz at slow, 20 pF, code 0 | The core's rejection is least at its lowest current, and the pair's gates coupled STAGE1 and the mirror, which follow VDD, back into VGN. | 25 kΩ of rppd and 1.6 pF of MIM in front of the pair, 21.3 dB at worst (CI). |
| The trim search at slow failed its settle check with a 100 kΩ filter: code 19 still moved 0.721 mV over its 1 µs dwell against 0.476 mV | The filter's time constant, about 0.2 µs at slow, added to the loop's settling after each code step. | 25 kΩ, pole near 4 MHz. The largest movement at slow is 0.244 mV against 0.476 mV (`signoff sim signoff/ashref.toml trim --corner slow --samples 0`). |
| The noise deck's operating point failed at typical with the common-gate branch, and one more nodeset fixed it only for some netlists | Gmin and source stepping failed from the deck's nodesets on VGN and VGP, and a nodeset on STAGE1 and the mirror helped while one on the tail and COMP as well broke it again. | The noise bench is a command bench (benches/noise_run.py) that starts from the settled state of a 20 µs transient, as the psrr and stability benches do, with the same live check. 67.22 µV at typical (CI). The drift bench keeps its nodesets with one more on INPF, and converges at every corner and crossing. |
| A 40 µm by 4 µm mirror load added 9 to 11 ppm/°C of drift and raised VREF by 1.2 mV at typical | It ran at twice the drive's current per unit of W/L, and the systematic offset that this leaves changes with temperature. | 80 µm by 4 µm, the aspect ratio of the 40 µm by 2 µm load, drift 56.08 and 126.9 ppm/°C at typical and fast as with the split pair (see Compensation). |
| Start-up at slow took up to 16.09 µs over 40 samples, against 13.18 µs with the split pair | Not separated. The compensation branch, the larger load and the filter all add to what the buffer must settle after the core comes up. | Left as it is: the startup row holds with 3.9 µs to spare (CI). |
