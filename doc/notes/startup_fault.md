# Start-up fault

The start-up path of the core runs from VDD through XMSUE (gate enb), the start-up resistor XRSU and XMSU into VGN. The gate of XMSU is startgate, which the sense device XMSENSE, one unit of M1 with its gate at VGN, pulls low once M1 carries about twice the current of the pull-up XMSPULL. The planted fault tests/faults/startup_gate_on_enb.patch draws the gate of XMSU on enb instead of startgate, in layout/ashref_core.py and in spice/ashref_core.spice alike. In the device table of the layout script this is a one-word slip, and the gate of XMSOFF two lines below is enb. Because enb is low whenever EN is high, XMSU never conducts and the core is left in its zero-current state.

The faulted core is clean in DRC and LVS (`signoff run signoff/ashref_core.toml --only drc,lvs` on a patched copy), so only a simulation can show the fault. Its entry in signoff/ashref.toml has `build = "make layout"`, so signoff redraws and extracts the core in its copy and then runs the row that the entry names on the extracted core. That row was startup (40 mismatch samples at the slow corner) until the faults check took too long for CI; it is now bias_typical, as the section "Judged by bias_typical" below explains.

## Trying the fault

You can plant the fault by hand in a copy of the project:

```
cp -a . /tmp/ashref_fault && cd /tmp/ashref_fault
patch -p1 < tests/faults/startup_gate_on_enb.patch
make layout
signoff sim signoff/ashref.toml startup --corner slow --samples 0
signoff sim signoff/ashref.toml vref --corner typical --samples 0 -j 1
```

Don't run git in such a copy. Its .git file still points at the repository's own metadata, so a stash or checkout there changes the index and refs of the original worktree.

## Results

Every figure below is at the slow corner (ss, 1.08 V, −20 °C) with the extracted core and the other blocks from their schematics. The bench ramps a midscale part and a part at code 8, and the R0 drop is read across the labelled nets rtop and RB. The bench counts a part as alive when R0 carries more than a quarter of its typical 102 mV drop.

| Run | Part | VREF at 60 µs | R0 drop at 60 µs | settle_us | kick_pct |
|---|---|---|---|---|---|
| without the fault, no mismatch | midscale | 0.6891 V | 86.8 mV | 11.59 | 5.6e-05 |
| without the fault, no mismatch | code 8 | 0.6544 V | 60.9 mV | 11.90 | 8.0e-05 |
| without the fault, 40 samples | worse part | | | 11.18 to 13.3 | 7.7e-05 to 8.3e-05 |
| with the fault, no mismatch | both | 0.6782 V | 1.96 µV | 60 | not printed |
| with the fault, 40 samples | both | 0.6771 to 0.6793 V | 1.89 to 2.01 µV | 60 | not printed |

The runs without mismatch are `signoff sim signoff/ashref.toml startup --corner slow --samples 0`, which prints settle_us = 11.9 without the fault and 60 (the run's length) with it. The sampled figures come from the run of the faults check described below and from its clean baseline.

With the fault, the R0 drop is 0.17 mV at the end of the ramp and falls to about 2 µV by 60 µs, so leakage does not start the core. VREF still ends at 0.678 V, inside the midscale window of 0.55 to 0.75 V. It is the R0 criterion of the bench, not the window, that marks these parts as dead.

## Judged by bias_typical

A dead core's VREF can sit inside the window of vref_typical (0.678 V at slow in the table above), so that row can't show the fault. Its sinks, though, carry nothing: the bias outputs copy the core's current. On a patched copy redrawn with `make layout`, `signoff sim signoff/ashref.toml vref --corner typical --samples 0 -j 1` printed VREF = 2.1e-5 V, ibias_err_pct = 99.993 and idd = 7.5 nA, so bias_typical (at most 5%) fails; the same command on the unpatched project printed VREF = 0.6465 V, ibias_err_pct = 2.0957 and idd = 83.261 µA (extracted core, other blocks from schematics). The vref bench took about 22 s at typical, against about 10 minutes on two cores for the start-up row's 40 samples at slow described below. The start-up bench's reading of a dead core keeps its measurement tests (tests/test_settle.py), and the start-up row still runs in the spec check.

## Cost in CI when judged by the start-up row

A fault reruns its row at every corner of that row, and the startup row has only the slow corner. In `signoff run signoff/ashref.toml --only faults -j 2`, the fault's run patched the copy, redrew and extracted the core, and then simulated all 40 samples at slow with no nominal run. Each sample took 21 to 38 s on one core (28.5 s on average), which is about 19 CPU-minutes, or 9.6 minutes on two cores. A dead core needs fewer time points than a live one (856 against 1012), so these samples are shorter than those of the row itself.

In the same run, signoff also ran the whole spec check on a clean copy as the baseline, and the run took 36 minutes on two cores. Whether a full run takes that baseline from its own spec check was not determined.

## Failure: the fault was not caught at first

The first faults check, with only this fault listed, failed:

> no item of spec:startup went from pass to fail (error startup: all 40 samples at slow gave the same, so nothing shows that mismatch acts: set no seed in the bench, and print an analog quantity beside a count)

The cause lay in the post-script of the bench, not in the fault. A dead part printed the run's length and no kick, so every sample printed the same single figure, settle_us = 60. signoff then took the row as an error, because the mismatch seemed not to act, and an error is not a catch. The mismatch does act, as the spread of VREF and of the R0 drop in the table shows.

benches/post/startup_post.py now prints vr0_end_mv, the smaller final R0 drop of the two parts, beside settle_us on every run (tests/test_settle.py checks it for live and dead parts and in both orders). With that figure printed, `signoff sim signoff/ashref.toml startup --corner slow --samples 4 -j 2` on a patched copy reported the row as missed, at 60 µs against at most 20 µs with all 4 samples outside. The whole faults check runs in CI.
