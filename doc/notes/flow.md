# Trim decoder flow

The trim decoder (ashref_trimdec) is taken from its RTL to a routed and filled layout by the stock OpenROAD flow on the ihp-sg13g2 platform. Its routed design is then timed at the slow and fast corners of the kit's standard-cell Liberty, one corner at a time, with its extracted parasitics. You run it with `make flow`, which writes everything to build/flow and prints the figures, or as the `flow` bench with `signoff sim signoff/ashref.toml flow --corner typical`, which runs in its own folder.

scripts/flow.sh does the work. It calls the flow's own Makefile from the run folder with flow/config.mk, stage by stage from synthesis to the final report, then the flow's KLayout DRC, then flow/timing.tcl in OpenROAD once per corner. Every tool writes to a log in the run folder, and the script prints one line per stage. benches/flow_run.py reads the reports through measure/flow.py and fails on any report that is missing, incomplete or unexpected.

## Configuration

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, read by yosys' built-in read_slang |
| LIB_FILES, SLOW_LIB_FILES, FAST_LIB_FILES | the kit's sg13g2_stdcell typ, slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) files | the flow repairs against the same Liberty that the timing reads, in place of the platform's older copy |
| CORNERS | slow fast | the flow repairs both corners, not just one |
| HOLD_SLACK_MARGIN | 0.1 ns | a small margin over the hold repair |
| CORE_UTILIZATION | 15% | the platform's TopMetal ring and straps need a core of about 55 µm on a side |
| MAKE_TRACKS | flow/tracks.tcl | Metal1 to Metal5 on the cells' 0.48 by 0.42 µm grid |
| FASTROUTE_TCL | flow/fastroute.tcl | a layer adjustment of 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | the decap cells break M1.b |
| USE_FILL | 1 | metal density fill after routing |

## Constraints

flow/constraint.sdc has a virtual clock of 20 ns on TRIM and EN. Both inputs come from the system's trim register and change only when it is written, so the budget is the one a system integrator gives a register-to-register path through the block.

| Port | Constraint | Reason |
|---|---|---|
| TRIM[4:0], EN | input delay 6 ns max, 1 ns min | the trim register's clock-to-output and the wire across the chip |
| TRIM[4:0], EN | driving cell sg13g2_buf_1 | a weak driver at the end of a long wire |
| SEL[31:0] | output delay 6 ns max, 0 ns min | the wire to the ladder and the settling of its tap gates. The ladder needs no hold time |
| SEL[31:0] | load 20 fF | one tap's NMOS (2.4 µm), PMOS inverter input and wire to the ladder |

The timing reads this SDC and not the one the flow writes, so that it judges the project's own constraints.

## Timing and violations

flow/timing.tcl loads one Liberty file, the final ODB (6_final.odb), the SDC and the final SPEF (6_final.spef), sets a derate of 0.95 on early and 1.05 on late delays, and reports the worst setup and hold path. measure/flow.py refuses a report that is not in ns, that has any unannotated driver, any warning, any unconstrained endpoint or missing delay from check_setup, or no path. The figures are the worse of the two corners for each check.

The violation count is the sum of three checks:

- the detailed router's violations after its last iteration (DRT-0199 in 5_2_route.log, which must agree with the entries in 5_route_drc.rpt),
- the antenna nets of the last check_antennas after routing (ANT-0002),
- the items of the platform's KLayout deck (sg13g2_minimal) on the final GDS, less its global density and coverage rules.

The density and coverage rules (AFil, GFil, Mn.j/k and MnFil) are judged over the whole chip, where the chip's fill meets them. A block of 95 µm cannot, so they are listed by the bench and not counted. Note that sg13g2_minimal is not the kit's full deck.

## Results

The figures come from `signoff sim signoff/ashref.toml flow --corner typical`, which took 58 s on two cores (routing 14 s, the longest stage).

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow, 1.08 V, 125 °C | 6.7987 | 1.4626 |
| fast, 1.32 V, -40 °C | 7.5012 | 1.1930 |
| figure | 6.7987 (slow) | 1.1930 (fast) |

| Check | Count |
|---|---|
| detailed router, final iteration | 0 |
| antenna nets | 0 |
| KLayout sg13g2_minimal, less density rules | 0 |
| violations | 0 |

The routed block has 84 cells with 777 µm² of cell area: 43 logic gates and 41 sg13g2_buf_1, of which 38 are the flow's port buffers and 3 were added in placement. The die is 95.04 by 95.04 µm with a 60 µm core, and 729 fill cells fill the rows. The detailed router counted 25, 3, 11 and 0 violations in its four iterations. The worst setup path runs from EN through its port buffer, a NAND2, a placement buffer, a NOR3 and the port buffer of SEL[25], and takes 1.20 ns at the slow corner with the derate.

## Failures met

**PDN-0185 at CORE_UTILIZATION = 30%.** The first run stopped in the power grid with "Insufficient width (41.76 um) to add straps on layer TopMetal1". The platform's pdn.tcl puts a TopMetal1 and TopMetal2 ring and straps at an offset of 13.6 µm, which need a core of more than 54 µm, and 405 µm² of cells at 30% give only 42 µm. The utilization was lowered to 15%, which gives a 60 µm core, and the flow then completed.
