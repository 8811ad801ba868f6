# Crossings and mismatch runs

The corners that CI runs (typical, slow, fast) are the specification's. The crossings of process, passives, supply and temperature, and the long mismatch sets, are run outside CI by two make targets. Each case is one `signoff sim` on runs/crossings.toml, which includes signoff/ashref.toml unchanged, so the benches are exactly those of CI. CI runs only the configurations in signoff/, so nothing here adds time to it.

## Configuration

runs/crossings.toml adds the five crossing corners, one bench and two rows to the CI configuration. Included files add up and none can override another, so a corner or row of CI can't be changed from here.

| Corner | Process | rppd and MIM | Supply (V) | Temperature (C) |
|---|---|---|---|---|
| ss_bcs_cold | ss | bcs | 1.08 | -20 |
| ff_low_hot | ff | bcs | 1.08 | 85 |
| ff_wcs_hot | ff | wcs | 1.32 | 85 |
| sf_cold | sf | typ | 1.08 | -20 |
| fs_cold | fs | typ | 1.08 | -20 |

| Addition | What it does |
|---|---|
| bench threshold | raises the threshold of every device of M1 by the parameter m1_dvt and prints VREF before and after |
| row trim_samples | trim.error_pct at most 0.6% on every one of 40 samples, at 27 C, at slow, fast, ss_bcs_cold and ff_wcs_hot |
| row startup_crossings | startup.settle_us at most 20 us without samples, at the crossings (the CI startup row has samples, so `--samples 0` leaves it out) |

The trim search runs at 27 C at every corner, because the trim rows fix the temperature. The rppd and MIM of ff_low_hot are the fast corner's (bcs).

## Running the cases

You run the crossings with `make crossings` and the mismatch sets with `make mismatch`. Both build the trim decoder first. JOBS (default 2) is the number of simulations at once: the short crossings cases run JOBS at a time on one core each, and the sampled cases run one at a time on JOBS cores. You run one case with `make runs/results/CASE.txt`, and you can shorten a sampled case for a trial with VREF_SAMPLES, TRIM_SAMPLES or STARTUP_SAMPLES.

| Set | Cases | Command of each case |
|---|---|---|
| crossings | vref, line, startup, stability at 2 and 20 pF, trim, at each crossing | `signoff sim runs/crossings.toml BENCH --corner CORNER --samples 0` (stability adds `--at cload=2p,20p`) |
| mismatch | vref on 300 samples at slow | `signoff sim runs/crossings.toml vref --corner slow --samples 300` |
| mismatch | M1 threshold +10 mV at slow | `signoff sim runs/crossings.toml threshold --corner slow --samples 0 --at m1_dvt=0.01` |
| mismatch | trim on 40 samples at slow, fast, ss_bcs_cold, ff_wcs_hot | `signoff sim runs/crossings.toml trim --corner CORNER --samples 40` |
| mismatch | startup on 40 samples at slow, code 0 and 31 | `signoff sim runs/crossings.toml startup --corner slow --samples 40 --at trimcode=0,31` |

Each case writes runs/results/CASE.txt with its command, exit status, run time, the lines that signoff printed and the figures of every run and sample (a trim run adds its chosen code). `make crossings-table` (also run at the end of both targets) reads every results file and rewrites the tables below. A case passes only if signoff printed "met" for each of its rows. signoff also judges the other rows that use the same bench at the forced corner (bias_typical at slow, for one) and then exits 1. Those rows are named in the verdict and do not decide the case. The threshold case has no row and is recorded.

The startup bench ramps a second part at the deck parameter trimcode (8, the code that the trim search picks at slow on the final ladder, unless `--at trimcode=N` is given). The midscale part must end with VREF in 0.55 to 0.75 V, and the second part above 0.3 V, both with R0 carrying more than a quarter of its typical drop.

## Threshold shift on M1

The kit's sg13_lv_nmos subcircuit writes the PSP instance parameter delvto itself (0, or the mismatch draw in the mismatch libraries) and passes no shift of its own through. The threshold bench (benches/design/threshold_run.py) therefore finds every sg13_lv_nmos below the instances named XM1 or XM1_* of ashref_core, at any depth, so that unit stacks written as subcircuit instances are caught as well, and raises each device's delvto by m1_dvt with ngspice's alter before the transient, on top of the device's own mismatch draw. It checks that the shift reached the devices and that the core is alive in both runs. In a raw ngspice run of one sg13_lv_nmos of 2/0.2 um at 5 uA (tt), +10 mV of delvto raised V_GS by 9.4 mV.

## Failures met

**A passing case reported exit 1.** The first trial of the 4-sample vref case at slow exited 1 although the mismatch row was met, because `--corner slow` also puts the typical-only row bias_typical at slow, where the sinks are 21.8% low. Each case is now decided by its own rows, and the others are named in its verdict.

**Transients stopped on a few mismatch samples.** The first 300-sample vref run at slow on the extracted core lost 5 samples (8, 86, 94, 117 and 256) to "Timestep too small" about 0.57 µs after EN rose, so the mismatch row was not measured. Each of the five ran to the end with either a 20 ns maximum step or a charge tolerance of 1e-16 C (the default is 1e-14 C), with the same VREF to the last printed digit (0.687467 V for sample 8). The extracted core has many small inner nodes in its unit stacks, and the charge tolerance is now 1e-16 C in the [spice] options of both configurations, which was the faster of the two fixes.

**The line bench lost its operating point at fs_cold.** After the ladder was regraded, the line case at fs_cold stopped at the operating point of its first point (1.32 V): gmin and source stepping failed, then the transient operating point, and no figure came out. The bench set nodesets on VGN (the nominal VREF) and on the PMOS gates (0.55 V below the corner's supply, 1.08 V there, although the sweep starts at 1.32 V). The same deck converged with no nodeset or with the PMOS one alone at 0.77 V, and failed with the VGN one alone. The bench now sets only the PMOS gates, at 0.77 V, and its sweep is live at all eight corners and crossings (1.29 to 1.86 mV, one `signoff sim runs/crossings.toml line --corner CORNER --samples 0` each, extracted core).

**Trim searches on samples failed their settle check.** The first 40-sample trim sets on the final circuit failed at code 8 on all 16 samples that had run at slow and on 7 of 16 at ff with rppd at wcs, code 8 still moving 0.47 to 0.61 mV against limits near 0.47 mV, because the lag built up down the run of 1 µs codes from 15 to 8. The sets were stopped after 16 samples each, the codes below midscale now dwell 2 µs (trim notes), and all four sets were run again in full.

**The line bench lost its operating point at ss_bcs_cold with the split pair.** At commit b14e783 the line case at ss with rppd at bcs stopped at its first point (1.32 V) as the fs_cold case once did, because the nodes between the buffer's split pair halves started far from their live values. Nodesets on those nodes, STAGE1 and the mirror mend it (buffer notes), and the three corners give the same dv_mv as before.

**The line bench lost its operating point at slow with every block drawn.** At commit 1dd9571, with the mirror's copies in the core and every block extracted, the line bench at slow failed at its first point (1.32 V): gmin and source stepping failed, then the transient operating point after 3 minutes, while the five crossings had passed. IREF and IBUF, the drains of the copies that now run between the core and the bias outputs and the buffer, started far from their diodes' gates. Nodesets on the two (0.58 and 0.48 V) mend it, and a raw ngspice run of the failed deck with them converged by gmin stepping, while one with nodesets on VGN and VCP alone still failed. `signoff sim signoff/ashref.toml line --corner typical,slow,fast --samples 0 -j 3` then gave 1.529, 1.412 and 1.847 mV, and the five line crossings, rerun with the fix, gave the same figures as without it.

**The line bench lost its operating point at typical with the matched start-up sense.** On the circuit of commit 936ece4, whose start-up sense is a unit of M1, the line bench at typical failed at its first point (1.32 V): the transient operating point stopped on a timestep too small, while slow, fast and the five crossings had passed. A nodeset of startgate at VSS, where it settles once the core runs, mends it. `signoff sim signoff/ashref.toml line --corner typical,slow,fast --samples 0 -j 3` then gave 1.529, 1.412 and 1.848 mV, and the five line crossings, rerun with the fix, gave the same figures as without it.

**Start-up at the crossings had no judged settling time.** The CI startup row carries samples, so `--samples 0` leaves it out and only the kick was judged. The row startup_crossings judges settle_us at the crossings without samples.

## Runs on the final circuit

The crossings were last run on the circuit of commit 936ece4, whose start-up sense is one unit of M1, with every analog block drawn and simulated from its extracted layout (the core with the mirror's copies in its PMOS rows, the buffer, the bias outputs with the EN inverter pair, and the ladder), the decoder from its gate netlist (`make crossings JOBS=3`, 30 to 38 s for a vref case, 11 to 29 s for a line case, 25 to 65 s for a start-up case, 183 to 216 s for a stability case and 315 to 358 s for a trim case, with start-up on samples running beside them). The column Netlist says "extracted blocks" for those cases. Start-up on 40 samples at codes 0 and 31 ran again on the same circuit (`make runs/results/mismatch-startup-slow.txt CASE_CORES=4`). VREF on 300 samples at slow was last run at commit 9eb2d02, whose core had a single 0.3 by 0.13 µm NMOS as its start-up sense and is otherwise the same, and was not run again, because the start-up sense carries none of the core's current once it runs. The four 40-sample trim searches and the threshold case were not run again: the trim searches ran on the Miller-compensated buffer from its schematic, before the split pair, the common-gate branch, the EN pull-down and the drawn blocks, and the threshold case shifts M1 by its instance names and so runs on the core's schematic. Earlier runs were made at 2021363 (common-gate buffer from its schematic, extracted core) and at b14e783 (split-pair buffer). The earlier runs were made one set after another on the 8 cores of this machine, one simulation per core:

| Step | Command | Wall-clock time |
|---|---|---|
| crossings other than trim, and the threshold case | `make -j6 CASE_CORES=1 runs/results/CASE.txt ...` | about 3 minutes |
| the five crossing trims | `make -j2 CASE_CORES=1 runs/results/trim-CORNER.txt ...` | 177 to 198 s a case |
| line at the five crossings again, after the bench was mended | `make -j5 CASE_CORES=1 runs/results/line-CORNER.txt ...` | 10 to 17 s a case |
| the four 40-sample trim searches side by side | `make -j4 CASE_CORES=2 runs/results/mismatch-trim-CORNER.txt ...` | 4503 to 4684 s a case |

`make crossings JOBS=8` and `make mismatch JOBS=8` run the same cases. Times are from the results files. Two cases failed on the first try on the common-gate circuit and were mended at their cause (see the failures above): the line case at fs_cold and the 40-sample trim searches at slow and at ff with rppd at wcs.

**Crossings.** Every block works at every crossing and meets its rows on the drawn blocks (circuit of 936ece4). Untrimmed VREF spans 0.5708 V (ff with rppd at wcs, 1.32 V, 85 C) to 0.7218 V (ss with rppd at bcs, 1.08 V, −20 C), line regulation 1.32 to 1.88 mV and start-up 7.50 to 13.02 us (7.95 to 13.24 us with the single-device sense at 9eb2d02). The stability cases run 2 and 20 pF at codes 16, 0 and 31: the worst phase margin is 88.62 degrees (ff_low_hot), the worst gain margin 20.86 dB (sf_cold, 2 pF, code 0) and the largest peak of 1/|1+T| 1.195 (ff_wcs_hot, 20 pF, code 0). On the common-gate buffer from its schematic at 2021363 they were 88.96 degrees, 19.13 dB and 1.212. The trim search reaches nominal within 0.18 to 0.43% at every crossing, and the trimmed part drifts 88.3 to 285.6 ppm/°C (ff with rppd at wcs), which misses the 250 ppm/°C aim at both ff crossings (284.5 and 285.6 ppm/°C, notes on trimmed drift). At ff_low_hot the untrimmed part draws 122.8 µA and its sinks are 34.4% high. Both rows, supply_current and bias_typical, are specified at typical only, and the sinks follow the core current, which the trim code sets. The start-up overshoots by up to 30.7% at the cold crossings (sf_cold), against 0.33 and 0.50% at the hot ones.

**Mismatch of VREF.** On 300 samples at slow on the drawn blocks (9eb2d02), sigma is 0.644% of nominal (4.17 mV), against 1.5%. VREF spans 0.6752 V (sample 121) to 0.7036 V (sample 157) around the nominal part's 0.6891 V. The same set on the extracted core with the Miller-compensated buffer from its schematic gave 0.598% (3.87 mV). The split pair's buffer with its compensation branch adds offset of its own (1.88 mV sigma, buffer notes), which accounts for the rise. Three sigma is now 1.93%, against the 1.79% that the ladder was graded for (trim notes). The nominal parts at the two extreme crossings pick codes 2 (ss with rppd at bcs) and 29 (ff with rppd at wcs), two steps of about 1.2% each from the ends of the ladder, which leaves about 2.4% of reach beyond each against the 1.93% of three sigma. The 40-sample trim searches, which would show it on samples, were not rerun.

**Threshold of M1.** +10 mV of delvto on every unit of M1 at slow moves VREF from 0.6891 to 0.7092 V, a gain of 2.01 (schematic core), against the 2.55 that the plan's mismatch budget assumes for M1's threshold (1.72 on the first circuit). The budget stays pessimistic for M1.

**Start-up on samples.** At slow on the drawn blocks (circuit of 936ece4), with the second part at code 0 and at code 31, all 80 sampled parts and the two nominal ones settle in 12.79 to 15.64 us (sample 34 at code 0 is the slowest), against 20 us, and the kick stays below 0.00013%. On the way up VREF overshoots by 19.6 to 58.6% on the samples (sample 38 at code 0 the most, which takes VREF close to the 1.08 V supply for a moment), and by 51.3 and 30.7% on the nominal parts at codes 0 and 31. With the single-device sense at 9eb2d02 the same set settled in 12.64 to 17.25 us and overshot by 7.5 to 60.2%. The same set on the extracted core with the Miller-compensated buffer from its schematic settled in 11.16 to 13.69 us.

**Trim on samples.** These 40-sample searches ran on the Miller-compensated buffer from its schematic with the extracted core, before the split pair, the common-gate branch, the EN pull-down and the drawn blocks, and were not run again. All 160 sampled parts and the four nominal ones reach nominal within 0.6%, so the ladder needs no regrade. The worst sampled parts are 0.3708% at slow (codes 7 to 10 chosen), 0.4768% at fast (codes 21 to 23), 0.4170% at ss with rppd at bcs (codes 1 to 4) and 0.4624% at ff with rppd at wcs (codes 27 to 30). The worst part of all is the nominal one at fast, 0.5381% at code 21. Every dwell settled, the largest movement being 0.303 mV at slow against its limit of 0.473 mV. Steps on the samples span 4.59 to 7.76 mV; the largest, at fast, is 1.20% of nominal, at the edge that the ladder was graded to on the nominal parts.

<!-- tables written by scripts/crossings.py table from runs/results, do not edit -->

### Crossings

| Case | Runs | Figures | Verdict | Netlist | Time (s) | Command |
|---|---|---|---|---|---|---|
| line-ff_low_hot | 1 | dv_mv: 1.848 | pass: 1.848 mV (at most 8) at ff_low_hot | extracted blocks | 32 | `signoff sim runs/crossings.toml line --corner ff_low_hot --samples 0 -j 1 --out build/crossings/line-ff_low_hot` |
| line-ff_wcs_hot | 1 | dv_mv: 1.327 | pass: 1.327 mV (at most 8) at ff_wcs_hot | extracted blocks | 20 | `signoff sim runs/crossings.toml line --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/line-ff_wcs_hot` |
| line-fs_cold | 1 | dv_mv: 1.321 | pass: 1.321 mV (at most 8) at fs_cold | extracted blocks | 14 | `signoff sim runs/crossings.toml line --corner fs_cold --samples 0 -j 1 --out build/crossings/line-fs_cold` |
| line-sf_cold | 1 | dv_mv: 1.359 | pass: 1.359 mV (at most 8) at sf_cold | extracted blocks | 13 | `signoff sim runs/crossings.toml line --corner sf_cold --samples 0 -j 1 --out build/crossings/line-sf_cold` |
| line-ss_bcs_cold | 1 | dv_mv: 1.875 | pass: 1.875 mV (at most 8) at ss_bcs_cold | extracted blocks | 13 | `signoff sim runs/crossings.toml line --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/line-ss_bcs_cold` |
| stability-ff_low_hot | 6 | gain_margin_db: 22.09 to 26.61<br>gain_margin_hz: 1.84e+07 to 1.25e+08<br>loop_peaking: 1.118 to 1.16<br>loop_peaking_hz: 1.318e+07 to 1.047e+08<br>pm_deg: 88.62 to 95.25 | pass: 91.08 deg (at least 55) at ff_low_hot cload=20p; 2 values from 91.08 to 93.08; 22.63 dB (at least 10) at ff_low_hot cload=2p; 2 values from 22.63 to 25.27; 1.141 (at most 1.5) at ff_low_hot cload=20p; 2 values from 1.13 to 1.141; 22.09 dB (at least 10) at ff_low_hot cload=2p trimcode=0; 4 values from 22.09 to 26.61; 1.16 (at most 1.5) at ff_low_hot cload=20p trimcode=0; 4 values from 1.118 to 1.16 | extracted blocks | 183 | `signoff sim runs/crossings.toml stability --corner ff_low_hot --samples 0 --at cload=2p,20p -j 1 --out build/crossings/stability-ff_low_hot` |
| stability-ff_wcs_hot | 6 | gain_margin_db: 20.96 to 24.38<br>gain_margin_hz: 1.314e+07 to 9.647e+07<br>loop_peaking: 1.157 to 1.195<br>loop_peaking_hz: 1e+07 to 7.943e+07<br>pm_deg: 92.35 to 97.39 | pass: 94.22 deg (at least 55) at ff_wcs_hot cload=20p; 2 values from 94.22 to 95.72; 21.43 dB (at least 10) at ff_wcs_hot cload=2p; 2 values from 21.43 to 23.27; 1.173 (at most 1.5) at ff_wcs_hot cload=20p; 2 values from 1.161 to 1.173; 20.96 dB (at least 10) at ff_wcs_hot cload=2p trimcode=0; 4 values from 20.96 to 24.38; 1.195 (at most 1.5) at ff_wcs_hot cload=20p trimcode=0; 4 values from 1.157 to 1.195 | extracted blocks | 188 | `signoff sim runs/crossings.toml stability --corner ff_wcs_hot --samples 0 --at cload=2p,20p -j 1 --out build/crossings/stability-ff_wcs_hot` |
| stability-fs_cold | 6 | gain_margin_db: 21.16 to 25.09<br>gain_margin_hz: 1.623e+07 to 1.151e+08<br>loop_peaking: 1.136 to 1.187<br>loop_peaking_hz: 1.202e+07 to 9.55e+07<br>pm_deg: 90.53 to 96.76 | pass: 92.95 deg (at least 55) at fs_cold cload=20p; 2 values from 92.95 to 94.6; 21.88 dB (at least 10) at fs_cold cload=2p; 2 values from 21.88 to 23.87; 1.161 (at most 1.5) at fs_cold cload=20p; 2 values from 1.148 to 1.161; 21.16 dB (at least 10) at fs_cold cload=2p trimcode=0; 4 values from 21.16 to 25.09; 1.187 (at most 1.5) at fs_cold cload=20p trimcode=0; 4 values from 1.136 to 1.187 | extracted blocks | 210 | `signoff sim runs/crossings.toml stability --corner fs_cold --samples 0 --at cload=2p,20p -j 1 --out build/crossings/stability-fs_cold` |
| stability-sf_cold | 6 | gain_margin_db: 20.86 to 24.88<br>gain_margin_hz: 1.594e+07 to 1.138e+08<br>loop_peaking: 1.14 to 1.192<br>loop_peaking_hz: 1.202e+07 to 9.55e+07<br>pm_deg: 90.47 to 96.76 | pass: 92.91 deg (at least 55) at sf_cold cload=20p; 2 values from 92.91 to 94.55; 21.6 dB (at least 10) at sf_cold cload=2p; 2 values from 21.6 to 23.64; 1.164 (at most 1.5) at sf_cold cload=20p; 2 values from 1.151 to 1.164; 20.86 dB (at least 10) at sf_cold cload=2p trimcode=0; 4 values from 20.86 to 24.88; 1.192 (at most 1.5) at sf_cold cload=20p trimcode=0; 4 values from 1.14 to 1.192 | extracted blocks | 208 | `signoff sim runs/crossings.toml stability --corner sf_cold --samples 0 --at cload=2p,20p -j 1 --out build/crossings/stability-sf_cold` |
| stability-ss_bcs_cold | 6 | gain_margin_db: 21.1 to 25.31<br>gain_margin_hz: 1.891e+07 to 1.295e+08<br>loop_peaking: 1.127 to 1.177<br>loop_peaking_hz: 1.38e+07 to 1.096e+08<br>pm_deg: 88.85 to 95.72 | pass: 91.42 deg (at least 55) at ss_bcs_cold cload=20p; 2 values from 91.42 to 93.28; 21.86 dB (at least 10) at ss_bcs_cold cload=2p; 2 values from 21.86 to 24.21; 1.153 (at most 1.5) at ss_bcs_cold cload=20p; 2 values from 1.141 to 1.153; 21.1 dB (at least 10) at ss_bcs_cold cload=2p trimcode=0; 4 values from 21.1 to 25.31; 1.177 (at most 1.5) at ss_bcs_cold cload=20p trimcode=0; 4 values from 1.127 to 1.177 | extracted blocks | 216 | `signoff sim runs/crossings.toml stability --corner ss_bcs_cold --samples 0 --at cload=2p,20p -j 1 --out build/crossings/stability-ss_bcs_cold` |
| startup-ff_low_hot | 1 | kick_pct: 6.776e-05<br>overshoot_pct: 0.3312<br>settle_us: 8.162<br>vr0_end_mv: 86.49 | pass: 8.162 us (at most 20) at ff_low_hot; 6.776e-05 % (at most 1) at ff_low_hot | extracted blocks | 25 | `signoff sim runs/crossings.toml startup --corner ff_low_hot --samples 0 -j 1 --out build/crossings/startup-ff_low_hot` |
| startup-ff_wcs_hot | 1 | kick_pct: 0.0001353<br>overshoot_pct: 0.4974<br>settle_us: 7.503<br>vr0_end_mv: 79.79 | pass: 7.503 us (at most 20) at ff_wcs_hot; 0.0001353 % (at most 1) at ff_wcs_hot | extracted blocks | 27 | `signoff sim runs/crossings.toml startup --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/startup-ff_wcs_hot` |
| startup-fs_cold | 1 | kick_pct: 7.413e-05<br>overshoot_pct: 25.14<br>settle_us: 10.76<br>vr0_end_mv: 64.12 | pass: 10.76 us (at most 20) at fs_cold; 7.413e-05 % (at most 1) at fs_cold | extracted blocks | 53 | `signoff sim runs/crossings.toml startup --corner fs_cold --samples 0 -j 1 --out build/crossings/startup-fs_cold` |
| startup-sf_cold | 1 | kick_pct: 6.997e-05<br>overshoot_pct: 30.67<br>settle_us: 11.74<br>vr0_end_mv: 64.01 | pass: 11.74 us (at most 20) at sf_cold; 6.997e-05 % (at most 1) at sf_cold | extracted blocks | 54 | `signoff sim runs/crossings.toml startup --corner sf_cold --samples 0 -j 1 --out build/crossings/startup-sf_cold` |
| startup-ss_bcs_cold | 1 | kick_pct: 6.003e-05<br>overshoot_pct: 30.26<br>settle_us: 13.02<br>vr0_end_mv: 66.56 | pass: 13.02 us (at most 20) at ss_bcs_cold; 6.003e-05 % (at most 1) at ss_bcs_cold | extracted blocks | 65 | `signoff sim runs/crossings.toml startup --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/startup-ss_bcs_cold` |
| trim-ff_low_hot | 1 | code: 22<br>drift_curvature_ppm: 2.777<br>drift_linear_ppm: 255.2<br>drift_ppm: 284.5<br>error_pct: 0.2465<br>trimmed_code: 22 | pass: 0.2465 % (at most 0.6) at ff_low_hot temp=27; outside this case: trimmed_drift not met | extracted blocks | 322 | `signoff sim runs/crossings.toml trim --corner ff_low_hot --samples 0 -j 1 --out build/crossings/trim-ff_low_hot` |
| trim-ff_wcs_hot | 1 | code: 29<br>drift_curvature_ppm: 2.816<br>drift_linear_ppm: 255.4<br>drift_ppm: 285.6<br>error_pct: 0.4328<br>trimmed_code: 29 | pass: 0.4328 % (at most 0.6) at ff_wcs_hot temp=27; outside this case: trimmed_drift not met | extracted blocks | 335 | `signoff sim runs/crossings.toml trim --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/trim-ff_wcs_hot` |
| trim-fs_cold | 1 | code: 21<br>drift_curvature_ppm: 2.345<br>drift_linear_ppm: 117.7<br>drift_ppm: 154<br>error_pct: 0.1824<br>trimmed_code: 21 | pass: 0.1824 % (at most 0.6) at fs_cold temp=27 | extracted blocks | 315 | `signoff sim runs/crossings.toml trim --corner fs_cold --samples 0 -j 1 --out build/crossings/trim-fs_cold` |
| trim-sf_cold | 1 | code: 11<br>drift_curvature_ppm: 1.518<br>drift_linear_ppm: -94.23<br>drift_ppm: 88.25<br>error_pct: 0.2472<br>trimmed_code: 11 | pass: 0.2472 % (at most 0.6) at sf_cold temp=27 | extracted blocks | 335 | `signoff sim runs/crossings.toml trim --corner sf_cold --samples 0 -j 1 --out build/crossings/trim-sf_cold` |
| trim-ss_bcs_cold | 1 | code: 2<br>drift_curvature_ppm: 1.062<br>drift_linear_ppm: -196.6<br>drift_ppm: 185.2<br>error_pct: 0.3657<br>trimmed_code: 2 | pass: 0.3657 % (at most 0.6) at ss_bcs_cold temp=27 | extracted blocks | 358 | `signoff sim runs/crossings.toml trim --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/trim-ss_bcs_cold` |
| vref-ff_low_hot | 1 | dev_pct: -5.228<br>ibias_err_pct: 34.42<br>idd_ua: 122.8<br>isink_ua: 6.721<br>vref: 0.6132 | pass: 0.6131732 V (at least 0.55, at most 0.75) at ff_low_hot; outside this case: bias_typical, supply_current not met | extracted blocks | 30 | `signoff sim runs/crossings.toml vref --corner ff_low_hot --samples 0 -j 1 --out build/crossings/vref-ff_low_hot` |
| vref-ff_wcs_hot | 1 | dev_pct: -11.78<br>ibias_err_pct: 3.521<br>idd_ua: 93.52<br>isink_ua: 5.176<br>vref: 0.5708 | pass: 0.5708132 V (at least 0.55, at most 0.75) at ff_wcs_hot | extracted blocks | 32 | `signoff sim runs/crossings.toml vref --corner ff_wcs_hot --samples 0 -j 1 --out build/crossings/vref-ff_wcs_hot` |
| vref-fs_cold | 1 | dev_pct: -4.338<br>ibias_err_pct: 9.02<br>idd_ua: 84.2<br>isink_ua: 4.549<br>vref: 0.6189 | pass: 0.6189342 V (at least 0.55, at most 0.75) at fs_cold | extracted blocks | 32 | `signoff sim runs/crossings.toml vref --corner fs_cold --samples 0 -j 1 --out build/crossings/vref-fs_cold` |
| vref-sf_cold | 1 | dev_pct: 4.596<br>ibias_err_pct: 8.926<br>idd_ua: 84.32<br>isink_ua: 4.554<br>vref: 0.6767 | pass: 0.6767356 V (at least 0.55, at most 0.75) at sf_cold | extracted blocks | 38 | `signoff sim runs/crossings.toml vref --corner sf_cold --samples 0 -j 1 --out build/crossings/vref-sf_cold` |
| vref-ss_bcs_cold | 1 | dev_pct: 11.56<br>ibias_err_pct: 4.055<br>idd_ua: 97.09<br>isink_ua: 5.203<br>vref: 0.7218 | pass: 0.7217728 V (at least 0.55, at most 0.75) at ss_bcs_cold | extracted blocks | 34 | `signoff sim runs/crossings.toml vref --corner ss_bcs_cold --samples 0 -j 1 --out build/crossings/vref-ss_bcs_cold` |

### Mismatch

| Case | Runs | Figures | Verdict | Netlist | Time (s) | Command |
|---|---|---|---|---|---|---|
| mismatch-startup-slow | 82 | kick_pct: 5.609e-05 to 0.0001211, 80 samples 5.484e-05 (slow_trimcode_31.0_sample_4) to 0.000128 (slow_trimcode_0.0_sample_35)<br>overshoot_pct: 30.74 to 51.28, 80 samples 19.64 (slow_trimcode_31.0_sample_30) to 58.6 (slow_trimcode_0.0_sample_38)<br>settle_us: 13.27 to 14.36, 80 samples 12.79 (slow_trimcode_31.0_sample_10) to 15.64 (slow_trimcode_0.0_sample_34)<br>vr0_end_mv: 40.22 to 86.81, 80 samples 38.23 (slow_trimcode_0.0_sample_35) to 88.74 (slow_trimcode_31.0_sample_21) | pass: 15.64 us (at most 20) at slow trimcode=0.0 sample 34; 80 values from 12.79 to 15.64; 0.0001211 % (at most 1) at slow trimcode=0.0; 2 values from 5.609e-05 to 0.0001211 | extracted blocks | 1635 | `signoff sim runs/crossings.toml startup --corner slow --samples 40 --at trimcode=0,31 -j 4 --out build/crossings/mismatch-startup-slow` |
| mismatch-trim-fast | 41 | code: 21, 40 samples 21 (fast_temp_27_sample_11) to 23 (fast_temp_27_sample_1)<br>error_pct: 0.5381, 40 samples 0.0052 (fast_temp_27_sample_28) to 0.4768 (fast_temp_27_sample_24) | pass: 0.4768 % (at most 0.6) at fast temp=27 sample 24; 40 values from 0.0052 to 0.4768 | extracted core | 4511 | `signoff sim runs/crossings.toml trim --corner fast --samples 40 -j 2 --out build/crossings/mismatch-trim-fast` |
| mismatch-trim-ff_wcs_hot | 41 | code: 29, 40 samples 27 (ff_wcs_hot_temp_27_sample_23) to 30 (ff_wcs_hot_temp_27_sample_7)<br>error_pct: 0.4615, 40 samples 0.0066 (ff_wcs_hot_temp_27_sample_29) to 0.4624 (ff_wcs_hot_temp_27_sample_34) | pass: 0.4624 % (at most 0.6) at ff_wcs_hot temp=27 sample 34; 40 values from 0.0066 to 0.4624 | extracted core | 4503 | `signoff sim runs/crossings.toml trim --corner ff_wcs_hot --samples 40 -j 2 --out build/crossings/mismatch-trim-ff_wcs_hot` |
| mismatch-trim-slow | 41 | code: 8, 40 samples 7 (slow_temp_27_sample_15) to 10 (slow_temp_27_sample_1)<br>error_pct: 0.0322, 40 samples 0 (slow_temp_27_sample_34) to 0.3708 (slow_temp_27_sample_21) | pass: 0.3708 % (at most 0.6) at slow temp=27 sample 21; 40 values from 0 to 0.3708 | extracted core | 4677 | `signoff sim runs/crossings.toml trim --corner slow --samples 40 -j 2 --out build/crossings/mismatch-trim-slow` |
| mismatch-trim-ss_bcs_cold | 41 | code: 2, 40 samples 1 (ss_bcs_cold_temp_27_sample_23) to 4 (ss_bcs_cold_temp_27_sample_7)<br>error_pct: 0.3656, 40 samples 0.0199 (ss_bcs_cold_temp_27_sample_1) to 0.417 (ss_bcs_cold_temp_27_sample_10) | pass: 0.417 % (at most 0.6) at ss_bcs_cold temp=27 sample 10; 40 values from 0.0199 to 0.417 | extracted core | 4684 | `signoff sim runs/crossings.toml trim --corner ss_bcs_cold --samples 40 -j 2 --out build/crossings/mismatch-trim-ss_bcs_cold` |
| mismatch-vref-slow | 301 | dev_pct: 6.506, 300 samples 4.363 (slow_sample_121) to 8.755 (slow_sample_157)<br>ibias_err_pct: 21.87, 300 samples 17.44 (slow_sample_157) to 27.64 (slow_sample_54)<br>idd_ua: 72.95, 300 samples 67.23 (slow_sample_74) to 78.07 (slow_sample_105)<br>isink_ua: 3.906, 300 samples 3.667 (slow_sample_54) to 4.163 (slow_sample_157)<br>vref: 0.6891, 300 samples 0.6752 (slow_sample_121) to 0.7036 (slow_sample_157) | pass: 0.6442598 % (at most 1.5) at slow, sigma of 300 samples; outside this case: bias_typical not met | extracted blocks | 2104 | `signoff sim runs/crossings.toml vref --corner slow --samples 300 -j 4 --out build/crossings/mismatch-vref-slow` |
| threshold-slow | 1 | dvref_mv: 20.07<br>gain: 2.007<br>vref_base: 0.6891<br>vref_shifted: 0.7092 | recorded: no row judges this case | schematic | 28 | `signoff sim runs/crossings.toml threshold --corner slow --samples 0 --schematic --at m1_dvt=0.01 -j 1 --out build/crossings/threshold-slow` |

<!-- end of tables -->
