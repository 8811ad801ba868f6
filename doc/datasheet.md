# ASHREF voltage reference

ASHREF is a sub-1 V voltage reference for the analog core of a CMOS image sensor on IHP SG13G2. It uses sg13_lv MOS devices, rppd resistors and MIM capacitors only, and runs from the 1.2 V core supply. A beta-multiplier core, sized so that the fall of its threshold with temperature cancels the rise of its overdrive, sets a raw reference of about 647 mV. A two-stage Miller buffer in unity gain drives the column ramp generator with it. A mirror of the core current feeds four 5 µA bias sinks. A 5-bit rppd ladder below the core resistor trims VREF in steps of about 0.9% of nominal.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | core supply, 1.08 to 1.32 V |
| EN | input | high enables the IP. Low turns every current off and pulls VREF to VSS |
| TRIM[4:0] | input, static | trim code, 10000 (16) is midscale and the untrimmed setting |
| VREF | output | buffered reference |
| IB[3:0] | output, sink | four 5 µA sinks, each for a column bias mirror (a diode-connected PMOS to VDD) |

EN and TRIM are 1.2 V logic levels, driven by the kit's standard cells. TRIM must be held while EN is high, and EN must be driven low from power-up, because the decoder's outputs are undefined while EN floats.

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

Every row of the specification is below, with its limit and its figure at each corner. The corners are typical (tt, 1.2 V, 27 °C), slow (ss, 1.08 V, −20 °C, rppd and MIM at wcs) and fast (ff, 1.32 V, 85 °C, rppd and MIM at bcs). VREF is untrimmed (TRIM = 10000) unless a row says otherwise. The column Netlist says what was simulated. "Extracted core" means the core extracted from its drawn layout, with the trim ladder, decoder, buffer and bias outputs from their schematics. The figures come from one run of `.ci/run` on a clean clone at commit 88c63fe (build/signoff/ashref/spec/values.csv and build/signoff/ashref_core/spec/values.csv), in which both configurations ended SIGNOFF PASS.

| Row | Limit | Typical | Slow | Fast | Netlist |
|---|---|---|---|---|---|
| vref_typical, vref_corners | 0.55 to 0.75 V | 0.6465 V | 0.6891 V | 0.6152 V | extracted core |
| bias_typical, worst sink against 5 µA | ≤ 10% | 2.10% | | | extracted core |
| supply_current, bias outputs loaded | ≤ 100 µA | 83.3 µA | | | extracted core |
| drift, box method, −20 to 85 °C | ≤ 250 ppm/°C | 57.8 | 48.0 | 128.7 | extracted core |
| drift_typical (stretch) | ≤ 120 ppm/°C | 57.8 | | | extracted core |
| line_regulation, 1.08 to 1.32 V | ≤ 8 mV | 1.51 | 1.41 | 1.81 | extracted core |
| trim_accuracy, after the trim search at 27 °C | ≤ 0.6% | 0.077% (code 16) | 0.032% (code 8) | 0.538% (code 21) | extracted core |
| mismatch, sigma of 40 samples | ≤ 1.5% | | 0.566% | | extracted core |
| startup, worst of 40 samples, 10 µs supply ramp | ≤ 20 µs | | 13.3 µs | | extracted core |
| startup_off, start-up current against the core's | ≤ 1% | 7.5e-5% | 8.0e-5% | 1.0e-4% | extracted core |
| phase_margin, worst of 2, 6.3 and 20 pF | ≥ 55° | 85.0° | 86.0° | 84.1° | buffer schematic |
| noise, 10 Hz to 100 kHz (stretch) | ≤ 100 µV rms | 61.3 µV | | | extracted core |
| model_agreement, −20 to 85 °C at midscale | ≤ 2 mV | 0.100 | 0.075 | 0.207 | model against extracted core |
| logic_bench, failures | 0 | 0 | | | decoder RTL and gate netlist, model |
| logic_reset, unknown outputs | 0 | 0 | | | decoder RTL and gate netlist |
| logic_setup_slack, worse of slow and fast, 5% derate | ≥ 0 ns | 6.80 ns | | | routed decoder |
| logic_hold_slack, worse of slow and fast, 5% derate | ≥ 0 ns | 1.19 ns | | | routed decoder |
| logic_routing, violations | 0 | 0 | | | routed decoder |
| core_drift, core alone with the midscale ladder | ≤ 250 ppm/°C | 54.0 | 50.4 | 124.5 | extracted core |

The logic rows are measured once, because no process corner bears on an RTL simulation, and the flow times its own slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) corners of the kit's standard-cell Liberty. The drawn core is also clean in the kit's DRC and matches its schematic in LVS.

## Enable and start-up

With EN low, the decoder opens every tap of the ladder, the core's gates are pulled to their rails, the buffer's bias is cut and VREF is pulled to VSS. When EN rises, or the supply ramps up with EN high, a start-up device pushes current into the core until it conducts, and then turns itself off. Its residual current is below 1% of the core current at every corner. VREF settles within 1% in under 14 µs from the start of a 10 µs supply ramp at the slow corner, 1.08 V and −20 °C, for every one of 40 mismatch samples, at midscale and at the codes that the slow corner is trimmed to.

## Trim

Each code moves VREF by about 0.9% of nominal (at most 1.2% at any corner), because the ladder's segments are graded so that the steps are equal in VREF rather than in resistance. Higher codes give a higher VREF. Codes 0 and 31 give about −13% and +15% at typical, which covers the spread of the process and resistor corners plus three sigma of mismatch.

To trim a part, hold it at 27 °C and its operating supply with EN high, and measure VREF with the ramp generator's load in place. Start at midscale and step the code one at a time towards 647 mV, letting VREF settle for at least 2 µs after each code change below midscale and 1 µs above it. Stop when the error changes sign and keep whichever of the last two codes is closer. The residual is then at most half a step, within ±0.6% of nominal at every corner. Trim shifts the core away from its zero-TC point, so a trimmed part drifts more than an untrimmed one, and the sink and supply currents follow the code (next section).

## Bias sinks and supply current

Each sink copies the core current, so all four and the supply follow the code and the corner. The table comes from the vref bench at each corner with TRIM at 0, 8, 16, 21 and 31 (`python3 scripts/datasheet.py --only currents`, that is `signoff sim signoff/ashref.toml vref --corner typical,slow,fast --samples 0 --at trimcode=0,8,16,21,31`, at commit 521368c, extracted core). Values are read 60 µs after EN rises, at each corner's own supply and temperature.

| Corner | TRIM | VREF (V) | Each sink (µA) | Supply (µA) |
|---|---|---|---|---|
| typical, 1.2 V, 27 °C | 0 | 0.5635 | 2.43 | 40.7 |
| | 8 | 0.6051 | 3.62 | 59.6 |
| | 16 | 0.6465 | 5.10 | 83.3 |
| | 21 | 0.6795 | 6.51 | 105.6 |
| | 31 | 0.7454 | 9.91 | 159.6 |
| slow, 1.08 V, −20 °C | 0 | 0.6192 | 1.85 | 32.3 |
| | 8 | 0.6544 | 2.77 | 47.1 |
| | 16 | 0.6891 | 3.91 | 65.4 |
| | 21 | 0.7164 | 4.97 | 82.6 |
| | 31 | 0.7698 | 7.50 | 123.3 |
| fast, 1.32 V, 85 °C | 0 | 0.5102 | 3.25 | 53.1 |
| | 8 | 0.5622 | 4.86 | 78.5 |
| | 16 | 0.6152 | 6.92 | 110.9 |
| | 21 | 0.6585 | 8.89 | 142.2 |
| | 31 | 0.7477 | 13.80 | 219.8 |

The trim search at 27 °C picks code 16 at typical, 8 at slow and 21 at fast, so a trimmed part at the fast corner draws about 142 µA at 85 °C and its sinks carry about 8.9 µA. Only the supply current at typical, 1.2 V, 27 °C is specified (at most 100 µA). Size the column bias mirrors for sink currents of 1.8 to 14 µA over every code and corner, or 2.8 to 8.9 µA for parts trimmed at 27 °C.

## Area

The core (beta-multiplier, its mirror, the start-up device and R0) is drawn in a common-centroid array with dummy units, 7078 µm², and passes the kit's DRC and LVS. The trim ladder, the decoder, the buffer and the bias outputs are not drawn yet, so their area is not given. The decoder through the stock digital flow has 777 µm² of cells.

## Curves

Every plot is made by scripts/datasheet.py from the runs it names in its footer (`make datasheet`), on the extracted core with the other blocks from their schematics. The runs were made at commits 1abbe69 (temperature, supply, trim, start-up and loop gain) and dfc0fda (mismatch). Their circuits and benches are those of 88c63fe, whose CI run gives the table above, except that the start-up post-script now also prints the final R0 drop. The histogram's 40 samples give the same sigma as the mismatch row of that CI run, 0.566%, to every printed digit.

![VREF against temperature](plots/vref_temperature.png)

![VREF against supply](plots/vref_supply.png)

![VREF against trim code](plots/vref_trim.png)

![Start-up at the slow corner](plots/startup_slow.png)

![Buffer loop gain and phase](plots/loop_gain.png)

![Mismatch at the slow corner](plots/mismatch_slow.png)

![Layout of the core](ashref_core.png)

## Model

A real-number SystemVerilog model of VREF (model/ashref_vref.sv) is available for system simulation. It takes the supply, the temperature, EN and the decoder's tap selects, and gives VREF and the core current with the start-up delay. Its parameters come from block simulations at each corner, and model/README.md gives its equation and parameters.
