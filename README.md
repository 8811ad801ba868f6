# ASHREF

ASHREF is a sub-1 V, MOS-only voltage reference for the analog core of a CMOS image sensor on IHP SG13G2. It runs from the 1.2 V core supply (1.08 to 1.32 V, −20 to 85 °C) with sg13_lv devices only. A beta-multiplier core, sized so that the threshold's fall with temperature cancels the rise of its overdrive, sets a raw reference at the gate of its unit NMOS. A two-stage buffer in unity gain, compensated through a common-gate device of its own so that the supply does not reach VREF through it and its loop falls well below unity beyond the crossing, drives the column ramp generator with it, and a mirror of the core current feeds four 5 µA bias sinks. A 5-bit rppd ladder in series with the core resistor trims VREF, and it sits at midscale (TRIM = 10000) when untrimmed.

```
 VDD ─┬──────────────────────────────────────┬──────────────────┐
      │                                      │                  │
  ┌───┴──────────┐  IREF  ┌───────────────┐  │                  │
  │ ashref_core  ├───────►│ ashref_biasout├──► IB[3:0]          │
  │ mirror and   │◄───────┤ diode, sinks, │◄── EN               │
  │ its copies,  │  ENI   │ EN inverters  │                     │
  │ cascode bias │        └───────────────┘ IBUF ┌──────────────┴┐
  │ start-up     ├─────────────────────────────► │ ashref_buffer ├──► VREF
  │ M1 : M2 = K  │ VGN (raw reference) ──────────►│ (unity gain)  │
  │ R0           │                                └───────────────┘
  │              │  RB    ┌─────────────┐ SEL[31:0] ┌────────────────┐
  └──────────────┴───────►│ ashref_trim ├◄──────────┤ ashref_trimdec │◄── TRIM[4:0], ENI
                          │ rppd ladder │           │ (SystemVerilog)│
                          └──────┬──────┘           └────────────────┘
                                VSS
```

## Blocks

Each analog block is one subcircuit in spice/, drawn by one short klayout.db script in layout/ and signed off alone by its own configuration in signoff/, whose one row is judged on its extracted layout. In the whole IP (signoff/ashref.toml) every drawn block is simulated from its extracted layout. The pin EN reaches only the bias outputs, whose inverter pair hands ENI to the core, the buffer and the decoder.

| Block | Ports, in order | Drawn by | Its own configuration and row |
|---|---|---|---|
| ashref_core | VDD VSS EN VGN IREF IBUF RB | layout/ashref_core.py | signoff/ashref_core.toml, core_drift |
| ashref_biasout | VDD VSS EN IREF IB0 IB1 IB2 IB3 ENI | layout/ashref_biasout.py | signoff/ashref_biasout.toml, sinks_typical |
| ashref_buffer | VDD VSS EN INP INN OUT IBUF | layout/ashref_buffer.py | signoff/ashref_buffer.toml, buffer_phase_margin |
| ashref_trim | RB VSS VDD SEL0 to SEL31 | layout/ashref_trim.py | signoff/ashref_trim.toml, ladder_drift |
| ashref_trimdec | VDD VSS EN TRIM0 to TRIM4 SEL0 to SEL31 | rtl/ashref_trimdec.sv, synthesised to the kit's standard cells | none (its rows are in signoff/ashref.toml) |

## Results

Every figure below comes from one run of `.ci/run` (that is, `make test` with its `signoff run` on the five configurations in signoff/) on a clean clone at commit f5a6227, with HOME empty and the system's PATH only (python3 the distribution's 3.13) and the shared lock beside the clone, which writes them to build/signoff/CONFIG/spec/values.csv. Later commits change documents and signoff/pending only. The corners are the specification's: typical (tt, 1.2 V, 27 °C), slow (ss, 1.08 V, −20 °C, rppd and MIM at wcs) and fast (ff, 1.32 V, 85 °C, bcs). The column Netlist says what was simulated, and every figure comes from transistors except model_agreement, which compares the model with them. "Extracted blocks" means that the core, the buffer, the bias outputs and the trim ladder are each simulated from the netlist extracted from its drawn layout, and the decoder from its gate netlist: the deck benches get every drawn block from signoff, and the command benches (trim, stability, startup_sense, psrr, kick, noise, model) get their own cell from signoff and the other drawn blocks from `make extracted`. signoff still prints "met on the schematic" for the rows of deck benches, because the decoder is not drawn. "Block alone" means the block's own configuration, which extracts that block alone and takes the others from their schematics. To rerun one row at one corner, use `signoff sim signoff/ashref.toml BENCH --corner CORNER --samples 0`.

| Row | Limit | Typical | Slow | Fast | Netlist | Bench | State |
|---|---|---|---|---|---|---|---|
| vref_typical, vref_corners | 0.55 to 0.75 V | 0.6464 V | 0.6891 V | 0.6150 V | extracted blocks | vref | met |
| bias_typical | ≤ 10% | 2.09% | | | extracted blocks | vref | met |
| supply_current | ≤ 100 µA | 93.4 µA | | | extracted blocks | vref | met |
| mismatch (sigma of 40 samples) | ≤ 1.5% | | 0.446% | | extracted blocks | vref | met |
| drift | ≤ 250 ppm/°C | 55.9 | 49.4 | 126.9 | extracted blocks | drift | met |
| drift_typical (stretch) | ≤ 120 ppm/°C | 55.9 | | | extracted blocks | drift | met |
| line_regulation | ≤ 8 mV | 1.53 | 1.41 | 1.85 | extracted blocks | line | met |
| trim_accuracy (27 °C) | ≤ 0.6% | 0.093% (code 16) | 0.028% (code 8) | 0.558% (code 22) | extracted blocks | trim | met |
| startup (worst of 40 samples) | ≤ 20 µs | | 14.95 µs | | extracted blocks | startup | met |
| startup_sense_low (sense device's threshold 3.4 sigma low, no other mismatch) | ≤ 20 µs | | 13.91 µs | | extracted blocks | startup_sense | met |
| startup_off | ≤ 1% | 7.5e-5% | 8.0e-5% | 1.0e-4% | extracted blocks | startup | met |
| phase_margin (2, 6.3, 20 pF) | ≥ 55° | 93.0° | 94.4° | 91.3° | extracted blocks | stability | met (worst load, 20 pF) |
| noise (stretch, 10 Hz to 100 kHz) | ≤ 100 µV rms | 67.2 µV | | | extracted blocks | noise | met |
| model_agreement (−20 to 85 °C, midscale) | ≤ 2 mV | 0.098 | 0.069 | 0.217 | model against extracted blocks | model | met |
| logic_bench (failures) | 0 | 0 | | | decoder RTL and gate netlist, model | logic | met |
| logic_reset (unknown outputs) | 0 | 0 | | | decoder RTL and gate netlist | logic | met |
| logic_setup_slack (worse of slow and fast, 5% derate) | ≥ 0 ns | 6.80 ns | | | routed decoder | flow | met |
| logic_hold_slack (worse of slow and fast, 5% derate) | ≥ 0 ns | 1.19 ns | | | routed decoder | flow | met |
| logic_routing (violations) | 0 | 0 | | | routed decoder | flow | met |
| core_drift (core alone, midscale load) | ≤ 250 ppm/°C | 54.1 | 50.4 | 124.5 | core alone | core | met |
| buffer_phase_margin (2, 6.3, 20 pF) | ≥ 55° | 93.0° | 94.4° | 91.3° | buffer alone | stability | met (worst load, 20 pF) |
| sinks_typical (worst sink) | ≤ 10% | 2.09% | | | bias outputs alone | vref | met |
| ladder_drift | ≤ 250 ppm/°C | 56.08 | 49.35 | 126.9 | ladder alone | drift | met |
| DRC, LVS and extraction of each block | 0 errors, match | pass | | | layout | drc, lvs, pex | met on all four |

The project's own aims for the IP as an image sensor uses it are stretch rows of signoff/ashref.toml. Every CI run prints them, and none of them gates the verdict. The supply rejection and kick figures are the worst of 2 and 20 pF at codes 16 and 0, and the loop figures the worst of their loads, from the same run.

| Aim (stretch row) | Limit | Typical | Slow | Fast | Netlist | Bench | State |
|---|---|---|---|---|---|---|---|
| trimmed_drift (at the code that the trim search picks at 27 °C) | ≤ 250 ppm/°C | 55.94 (code 16) | 176.7 (code 8) | 298.6 (code 22) | extracted blocks | trim | missed at fast, in signoff/pending |
| psrr_low (worst from 10 Hz to 10 kHz) | ≥ 40 dB | 44.11 | 40.96 | 45.54 | extracted blocks | psrr | met |
| psrr_100k | ≥ 30 dB | 36.32 | 34.61 | 37.86 | extracted blocks | psrr | met |
| psrr_1meg | ≥ 20 dB | 22.66 | 22.42 | 22.86 | extracted blocks | psrr | met |
| kick_recovery (2 pF from VSS or VDD, back within 0.6 mV) | ≤ 2 µs | 0.766 µs | 1.246 µs | 0.484 µs | extracted blocks | kick | met |
| gain_margin (2, 6.3 and 20 pF, midscale) | ≥ 10 dB | 21.61 | 21.46 | 21.69 | extracted blocks | stability | met |
| loop_peaking (peak of 1/\|1+T\|, 2, 6.3 and 20 pF) | ≤ 1.5 | 1.175 | 1.184 | 1.170 | extracted blocks | stability | met |
| gain_margin_codes (2 and 20 pF, codes 0 and 31) | ≥ 10 dB | 20.96 | 20.60 | 21.34 | extracted blocks | stability | met |
| loop_peaking_codes (2 and 20 pF, codes 0 and 31) | ≤ 1.5 | 1.187 | 1.198 | 1.176 | extracted blocks | stability | met |
| en_open_current (EN unconnected from power-up) | ≤ 1 µA | 0.015 µA | 0.0015 µA | 0.2665 µA | extracted blocks | en_open | met |
| en_open_vref | ≤ 10 mV | 0.0022 mV | 0.00004 mV | 0.017 mV | extracted blocks | en_open | met |
| en_open_sel (decoder outputs above half the supply) | 0 | 0 | 0 | 0 | extracted blocks | en_open | met |

In that run every configuration ended SIGNOFF PASS: signoff/ashref.toml with all 18 spec items met and its lock check passed, and each block's own configuration with DRC (zero errors in the kit's deck), LVS, extraction, its row and its lock check. The blocks' areas are 8151.4 µm² (core), 14660 µm² (buffer), 3581.9 µm² (bias outputs) and 3061.2 µm² (ladder). The logic rows are measured once, in column Typical, because no process corner bears on an RTL simulation and the flow times its own slow and fast corners. Every planted fault is caught in the same run. In signoff/ashref.toml the buffer's input pair swapped in its layout script and schematic alike (tests/faults/buffer_inputs_swapped.patch) fails vref_typical at 1.19 V on the redrawn buffer, R0 drawn and written with 15.9 µm segments instead of 19.5 µm (tests/faults/r0_wrong_length.patch) fails bias_typical at 23.3%, the decoder's one-hot index off by one (tests/faults/trim_index_off_by_one.patch) fails logic_bench with 195 failures, and the start-up device's gate drawn on enb (tests/faults/startup_gate_on_enb.patch) fails bias_typical at 99.99%, because the sinks of a dead core carry nothing. In signoff/ashref_core.toml a unit of M2 left with its drain open in the layout script (tests/faults/open_m2_drain.patch) fails LVS. The kit-rule script finds no violation on any of the four drawn blocks.

The datasheet (doc/datasheet.md) gives the same tables with the pins, the operating conditions, the trim procedure and the trimmed drift, the supply rejection to 100 MHz, the kick recovery with its excursions and the output's source and sink limits, the buffer's loop gain to 1 GHz, the disabled current, the unconnected EN and EN's input levels from a slow sweep of the pin (design bench en_levels, outside CI), the sink and supply currents over corners and codes with the sinks' compliance, and the curves in doc/plots.

The crossings of process, passives, supply and temperature, 300 mismatch samples of VREF, the trim search on 40 samples at four corners and start-up on 40 samples at codes 0 and 31 are run outside CI; doc/notes/crossings.md holds every case with its figure and command. The crossings and the 40-sample start-up at codes 0 and 31 were last run on the drawn blocks of this run's circuit, at commit 936ece4 (the line cases again at 4ec3dd7, after the line bench's nodeset on startgate, with the same figures). The 300-sample VREF set was last run at commit 9eb2d02, whose core differs only in its start-up sense, then a single 0.3 by 0.13 µm NMOS. Every case meets its own rows, with a gain margin of at least 20.86 dB and a peak of 1/|1+T| of at most 1.195 in every stability case, while the trimmed drift misses its aim at both ff crossings (284.5 and 285.6 ppm/°C). VREF's sigma on 300 samples at slow is 0.644%, and the sampled parts start in 12.79 to 15.64 µs. The four 40-sample trim searches ran on the Miller-compensated buffer from its schematic with the extracted core, before the split pair, the common-gate branch, the EN pull-down and the drawn blocks, and were not run again. The core, the buffer, the trim search, the stability bench and the start-up bench are described in doc/notes, with the block-level figures that led to each size.

## Running it

You need the tools below on your PATH and the IHP SG13G2 PDK under `$PDK_ROOT`.

```
make sim         # build, then VREF, its drift and the supply current at typical
make test        # build, unit tests, kit rules, then signoff run on every configuration in signoff/
```

`make build` synthesises the trim decoder, draws the four analog blocks (build/layout/BLOCK.gds, from layout/BLOCK.py, each KLayout run with its own temporary folder) and extracts each of them with `signoff extract` into build/extracted/BLOCK.spice, which also matches it to its schematic. signoff hands a command bench (trim, stability, startup_sense, psrr, kick, noise, model) its one cell, so those benches of signoff/ashref.toml, run with `--drawn`, take every other drawn block from these netlists and refuse one older than its layout or schematic. `make sim` then runs the vref and drift benches at typical, printing VREF after EN rises, the drift in ppm/°C and the supply current. `make test` is the command that CI runs. `.ci/run` makes a virtual environment in build/venv with the system's site packages (the kit-rule script imports klayout), installs pytest into it and puts it first on PATH, so the same python3 runs the tests, the benches and the scripts even where the distribution's python3 refuses pip (PEP 668). It installs make and python3-venv from the distribution when they are missing, checks the tools and calls `make test`. It fails when a configuration's last line is anything but SIGNOFF PASS or SIGNOFF OPEN. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. On a clean clone at commit f5a6227, with HOME empty and PATH=/usr/local/bin:/usr/bin:/bin, `.ci/run` took 1304 s (21.7 minutes) on this machine's 8 cores (`nproc` is 8), 104 s over the budget of 20 minutes on 8 cores (listed in signoff/pending), 1300 s of it in `make test`. Of that, signoff/ashref.toml took 1118 s for its spec rows and 41 s for its four planted faults, the four block configurations took about 2 minutes together, and the build, the extractions, the unit tests and the kit rules took the rest. The spec rows took 908 s at c9ff37a with the same benches but for startup_sense, which adds one run of about 68 s on one core. How the rest of the rise divides between the benches was not measured. The same circuit took 1095 s at c9ff37a and 1185 s at 87db2ee, so two runs can differ by about 90 s. A second clean-clone run at ab3f25e, after the threshold-shift lines of two benches were shared and a comment and documents changed, took 1345 s (1130 s for the spec rows, 44 s for the faults), ended SIGNOFF PASS on all five configurations with every fault caught, and printed the same figures as the run at f5a6227. The faults are aimed at short rows, so each reruns one bench at typical.

These targets are not part of CI:

| Target | What it does |
|---|---|
| `make layout`, `make picture` | redraw every block, and write doc/BLOCK.png for each |
| `make extracted` | extract every drawn block with `signoff extract` (also part of `make build`) |
| `make kit-rules` | the kit's latch-up rule LU.b and the wide-metal spacing rules, measured on every drawn block by scripts/kit_rules.py (also part of `make test`) |
| `make core-curves JOBS=N` | VGN of the drawn core against the ladder length at every corner and crossing, into runs/core_curves.txt, which the ladder generator reads |
| `make generated` | checks that spice/ashref_trim.spice is what scripts/gen_trim.py writes from that file (also part of `make test`) |
| `make crossings JOBS=N` | each block's shortest bench at the five crossings of process, passives, supply and temperature (runs/crossings.toml) |
| `make mismatch JOBS=N` | 300 mismatch samples of VREF at slow, M1's threshold raised by 10 mV, the trim search on 40 samples at four corners and start-up on 40 samples at codes 0 and 31 |
| `make model-records` | the model bench at typical, slow and fast, then the model over every code from −20 to 85 °C and over 1.08 to 1.32 V, into runs/model (model/README.md) |
| `make flow` | the trim decoder through the stock OpenROAD flow into build/flow, with its slack and violations (doc/notes/flow.md) |
| `make datasheet JOBS=N` | the benches behind the datasheet's curves and currents, run with `signoff sim` into build/datasheet, and the plots in doc/plots (scripts/datasheet.py, which needs matplotlib) |

The crossings and mismatch targets write runs/results/CASE.txt and the tables of doc/notes/crossings.md. On 8 cores the crossings take about 10 minutes and the mismatch sets about 2 hours, most of it in the four 40-sample trim searches (doc/notes/crossings.md gives each case's time).

| Tool | Use |
|---|---|
| signoff | the project's sign-off command (required). Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 | every bench, through signoff |
| KLayout 0.30 with its Python module | the blocks' layout scripts, their pictures and the kit-rule script |
| Yosys with read_slang | synthesis of the trim decoder to the kit's standard cells |
| Verilator 5 | the real-number model in the model and logic benches |
| Icarus Verilog 13 | the reset test of the trim decoder |
| OpenROAD-flow-scripts in $FLOW_HOME, with OpenROAD | the decoder's stock flow and its timing |
| Python 3.11 or newer, with python3-venv, and pytest | measurement scripts and their tests (`.ci/run` installs pytest into build/venv) |
| matplotlib | the datasheet's plots (`make datasheet` only) |
| GNU make | the targets above |

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per block, and the top cell ashref.spice |
| layout/ | one layout script for each drawn block, and the layer table, kit PCell calls and tap strip that they share (parts.py) |
| rtl/ | the trim decoder in SystemVerilog, and its testbenches in rtl/tb/ |
| model/ | the real-number SystemVerilog model of VREF and its guide, and its testbench in model/tb/ |
| flow/ | the decoder's configuration and constraints for the stock OpenROAD flow |
| scripts/ | decoder synthesis and its pin-order check, the KLayout build that gives each run its own temporary folder, the trim ladder's generator and its curves, the kit-rule script, the crossing cases, the decoder's flow script and the datasheet's plots |
| benches/ | the decks and command benches that rows judge, a line each in benches/README.md |
| benches/post/ | the post-scripts that turn a bench's run folder into figures |
| benches/design/ | the design benches that no row judges, behind the notes and the datasheet's limits (core curves, buffer loop alone, sink compliance, EN input levels, start-up release, output limits, supply paths, leakage, noise by device, threshold shift) |
| benches/common/ | the testbeds and loads that every bench shares (fixtures.inc), the nominal values (nominal.param) and the command benches' helpers (command_deck.py) |
| measure/ | the measurement code that turns waveforms and sweeps into figures |
| tests/ | tests of the measurement code and the scripts, with their inputs in tests/cases/ or written at run time by tests/traces.py, and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the pending list |
| runs/ | the configuration of the crossings and mismatch runs, their results, the core's curves for the ladder generator (runs/core_curves.txt) and the model's records (runs/model) |
| doc/ | the datasheet and its plots, the design review, the design and layout notes of each block and the pictures of the drawn blocks |
