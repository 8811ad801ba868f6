# ASHREF buffer layout

import os
import sys

import klayout.db as db

# the shared layer table, rules and kit PCell calls beside this script
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import parts  # noqa: E402
from parts import (CONT_SIZE, METAL1, METAL2, METAL3, METAL4, NWELL, TRACK_PITCH, TRACK_WIDTH, VIA1,  # noqa: E402
                   VIA2, VIA3, VIA_PAD, VIA_SIZE, box, metal2_track, metal3_spine, order_key,
                   place_mos, tap_strip, Track, via_pad)

OUTPUT = "build/layout/ashref_buffer.gds"

# upper layers of the kit
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# sizes (total w, l, fingers)
UNIT = (2.0, 2.0, 1)
PAIR_PIECE = (10.0, 0.5, 2)
PAIR_FINGER = (5.0, 0.5, 1)
LOAD_HALF = (40.0, 4.0, 4)
DRIVE = (80.0, 0.5, 8)
SINK = (26.0, 2.0, 13)
FILTER_WIDTH = 0.5
FILTER_LENGTH = 12.0
FILTER_MIM = 33.0
COMP_MIM = 55.0

# gates of the input pair
PAIR_GATES = {"N": "INN", "P": "INPF"}

PORTS = ["VDD", "VSS", "EN", "INP", "INN", "OUT", "IBUF"]
PROBED = ["STAGE1", "MIRROR", "TAIL", "SPLITP", "SPLITN", "INPF", "COMP"]

# spacing of this block's channels, rows and devices (um)
CHANNEL_MARGIN = 0.5
UNIT_GAP = 1.0
SMALL_GAP = 1.6
MIM_GAP = 1.0

layout, top = parts.new_layout("ashref_buffer")


# a kit MOS with a net for every source and drain strip, left to right
def device(row, x, model, size, strips, gate, gate_side):
    pins, extent = place_mos(row, x, model, size, "\0drain", gate, "\0source", gate_side)
    strip_pins = [pin for pin in pins if pin.net.startswith("\0")]
    if len(strip_pins) != len(strips):
        raise SystemExit(f"{model} {size}: {len(strip_pins)} strips drawn, {len(strips)} nets given")
    for pin, net in zip(strip_pins, strips):
        pin.net = net
    return pins, extent


def alternate(source, drain, fingers):
    return [source if index % 2 == 0 else drain for index in range(fingers + 1)]


# Via1 on a Metal1 strip, with its pad
# unit array: 2u/2u units of the bias diode
def unit_plan(kind):
    if kind == "dummy":
        return [(["VSS", "VSS"], "VSS")]
    if kind == "bias":
        return [(["VSS", "IBUF"], "IBUF")]
    if kind == "tail":
        return [(["VSS", "TAIL"], "IBUF")]

    # compensation sink stack, bottom unit first: VSS, b, a, then COMP or COMPN
    side, number = kind[0], kind[1:]
    top_net = "COMP" if side == "p" else "COMPN"
    inner = [f"c{side}{number}b", f"c{side}{number}a"]
    return [(["VSS", inner[0]], "IBUF"), ([inner[0], inner[1]], "IBUF"), ([inner[1], top_net], "IBUF")]


UNIT_ROWS = [
    ["dummy", "p1", "n1", "n2", "p2", "dummy"],
    ["dummy", "n3", "p3", "bias", "tail", "p4", "n4", "dummy"],
    ["dummy", "p5", "n5", "n6", "p6", "dummy"],
]


def unit_row(name, kinds):
    row = layout.create_cell(name)
    pins = []
    x = 0.0
    inner = {}
    for kind in kinds:
        for strips, gate in unit_plan(kind):
            device_pins, extent = device(row, x, NMOS, UNIT, strips, gate, "down")
            pins += device_pins
            x += extent + UNIT_GAP

    # join the units of each stack with Metal1 across the gap
    for pin in pins:
        if pin.net.startswith(("cp", "cn")):
            inner.setdefault(pin.net, []).append(pin.x)
    for net, xs in inner.items():
        if len(xs) != 2:
            raise SystemExit(f"stack node {net} has {len(xs)} strips")
        box(row, METAL1, min(xs) - 0.08, 0.7, max(xs) + 0.08, 1.3)
    return row, [pin for pin in pins if pin.net not in inner], x - UNIT_GAP


# input pair and common-gate devices
# Each pair piece holds one lower and one upper finger with their split strip between them.
def pair_row():
    n_gate, p_gate = PAIR_GATES["N"], PAIR_GATES["P"]
    plan = [
        (PAIR_FINGER, ["VSS", "VSS"], "VSS"),
        (PAIR_PIECE, ["TAIL", "SPLITN", "MIRROR"], n_gate),
        (PAIR_PIECE, ["STAGE1", "SPLITP", "TAIL"], p_gate),
        (PAIR_PIECE, ["TAIL", "SPLITP", "STAGE1"], p_gate),
        (PAIR_PIECE, ["MIRROR", "SPLITN", "TAIL"], n_gate),
        (PAIR_FINGER, ["VSS", "VSS"], "VSS"),
        (PAIR_FINGER, ["COMP", "STAGE1"], "INPF"),
        (PAIR_FINGER, ["COMPN", "MIRROR"], "INPF"),
        (PAIR_FINGER, ["MIRROR", "COMPN"], "INPF"),
        (PAIR_FINGER, ["STAGE1", "COMP"], "INPF"),
        (PAIR_FINGER, ["VSS", "VSS"], "VSS"),
    ]
    row = layout.create_cell("pair_row")
    pins = []
    x = 0.0
    for size, strips, gate in plan:
        device_pins, extent = device(row, x, NMOS, size, strips, gate, "down")
        pins += device_pins
        x += extent + UNIT_GAP

    # Join each split node on Metal2 across the row, over the active. Both bridges span the
    # same columns, so SPLITP and SPLITN carry the same wire.
    splits = {net: [pin.x for pin in pins if pin.net == net] for net in ("SPLITN", "SPLITP")}
    left = min(min(xs) for xs in splits.values())
    right = max(max(xs) for xs in splits.values())
    for net, y in (("SPLITN", 1.5), ("SPLITP", 3.5)):
        for strip_x in splits[net]:
            via_pad(row, strip_x, y)
        box(row, METAL2, left - VIA_PAD / 2, y - TRACK_WIDTH / 2, right + VIA_PAD / 2,
            y + TRACK_WIDTH / 2)
    return row, [pin for pin in pins if pin.net not in splits], x - UNIT_GAP, splits


# input filter, four rppd segments end to end
def filter_row():
    row = layout.create_cell("filter_row")
    nets = ["INP", "fil1", "fil2", "fil3", "INPF"]
    pins = []
    x = 0.0
    for index in range(4):
        segment_pins, x = parts.place_resistor(row, x, FILTER_WIDTH, FILTER_LENGTH, nets[index],
                                               nets[index + 1])
        pins += segment_pins
        x += 1.0
    return row, pins, x - 1.0


# enable inverter, power-down switches and the output sink
def output_nmos_row():
    row = layout.create_cell("output_nmos_row")
    pins = []
    x = 0.0
    for width, strips, gate in ((0.5, ["VSS", "ENB"], "EN"),
                                (1.0, ["VSS", "IBUF"], "ENB"),
                                (1.0, ["VSS", "OUT"], "ENB")):
        device_pins, extent = device(row, x, NMOS, (width, 0.13, 1), strips, gate, "down")
        pins += device_pins
        x += extent + SMALL_GAP
    device_pins, extent = device(row, x, NMOS, SINK, alternate("VSS", "OUT", SINK[2]), "IBUF", "down")
    pins += device_pins
    return row, pins, x + extent


# mirror load interleaved A B B A, then the enable switches and the drive by OUT
def pmos_row():
    row = layout.create_cell("pmos_row")
    pins = []
    x = 0.0
    for drain in ("MIRROR", "STAGE1", "STAGE1", "MIRROR"):
        device_pins, extent = device(row, x, PMOS, LOAD_HALF, alternate("VDD", drain, LOAD_HALF[2]),
                                     "MIRROR", "up")
        pins += device_pins
        x += extent + 1.0
    x += 0.6
    for width, drain in ((1.0, "ENB"), (0.5, "STAGE1")):
        device_pins, extent = device(row, x, PMOS, (width, 0.13, 1), ["VDD", drain], "EN", "up")
        pins += device_pins
        x += extent + SMALL_GAP
    device_pins, extent = device(row, x, PMOS, DRIVE, alternate("VDD", "OUT", DRIVE[2]), "STAGE1", "up")
    pins += device_pins
    return row, pins, x + extent


# build the rows
unit_rows = [unit_row(f"unit_row{index}", kinds) for index, kinds in enumerate(UNIT_ROWS)]
unit_width = max(width for _, _, width in unit_rows)
pair, pair_pins, pair_width, pair_splits = pair_row()
filters, filter_pins, filter_width = filter_row()
output_nmos, output_nmos_pins, output_nmos_width = output_nmos_row()
pmos, pmos_pins, pmos_width = pmos_row()

# stack of rows and taps from the bottom up; rows are centred on the unit array, and the
# output row is right-aligned with the drive
stack = [("tap", "VSS", False)]
for row, pins, width in unit_rows:
    stack.append(("row", row, pins, (unit_width - width) / 2))
stack.append(("tap", "VSS", False))
stack.append(("row", filters, filter_pins, 0.0))
stack.append(("row", pair, pair_pins, 0.0))
stack.append(("tap", "VSS", False))
stack.append(("row", output_nmos, output_nmos_pins, pmos_width - output_nmos_width))
stack.append(("well", 0.5))
stack.append(("tap", "VDD", True))
stack.append(("row", pmos, pmos_pins, 0.0))
stack.append(("tap", "VDD", True))

ORDER = ["VSS", "VDD", "IBUF", "TAIL", "COMP", "COMPN", "SPLITN", "SPLITP", "MIRROR", "STAGE1",
         "INP", "fil1", "fil2", "fil3", "INPF", "INN", "OUT", "EN", "ENB"]

# nets with a spine at the right, towards the capacitors
RIGHT_SPINES = ["COMP", "OUT", "INPF"]
# ports on a single channel, their tracks run out to the left edge
EDGE_PORTS = ["INP", "INN"]
LEFT_ORDER = ["VSS", "IBUF", "TAIL", "COMPN", "MIRROR", "STAGE1", "VDD", "ENB", "EN", "INN", "INP"]


# collect the nets of each channel; channel k lies below item k of the stack
below = [set() for _ in range(len(stack) + 1)]
above = [set() for _ in range(len(stack) + 1)]
for index, item in enumerate(stack):
    if item[0] == "row":
        for pin in item[2]:
            if pin.direction == "down":
                above[index].add(pin.net)
            else:
                below[index + 1].add(pin.net)


# Stubs from the row below end lower than stubs from the row above, so only nets that both
# rows use can meet; those are checked once the stubs are placed.
def channel_order(index):
    group = {net: 0 for net in below[index] - above[index]}
    group.update({net: 1 for net in below[index] & above[index]})
    group.update({net: 2 for net in above[index] - below[index]})
    return sorted(group, key=lambda net: (group[net],) + order_key(ORDER)(net))


stack_right = max(item[3] + item[1].dbbox().right for item in stack if item[0] == "row")
tap_left = -1.0
tap_right = stack_right + 0.5

# place channels and items from the bottom up
y = 0.0
tracks = {}
channels = []
stubs = []
tap_spans = []
well_bottom = well_top = None
for index in range(len(stack) + 1):
    y += CHANNEL_MARGIN
    channel = {}
    for k, net in enumerate(channel_order(index)):
        channel[net] = Track(y + (k + 0.5) * TRACK_PITCH)
        tracks.setdefault(net, []).append(channel[net])
    channels.append(channel)
    y += len(channel) * TRACK_PITCH + (CHANNEL_MARGIN if channel else 0.0)
    if index == len(stack):
        break

    item = stack[index]
    if item[0] == "well":
        well_bottom = y
        y += item[1]
    elif item[0] == "tap":
        _, net, well = item
        height = CONT_SIZE + 0.2
        track = Track(y + height / 2, tap_left, tap_right, height)
        tracks.setdefault(net, []).append(track)
        tap_spans.append((net, y, well, track))
        y += height
        if well:
            well_top = y + 0.6
    else:
        _, cell, pins, x0 = item
        bbox = cell.dbbox()
        offset = y - bbox.bottom
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, offset)))
        for pin in pins:
            stubs.append((pin.moved(x0, offset), index if pin.direction == "down" else index + 1))
        if cell is pair:
            pair_origin = (x0, offset)
        y += bbox.height()
stack_top = y

# stub shapes: Metal1 from each pin to its track, a pad and a via at the track
stub_shapes = []
for pin, channel in stubs:
    track = channels[channel][pin.net]
    low, high = sorted((pin.y, track.y))
    if pin.direction == "up":
        high = track.y + VIA_PAD / 2
    else:
        low = track.y - VIA_PAD / 2
    shapes = [db.DBox(pin.x - pin.width / 2, low, pin.x + pin.width / 2, high),
              db.DBox(pin.x - VIA_PAD / 2, track.y - VIA_PAD / 2, pin.x + VIA_PAD / 2,
                      track.y + VIA_PAD / 2)]
    stub_shapes.append((channel, pin.net, shapes))
    for shape in shapes:
        top.shapes(parts.layer(METAL1)).insert(shape)
    box(top, VIA1, pin.x - VIA_SIZE / 2, track.y - VIA_SIZE / 2, pin.x + VIA_SIZE / 2,
        track.y + VIA_SIZE / 2)
    track.reach(pin.x)

# stop on stubs of two nets closer than the Metal1 space
for first in range(len(stub_shapes)):
    channel, net, shapes = stub_shapes[first]
    for other_channel, other_net, other_shapes in stub_shapes[first + 1:]:
        if other_channel != channel or other_net == net:
            continue
        for a in shapes:
            for b in other_shapes:
                if a.enlarged(0.09, 0.09).overlaps(b.enlarged(0.09, 0.09)):
                    raise SystemExit(f"stubs of {net} and {other_net} meet at {a.center()}")

# spines on Metal3, left for most nets and right for the capacitor nets
multi = {net for net, rows in tracks.items() if len(rows) > 1}
left_nets = sorted(multi - set(RIGHT_SPINES), key=order_key(LEFT_ORDER))
spines = {net: tap_left - 1.0 - k * TRACK_PITCH for k, net in enumerate(left_nets)}
left_edge = tap_left - 1.0 - len(left_nets) * TRACK_PITCH
for net in EDGE_PORTS:
    for track in tracks[net]:
        track.reach(left_edge)
right_start = tap_right + 1.5
for k, net in enumerate(RIGHT_SPINES):
    spines[net] = right_start + k * TRACK_PITCH
right_edge = right_start + (len(RIGHT_SPINES) - 1) * TRACK_PITCH

# capacitors in a column right of the spines, the filter MIM beside the pair and the
# compensation MIM above it beside the second stage
mim_left = right_edge + 4.5
filter_mim = parts.mim_cell(FILTER_MIM, FILTER_MIM)
comp_mim = parts.mim_cell(COMP_MIM, COMP_MIM)
filter_y = 0.6
comp_y = filter_y + FILTER_MIM + 1.2 + MIM_GAP + 0.6
top.insert(db.DCellInstArray(filter_mim.cell_index(), db.DTrans(mim_left, filter_y)))
top.insert(db.DCellInstArray(comp_mim.cell_index(), db.DTrans(mim_left, comp_y)))
mim_right = mim_left + COMP_MIM + 0.6

# taps, VSS ones running under the filter MIM to reach its bottom plate
for index, (net, tap_y, well, track) in enumerate(tap_spans):
    if net == "VSS":
        track.right = mim_right
    cell, height = tap_strip(f"tap{index}", tap_left, track.right, well)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, tap_y)))


def via(spec, x, y):
    box(top, spec, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


def pad(spec, x, y, half=VIA_PAD / 2):
    box(top, spec, x - half, y - half, x + half, y + half)


# VSS to the filter MIM's bottom plate through stacks on the taps under it
plate_bottom, plate_top = filter_y - 0.6, filter_y + FILTER_MIM + 0.6
stacks = 0
for net, tap_y, _, _ in tap_spans:
    y_tap = tap_y + (CONT_SIZE + 0.2) / 2
    if net != "VSS" or not plate_bottom + 0.5 < y_tap < plate_top - 0.5:
        continue
    for k in range(8):
        x = mim_left + 2.0 + k * 4.0
        via(VIA2, x, y_tap)
        pad(METAL3, x, y_tap, 0.2)
        via(VIA3, x, y_tap)
        pad(METAL4, x, y_tap, 0.2)
        via(VIA4, x, y_tap)
    stacks += 1
if not stacks:
    raise SystemExit("no VSS tap lies under the filter MIM's bottom plate")


# a strap on Metal4 from a right spine to x, with a via on the spine
def strap(net, x, y):
    spine = spines[net]
    via(VIA3, spine, y)
    box(top, METAL4, min(spine, x) - 0.15, y - 0.15, max(spine, x) + 0.15, y + 0.15)
    tracks[net].append(Track(y, spine, spine))


# a top plate: TopMetal1 out past the bottom plate, down to Metal5 and Metal4 on a pad
def top_plate(net, y):
    x = mim_left - 2.8
    box(top, TOPMETAL1, x - 1.0, y - 1.0, mim_left + 2.0, y + 1.0)
    pad(TOPVIA1, x, y, 0.21)
    pad(METAL5, x, y, 0.6)
    via(VIA4, x, y)
    pad(METAL4, x, y)
    strap(net, x, y)


# a bottom plate: Metal4 under the plate's margin, up through a row of vias
def bottom_plate(net, y):
    x = mim_left + 1.0
    strap(net, x, y)
    box(top, METAL4, mim_left - 0.4, y - 0.15, mim_left + 2.4, y + 0.15)
    for k in range(5):
        via(VIA4, mim_left - 0.2 + k * 0.5, y)


top_plate("INPF", filter_y + FILTER_MIM / 2)
bottom_plate("OUT", comp_y + 2.0)
top_plate("COMP", comp_y + 6.0)

# draw the tracks, at least 0.6 um long for the Metal2 area rule
for net, rows in tracks.items():
    for track in rows:
        if track.height == TRACK_WIDTH and track.left == track.right and net in spines \
                and track.left == spines[net]:
            continue
        metal2_track(top, track, spines.get(net))
    if net in spines:
        metal3_spine(top, spines[net], rows)

# NWell over the PMOS section
box(top, NWELL, tap_left - 0.6, well_bottom, tap_right + 0.6, well_top)

# labels on metal in the top cell; the split nodes on their bridges
for net in PORTS + PROBED:
    if net in pair_splits:
        x0, offset = pair_origin
        y = 1.5 if net == "SPLITN" else 3.5
        parts.label(top, net, x0 + min(pair_splits[net]), offset + y, METAL2)
    elif net in spines:
        low = min(track.y for track in tracks[net])
        parts.label(top, net, spines[net], low, METAL3)
    else:
        first = tracks[net][0]
        parts.label(top, net, first.left, first.y, METAL2)

units = sum(len(unit_plan(kind)) for kinds in UNIT_ROWS for kind in kinds)
dummies = sum(kinds.count("dummy") for kinds in UNIT_ROWS)
print(f"unit array: {units} units of 2u/2u, {dummies} of them dummies; pair row: 3 dummies")

parts.write(top, OUTPUT)

# picture of the layout with the kit's colours, when run with -rd png=FILE
picture = globals().get("png")
if picture:
    parts.picture(OUTPUT, picture)
