# ASHREF voltage reference

ASHREF is a sub-1 V voltage reference for the analog core of a CMOS image sensor on IHP SG13G2. It uses sg13_lv MOS devices, rppd resistors and MIM capacitors only, and runs from the 1.2 V core supply. A beta-multiplier core, sized so that the fall of its threshold with temperature cancels the rise of its overdrive, sets a raw reference of about 647 mV. A two-stage buffer in unity gain drives the column ramp generator with it. It is compensated through a common-gate device of its own, so its output stage follows the supply instead of passing it to VREF, and its loop keeps about 19 dB of gain margin. A mirror of the core current feeds four 5 µA bias sinks. A 5-bit rppd ladder below the core resistor trims VREF in steps of 0.74 to 1.15% of nominal at 27 °C.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | core supply, 1.08 to 1.32 V |
| EN | input | high enables the IP. Low or unconnected turns every current off and pulls VREF to VSS |
| TRIM[4:0] | input | trim code, 10000 (16) is midscale and the untrimmed setting |
| VREF | output | buffered reference |
| IB[3:0] | output, sink | four 5 µA sinks, each for a column bias mirror (a diode-connected PMOS to VDD) |

EN and TRIM are 1.2 V logic levels, driven by the kit's standard cells. EN may be left unconnected, because a weak pull-down inside the IP (four 0.15 µm by 10 µm NMOS gates in series, gates on VDD) holds it low from power-up. While EN is driven high the pull-down draws 0.61 µA at typical (0.48 µA at slow, 0.69 µA at fast) from the EN driver, read as the vref bench's supply current with and without it (top-level notes, extracted core). TRIM may change while EN is high. After a change of one code, allow VREF the dwell that the trim search uses (1 µs above midscale, 2 µs below it, 3 µs for the first code of a run). By the end of that dwell VREF moves by less than a tenth of the smallest step, which the trim bench checks at every corner.

EN reaches the IP through an inverter pair in the bias outputs, of the kit's inv_1 sizes, whose output enables the core, the buffer and the decoder together. EN's input levels come from a slow sweep of the pin after power-up, from VSS to VDD and back, at midscale. At or below the low level the IP is off (its supply current at most 1 µA and VREF under 10 mV), and at or above the high level VREF is within 0.1% of its value with EN at VDD. The high level lies inside the kit's standard cells' own input levels (those of the kit's inverter on the same pin and supply, where the slope of its transfer is −1) at every corner, and the IP starts and stops at nearly one EN level: within 2 mV on the 1 ms ramps (0.6063 V up and 0.6052 V down at typical, 0.5434 and 0.5416 V at slow, 0.6630 and 0.6625 V at fast) and within 6 mV on the 0.25 ms ramps. Below that level VREF stays at VSS, but the IP draws current with EN between the rails (7.7 µA at the kit inverter's low level at typical, 0.73 µA at slow and 26 µA at fast), which sets the low level below the inverter's at typical and fast; which devices carry it was not split here. A noisy EN that lingers near the switching level can toggle the IP, because the pair adds no hysteresis. On the way up the IP starts abruptly, with VREF overshooting to as much as 0.93 V at typical, 0.98 V at slow and 0.68 V at fast and the IP's current peaking at 189, 326 and 300 µA. Drive EN from a kit cell on VDD, which takes it to a rail as every figure in this datasheet assumes. Each figure is the worse of a 0.25 ms and a 1 ms ramp each way, rounded outward, from the design bench en_levels (`signoff sim signoff/ashref.toml en_levels --corner typical,slow,fast --samples 0 --at en_ramp=0.25m,1m -j 4`, run by `python3 scripts/datasheet.py -j 8` at commit 4ec3dd7, every analog block extracted; top-level notes, EN input levels).

| Corner | EN low level (IP off) | EN high level (VREF within 0.1%) | Kit inverter's input low / high level |
|---|---|---|---|
| typical (tt, 1.2 V, 27 °C) | ≤ 0.405 V | ≥ 0.620 V | 0.529 / 0.678 V |
| slow (ss, 1.08 V, −20 °C) | ≤ 0.508 V | ≥ 0.577 V | 0.497 / 0.589 V |
| fast (ff, 1.32 V, 85 °C) | ≤ 0.279 V | ≥ 0.674 V | 0.554 / 0.763 V |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | −20 | 27 | 85 | °C |
| Capacitance on VREF | 2 | 6.3 | 20 | pF |
| Resistance on VREF to VSS | | 200 | | kΩ |
| Load on each IB pin | | diode-connected PMOS and 5 pF | | |

The ramp generator's input, which every figure below assumes on VREF, is a MIM capacitor of 2 to 20 pF beside 200 kΩ of rppd to VSS.

## Electrical characteristics

Every row of the specification is below, with its limit and its figure at each corner. The corners are typical (tt, 1.2 V, 27 °C), slow (ss, 1.08 V, −20 °C, rppd and MIM at wcs) and fast (ff, 1.32 V, 85 °C, rppd and MIM at bcs). VREF is untrimmed (TRIM = 10000) unless a row says otherwise. The column Netlist says what was simulated. "Extracted blocks" means that the core, the buffer, the bias outputs and the trim ladder are each simulated from the netlist extracted from its drawn layout, and the decoder from its gate netlist. "Alone" means a block's own configuration, with that block extracted and the others from their schematics. The figures come from one run of `.ci/run` on a clean clone at commit f5a6227 (build/signoff/CONFIG/spec/values.csv), in which all five configurations ended SIGNOFF PASS.

| Row | Limit | Typical | Slow | Fast | Netlist |
|---|---|---|---|---|---|
| vref_typical, vref_corners | 0.55 to 0.75 V | 0.6464 V | 0.6891 V | 0.6150 V | extracted blocks |
| bias_typical, worst sink against 5 µA | ≤ 10% | 2.09% | | | extracted blocks |
| supply_current, bias outputs loaded | ≤ 100 µA | 93.4 µA | | | extracted blocks |
| drift, box method, −20 to 85 °C | ≤ 250 ppm/°C | 55.9 | 49.4 | 126.9 | extracted blocks |
| drift_typical (stretch) | ≤ 120 ppm/°C | 55.9 | | | extracted blocks |
| line_regulation, 1.08 to 1.32 V | ≤ 8 mV | 1.53 | 1.41 | 1.85 | extracted blocks |
| trim_accuracy, after the trim search at 27 °C | ≤ 0.6% | 0.093% (code 16) | 0.028% (code 8) | 0.558% (code 22) | extracted blocks |
| mismatch, sigma of 40 samples | ≤ 1.5% | | 0.446% | | extracted blocks |
| startup, worst of 40 samples, 10 µs supply ramp | ≤ 20 µs | | 14.95 µs | | extracted blocks |
| startup_sense_low, the start-up sense device's threshold 3.4 sigma low, no other mismatch | ≤ 20 µs | | 13.91 µs | | extracted blocks |
| startup_off, start-up current against the core's | ≤ 1% | 7.5e-5% | 8.0e-5% | 1.0e-4% | extracted blocks |
| phase_margin, worst of 2, 6.3 and 20 pF | ≥ 55° | 93.0° | 94.4° | 91.3° | extracted blocks |
| noise, 10 Hz to 100 kHz (stretch) | ≤ 100 µV rms | 67.2 µV | | | extracted blocks |
| model_agreement, −20 to 85 °C at midscale | ≤ 2 mV | 0.098 | 0.069 | 0.217 | model against extracted blocks |
| logic_bench, failures | 0 | 0 | | | decoder RTL and gate netlist, model |
| logic_reset, unknown outputs | 0 | 0 | | | decoder RTL and gate netlist |
| logic_setup_slack, worse of slow and fast, 5% derate | ≥ 0 ns | 6.80 ns | | | routed decoder |
| logic_hold_slack, worse of slow and fast, 5% derate | ≥ 0 ns | 1.19 ns | | | routed decoder |
| logic_routing, violations | 0 | 0 | | | routed decoder |
| core_drift, core alone with the midscale ladder | ≤ 250 ppm/°C | 54.1 | 50.4 | 124.5 | core alone |
| buffer_phase_margin, worst of 2, 6.3 and 20 pF | ≥ 55° | 93.0° | 94.4° | 91.3° | buffer alone |
| sinks_typical, worst sink against 5 µA | ≤ 10% | 2.09% | | | bias outputs alone |
| ladder_drift, box method, −20 to 85 °C | ≤ 250 ppm/°C | 56.08 | 49.35 | 126.9 | ladder alone |

The logic rows are measured once, because no process corner bears on an RTL simulation, and the flow times its own slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) corners of the kit's standard-cell Liberty. Every drawn block is also clean in the kit's DRC and matches its schematic in LVS.

The same run prints the aims below for the IP in an image sensor (stretch rows, which gate nothing). Supply rejection and kick recovery are the worst of 2 and 20 pF at codes 16 and 0, and the loop's figures the worst of their loads.

| Aim | Target | Typical | Slow | Fast | Netlist |
|---|---|---|---|---|---|
| trimmed drift, at the code that the trim search picks at 27 °C | ≤ 250 ppm/°C | 55.94 (code 16) | 176.7 (code 8) | 298.6 (code 22), missed | extracted blocks |
| supply rejection, worst from 10 Hz to 10 kHz | ≥ 40 dB | 44.1 dB | 41.0 dB | 45.5 dB | extracted blocks |
| supply rejection at 100 kHz | ≥ 30 dB | 36.3 dB | 34.6 dB | 37.9 dB | extracted blocks |
| supply rejection at 1 MHz | ≥ 20 dB | 22.7 dB | 22.4 dB | 22.9 dB | extracted blocks |
| kick recovery, 2 pF from VSS or VDD, back within 0.6 mV | ≤ 2 µs | 0.766 µs | 1.246 µs | 0.484 µs | extracted blocks |
| buffer gain margin, 2, 6.3 and 20 pF | ≥ 10 dB | 21.61 dB | 21.46 dB | 21.69 dB | extracted blocks |
| buffer loop peaking, 1/\|1+T\|, 2, 6.3 and 20 pF | ≤ 1.5 | 1.175 | 1.184 | 1.170 | extracted blocks |
| buffer gain margin, 2 and 20 pF, codes 0 and 31 | ≥ 10 dB | 20.96 dB | 20.60 dB | 21.34 dB | extracted blocks |
| buffer loop peaking, 2 and 20 pF, codes 0 and 31 | ≤ 1.5 | 1.187 | 1.198 | 1.176 | extracted blocks |
| supply current, EN unconnected from power-up | ≤ 1 µA | 0.015 µA | 0.0015 µA | 0.266 µA | extracted blocks |
| abs(VREF), EN unconnected | ≤ 10 mV | 0.0022 mV | 0.00004 mV | 0.017 mV | extracted blocks |
| decoder outputs high, EN unconnected | 0 | 0 | 0 | 0 | extracted blocks |

The buffer's loop falls through unity near 1.24 MHz at typical, midscale (0.50 to 2.74 MHz over the corners and codes 0 and 31), with at least 91.3° of phase margin. Above the crossing it dips and then rises again to a local peak of −11.5 to −14.0 dB between 8.7 and 91 MHz, the resonance of the loop inside the second stage, and then falls again until it levels off near 150 MHz at about −37, −46 and −56 dB with 2, 6.3 and 20 pF, where it stays to 1 GHz, so it stays at least 11.5 dB below unity to 1 GHz (the level-off from the datasheet's stability run at typical, commit 4ec3dd7) (read from the loop gains of the stability runs in the CI run above, every analog block extracted, and plotted under Curves).

## Enable and start-up

With EN low, the decoder opens every tap of the ladder, the core's gates are pulled to their rails, the buffer's bias is cut and VREF is pulled to VSS. When EN rises, or the supply ramps up with EN high, a start-up device pushes current into the core until M1 carries about twice the current of the sense's pull-up (0.27 µA at slow, a seventh of the least that M1 carries at any code, from the design bench startup_release on the schematic core, core notes), and then turns itself off. Its release is set by a unit of M1 that senses the core, so it follows M1's own threshold. Its residual current is below 1% of the core current at every corner. VREF settles within 1% in at most 15.0 µs from the start of a 10 µs supply ramp at the slow corner, 1.08 V and −20 °C, for every one of 40 mismatch samples, at midscale and at the codes that the slow corner is trimmed to. A part whose sense device draws its threshold 3.4 sigma of its own mismatch low settles in 13.91 µs (row startup_sense_low, no other mismatch, CI run above, every analog block extracted). On the way up VREF overshoots: at slow without mismatch it peaks at 0.897 V (30.2% above its final value) at midscale and at 0.916 V (39.9%) at code 8, near 12.4 µs, and at midscale it then dips to 0.437 V within 0.1 µs before it settles in 13.3 µs. Before that, from the end of the supply ramp to about 11.9 µs, VREF rests near 0.61 to 0.63 V while the core still carries a small part of its final current (R0's drop 8.6 to 13 mV against 86.8 mV settled at midscale), and the overshoot comes as the core's current then rises (`python3 scripts/datasheet.py -j 8`, which runs `signoff sim signoff/ashref.toml startup --corner slow --samples 0`, at commit 4ec3dd7, every analog block extracted; the post-script prints the peaks and overshoot_pct, and the dip, the plateau and R0's drop are read from the written waveform; plot under Curves). With mismatch the overshoot at slow is larger: on the 40 samples at codes 0 and 31 it ranges from 19.6 to 58.6% (crossings notes, run on the circuit of commit 936ece4, the same as that of the CI run), so VREF can come close to the 1.08 V supply for a moment, and the ramp generator must not rely on VREF before it has settled. A slowly rising EN gives a like overshoot (EN input levels above).

With EN low the IP draws 11.9 nA at typical, 1.4 nA at slow and 0.263 µA at fast, most of it the leakage of the core and the buffer at 85 °C (`signoff sim signoff/ashref.toml sink_compliance --corner typical,slow,fast --samples 0` at commit c9ff37a, every analog block extracted). With EN unconnected from power-up the pull-down keeps the IP off: after a 10 µs supply ramp it draws at most 0.27 µA with VREF within 0.02 mV of VSS and no tap selected, at every corner (table above), and at most 1.0 µA while the supply ramps (0.26, 0.54 and 1.00 µA at typical, slow and fast, idd_peak_ua of the en_open bench in the CI run above).

## Trim

Each code moves VREF by 0.74 to 1.15% of nominal at 27 °C, where every part is trimmed, at all three corners (the trim bench in the CI run above), because the ladder's segments are graded so that the steps are equal in VREF rather than in resistance. At the corners' own temperatures the steps grow with the core's overdrive: the largest is 0.85% at slow, −20 °C, and 1.40% at fast, 85 °C (`signoff sim runs/crossings.toml trim_codes --corner slow` and `--corner fast`, `--samples 0`, at commit bbfa5bc, extracted core). Higher codes give a higher VREF. Codes 0 and 31 give about −13% and +15% at typical, which covers the spread of the process and resistor corners plus three sigma of mismatch.

To trim a part, hold it at 27 °C and its operating supply with EN high, and measure VREF with the ramp generator's load in place. Start at midscale and step the code one at a time towards 647 mV, letting VREF settle for at least 2 µs after each code change below midscale and 1 µs above it. Stop when the error changes sign and keep whichever of the last two codes is closer. The residual is then at most half a step, within ±0.6% of nominal at every corner. Trim shifts the core away from its zero-TC point, so a trimmed part drifts more than an untrimmed one, and the sink and supply currents follow the code (next section).

After trim the overdrive at 27 °C is the target less the unit's threshold, so a trimmed part's drift depends on its threshold alone. The trim bench sweeps each trimmed part from −20 to 85 °C at its code. It drifts 55.94 ppm/°C at typical (code 16), 176.7 ppm/°C at slow (code 8) and 298.6 ppm/°C at fast (code 22), falling with temperature at slow and rising at fast (CI run above, every analog block extracted). The fast corner's figure exceeds the 250 ppm/°C aim. The fast part sits almost midway between codes 21 and 22 (0.558% from nominal), so its chosen code and drift move with tenths of a millivolt of offset, and four mismatch samples at fast drifted 275.6 to 329.1 ppm/°C with an earlier buffer. The notes on trimmed drift give the figures at the crossings and the analysis.

## Supply rejection

The table gives the rejection of supply ripple at VREF, 20·log10 of the supply's amplitude over VREF's, with the ramp generator's input on VREF, untrimmed (code 16) and at code 0, where the core current and the core's own rejection are least. The core's reference node (VGN) rejects 0.3 to 5.8 dB more than VREF up to 1 MHz in the same runs, so the core sets most of VREF's rejection there. Above the buffer's bandwidth the rejection falls to its worst: 13.7 to 15.4 dB between 8.9 and 19.9 MHz with 20 pF, and 6.7 to 8.2 dB between 28 and 63 MHz with 2 pF. A supply step of 100 mV in 100 ns (down from 1.2 and 1.32 V, up from 1.08 V) moves VREF by at most 7.23 mV, and VREF is back within 0.6 mV in at most 0.94 µs. Every figure comes from the psrr bench in the CI run above (every analog block extracted), and the rejection to 100 MHz is plotted under Curves.

| Corner, load, code | 1 kHz | 10 kHz | 100 kHz | 1 MHz | Worst, 10 Hz to 100 MHz | Supply step, excursion | Back within 0.6 mV |
|---|---|---|---|---|---|---|---|
| typical, 2 pF, 16 | 44.2 dB | 44.1 dB | 38.7 dB | 23.5 dB | 7.8 dB at 56.2 MHz | 6.49 mV | 0.52 µs |
| typical, 2 pF, 0 | 49.9 dB | 49.0 dB | 36.3 dB | 22.8 dB | 7.3 dB at 31.6 MHz | 7.16 mV | 0.83 µs |
| typical, 20 pF, 16 | 44.2 dB | 44.1 dB | 38.7 dB | 23.4 dB | 15.2 dB at 17.8 MHz | 6.67 mV | 0.52 µs |
| typical, 20 pF, 0 | 49.9 dB | 49.0 dB | 36.3 dB | 22.7 dB | 14.2 dB at 10.0 MHz | 7.23 mV | 0.82 µs |
| slow, 2 pF, 16 | 41.0 dB | 41.0 dB | 36.8 dB | 23.0 dB | 7.3 dB at 50.1 MHz | 6.16 mV | 0.58 µs |
| slow, 2 pF, 0 | 46.5 dB | 45.9 dB | 34.6 dB | 22.6 dB | 6.7 dB at 28.2 MHz | 6.82 mV | 0.94 µs |
| slow, 20 pF, 16 | 41.0 dB | 41.0 dB | 36.8 dB | 22.9 dB | 14.9 dB at 15.8 MHz | 6.34 mV | 0.57 µs |
| slow, 20 pF, 0 | 46.5 dB | 45.9 dB | 34.6 dB | 22.4 dB | 13.7 dB at 8.9 MHz | 6.92 mV | 0.94 µs |
| fast, 2 pF, 16 | 45.7 dB | 45.5 dB | 40.0 dB | 24.1 dB | 8.2 dB at 63.1 MHz | 6.42 mV | 0.45 µs |
| fast, 2 pF, 0 | 51.9 dB | 50.9 dB | 37.9 dB | 23.0 dB | 8.2 dB at 39.8 MHz | 7.03 mV | 0.68 µs |
| fast, 20 pF, 16 | 45.7 dB | 45.5 dB | 40.0 dB | 24.0 dB | 15.4 dB at 19.9 MHz | 6.54 mV | 0.45 µs |
| fast, 20 pF, 0 | 51.9 dB | 50.9 dB | 37.9 dB | 22.9 dB | 14.5 dB at 12.6 MHz | 7.10 mV | 0.68 µs |

## Kick recovery and output limits

The ramp generator switches its sampling capacitor onto VREF. The kick bench switches a 2 pF capacitor, precharged to VSS and then to VDD, onto the settled VREF through about 100 Ω. The table gives the largest excursion above and below VREF, the time until VREF stays within 0.6 mV (one step of a 10-bit ramp of 0.6 V), and how many times VREF leaves a ±10 mV band after each kick. The figures come from the CI run above (every analog block extracted). With 2 pF of load a kick from VSS first pulls VREF down by charge sharing, to 0.387 V at typical, and the output stage then slews it up past its value, to 1.173 V within 12 ns, before the loop brings it back (plot under Curves). That overshoot is large-signal slewing. VREF then rings at about 40 MHz, each swing about half the one before, and settles within 0.49 µs at typical (the datasheet's kick run at commit 4ec3dd7, read from its written waveform).

| Corner, load, code | Plate from VSS: above / below VREF, back within 0.6 mV | Plate from VDD: above / below VREF, back within 0.6 mV | Exits from ±10 mV, VSS and VDD |
|---|---|---|---|
| typical, 2 pF, 16 | +526.2 / −259.8 mV, 0.49 µs | +247.9 / −47.6 mV, 0.40 µs | 6, 4 |
| typical, 2 pF, 0 | +616.2 / −238.1 mV, 0.60 µs | +289.9 / −44.4 mV, 0.77 µs | 5, 4 |
| typical, 20 pF, 16 | +44.3 / −56.7 mV, 0.32 µs | +48.4 / −16.7 mV, 0.29 µs | 3, 2 |
| typical, 20 pF, 0 | +44.2 / −50.8 mV, 0.63 µs | +56.7 / −18.9 mV, 0.65 µs | 3, 2 |
| slow, 2 pF, 16 | +373.2 / −252.0 mV, 0.66 µs | +174.7 / −39.6 mV, 0.43 µs | 6, 4 |
| slow, 2 pF, 0 | +451.7 / −243.6 mV, 1.25 µs | +209.8 / −40.3 mV, 0.91 µs | 5, 4 |
| slow, 20 pF, 16 | +50.2 / −50.5 mV, 0.44 µs | +33.8 / −12.4 mV, 0.27 µs | 3, 2 |
| slow, 20 pF, 0 | +53.4 / −49.6 mV, 0.93 µs | +40.3 / −14.6 mV, 0.60 µs | 3, 2 |
| fast, 2 pF, 16 | +608.0 / −254.9 mV, 0.35 µs | +313.0 / −50.9 mV, 0.30 µs | 5, 4 |
| fast, 2 pF, 0 | +621.2 / −220.3 mV, 0.25 µs | +365.6 / −41.5 mV, 0.41 µs | 5, 4 |
| fast, 20 pF, 16 | +37.0 / −55.0 mV, 0.21 µs | +62.1 / −20.1 mV, 0.26 µs | 3, 2 |
| fast, 20 pF, 0 | +34.0 / −46.2 mV, 0.38 µs | +72.5 / −19.4 mV, 0.48 µs | 3, 2 |

The output stage is class A. It sources through its PMOS drive, and its sink is a mirror of the buffer's bias, which follows the core current and so the code and the corner. The table gives the DC current that VREF can source and sink while it stays within 1% and within 0.6 mV of its unloaded value, with 20 pF and the ramp generator's 200 kΩ in place (`python3 benches/design/output_limits.py` on the 20 pF kick runs of the CI run above at codes 16 and 0, every analog block extracted). The sweep stops at 300 µA. Don't draw a DC current into VREF beyond the sink figures, because VREF then rises towards VDD.

| Corner, code | Source within 1% | Source within 0.6 mV | Sink within 1% | Sink within 0.6 mV |
|---|---|---|---|---|
| typical, 16 | beyond 300 µA | 18.1 µA | 39.8 µA | 14.0 µA |
| typical, 0 | beyond 300 µA | 15.0 µA | 20.1 µA | 9.7 µA |
| slow, 16 | beyond 300 µA | 16.1 µA | 32.0 µA | 12.2 µA |
| slow, 0 | beyond 300 µA | 13.6 µA | 16.5 µA | 8.6 µA |
| fast, 16 | beyond 300 µA | 18.9 µA | 50.6 µA | 15.0 µA |
| fast, 0 | beyond 300 µA | 14.8 µA | 24.8 µA | 10.1 µA |

## Bias sinks and supply current

Each sink copies the core current, so all four and the supply follow the code and the corner. The buffer's bias and its compensation branch follow the core current as well. The table comes from the vref bench at each corner with TRIM at 0, 8, 16, 21 and 31 (`python3 scripts/datasheet.py --only currents`, that is `signoff sim signoff/ashref.toml vref --corner typical,slow,fast --samples 0 --at trimcode=0,8,16,21,31`, at commit 4ec3dd7, whose circuit is that of the CI run above, every analog block extracted). Values are read 30 µs after EN rises, at each corner's own supply and temperature.

| Corner | TRIM | VREF (V) | Each sink (µA) | Supply (µA) |
|---|---|---|---|---|
| typical, 1.2 V, 27 °C | 0 | 0.5635 | 2.43 | 45.7 |
|  | 8 | 0.6050 | 3.62 | 66.9 |
|  | 16 | 0.6464 | 5.10 | 93.4 |
|  | 21 | 0.6794 | 6.51 | 118.6 |
|  | 31 | 0.7452 | 9.91 | 179.5 |
| slow, 1.08 V, −20 °C | 0 | 0.6193 | 1.85 | 35.9 |
|  | 8 | 0.6545 | 2.77 | 52.5 |
|  | 16 | 0.6891 | 3.91 | 72.9 |
|  | 21 | 0.7164 | 4.97 | 92.2 |
|  | 31 | 0.7697 | 7.50 | 137.9 |
| fast, 1.32 V, 85 °C | 0 | 0.5101 | 3.25 | 59.9 |
|  | 8 | 0.5620 | 4.86 | 88.5 |
|  | 16 | 0.6150 | 6.92 | 125.1 |
|  | 21 | 0.6582 | 8.89 | 160.3 |
|  | 31 | 0.7473 | 13.80 | 248.0 |

The trim search at 27 °C picks code 16 at typical, 8 at slow and 22 at fast. At code 22 a fast part draws 168.0 µA at 85 °C and its sinks carry 9.33 µA (`signoff sim signoff/ashref.toml vref --corner fast --samples 0 --at trimcode=22` at commit c9ff37a, every analog block extracted). Only the supply current at typical, 1.2 V, 27 °C is specified (at most 100 µA). Size the column bias mirrors for sink currents of 1.8 to 14 µA over every code and corner, or 2.8 to 9.3 µA for parts trimmed at 27 °C.

Each sink stays within 5% of its current at the column load down to an IB voltage of 0.308 V at typical, 0.246 V at slow and 0.385 V at fast (midscale), against 0.683, 0.527 and 0.841 V at the column load itself (`signoff sim signoff/ashref.toml sink_compliance --corner typical,slow,fast --samples 0` at commit c9ff37a, every analog block extracted).

## Area

Every analog block is drawn and passes the kit's DRC and LVS, each on its own. The areas are the figures CELL.area_um2 that each block's configuration printed in the clean-clone CI run at f5a6227, the drawn bounding box of its layout.

| Block | Size | Area |
|---|---|---|
| ashref_core (beta-multiplier, its mirror and copies, the start-up device and R0) | 131.2 × 62.1 µm | 8151 µm² |
| ashref_buffer (with its two MIM capacitors) | 159.4 × 92.0 µm | 14660 µm² |
| ashref_biasout (sinks, EN inverters and pull-down) | 121.5 × 29.5 µm | 3582 µm² |
| ashref_trim (31 segments and 32 tap switches) | 195.0 × 15.7 µm | 3061 µm² |

The four blocks hold 29454 µm² together. The decoder through the stock digital flow has 777 µm² of cells. The blocks are not yet placed together in one macro, so the whole IP's area is not given.

## Curves

Every plot is made by scripts/datasheet.py from the runs it names in its footer (`make datasheet`). The runs were made at commit 4ec3dd7 with `python3 scripts/datasheet.py -j 8`, with every analog block simulated from its extracted layout and the decoder from its gate netlist, the circuit of the CI run that gives the tables above. The histogram's 40 samples at slow have a sigma of 2.884 mV, 0.446% of the nominal 0.647 V, as the mismatch row reads it. They are other parts than the 40 of earlier runs with the same seeds, because the start-up sense's 17 gates changed the sequence in which the devices draw their mismatch: `signoff sim signoff/ashref.toml vref --corner slow --samples 2` gives 0.6915 and 0.6919 V for samples 1 and 2 at commit 2fd73aa against 0.6993 and 0.6917 V at bfd389e, with the single-device sense, while the part without mismatch gives 0.68909 V at both.

![VREF against temperature](plots/vref_temperature.png)

![VREF against supply](plots/vref_supply.png)

![VREF against trim code](plots/vref_trim.png)

![Start-up at the slow corner](plots/startup_slow.png)

![Buffer loop gain and phase to 1 GHz](plots/loop_gain.png)

![Supply rejection to 100 MHz at codes 16 and 0](plots/rejection.png)

![A 2 pF kick at typical, code 16](plots/kick.png)

![Mismatch at the slow corner](plots/mismatch_slow.png)

![EN swept slowly up and down at each corner](plots/en_levels.png)

![Layout of the core](ashref_core.png)

![Layout of the buffer](ashref_buffer.png)

![Layout of the bias outputs](ashref_biasout.png)

![Layout of the trim ladder](ashref_trim.png)

## Model

A real-number SystemVerilog model of VREF (model/ashref_vref.sv) is available for system simulation. It takes the supply, the temperature, EN and the decoder's tap selects, and gives VREF and the core current with the start-up delay. Its parameters come from block simulations at each corner, and model/README.md gives its equation and parameters.
