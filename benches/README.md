# Benches that rows judge

Every file here is a deck or a command bench whose figures a row of signoff/ashref.toml (or of its locked limits), of signoff/ashref_core.toml or of runs/crossings.toml judges. Their post-scripts are in post/, the design benches that no row judges in design/, and the loads, nominal values and helpers that all of them share in common/. The SystemVerilog testbenches sit with the logic they test, in rtl/tb/ and model/tb/.

| File | What it measures | Rows |
|---|---|---|
| vref.sp | VREF 29 µs after EN rises, its distance from nominal, the worst sink against 5 µA and the supply current | vref_typical, vref_corners, bias_typical, mismatch, supply_current |
| drift.sp | VREF and R0's drop in a DC sweep from 85 to −20 °C (post/sweep_post.py drift) | drift, drift_typical |
| line.sp | VREF and R0's drop in a DC sweep of the supply from 1.08 to 1.32 V (post/sweep_post.py line) | line_regulation |
| startup.sp | two parts, at midscale and at code 8, on a 10 µs supply ramp with EN tied high (post/startup_post.py) | startup, startup_off, startup_crossings |
| startup_sense_run.py | the start-up deck with the start-up sense device's threshold moved by a number of sigma of its own mismatch (sense_sigmas), found in the core by its place between startgate and VSS | startup_sense_low |
| en_open.sp | the IP's current, VREF and the decoder's outputs with EN connected to nothing from power-up | en_open_current, en_open_vref, en_open_sel (stretch) |
| core.sp | the drift of VGN of the core alone on the midscale ladder resistance | core_drift (signoff/ashref_core.toml) |
| trim_search.py | the trim search at 27 °C through every code, and the drift at the code it picks | trim_accuracy, trimmed_drift (stretch), trim_samples |
| stability_run.py | the buffer's loop gain to 1 GHz from the settled state (post/stability_post.py) | phase_margin; gain_margin, loop_peaking and their _codes rows (stretch) |
| psrr_run.py | supply rejection at VREF from 10 Hz to 100 MHz, and a 100 mV supply step | psrr_low, psrr_100k, psrr_1meg (stretch) |
| kick_run.py | two 2 pF kicks onto VREF, from VSS and from VDD (post/kick_post.py) | kick_recovery (stretch) |
| noise_run.py | output noise from 10 Hz to 100 kHz from the settled state | noise |
| model_run.py | the model's parameters from block runs, and the model against a DC temperature sweep of the IP (model/tb/model_tb.sv); also `make model-records` | model_agreement |
| flow_run.py | the decoder through the kit's stock OpenROAD flow, timed at slow and fast | logic_setup_slack, logic_hold_slack, logic_routing |
| logic_run.py | the decoder with the model (rtl/tb/logic_tb.sv) and the reset test on the RTL and the gates (rtl/tb/reset_tb.sv) | logic_bench, logic_reset |
| \_\_init\_\_.py | makes the folder a package, so that tests import the benches (`from benches import psrr_run`) | — |
