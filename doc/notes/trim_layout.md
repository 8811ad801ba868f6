# Trim ladder layout

The trim ladder (ashref_trim) is drawn by layout/ashref_trim.py, which writes build/layout/ashref_trim.gds with top cell ashref_trim. The script holds no device sizes of its own. It reads spice/ashref_trim.spice, the netlist that scripts/gen_trim.py generates, follows the rppd chain from N0 up to RB, and draws each segment and switch as written there. When you regenerate the ladder, rebuild the layout and the new lengths follow:

```
python3 scripts/gen_trim.py
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout python3 scripts/klayout_build.py --tmp-root build/tmp/trim layout/ashref_trim.py build/layout/ashref_trim.gds
```

The script stops if a segment is not 1 µm wide, if a node has two segments hanging from it (gen_trim's parallel copies, which this row can't draw), or if one switch column differs from another in size or nets. The picture is doc/ashref_trim.png (add `-rd png=doc/ashref_trim.png`).

![ashref_trim](../ashref_trim.png)

## Floorplan

The cell is 195.0 by 15.7 µm (3061.2 µm², the area figure of `signoff run signoff/ashref_trim.toml`). It is one column per tap, 32 in all, under a single row of segments.

| Rows, bottom to top | Contents |
|---|---|
| substrate tap | VSS, the width of the cell |
| channel 0 | tap and SELB tracks |
| NMOS row | per column the inverter NMOS XMINk, then the tap switch XMNk (two fingers of 1.2 µm) |
| channel 1 | SEL and SELB tracks, the gates of both rows |
| PMOS row | per column the inverter PMOS XMIPk, then the PMOS half XMPk |
| channel 2 | SELB, tap and VSS tracks |
| NWell tap | VDD, in the NWell that holds the PMOS row |
| resistor row | XR0 to XR30 end to end, N0 at the left, RB at the right |
| channel 3 | one track per tap, joining the two heads that meet there |

Every column has three Metal3 lines: its tap (N0 to N30, or RB), SELk and SELBk. A tap's line sits over the gap between the two segments that it joins, so each switch lies right under its tap. Where the segments are longer than a column, the column pitch grows instead. All 31 gaps between segments are 1.0 µm, and the column pitch runs from 3.93 µm (a column's width of 3.33 µm plus 0.6 µm) to 9.16 µm. RB's column is the one exception. RB's head is closer than a column pitch to tap N30, so RB's column sits 0.85 µm to the right of it and its channel 3 track reaches back to the head.

The select lines run down to the bottom edge, which is the side that faces the decoder. VSS has a Metal3 spine at each end of the cell, joining the substrate tap to the VSS track of channel 2 (the sources of the PMOS halves).

## Matching

The segments are the kit's rppd PCell, 1 µm wide with b = 0, turned on its side by parts.place_resistor exactly as the core draws R0. They have R0's width, orientation and contact heads, so the heads' 35 Ω·µm that gen_trim counts on each end is the same as in R0. Gaps are equal along the whole row. The 32 switch columns are one drawn NMOS pair and one drawn PMOS pair, placed 32 times, so every tap sees the same switch.

## Ports and labels

Every label is text on metal in the top cell.

| Net | Kind | Label on |
|---|---|---|
| SEL0 to SEL31 | port, from the decoder | Metal3 line, at the bottom edge |
| RB | port, to the core's R0 | Metal3 line, at the top |
| VSS | port | Metal3 spine at the left end |
| VDD | port | Metal2 over the NWell tap at the left end |
| N0 to N30 | ladder taps | Metal3 line, at the top |

## Schematic that LVS matches

scripts/gen_trim.py keeps its grading and sizes, and the layout forced no change to them. Its netlist no longer carries the estimated 2 fF wire load on each ladder node, because LVS fails on ideal elements and the extraction brings its own. The inverter sizes are now named constants beside the switch sizes. `make generated` passes on the regenerated netlist, and `python3 -m pytest -q tests/test_trim.py` passes (49 tests) without changes to the tests.

## Checks

| Check | Command | Result |
|---|---|---|
| quick match | `signoff extract signoff/ashref_trim.toml ashref_trim` | "Circuits match uniquely", 31 rppd and 160 MOS fingers in build/extracted/ashref_trim.spice |
| kit rules | `python3 scripts/kit_rules.py build/layout/ashref_trim.gds --top ashref_trim` | violations = 0 |
| whole configuration | `signoff run signoff/ashref_trim.toml -j 2` | SIGNOFF PASS: lock, drc, lvs, pex and spec pass |

## Drift with the extracted ladder

The row ladder_drift is the box drift of VREF from −20 to 85 °C on the drift bench (benches/drift.sp), the whole IP at midscale with the ladder extracted and the other blocks from their schematics. These figures were printed by the drift bench's post-script in `signoff run signoff/ashref_trim.toml -j 2` (build/signoff/ashref_trim/spec/values.csv) on the extracted layout:

| Corner | Drift (ppm/°C) | Limit |
|---|---|---|
| typical | 55.95 | 250 |
| slow | 49.35 | 250 |
| fast | 126.9 | 250 |

`signoff sim signoff/ashref_trim.toml drift --schematic -j 2` printed the same three figures on the schematic. This is expected, because the bench is a DC sweep and the extraction adds only capacitance.

## Wiring capacitance of the extracted ladder

These values are the sum of every capacitor on each net in the netlist extracted by `signoff run signoff/ashref_trim.toml -j 2` (build/signoff/ashref_trim/netlists/ashref_trim.spice, capacitance only, wiring alone without the devices' own junctions):

| Net | Extracted (fF) | Of it to VSS (fF) | Estimate it replaced (fF) |
|---|---|---|---|
| N0 | 3.02 | 1.95 | 2 |
| N1 to N30 | 3.26 to 3.37 | 1.89 to 2.16 | 2 |
| RB | 3.06 | 2.04 | none |
| SEL0 to SEL31 | 1.79 to 1.90 | | none |
| SELB0 to SELB31 | 2.09 to 2.11 | | none |

N1 to N30 lie within 0.11 fF of each other, since every column is drawn alike. N0 and RB, at the ends of the row, each carry one segment head instead of two.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| drc: 32 × pSD.b (pSD space or notch under 0.31 µm) at y = 7.528 µm, one per column | each kit PMOS PCell draws its own pSD, and the two PMOS of a column left a 0.24 µm notch between them | one pSD box over both PMOS of the pair |
