# Shared fixtures and helpers

| File | What it holds | Used by |
|---|---|---|
| fixtures.inc | the testbeds around the IP: its supply resistor, the kit's buffers on EN and TRIM, the ramp generator's input on VREF and a column load on each sink (ashref_testbed; ashref_loopbed with the buffer's loop brought out; ashref_openbed with EN open; ashref_enbed with EN driven straight from the bench) | every deck and command bench |
| blocks.inc | every block's schematic; signoff drops the copies of the blocks that a configuration lists, so a block's own configuration gets the others from here | the whole-IP decks |
| nominal.param | the nominal values that benches compare with: VREF, the core current, R0's and the start-up resistor's drawn lengths, R0's drop | the vref bench, the post-scripts and the command benches |
| command_deck.py | the shared parts of the command benches: cells and .spiceinit from signoff, the other drawn blocks from `make extracted` when run with `--drawn`, one ngspice run, the settled start from a transient, the live check, the EN and TRIM sources and the threshold shifts of named devices | the command benches, psrr_paths.py, output_limits.py, threshold_run.py |
| \_\_init\_\_.py | makes the folder a package (`from benches.common.command_deck import simulate`) | — |
