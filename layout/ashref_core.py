# ASHREF core layout

import math
import os
import sys

import klayout.db as db

# the shared layer table, rules and kit PCell calls beside this script
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import parts  # noqa: E402
from parts import (ACTIV, ACTIV_OVER_CONT, CONT, CONT_PITCH, CONT_SIZE, CONT_TO_GATE,  # noqa: E402
                   GATE_EXTENSION, GATE_SPACE, GATPOLY, METAL1, METAL2, METAL3, NWELL,
                   POLY_OVER_CONT, PSD, TRACK_PITCH, VIA_PAD, VIA_SIZE, box, metal2_track,
                   metal3_spine, order_key, Pin, place_mos, stub, tap_strip, Track, um, via_pad)

OUTPUT = "build/layout/ashref_core.gds"

# unit stack
GATES = 17
GATE_LENGTH = 0.19
UNIT_WIDTH = 1.1

# beta-multiplier
M1_UNITS = 2
RATIO = 8
ARRAY_COLUMNS = 9

# the cascode-bias copy and the start-up sense, units of M1 in a short row below the array
COPY_ROW = ["copy", "sense"]

# resistors (w, l in um)
RES_WIDTH = 1.0
R0_SEGMENTS = 4
R0_SEGMENT_LENGTH = 19.5
STARTUP_RES_LENGTH = 20.0

# PMOS mirror and its copies, one finger size each: name, fingers, drain, source
MIRROR_FINGER = (4.0, 4.0)
MIRROR = [("M3", 4, "cascode1"), ("M4", 4, "cascode2"), ("MP", 4, "copy1"), ("MB", 2, "copy2")]

# their cascodes, every one of them and its mirror device at the same finger count ratio
CASCODE_FINGER = (4.0, 0.5)
CASCODE = [("M3C", 20, "VGN", "cascode1"), ("M4C", 20, "VGP", "cascode2"),
           ("MPC", 20, "IREF", "copy1"), ("MBC", 10, "IBUF", "copy2")]

# cascode bias diode (total w, l, fingers)
BIAS_DIODE = (3.3, 4.0, 1)

# switches and start-up: name, w, l, drain, gate, source
SMALL_NMOS = [
    ("XMINN", 0.15, 0.13, "enb", "EN", "VSS"),
    ("XMSU", 0.3, 0.13, "sub", "startgate", "VGN"),
    ("XMSOFF", 0.15, 0.13, "startgate", "enb", "VSS"),
    ("XMDN", 0.3, 0.13, "VGN", "enb", "VSS"),
]
SMALL_PMOS = [
    ("XMINP", 0.3, 0.13, "enb", "EN", "VDD"),
    ("XMSUE", 0.3, 0.13, "sua", "enb", "VDD"),
    ("XMDP", 0.3, 0.13, "VGP", "EN", "VDD"),
    ("XMDC", 0.3, 0.13, "VCP", "EN", "VDD"),
    ("XMSPULL", 0.15, 30.0, "startgate", "enb", "VDD"),
]

PORTS = ["VDD", "VSS", "EN", "VGN", "IREF", "IBUF", "RB"]
PROBED = ["rtop", "sua", "sub", "VGP", "VCP", "startgate"]

# spacing of this block's channels and rows (um)
CHANNEL_MARGIN = 0.5
ROW_GAP = 0.6

layout, top = parts.new_layout("ashref_core")


# draw the unit stack once, so every unit is the same
def unit_cell():
    cell = layout.create_cell("ashref_unit")
    end = ACTIV_OVER_CONT + CONT_SIZE + CONT_TO_GATE
    length = 2 * end + GATES * GATE_LENGTH + (GATES - 1) * GATE_SPACE
    box(cell, ACTIV, 0, 0, length, UNIT_WIDTH)

    # gates, joined by a poly bar below the strip
    bar_top = -GATE_EXTENSION - 0.02
    bar_bottom = bar_top - (CONT_SIZE + 2 * POLY_OVER_CONT)
    for index in range(GATES):
        left = end + index * (GATE_LENGTH + GATE_SPACE)
        box(cell, GATPOLY, left, bar_bottom, left + GATE_LENGTH, UNIT_WIDTH + GATE_EXTENSION)
    box(cell, GATPOLY, end, bar_bottom, length - end, bar_top)

    # source and drain contacts at the ends only
    count = int((UNIT_WIDTH - 2 * ACTIV_OVER_CONT + CONT_PITCH - CONT_SIZE) / CONT_PITCH + 1e-6)
    for x in (ACTIV_OVER_CONT, length - ACTIV_OVER_CONT - CONT_SIZE):
        for index in range(count):
            y = ACTIV_OVER_CONT + index * CONT_PITCH
            box(cell, CONT, x, y, x + CONT_SIZE, y + CONT_SIZE)
        box(cell, METAL1, x, 0, x + CONT_SIZE, UNIT_WIDTH)

    # gate contact in the middle of the bar
    middle = length / 2
    cont_bottom = bar_bottom + POLY_OVER_CONT
    box(cell, CONT, middle - CONT_SIZE / 2, cont_bottom, middle + CONT_SIZE / 2,
        cont_bottom + CONT_SIZE)
    box(cell, METAL1, middle - 0.13, cont_bottom - 0.05, middle + 0.13,
        cont_bottom + CONT_SIZE + 0.05)

    pins = {
        "S": Pin(ACTIV_OVER_CONT + CONT_SIZE / 2, 0, "S", "down"),
        "G": Pin(middle, cont_bottom - 0.05, "G", "down", 0.26),
        "D": Pin(length - ACTIV_OVER_CONT - CONT_SIZE / 2, UNIT_WIDTH, "D", "up"),
    }
    return cell, length, pins


# place a kit rppd of R0's width, on its side with both heads up
def place_resistor(row, x, length, left_net, right_net):
    return parts.place_resistor(row, x, RES_WIDTH, length, left_net, right_net)


# The unit is drawn from plain shapes, so compare its layers with the kit's own NMOS of the
# same size. Pins, text and the heat marker of the PCell are not part of the device.
def check_unit_layers(unit):
    scratch = db.Layout()
    scratch.technology_name = "sg13g2"
    params = {"model": "sg13_lv_nmos", "w": um(UNIT_WIDTH), "l": um(GATE_LENGTH), "ng": 1}
    reference = scratch.create_cell("nmos", "SG13_dev", params)
    ignored = {(51, 0), (63, 0)}

    def used(source, cell):
        found = set()
        for index in source.layer_indexes():
            info = source.get_info(index)
            spec = (info.layer, info.datatype)
            if spec[1] == 0 and spec not in ignored and \
                    not db.Region(cell.begin_shapes_rec(index)).is_empty():
                found.add(spec)
        return found

    kit, own = used(scratch, reference), used(layout, unit)
    if kit != own:
        raise SystemExit(f"unit layers {sorted(own)} differ from the kit's nmos {sorted(kit)}")
    print(f"unit drawn on the layers of the kit's nmos: {sorted(own)}")


# common-centroid plan of the array: M1 nearest the centre, M2 around it
def array_plan():
    total = M1_UNITS * (1 + RATIO)
    rows = math.ceil(total / ARRAY_COLUMNS)
    middle = ((rows - 1) / 2, (ARRAY_COLUMNS - 1) / 2)
    places = sorted(((r, c) for r in range(rows) for c in range(ARRAY_COLUMNS)),
                    key=lambda p: ((p[0] - middle[0]) ** 2 + (p[1] - middle[1]) ** 2,
                                   abs(p[1] - middle[1]), p))
    plan = [["dummy"] * ARRAY_COLUMNS for _ in range(rows)]
    for index, (r, c) in enumerate(places):
        if index < M1_UNITS:
            plan[r][c] = "M1"
        elif index < total:
            plan[r][c] = "M2"
    return plan


UNIT_NETS = {
    "M1": {"D": "VGN", "G": "VGN", "S": "VSS"},
    "M2": {"D": "VGP", "G": "VGN", "S": "rtop"},
    "copy": {"D": "VCP", "G": "VGN", "S": "VSS"},
    "sense": {"D": "startgate", "G": "VGN", "S": "VSS"},
    "dummy": {"D": "VSS", "G": "VSS", "S": "VSS"},
}


# rows of the core, each in its own cell, drawn from y = 0
def array_row(unit, unit_length, unit_pins, kinds, name):
    row = layout.create_cell(name)
    pitch = unit_length + ROW_GAP
    pins = []
    for column, kind in enumerate(["dummy"] + kinds + ["dummy"]):
        x = column * pitch
        row.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, 0)))
        for terminal, pin in unit_pins.items():
            moved = pin.moved(x, 0)
            moved.net = UNIT_NETS[kind][terminal]
            pins.append(moved)
    return row, pins


# R0 in two rows of segments lying end to end, the switches and the start-up resistor beside them
def resistor_rows():
    nets = ["rtop"] + [f"r0_{k}" for k in range(1, R0_SEGMENTS)] + ["RB"]
    first = (R0_SEGMENTS + 1) // 2
    rows = []
    for index in range(2):
        row = layout.create_cell(f"resistor_row{index}")
        pins = []
        x = 0.0
        for k in (range(first) if index == 0 else range(first, R0_SEGMENTS)):
            segment_pins, x = place_resistor(row, x, R0_SEGMENT_LENGTH, nets[k], nets[k + 1])
            pins += segment_pins
            x += 1.0
        x += 1.0
        if index == 0:
            for _, width, length, drain, gate, source in SMALL_NMOS:
                device_pins, extent = place_mos(row, x, "sg13_lv_nmos", (width, length, 1),
                                                drain, gate, source, "down")
                pins += device_pins
                x += extent + 1.6
        else:
            resistor_pins, x = place_resistor(row, x, STARTUP_RES_LENGTH, "sua", "sub")
            pins += resistor_pins
        rows.append((row, pins))
    return rows


# Halves of every device in mirror order, then again in reverse, so that each device's
# centroid sits in the middle of the row.
def halves(devices):
    for device in devices:
        if device[1] % 2:
            raise SystemExit(f"{device[0]} needs an even finger count to be split in halves")
    return list(devices) + list(reversed(devices))


# M3, M4 and the copies interleaved
def mirror_row(name):
    row = layout.create_cell(name)
    pins = []
    x = 0.0
    width, length = MIRROR_FINGER
    for _, fingers, drain in halves(MIRROR):
        size = (width * fingers / 2, length, fingers // 2)
        device_pins, extent = place_mos(row, x, "sg13_lv_pmos", size, drain, "VGP", "VDD", "up")
        pins += device_pins
        x += extent + 1.0
    return row, pins


# cascodes the same way, then the bias diode and the small switches
def cascode_row(name):
    row = layout.create_cell(name)
    pins = []
    x = 0.0
    width, length = CASCODE_FINGER
    for _, fingers, drain, source in halves(CASCODE):
        size = (width * fingers / 2, length, fingers // 2)
        device_pins, extent = place_mos(row, x, "sg13_lv_pmos", size, drain, "VCP", source, "up")
        pins += device_pins
        x += extent + 1.0

    device_pins, extent = place_mos(row, x, "sg13_lv_pmos", BIAS_DIODE, "VCP", "VCP", "VDD", "up")
    pins += device_pins
    x += extent + 1.6

    for _, width, length, drain, gate, source in SMALL_PMOS:
        device_pins, extent = place_mos(row, x, "sg13_lv_pmos", (width, length, 1), drain, gate,
                                        source, "up")
        pins += device_pins
        x += extent + 1.6
    return row, pins


# assemble the stack of rows and channels
unit, unit_length, unit_pins = unit_cell()
check_unit_layers(unit)
plan = array_plan()

stack = [("tap", "VSS", False)]
for index, kinds in enumerate(plan):
    stack.append(("row", *array_row(unit, unit_length, unit_pins, kinds, f"array_row{index}"), 0.0))

# the copies in a short row of their own, on the same column grid
start = (ARRAY_COLUMNS - len(COPY_ROW)) // 2
stack.append(("row", *array_row(unit, unit_length, unit_pins, COPY_ROW, "copy_row"),
              start * (unit_length + ROW_GAP)))
stack.append(("tap", "VSS", False))
for row, pins in resistor_rows():
    stack.append(("row", row, pins, 0.0))
stack.append(("tap", "VSS", False))
stack.append(("well", 0.5))
stack.append(("tap", "VDD", True))
stack.append(("row", *mirror_row("mirror_row"), 0.0))
stack.append(("row", *cascode_row("cascode_row"), 0.0))
stack.append(("tap", "VDD", True))

ORDER = ["VSS", "VDD", "rtop", "VGN", "VGP", "VCP", "IREF", "IBUF", "EN", "enb", "startgate", "sub", "sua", "RB",
         "cascode1", "cascode2"]


net_key = order_key(ORDER)

# collect the nets of each channel; channel k lies below item k of the stack
channel_nets = [[] for _ in range(len(stack) + 1)]
from_below = [set() for _ in range(len(stack) + 1)]
for index, item in enumerate(stack):
    if item[0] == "row":
        for pin in item[2]:
            channel = index if pin.direction == "down" else index + 1
            if pin.net not in channel_nets[channel]:
                channel_nets[channel].append(pin.net)
            if pin.direction == "up":
                from_below[channel].add(pin.net)

tap_left = -1.0
array_right = max(item[3] + item[1].dbbox().right for item in stack[:len(plan) + 2]
                  if item[0] == "row")
tap_right = max(item[3] + item[1].dbbox().right for item in stack if item[0] == "row") + 0.5

# place channels and items from the bottom up
y = 0.0
tracks = {}
channels = []
stubs = []
well_bottom = well_top = None
tap_spans = []
for index in range(len(stack) + 1):
    y += CHANNEL_MARGIN
    channel = {}
    # Where the mirror's gates come up into the cascodes' channel, their net takes the lowest
    # track, so that no stub from below crosses a stub from above.
    nets = sorted(channel_nets[index], key=net_key)
    below = stack[index - 1] if index > 0 else None
    if below and below[0] == "row" and below[1].name == "mirror_row":
        nets.sort(key=lambda net: net not in from_below[index])
    for k, net in enumerate(nets):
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
        cell, height = tap_strip(f"tap{index}", tap_left, tap_right, well)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, y)))
        tracks.setdefault(net, []).append(Track(y + height / 2, tap_left, tap_right, height))
        tap_spans.append((y, y + height))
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
        y += bbox.height()

# Stubs from each pin to its track, with a via at the track. Two stubs of one net that land
# closer than the via spacing share one via, their pads joined on Metal1.
VIA_SPACE = 0.22
vias = {}
for pin, channel in stubs:
    track = channels[channel][pin.net]
    stub(top, pin, track)
    placed = vias.setdefault(id(track), [])
    near = [x for x in placed if abs(x - pin.x) < VIA_SIZE + VIA_SPACE]
    if near:
        box(top, METAL1, min(near[0], pin.x) - VIA_PAD / 2, track.y - VIA_PAD / 2,
            max(near[0], pin.x) + VIA_PAD / 2, track.y + VIA_PAD / 2)
    else:
        via_pad(top, pin.x, track.y)
        placed.append(pin.x)

# Spines on Metal3 at the left for every net that spans channels, VDD between the bias
# nodes and the enable logic so that EN edges do not couple into VCP and VGP.
SPINE_ORDER = ["VSS", "rtop", "VGN", "VGP", "VCP", "VDD", "sua", "sub", "startgate", "enb", "EN"]


spine_key = order_key(SPINE_ORDER)

spine_nets = sorted((net for net, rows in tracks.items() if len(rows) > 1), key=spine_key)
spines = {net: tap_left - 1.0 - k * TRACK_PITCH for k, net in enumerate(spine_nets)}

# draw the tracks, at least 0.6 um long for the Metal2 area rule
for net, rows in tracks.items():
    for track in rows:
        metal2_track(top, track, spines.get(net))
    if net in spines:
        metal3_spine(top, spines[net], rows)

# Close the first two substrate taps into a ring around the NMOS array with a contacted
# strip at each side, the left one well clear of the dummies' active.
ring_bottom, ring_top = tap_spans[0][1], tap_spans[1][0]
for left in (tap_left, array_right + 1.0):
    right = left + CONT_SIZE + 0.2
    box(top, ACTIV, left, ring_bottom - 0.1, right, ring_top + 0.1)
    box(top, PSD, left - 0.1, ring_bottom, right + 0.1, ring_top)
    box(top, METAL1, left, ring_bottom - 0.1, right, ring_top + 0.1)
    y = ring_bottom + 0.12
    while y + CONT_SIZE <= ring_top - 0.12:
        box(top, CONT, left + 0.1, y, left + 0.1 + CONT_SIZE, y + CONT_SIZE)
        y += 0.4

# NWell over the PMOS section
box(top, NWELL, tap_left - 0.6, well_bottom, tap_right + 0.6, well_top)

# labels on metal in the top cell
for net in PORTS + PROBED:
    first = tracks[net][0]
    if net in spines:
        parts.label(top, net, spines[net], first.y, METAL3)
    else:
        parts.label(top, net, first.left, first.y, METAL2)

# the schematic must hold one dummy unit, every terminal on VSS, for each drawn here
dummies = sum(row.count("dummy") + 2 for row in plan) + 2
print(f"units: {M1_UNITS} of M1, {M1_UNITS * RATIO} of M2, {' and '.join(COPY_ROW)} copies, {dummies} dummies")

parts.write(top, OUTPUT)

# picture of the layout with the kit's colours, when run with -rd png=FILE
picture = globals().get("png")
if picture:
    parts.picture(OUTPUT, picture)
