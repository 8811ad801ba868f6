# ASHREF voltage reference

ASHREF is a sub-1 V voltage reference for the analog core of a CMOS image sensor on IHP SG13G2. It uses sg13_lv MOS devices, rppd resistors and MIM capacitors only, and runs from the 1.2 V core supply. A beta-multiplier core, sized so that the fall of its threshold with temperature cancels the rise of its overdrive, sets a raw reference of about 647 mV. A two-stage buffer in unity gain drives the column ramp generator with it. It is compensated through the middle of its split input pair, so its output stage follows the supply instead of passing it to VREF. A mirror of the core current feeds four 5 µA bias sinks. A 5-bit rppd ladder below the core resistor trims VREF in steps of 0.74 to 1.15% of nominal at 27 °C.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | core supply, 1.08 to 1.32 V |
| EN | input | high enables the IP. Low or unconnected turns every current off and pulls VREF to VSS |
| TRIM[4:0] | input | trim code, 10000 (16) is midscale and the untrimmed setting |
| VREF | output | buffered reference |
| IB[3:0] | output, sink | four 5 µA sinks, each for a column bias mirror (a diode-connected PMOS to VDD) |

EN and TRIM are 1.2 V logic levels, driven by the kit's standard cells. EN may be left unconnected, because a weak pull-down inside the IP (four 0.15 µm by 10 µm NMOS gates in series, gates on VDD) holds it low from power-up. While EN is driven high the pull-down draws 0.61 µA at typical (0.48 µA at slow, 0.69 µA at fast) from the EN driver, read as the vref bench's supply current with and without it (top-level notes, extracted core). TRIM may change while EN is high. After a change of one code, allow VREF the dwell that the trim search uses (1 µs above midscale, 2 µs below it, 3 µs for the first code of a run). By the end of that dwell VREF moves by less than a tenth of the smallest step, which the trim bench checks at every corner.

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

Every row of the specification is below, with its limit and its figure at each corner. The corners are typical (tt, 1.2 V, 27 °C), slow (ss, 1.08 V, −20 °C, rppd and MIM at wcs) and fast (ff, 1.32 V, 85 °C, rppd and MIM at bcs). VREF is untrimmed (TRIM = 10000) unless a row says otherwise. The column Netlist says what was simulated. "Extracted core" means the core extracted from its drawn layout, with the trim ladder, decoder, buffer and bias outputs from their schematics. The figures come from one run of `.ci/run` on a clean clone at commit b14e783 (build/signoff/ashref/spec/values.csv and build/signoff/ashref_core/spec/values.csv), in which both configurations ended SIGNOFF PASS.

| Row | Limit | Typical | Slow | Fast | Netlist |
|---|---|---|---|---|---|
| vref_typical, vref_corners | 0.55 to 0.75 V | 0.6466 V | 0.6895 V | 0.6150 V | extracted core |
| bias_typical, worst sink against 5 µA | ≤ 10% | 2.10% | | | extracted core |
| supply_current, bias outputs loaded | ≤ 100 µA | 87.9 µA | | | extracted core |
| drift, box method, −20 to 85 °C | ≤ 250 ppm/°C | 55.0 | 49.6 | 125.5 | extracted core |
| drift_typical (stretch) | ≤ 120 ppm/°C | 55.0 | | | extracted core |
| line_regulation, 1.08 to 1.32 V | ≤ 8 mV | 1.46 | 1.28 | 1.86 | extracted core |
| trim_accuracy, after the trim search at 27 °C | ≤ 0.6% | 0.063% (code 16) | 0.096% (code 8) | 0.557% (code 21) | extracted core |
| mismatch, sigma of 40 samples | ≤ 1.5% | | 0.604% | | extracted core |
| startup, worst of 40 samples, 10 µs supply ramp | ≤ 20 µs | | 13.18 µs | | extracted core |
| startup_off, start-up current against the core's | ≤ 1% | 7.5e-5% | 8.0e-5% | 1.0e-4% | extracted core |
| phase_margin, worst of 2, 6.3 and 20 pF | ≥ 55° | 97.7° | 97.7° | 96.7° | buffer schematic |
| noise, 10 Hz to 100 kHz (stretch) | ≤ 100 µV rms | 62.1 µV | | | extracted core |
| model_agreement, −20 to 85 °C at midscale | ≤ 2 mV | 0.093 | 0.062 | 0.194 | model against extracted core |
| logic_bench, failures | 0 | 0 | | | decoder RTL and gate netlist, model |
| logic_reset, unknown outputs | 0 | 0 | | | decoder RTL and gate netlist |
| logic_setup_slack, worse of slow and fast, 5% derate | ≥ 0 ns | 6.80 ns | | | routed decoder |
| logic_hold_slack, worse of slow and fast, 5% derate | ≥ 0 ns | 1.19 ns | | | routed decoder |
| logic_routing, violations | 0 | 0 | | | routed decoder |
| core_drift, core alone with the midscale ladder | ≤ 250 ppm/°C | 54.0 | 50.4 | 124.5 | extracted core |

The logic rows are measured once, because no process corner bears on an RTL simulation, and the flow times its own slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) corners of the kit's standard-cell Liberty. The drawn core is also clean in the kit's DRC and matches its schematic in LVS.

The same run prints the aims below for the IP in an image sensor (stretch rows, which gate nothing). Supply rejection is the worse of 2 and 20 pF, and kick recovery the worst of 2 and 20 pF at codes 16 and 0.

| Aim | Target | Typical | Slow | Fast | Netlist |
|---|---|---|---|---|---|
| trimmed drift, at the code that the trim search picks at 27 °C | ≤ 250 ppm/°C | 55.0 (code 16) | 177.0 (code 8) | 265.9 (code 21), missed | extracted core |
| supply rejection, worst from 10 Hz to 10 kHz | ≥ 40 dB | 44.5 dB | 41.7 dB | 45.5 dB | extracted core |
| supply rejection at 100 kHz | ≥ 30 dB | 39.6 dB | 38.1 dB | 40.4 dB | extracted core |
| supply rejection at 1 MHz | ≥ 20 dB | 22.5 dB | 21.9 dB | 23.1 dB | extracted core |
| kick recovery, 2 pF from VSS or VDD, back within 0.6 mV | ≤ 2 µs | 0.589 µs | 0.543 µs | 0.534 µs | extracted core |
| supply current, EN unconnected from power-up | ≤ 1 µA | 0.014 µA | 0.0014 µA | 0.250 µA | extracted core |
| abs(VREF), EN unconnected | ≤ 10 mV | 0.0019 mV | 0.00004 mV | 0.018 mV | extracted core |
| decoder outputs high, EN unconnected | 0 | 0 | 0 | 0 | extracted core |

## Enable and start-up

With EN low, the decoder opens every tap of the ladder, the core's gates are pulled to their rails, the buffer's bias is cut and VREF is pulled to VSS. When EN rises, or the supply ramps up with EN high, a start-up device pushes current into the core until it conducts, and then turns itself off. Its residual current is below 1% of the core current at every corner. VREF settles within 1% in under 14 µs from the start of a 10 µs supply ramp at the slow corner, 1.08 V and −20 °C, for every one of 40 mismatch samples, at midscale and at the codes that the slow corner is trimmed to.

With EN low the IP draws 11.7 nA at typical, 1.3 nA at slow and 0.244 µA at fast, most of it the leakage of the core and the buffer at 85 °C (`signoff sim signoff/ashref.toml sink_compliance --corner typical,slow,fast --samples 0` at commit b14e783, extracted core). With EN unconnected from power-up the pull-down keeps the IP off: after a 10 µs supply ramp it draws at most 0.25 µA with VREF within 0.02 mV of VSS and no tap selected, at every corner (table above), and at most 0.99 µA while the supply ramps (en_open bench, same run).

## Trim

Each code moves VREF by 0.74 to 1.15% of nominal at 27 °C, where every part is trimmed, at all three corners (the trim bench in the CI run above), because the ladder's segments are graded so that the steps are equal in VREF rather than in resistance. At the corners' own temperatures the steps grow with the core's overdrive: the largest is 0.85% at slow, −20 °C, and 1.40% at fast, 85 °C (`signoff sim runs/crossings.toml trim_codes --corner slow` and `--corner fast`, `--samples 0`, at commit b14e783, extracted core). Higher codes give a higher VREF. Codes 0 and 31 give about −13% and +15% at typical, which covers the spread of the process and resistor corners plus three sigma of mismatch.

To trim a part, hold it at 27 °C and its operating supply with EN high, and measure VREF with the ramp generator's load in place. Start at midscale and step the code one at a time towards 647 mV, letting VREF settle for at least 2 µs after each code change below midscale and 1 µs above it. Stop when the error changes sign and keep whichever of the last two codes is closer. The residual is then at most half a step, within ±0.6% of nominal at every corner. Trim shifts the core away from its zero-TC point, so a trimmed part drifts more than an untrimmed one, and the sink and supply currents follow the code (next section).

After trim the overdrive at 27 °C is the target less the unit's threshold, so a trimmed part's drift depends on its threshold alone. The trim bench sweeps each trimmed part from −20 to 85 °C at its code. It drifts 55.0 ppm/°C at typical (code 16), 177.0 ppm/°C at slow (code 8) and 265.9 ppm/°C at fast (code 21), falling with temperature at slow and rising at fast (CI run above, extracted core). The fast corner's figure exceeds the 250 ppm/°C aim, and four mismatch samples at fast drifted 275.6 to 329.1 ppm/°C with the previous buffer. The notes on trimmed drift give the figures at the crossings and the analysis.

## Supply rejection

The table gives the rejection of supply ripple at VREF, 20·log10 of the supply's amplitude over VREF's, with the ramp generator's input on VREF. The core's own reference node (VGN) rejects only 0.3 to 2.0 dB more than VREF up to 1 MHz in the same runs, so the core sets VREF's rejection there. Above 1 MHz the rejection falls further, to its worst of 10 to 15 dB below 10 MHz. A supply step of 100 mV in 100 ns (down from 1.2 and 1.32 V, up from 1.08 V) moves VREF by at most 9.8 mV, and VREF is back within 0.6 mV in at most 0.36 µs. Every figure comes from the psrr bench in the CI run above (extracted core).

| Corner, load | 1 kHz | 10 kHz | 100 kHz | 1 MHz | Worst, 10 Hz to 10 MHz | Supply step, excursion | Back within 0.6 mV |
|---|---|---|---|---|---|---|---|
| typical, 2 pF | 44.6 dB | 44.5 dB | 39.6 dB | 22.6 dB | 14.3 dB | 9.24 mV | 0.35 µs |
| typical, 20 pF | 44.6 dB | 44.5 dB | 39.6 dB | 22.5 dB | 11.0 dB | 9.48 mV | 0.35 µs |
| slow, 2 pF | 41.7 dB | 41.7 dB | 38.1 dB | 21.9 dB | 13.8 dB | 9.31 mV | 0.36 µs |
| slow, 20 pF | 41.7 dB | 41.7 dB | 38.1 dB | 21.9 dB | 10.2 dB | 9.75 mV | 0.36 µs |
| fast, 2 pF | 45.6 dB | 45.5 dB | 40.4 dB | 23.2 dB | 14.8 dB | 8.75 mV | 0.33 µs |
| fast, 20 pF | 45.6 dB | 45.5 dB | 40.4 dB | 23.1 dB | 12.1 dB | 9.20 mV | 0.34 µs |

## Kick recovery and output limits

The ramp generator switches its sampling capacitor onto VREF. The kick bench switches a 2 pF capacitor, precharged to VSS and then to VDD, onto the settled VREF through about 100 Ω, and reads the largest excursion and the time until VREF stays within 0.6 mV (one step of a 10-bit ramp of 0.6 V). The figures come from the CI run above (extracted core). At 2 pF of load a kick from VSS first pulls VREF down by charge sharing, and the output stage then overshoots for about 20 ns, so the excursion at 2 pF is that overshoot.

| Corner, load | Code 16, from VSS | Code 16, from VDD | Code 0, from VSS | Code 0, from VDD |
|---|---|---|---|---|
| typical, 2 pF | 528 mV, 0.32 µs | 253 mV, 0.24 µs | 614 mV, 0.53 µs | 295 mV, 0.42 µs |
| typical, 20 pF | 58.1 mV, 0.30 µs | 48.7 mV, 0.27 µs | 54.2 mV, 0.59 µs | 56.9 mV, 0.55 µs |
| slow, 2 pF | 373 mV, 0.32 µs | 177 mV, 0.22 µs | 451 mV, 0.54 µs | 213 mV, 0.41 µs |
| slow, 20 pF | 60.8 mV, 0.32 µs | 33.9 mV, 0.26 µs | 59.7 mV, 0.53 µs | 40.3 mV, 0.45 µs |
| fast, 2 pF | 636 mV, 0.28 µs | 320 mV, 0.21 µs | 656 mV, 0.47 µs | 373 mV, 0.35 µs |
| fast, 20 pF | 55.5 mV, 0.32 µs | 62.6 mV, 0.30 µs | 46.5 mV, 0.53 µs | 72.9 mV, 0.52 µs |

The output stage is class A. It sources through its PMOS drive, and its sink is a mirror of the buffer's bias, which follows the core current and so the code and the corner. The table gives the DC current that VREF can source and sink while it stays within 1% and within 0.6 mV of its unloaded value, with 20 pF and the ramp generator's 200 kΩ in place (`python3 benches/output_limits.py` on the kick bench's 20 pF runs at codes 16 and 0, buffer netlist as at commit b14e783, extracted core). Don't draw a DC current into VREF beyond the sink figures, because VREF then rises towards VDD.

| Corner, code | Source within 1% | Source within 0.6 mV | Sink within 1% | Sink within 0.6 mV |
|---|---|---|---|---|
| typical, 16 | 271 µA | 13.9 µA | 39.7 µA | 11.4 µA |
| typical, 0 | 232 µA | 11.1 µA | 20.0 µA | 8.0 µA |
| slow, 16 | 258 µA | 11.4 µA | 32.0 µA | 9.4 µA |
| slow, 0 | 214 µA | 8.8 µA | 16.5 µA | 6.4 µA |
| fast, 16 | 289 µA | 16.3 µA | 51.0 µA | 13.6 µA |
| fast, 0 | 239 µA | 13.1 µA | 25.0 µA | 9.5 µA |

## Bias sinks and supply current

Each sink copies the core current, so all four and the supply follow the code and the corner. The table comes from the vref bench at each corner with TRIM at 0, 8, 16, 21 and 31 (`python3 scripts/datasheet.py --only currents`, that is `signoff sim signoff/ashref.toml vref --corner typical,slow,fast --samples 0 --at trimcode=0,8,16,21,31`, at commit b14e783, extracted core). Values are read 30 µs after EN rises, at each corner's own supply and temperature.

| Corner | TRIM | VREF (V) | Each sink (µA) | Supply (µA) |
|---|---|---|---|---|
| typical, 1.2 V, 27 °C | 0 | 0.5637 | 2.43 | 43.4 |
|  | 8 | 0.6052 | 3.62 | 63.3 |
|  | 16 | 0.6466 | 5.10 | 87.9 |
|  | 21 | 0.6795 | 6.51 | 111.2 |
|  | 31 | 0.7453 | 9.91 | 167.5 |
| slow, 1.08 V, −20 °C | 0 | 0.6197 | 1.85 | 35.0 |
|  | 8 | 0.6549 | 2.77 | 50.6 |
|  | 16 | 0.6895 | 3.91 | 69.8 |
|  | 21 | 0.7168 | 4.97 | 87.8 |
|  | 31 | 0.7701 | 7.50 | 130.5 |
| fast, 1.32 V, 85 °C | 0 | 0.5102 | 3.25 | 56.1 |
|  | 8 | 0.5620 | 4.86 | 82.5 |
|  | 16 | 0.6150 | 6.92 | 116.2 |
|  | 21 | 0.6582 | 8.89 | 148.6 |
|  | 31 | 0.7472 | 13.80 | 229.2 |

The trim search at 27 °C picks code 16 at typical, 8 at slow and 21 at fast, so a trimmed part at the fast corner draws about 149 µA at 85 °C and its sinks carry about 8.9 µA. Only the supply current at typical, 1.2 V, 27 °C is specified (at most 100 µA). Size the column bias mirrors for sink currents of 1.8 to 14 µA over every code and corner, or 2.8 to 8.9 µA for parts trimmed at 27 °C.

Each sink stays within 5% of its current at the column load down to an IB voltage of 0.308 V at typical, 0.246 V at slow and 0.385 V at fast (midscale), against 0.683, 0.527 and 0.841 V at the column load itself (`signoff sim signoff/ashref.toml sink_compliance --corner typical,slow,fast --samples 0` at commit b14e783, extracted core).

## Area

The core (beta-multiplier, its mirror, the start-up device and R0) is drawn in a common-centroid array with dummy units, 7078 µm², and passes the kit's DRC and LVS. The trim ladder, the decoder, the buffer and the bias outputs are not drawn yet, so their area is not given. The decoder through the stock digital flow has 777 µm² of cells.

## Curves

Every plot is made by scripts/datasheet.py from the runs it names in its footer (`make datasheet`), on the extracted core with the other blocks from their schematics. The runs were made on a clean clone at commit b14e783, whose CI run gives the tables above. The histogram's 40 samples give the same sigma as the mismatch row of that CI run, 0.604%.

![VREF against temperature](plots/vref_temperature.png)

![VREF against supply](plots/vref_supply.png)

![VREF against trim code](plots/vref_trim.png)

![Start-up at the slow corner](plots/startup_slow.png)

![Buffer loop gain and phase](plots/loop_gain.png)

![Mismatch at the slow corner](plots/mismatch_slow.png)

![Layout of the core](ashref_core.png)

## Model

A real-number SystemVerilog model of VREF (model/ashref_vref.sv) is available for system simulation. It takes the supply, the temperature, EN and the decoder's tap selects, and gives VREF and the core current with the start-up delay. Its parameters come from block simulations at each corner, and model/README.md gives its equation and parameters.
