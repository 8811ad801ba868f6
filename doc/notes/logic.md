# Logic bench

The logic bench checks the trim decoder (ashref_trimdec) by itself and with the real-number model of VREF (ashref_vref). It is the command bench `logic` in signoff/ashref.toml and runs `python3 benches/logic_run.py`. No process corner bears on it, so it runs once, at typical, and prints two figures.

| Figure | Row | Counts |
|---|---|---|
| failures | logic_bench | failed checks of the Verilator bench, plus reset test steps whose SEL is known but wrong |
| unknown_outputs | logic_reset | SEL bits that are unknown in the reset test once EN is driven, RTL and gates together |

You can run it alone with `signoff sim signoff/ashref.toml logic --corner typical`. It takes about 7 s, of which 6.6 s is the C++ build of the Verilator model on one job. Every tool's output is kept in the run folder (logic_build.log, logic_tb.log, reset_rtl.log, reset_gates.log and their build logs), and the Verilator objects are built there too.

## Verilator bench

rtl/tb/logic_tb.sv instantiates the decoder RTL and the model, with the model's parameters left at their defaults. It reads the start-up time from the model's STARTUP_NS and runs at a 1.2 V supply. The checks are these:

- With EN low, every code gives SEL all low and VREF at 0.
- After EN rises, every code gives its own tap alone at once. VREF is 0 at once and 1 ns before the start-up time, and above 0 at 1 ns after it. When EN falls, SEL and VREF return to 0.
- When EN goes low halfway through a start-up and rises again 100 ns later, VREF stays 0 until a whole start-up time after the second rise.
- Once settled, at −20, 27 and 85 °C, every code from 0 to 31 gives its own tap alone and a VREF between 0 and VDD. Each code's VREF must be strictly above the one below.

Each failed check is printed as a line beginning with FAIL, and the bench ends with `checks = N` and `failures = N`. The script refuses a log whose failure count differs from its FAIL lines, or that has no count or no checks. A compile error, a simulator crash or a Verilator warning makes the script exit non-zero, and then it prints no figure. Note that a lint warning in the model stops the bench too, because Verilator treats warnings as fatal by default.

## Reset test

rtl/tb/reset_tb.sv runs in Icarus Verilog, on the RTL and on the synthesised netlist that `make build` writes (build/trimdec/ashref_trimdec.v). The kit's cell models have no supply pins, so the script writes a copy of the netlist without them into the run folder and reads the kit's cell file as a library. The bench fails if the netlist is missing. The netlist is not rebuilt by the bench, so remake it after changing the RTL (the Makefile's test target builds first).

The test starts with TRIM and EN undriven (z) and reports what SEL does then, without counting it, because the decoder has no defined output before EN is driven. It then drives EN low, first with TRIM undriven and then with TRIM unknown, and steps TRIM through every code with EN low and again with EN high. It ends with EN low. At each of these 67 steps, every SEL bit is checked with `$isunknown`. The unknown bits are summed, and a known SEL that differs from the expected one counts as a wrong step.

Icarus prints "sorry: ifnone with an edge-sensitive path is not supported" for specify blocks in the kit's cell file. Specify blocks are ignored unless Icarus runs with -gspecify, so the script accepts exactly that message. Any other compiler output fails the bench.

## Results

Run with `signoff sim signoff/ashref.toml logic --corner typical` on the RTL and the 45-cell netlist from `make build`:

| Part | Steps or checks | Failed | Unknown once EN is driven | Power-up, nothing driven |
|---|---|---|---|---|
| Verilator bench | 552 checks | 0 | | |
| Reset test, RTL | 67 steps | 0 | 0 | 0 of 32 unknown |
| Reset test, gates | 67 steps | 0 | 0 | 32 of 32 unknown |

The figures were failures = 0 and unknown_outputs = 0.

The two views disagree at power-up. The RTL's `if (EN)` takes the else branch when EN is z, so it shows SEL all low, while the gates show every output unknown. The gate result is the true one. SEL is defined only once EN is driven, so whatever drives EN must hold it low from power-up. With EN low, the gates hold every SEL low even when TRIM is undriven or unknown.

## Planted fault

tests/faults/trim_index_off_by_one.patch makes the decoder select the tap one above the code (`SEL[TRIM + 5'd1]`), so code 31 wraps round to tap 0. Its [[fault]] entry aims at logic_bench, and its build remakes the decoder netlist (`make build/trimdec/ashref_trimdec.spice`) so that the gate-level reset test sees the patched decoder as well. The Verilator bench reads the RTL directly and catches the fault without that build.

The patch was applied to a scratch copy of the project, the netlist was remade, and the bench was run with `signoff sim` at typical:

| Copy | failures | unknown_outputs | logic_bench |
|---|---|---|---|
| without the patch | 0 | 0 | met |
| with the patch | 195 (131 Verilator, 32 RTL, 32 gates) | 0 | missed |

The bench also exited non-zero, with no figure, when the gate netlist had been removed, when the model had a syntax error, and when the testbench's failure count line had been removed.

## Failures met

- The first draft named its check task `expect`, which is a SystemVerilog keyword, and did not compile. The task is now called `check`.
- Verilator stopped on ZERODLY warnings for delays computed from the start-up time. The bench now builds with `--sched-zero-delay`, which keeps zero delays correct if any occur.
- The cut-short start-up check first read VREF exactly at the start-up time after the second rise, where the order of the test and the model's timer is not defined. That gave one false failure. Every start-up check now reads 1 ns either side of the start-up time.
