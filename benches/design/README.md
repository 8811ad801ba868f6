# Design benches

No row judges these benches. They give the figures of the design notes and the datasheet's limits, and run outside CI. The decks and threshold_run.py are benches of signoff/ashref.toml or runs/crossings.toml, run with `signoff sim CONFIG BENCH` (`signoff run` leaves them out because no row uses them). psrr_paths.py and output_limits.py rerun the folder of an earlier psrr or kick run.

| File | What it measures | Used by |
|---|---|---|
| core_ztc.sp | VGN of the core alone at −20, 27 and 85 °C, its current and R0's drop, on one rppd for the ladder (rtmid_len) | `make core-curves` (runs/core_curves.txt), core and trim notes |
| core_margins.sp | V_DS − V_DSAT of M3, M4, M3C and M4C at one trim code (runs/crossings.toml) | core notes |
| buffer_ac.sp | the loop gain of the buffer alone in nine copies, at three bias currents and three ramp loads (post/buffer_ac_post.py) | buffer notes |
| noise_devices.sp | the output noise of the schematic IP by device (post/noise_post.py, runs/crossings.toml) | core notes |
| startup_release.sp | M1's current at which the start-up sense unit pulls startgate through half the supply, against the pull-up's current, on the core's unit (schematic only, runs/crossings.toml) | core notes |
| leakage.sp | the current of each off device of the core and the ladder at one code (runs/crossings.toml) | trimmed-drift notes |
| sink_compliance.sp | each sink's current at its column load, its compliance knee, and the IP's current with EN low | datasheet, top-level notes |
| en_levels.sp | EN swept slowly from VSS to VDD and back after power-up, beside the kit's inverter on the same pin (post/en_levels_post.py) | datasheet (EN input levels), top-level notes |
| psrr_paths.py | the supply's transfer split by the parts that see it, rerun from a psrr run's folder | buffer notes |
| output_limits.py | the DC current that VREF sources and sinks within 1% and 0.6 mV, swept from a kick run's settled state | buffer notes, datasheet |
| threshold_run.py | VREF with M1's threshold raised by m1_dvt on every device of its units (runs/crossings.toml) | crossings notes |
| \_\_init\_\_.py | makes the folder a package (`from benches.design import output_limits`) | — |
