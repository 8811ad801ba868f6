# Buffer layout

The buffer (ashref_buffer) is drawn by one klayout.db script, layout/ashref_buffer.py, which writes build/layout/ashref_buffer.gds. It follows the core's pattern: rows of kit PCells stacked from the bottom up, a Metal2 routing channel between every two rows, and a vertical Metal3 spine for each net that spans channels. The circuit is the one in doc/notes/buffer.md, drawn as it stands. The GDS is never committed. The picture is doc/ashref_buffer.png.

To draw it and take the picture, run:

```
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout python3 scripts/klayout_build.py --tmp-root build/tmp/buffer \
    layout/ashref_buffer.py build/layout/ashref_buffer.gds -rd png=doc/ashref_buffer.png
```

![ashref_buffer](../ashref_buffer.png)

## Floorplan

The cell is 159.4 by 92.0 µm (printed by the script), 14660 µm² (ashref_buffer.area_um2 in `signoff run signoff/ashref_buffer.toml -j 2`). The device rows and the left spines take the left 96 µm. The two MIMs stand in a column at the right, the filter capacitor XCfil at the bottom beside the unit array, the filter and the pair, and the compensation capacitor XCcomp above it beside the output row and the second stage.

| Rows, bottom to top | Contents |
|---|---|
| substrate tap | VSS |
| unit array, three rows | 2 µm / 2 µm units: the compensation sinks, XMbias and XMtail, a dummy at each row end |
| substrate tap | VSS |
| filter row | XRfil1 to XRfil4 end to end, INP to INPF |
| pair row | dummy, the pair in four pieces, dummy, XMcomp and XMcompn in four pieces, dummy |
| substrate tap | VSS |
| output row | XMinvn, XMoffbias, XMoffout, XMsink, right-aligned under XMdrive |
| NWell tap | VDD, in the NWell that holds everything above |
| PMOS row | XMload1 and XMload2 interleaved, XMinvp, XMoffgate, XMdrive at the right end |
| NWell tap | VDD |

Every N+ area in the substrate lies within 20 µm of a substrate tap. The VSS taps run on to the right under the MIM column, and the two that pass under XCfil carry via stacks (Via2 to Via4) up to its Metal5 bottom plate.

## Matching

**Input pair.** Each pair piece is one kit nmos of two 5 µm fingers (w = 10 µm, l = 0.5 µm, ng = 2). Its left finger is one half and its right finger the other, with the split node on the middle strip. The pieces stand in the order A B B A with a dummy finger at each end:

```
D  [TAIL SPLITN MIRROR]  [STAGE1 SPLITP TAIL]  [TAIL SPLITP STAGE1]  [MIRROR SPLITN TAIL]  D
        INN                    INPF                  INPF                  INN
```

The lower halves (XMinn_low, XMinp_low) and the upper halves (XMinn_high, XMinp_high) each have their centroid in the middle of the group, and every piece stands beside a piece of the other side. LVS merges the two fingers of each half into the schematic's w = 10 µm, ng = 2 device. The split nodes never enter a channel. Each is joined by a Metal2 bridge across the row, over the active, with a Via1 on its two strips. The bridge of SPLITP is drawn over the same columns as that of SPLITN, so the two nodes carry the same wire.

**Common-gate devices.** XMcomp and XMcompn are each two single 5 µm fingers in the order A B B A beside the pair, on the pair's finger, with a dummy at each end.

**Unit array.** Every 2 µm / 2 µm device is the same kit nmos (w = 2 µm, l = 2 µm, ng = 1), so the compensation sinks share the unit of the bias diode. A sink stack is three units side by side, joined source to drain by Metal1 across the gap. The stacks of the two sides (p for COMP, n for COMPN) alternate in mirror order, and XMbias and XMtail sit side by side in the middle of the array:

```
D  p1 n1 n2 p2  D
D  n3 p3 XMbias XMtail p4 n4  D
D  p5 n5 n6 p6  D
```

**Mirror load.** XMload1 and XMload2 are each two kit pmos of four 10 µm fingers (w = 40 µm, l = 4 µm, ng = 4), placed A B B A.

## Capacitors and the output

XCcomp has its top plate (TopMetal1) on COMP and its bottom plate (Metal5) on OUT, as in the schematic line `XCcomp COMP OUT cap_cmim`, so the plate with the larger parasitic lies on the output and none of it on a split node. XCfil has its top plate on INPF and its bottom plate on VSS. Each top plate is brought out on TopMetal1 past the edge of the bottom plate, down through a TopVia1 and Via4 onto a Metal4 strap to its net's spine. XCcomp's bottom plate is reached by a Metal4 strap and a row of Via4 under its margin. XMdrive, XMsink and XMoffout sit at the right ends of their rows, next to the OUT spine.

## Routing and labels

Each pin gets a vertical Metal1 stub into the channel above or below its row, with a Via1 onto a Metal2 track of its net. In every channel the nets that only the row below uses get the lowest tracks, the nets of both rows the middle ones, and the nets that only the row above uses the highest, so stubs from opposite sides can only meet on shared nets. The script stops if any two stubs of different nets come closer than the Metal1 space. COMP, OUT and INPF have their spines at the right, towards the capacitors, and every other net that spans channels has its spine at the left. The tracks of INP and INN run out to the left edge.

| Net | Kind | Label on |
|---|---|---|
| VDD, VSS, EN, IBUF | port | Metal3 spine, left |
| OUT | port | Metal3 spine, right |
| INP, INN | port | Metal2 track |
| STAGE1, MIRROR, TAIL | probed | Metal3 spine, left |
| COMP, INPF | probed | Metal3 spine, right |
| SPLITP, SPLITN | probed | Metal2 bridge in the pair row |

## Schematic that LVS matches

spice/ashref_buffer.spice keeps its devices and sizes. Its estimated wire-load capacitors are removed, and it holds the drawn dummies, every terminal on VSS: six 2 µm / 2 µm units (XMdummy_unit1 to 6) and three 5 µm / 0.5 µm fingers (XMdummy_pair1 to 3). The script prints its count (`unit array: 44 units of 2u/2u, 6 of them dummies; pair row: 3 dummies`), and the schematic must be kept to it.

## Checks

| Check | Command | Result |
|---|---|---|
| quick match | `signoff extract signoff/ashref_buffer.toml ashref_buffer` | match, build/extracted/ashref_buffer.spice written |
| kit rules | `python3 scripts/kit_rules.py build/layout/ashref_buffer.gds --top ashref_buffer` | violations = 0 |
| whole configuration | `signoff run signoff/ashref_buffer.toml -j 2` | SIGNOFF PASS: lock, drc (kit deck), lvs, pex and spec pass |

## Loop margins on the extracted layout

From `signoff run signoff/ashref_buffer.toml -j 2`, bench stability on the extracted buffer (the rest of the IP from its schematics), as printed in build/signoff/ashref_buffer/spec/stability/CORNER_cload_LOAD/command.log. The phase margin is the locked row buffer_phase_margin (at least 55°). Gain margin (aim at least 10 dB) and the peak of 1/|1+T| (aim at most 1.5) are the stretch aims of signoff/ashref.toml.

| Corner | Load | Phase margin (°) | Gain margin (dB) | Peak of 1/\|1+T\| |
|---|---|---|---|---|
| typical | 2 pF | 94.66 | 21.62 | 1.153 |
| typical | 6.3 pF | 94.26 | 22.31 | 1.175 |
| typical | 20 pF | 93.0 | 23.74 | 1.164 |
| slow | 2 pF | 95.92 | 21.47 | 1.158 |
| slow | 6.3 pF | 95.56 | 22.17 | 1.184 |
| slow | 20 pF | 94.41 | 23.62 | 1.166 |
| fast | 2 pF | 93.17 | 21.69 | 1.147 |
| fast | 6.3 pF | 92.73 | 22.41 | 1.17 |
| fast | 20 pF | 91.31 | 23.85 | 1.16 |

On the schematic with its wire-load estimates, `signoff sim signoff/ashref.toml stability --corner typical --at cload=6.3p` printed a phase margin of 94.45°, a gain margin of 20.93 dB and a peak of 1.195 at code 16.

## Wiring capacitance of the extracted buffer

From the netlist that the same `signoff run` extracts (build/signoff/ashref_buffer/netlists/ashref_buffer.spice, capacitance only), summed over every capacitor on each net. The MIMs themselves are devices and are not counted. The whole cell has 513.9 fF of wiring capacitance.

| Net | Extracted (fF) | Estimate it replaced (fF) | Largest couplings (fF) |
|---|---|---|---|
| SPLITP | 2.4 | 5 | TAIL 0.5, STAGE1 0.5, INPF 0.5 |
| SPLITN | 2.4 | 5 | INN 0.6, TAIL 0.5, MIRROR 0.5 |
| STAGE1 | 76.6 | 10 | MIRROR 34.9, VDD 15.9, EN 12.9 |
| COMP | 56.6 | 5 | VSS 33.7, COMPN 12.3, OUT 4.4 |
| OUT | 50.9 | 20 | VSS 37.0, VDD 6.7, COMP 4.4 |
| INPF | 25.0 | 5 | VSS 20.5, COMP 2.1 |
| TAIL | 18.1 | 5 | COMPN 5.6, VSS 5.3, IBUF 4.2 |

The split nodes carry less than their estimates. STAGE1 carries almost eight times its estimate. Its largest coupling is to MIRROR, whose tracks and spine run beside STAGE1's in the pair channel, the two PMOS channels and the row of left spines, and the next ones are to VDD and to EN, whose track lies beside it in the PMOS gate channel. COMP runs on a long right spine from the unit array up to XCcomp, and OUT holds XCcomp's bottom plate. The loop margins above hold with these loads.

## Ports for the macro

INP and INN leave as Metal2 tracks at the left edge. OUT's spine lies between the device rows and the MIM column rather than on the block's edge, so the macro must reach OUT inside the block, and the block is wider than its rows need (the rows take about 65 µm of the column's 92 µm height). Both are left for the macro's floorplan.

## Planted fault

tests/faults/buffer_inputs_swapped.patch swaps the pair's gates (INN and INPF) in layout/ashref_buffer.py (PAIR_GATES) and in spice/ashref_buffer.spice alike, so LVS still matches while the loop latches. In a copy of the work tree, `git apply --check` passed, the patched script drew the GDS, and `signoff extract signoff/ashref_buffer.toml ashref_buffer` matched it to the patched schematic. Against the unpatched schematic the same layout fails ("nets wired differently in the layout: stage1, mirror"). In the clean-clone CI run at c9ff37a the fault, drawn with `make layout`, failed vref_typical at 1.192576 V.

## Design failures met

**A floating NWell.** The first extraction failed with "port VDD lacks 5 sg13_lv_pmos body" and an unmatched well net. VDD had tracks in one channel only, so it got no spine, and the taps, added after the spines were chosen, reached nothing. Taps are now counted as tracks of their net before the spines are chosen.

**Via-stack pads under the area rule.** The first `signoff run` failed drc with 16 M3.d and 16 M4.d errors (area under 0.144 µm²) at the VSS stacks under XCfil, whose Metal3 and Metal4 pads were 0.29 µm square. They are now 0.4 µm square.
