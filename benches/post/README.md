# Post-scripts

Each script reads what a deck or a command bench wrote in its run folder ($SIGNOFF_DIR) and prints figures as "name = number". The row benches and the design benches name them in signoff/ashref.toml and runs/crossings.toml, or import them.

| File | What it reads and prints | Used by |
|---|---|---|
| sweep_post.py | drift.txt or line.txt: the box drift (ppm) or the line change (dv_mv), refused where the core is not alive | drift and line benches: drift, drift_typical, line_regulation |
| startup_post.py | the two start-up parts: settle_us, kick_pct and the smaller final R0 drop (vr0_end_mv) | startup bench: startup, startup_off, startup_crossings |
| stability_post.py | loop_gain.txt: phase margin, gain margin and peaking of the loop | stability_run.py: phase_margin and the stretch rows on the loop |
| kick_post.py | the kick run's trace: excursions, exits from a ±10 mV band and the recovery time of each kick | kick_run.py: kick_recovery |
| buffer_ac_post.py | the nine loop-gain files of the buffer_ac design bench: gain margin and peaking of each copy | buffer notes |
| noise_post.py | the noise_devices design bench's summary: output noise power by device group | core notes |
| en_levels_post.py | en_levels.txt: EN's input levels on each ramp and the kit's inverter's own | datasheet (EN input levels), top-level notes |
| \_\_init\_\_.py | makes the folder a package (`from benches.post import kick_post`) | — |
