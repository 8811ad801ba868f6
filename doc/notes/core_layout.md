# Core layout

The core (ashref_core) is drawn by one klayout.db script, layout/ashref_core.py, which writes build/layout/ashref_core.gds. Every size that the circuit sets (gates per unit, gate length, unit width, P, K, R0's segments, the PMOS sizes and the small devices) is a named constant at the top of the script, so you can follow a re-centred core by editing those lines and running `make layout`. The GDS is never committed. A picture of it is kept in doc/ashref_core.png (`make picture`).

![ashref_core](../ashref_core.png)

## Floorplan

The cell is 131.2 by 62.1 µm (8151.4 µm² in `signoff run signoff/ashref_core.toml`, clean-clone CI run at f5a6227). Rows of devices are stacked from the bottom up, with a routing channel between every two of them.

| Rows, bottom to top | Contents |
|---|---|
| substrate tap | VSS |
| NMOS array, two rows | M1 and M2 units in common centroid, a dummy unit at each end of every row |
| copy row | the cascode-bias copy and the start-up sense, one unit each, with a dummy each side |
| substrate tap | VSS |
| resistor row 0 | R0 segments 1 and 2 lying end to end, then XMINN, XMSU, XMSOFF, XMDN |
| resistor row 1 | R0 segments 3 and 4, then the start-up resistor XRSU |
| substrate tap | VSS |
| NWell tap | VDD, in the NWell that holds everything above |
| mirror row | M3 M4 MP MB MB MP M4 M3 |
| cascode row | M3C M4C MPC MBC MBC MPC M4C M3C, the bias diode XMPB, then XMINP, XMSUE, XMDP, XMDC, XMSPULL |
| NWell tap | VDD |

Every N+ area in the substrate lies within 20 µm of a substrate tap. Every tap is a strip of active the width of the cell, contacted every 0.4 µm, with Metal1 and Metal2 along it. The two taps below and above the NMOS array are closed into a ring by a contacted strip at each side of it.

## Units and the common centroid

A unit is GATES = 17 gates of 0.19 µm at 0.37 µm pitch on one 1.1 µm active strip, with contacts only at its two ends. Its gates are joined by a poly bar below the strip, contacted once in the middle. The unit is drawn once from plain shapes (Activ, GatPoly, Cont, Metal1) and placed as a cell, so every unit is the same. The kit's nmos PCell draws no implant or marker on top of those layers, apart from pins, text and a heat marker. The script stops if the layers of its unit differ from those of a PCell nmos of the same size (it prints them: 1/0, 5/0, 6/0, 8/0).

The array has ARRAY_COLUMNS = 9 columns. The script sorts the places of the grid by their distance from its centre and gives the nearest P to M1 and the next K·P to M2, so M1 sits in the middle column of both rows and M2 surrounds it symmetrically:

```
D M2 M2 M2 M2 M1 M2 M2 M2 M2 D
D M2 M2 M2 M2 M1 M2 M2 M2 M2 D
```

The copy row holds the cascode-bias unit (drain VCP) and the start-up sense unit (drain startgate) on the same column grid, above the middle of the array. Every unit has its source on the left and its drain on the right.

The mirror and its two copies share one row. MP, the copy for the sinks' diode, has the four 4 µm fingers of M3, and MB, the buffer's copy, has two. Each device is split into two halves, placed in the order M3 M4 MP MB and then in reverse, so that every device's centroid lies in the middle of the row and each copy sees the same gradient as M3. The cascodes M3C, M4C, MPC (20 fingers of 4 µm, 0.5 µm long) and MBC (10 fingers) follow the same order in the row above. A copy drawn in another block, 100 µm from M3, would lose the matching that the sinks and the buffer's bias rely on. The gates of every PCell MOS are joined by a poly bar and contacted once per finger.

## Routing

Routing follows one pattern everywhere. Each pin (a source or drain strip, a gate contact, a resistor end) gets a vertical Metal1 stub into the channel above or below its row, with a Via1 onto a horizontal Metal2 track of its net. A unit's source and gate leave downward and its drain upward, and every array row uses the same column grid, so a drain stub from below never meets a source or gate stub from above. In the other rows the sources, drains and resistor ends leave on one side and the gates on the other. Between the mirror row and the cascode row, the mirror's gates come up into the channel that the cascodes' sources and drains come down into, so their net (VGP) takes the lowest track there and no stub from below crosses one from above. Two stubs of one net that land closer than the via spacing share one via, their pads joined on Metal1. A net that has tracks in more than one channel gets a vertical Metal3 spine at the left edge, with a Via2 on each of its tracks. VDD's spine lies between the bias nodes (VSS, rtop, VGN, VGP, VCP) and the enable and start-up nets (sua, sub, startgate, enb, EN).

Labels are text on the metal of the top cell: on the net's spine (Metal3, 30/25) where it has one, otherwise at the start of its track (Metal2, 10/25).

| Net | Kind | Label on |
|---|---|---|
| VDD, VSS, EN, VGN, IREF, IBUF | port | Metal3 spine or Metal2 track |
| RB | port | Metal2 track |
| rtop, sua, sub, VGP, VCP | probed or given nodesets by benches | Metal3 spine |

## Schematic that LVS matches

spice/ashref_core.spice is written in the structure that is drawn: a subcircuit ashref_unit of 17 series sg13_lv_nmos (w = 1.1 µm, l = 0.19 µm, ng = 1), M1 as P = 2 units, M2 as K·P = 16 units, the cascode-bias copy and the start-up sense as one unit each, R0 as four rppd segments of 19.5 µm in series, M3, M4 and MP as w = 16 µm, l = 4 µm, ng = 4, MB as w = 8 µm, ng = 2, M3C, M4C and MPC as w = 80 µm, l = 0.5 µm, ng = 20, MBC as w = 40 µm, ng = 10, and no wire-load capacitors. LVS merges the two halves of each drawn device, because they share all four nets. It also holds one dummy unit per drawn dummy, every terminal on VSS (six today). The script prints the count it drew (`units: 2 of M1, 16 of M2, copy and sense copies, 6 dummies`), and the schematic must be kept to it.

## Checks

| Check | Command | Result |
|---|---|---|
| whole configuration | `signoff run signoff/ashref_core.toml` (clean-clone CI run at f5a6227) | SIGNOFF PASS: lock, drc (0 errors in the kit's deck, density and antenna rules not run), lvs, pex, core_drift and faults |
| planted fault | the same run | open_m2_drain caught by lvs ("435 nets in the layout, 434 in the schematic") |
| kit rules | `make kit-rules` | violations = 0 (LU.b and the wide-metal spacing rules) |
| quick match | `signoff extract signoff/ashref_core.toml ashref_core` | match, written to build/extracted/ashref_core.spice |

With the sizes changed to GATES = 13, GATE_LENGTH = 0.13, UNIT_WIDTH = 0.9, M1_UNITS = 4, three R0 segments of 30 µm and a 20/2 µm bias diode in two fingers, the script drew a 105 by 66 µm cell with 10 dummies that passed `signoff run ... --only drc` and `kit_rules.py` with no violation. LVS was not run there, since no schematic of those sizes exists.

The planted fault is tests/faults/open_m2_drain.patch. It leaves the drain of the first M2 unit of the bottom row off its VGP track, and its [[fault]] entry redraws the GDS with `make layout`.

## Wiring capacitance of the extracted core

From the netlist that `signoff run signoff/ashref_core.toml` extracts in the clean-clone CI run at f5a6227, with the copies and the start-up sense unit in the core (build/signoff/ashref_core/netlists/ashref_core.spice, capacitance only), summed over every capacitor on each net:

| Net | Extracted (fF) | Largest parts (fF) |
|---|---|---|
| VGN | 143.9 | 45.5 to VSS, 26.7 to rtop, 26.2 to VGP |
| VGP | 111.9 | 53.1 to VDD, 26.2 to VGN |
| VCP | 98.5 | 35.4 to VDD, 13.2 to VGN |
| IREF, IBUF | 19.1, 9.6 | |
| rtop | 58.4 | 29.9 to VSS, 26.7 to VGN |
| sua, sub | 42.0, 25.5 | |
| startgate, enb | 78.7, 97.1 | 34.0 between them |

The bias nodes carry about ten times the first schematic's estimates, mostly from the long Metal2 tracks beside each other, so the start-up and the core's settling are judged on the extracted core. The whole cell has 658.3 fF of wiring capacitance. The same run gives core_drift 54.07, 50.38 and 124.46 ppm/°C at typical, slow and fast.

## Extracted core against its schematic

Before the re-centring, the core_ztc bench gave the same figures to the last printed digit on the extracted layout and on its schematic (VGN 0.6157 V and 3.6414 against 3.6413 µA at typical, through a trial configuration with `signoff sim CONFIG core_ztc --corner typical --samples 0`, with and without `--schematic`). After it, `signoff sim signoff/ashref.toml core_ztc --corner typical --samples 0 --at rtmid_len=43.7u` gives VGN at 27 °C of 0.64662 V on the extracted core (run of `make core-curves`) and 0.64662 V with `--schematic`, and the row core_drift of the drawn core is met at every corner (core notes).

## Kit rules measured by the project

scripts/kit_rules.py reads a GDS with klayout.db and prints every violation of LU.b and of the wide-metal spacing rules with its place, then exits 1 on any violation and 2 when the file or its top cell can't be read. It follows the derivations of the kit's DRC deck: N+ active is Activ not under pSD or nSD:block, a substrate tie is Activ under pSD outside NWell and PWell:block, and it must also carry a contact. The reach of each tie is a 256-sided polygon inscribed in the 20 µm circle, so a reach is never overstated. The script flags every part of an N+ area beyond that reach, where the deck flags only the N+ areas that no reach touches at all. A wide line is what survives shrinking the metal by half the width and growing it back, as in the deck.

When the two substrate taps below the resistor rows were left out (before the side strips of the ring were added), the script and the kit's deck (through `signoff run --only drc`) both reported the same 22 N+ areas, the units of the two array rows.

The kit's deck, run on its own as signoff runs it (`klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc -rd input=FILE -rd topcell=TOP -rd run_mode=flat -rd no_recommended=false -rd no_feol=true`), reported nothing for two 0.31 µm Metal1 lines 0.21 µm apart over 1.1 µm, nor for two 10.1 µm Metal2 lines 0.59 µm apart over 10.1 µm. It flagged M1.e only where the neighbour of the wide line was narrow. Its checks shield in the same way, so a space between two wide lines goes unseen there. The script reports both cases (M1.e and M2.f), and its tests hold them.

`python3 -m pytest -q tests` runs its tests (tests/test_kit_rules.py) on layouts that they draw themselves, in under 3 s. They need pytest and the klayout Python module (PyPI packages pytest and klayout).

## Design failures met

**Gate pads against the drain strips.** The first GDS had eight M1.b errors (space under 0.18 µm) at XMINN and XMSOFF. Their PCells draw a 0.15 µm channel with a gate that ends only 0.105 µm beyond it, so the gate's contact pad came within 0.13 µm of the source and drain strips. The gate bar of every PCell MOS is now kept 0.22 µm beyond the end of its strips.

**A track with one via.** RB's Metal2 track held a single via and broke M2.d (area under 0.144 µm²). Tracks are now at least 0.6 µm long.

**Dummies that LVS can't drop.** With the dummies in the layout alone, LVS found 221 more sg13_lv_nmos on VSS than the schematic. The kit's LVS setup merges series resistors but not series MOS, so a dummy stack is 17 devices whose inner diffusions float, not one shorted device. Contacting those diffusions would need a wider gate pitch than the units have. The dummies are therefore in the schematic, one unit each with every terminal on VSS.

**Wasted area.** R0 first stood upright in a row of its own, which left the cell 104 by 85 µm. Laid on its side in two rows beside the switches and the start-up resistor, with nine columns in the array instead of six, the cell was 105 by 57 µm. The re-centred core's cascodes of 20 fingers widened the PMOS row, and the cell is now 137.5 by 51.5 µm.

**Spaces between two wide lines not found.** KLayout's separation check shields by default, and a wide line's own edges lie on the metal's edges, so every space between two wide lines was hidden. The script checks without shielding and reports each place once.

**Facing stubs shorted the copies' cascode nodes.** The first drawing with the copies moved in put the mirror's gates down and its drains up, into the channel that the cascodes' sources and drains come down into. Stubs from the two rows met wherever a strip of one row lay over a strip of the other, and LVS found VGN, IREF and IBUF each joined to a cascode node. The mirror's gates now come up into that channel instead, on the lowest track, and the mirror's drains go down into a channel of their own, joined to the cascodes' sources by Metal3 spines.

**Two vias of one net too close.** The next drawing failed DRC with three M1.b and two V1.b errors where a gate stub of the mirror and a drain stub of M4C land on the VGP track 0.37 µm apart. Two stubs of one net that land closer than the via spacing now share one via, their pads joined on Metal1.
