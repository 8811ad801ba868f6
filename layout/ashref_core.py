# ASHREF core layout

import math
import os

import klayout.db as db

OUTPUT = "build/layout/ashref_core.gds"

# unit stack
GATES = 17
GATE_LENGTH = 0.19
UNIT_WIDTH = 1.1

# beta-multiplier
M1_UNITS = 2
RATIO = 8
COPY_UNITS = 1
ARRAY_COLUMNS = 9

# resistors (w, l in um)
RES_WIDTH = 1.0
R0_SEGMENTS = 4
R0_SEGMENT_LENGTH = 19.5
STARTUP_RES_LENGTH = 20.0

# PMOS mirror, cascodes and bias diode (total w, l, fingers)
MIRROR = (16.0, 4.0, 4)
CASCODE = (80.0, 0.5, 20)
BIAS_DIODE = (3.3, 4.0, 1)

# switches and start-up: name, w, l, drain, gate, source
SMALL_NMOS = [
    ("XMINN", 0.15, 0.13, "enb", "EN", "VSS"),
    ("XMSU", 0.3, 0.13, "sub", "startgate", "VGN"),
    ("XMSENSE", 0.3, 0.13, "startgate", "VGN", "VSS"),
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

PORTS = ["VDD", "VSS", "EN", "VGN", "VGP", "VCP", "RB"]
PROBED = ["rtop", "sua", "sub"]

# GDS layers of the kit
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TEXTS = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# drawing rules used below (um)
CONT_SIZE = 0.16
CONT_PITCH = 0.35
CONT_TO_GATE = 0.11
ACTIV_OVER_CONT = 0.07
POLY_OVER_CONT = 0.07
GATE_SPACE = 0.18
GATE_EXTENSION = 0.18
VIA_SIZE = 0.19
VIA_PAD = 0.29
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
STUB_WIDTH = 0.16
CHANNEL_MARGIN = 0.5
ROW_GAP = 0.6

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ashref_core")


def layer(spec):
    return layout.layer(*spec)


def box(cell, spec, left, bottom, right, top_):
    cell.shapes(layer(spec)).insert(db.DBox(left, bottom, right, top_))


def um(value):
    return f"{round(value, 4):g}u"


# pin: a spot on Metal1 where a stub to a routing track starts
class Pin:
    def __init__(self, x, y, net, direction, width=STUB_WIDTH):
        self.x, self.y, self.net, self.direction, self.width = x, y, net, direction, width

    def moved(self, dx, dy):
        return Pin(self.x + dx, self.y + dy, self.net, self.direction, self.width)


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


# read the strips and gates of a kit MOS
def mos_cell(model, width, length, fingers):
    if width / fingers > 10.0 + 1e-9:
        raise SystemExit(f"{model} w={width} ng={fingers}: fingers wider than 10 um")
    params = {"model": model, "w": um(width), "l": um(length), "ng": fingers}
    cell = layout.create_cell("pmos" if "pmos" in model else "nmos", "SG13_dev", params)
    metal = db.Region(cell.begin_shapes_rec(layer(METAL1))).merged()
    poly = db.Region(cell.begin_shapes_rec(layer(GATPOLY))).merged()
    activ = db.Region(cell.begin_shapes_rec(layer(ACTIV))).merged()
    strips = sorted((polygon.bbox() for polygon in metal.each()), key=lambda b: b.left)
    gates = sorted((polygon.bbox() for polygon in poly.each()), key=lambda b: b.left)
    return cell, strips, gates, activ.bbox()


# place a kit MOS with its gates brought out on one side
def place_mos(row, x, model, size, drain, gate, source, gate_side):
    width, length, fingers = size
    cell, strips, gates, activ = mos_cell(model, width, length, fingers)
    row.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0)))
    dbu = layout.dbu
    pins = []
    side = "down" if gate_side == "up" else "up"
    for index, strip in enumerate(strips):
        net = source if index % 2 == 0 else drain
        y = strip.bottom if side == "down" else strip.top
        pins.append(Pin(x + strip.center().x * dbu, y * dbu, net, side))

    # join the gates with a poly bar and contact each one
    # keep the bar's contact pads clear of the source and drain strips
    bar_height = CONT_SIZE + 2 * POLY_OVER_CONT
    if gate_side == "up":
        start = max(max(g.top for g in gates), max(s.top for s in strips) + 220) * dbu
    else:
        start = min(min(g.bottom for g in gates),
                    min(s.bottom for s in strips) - 220) * dbu - bar_height
    bar = (start, start + bar_height)
    centers = [g.center().x * dbu for g in gates]
    left = min(min(g.left for g in gates) * dbu, centers[0] - 0.15)
    right = max(max(g.right for g in gates) * dbu, centers[-1] + 0.15)
    box(row, GATPOLY, x + left, bar[0], x + right, bar[1])
    for g in gates:
        if gate_side == "down":
            box(row, GATPOLY, x + g.left * dbu, bar[1] - 0.01, x + g.right * dbu, g.bottom * dbu)
        else:
            box(row, GATPOLY, x + g.left * dbu, g.top * dbu, x + g.right * dbu, bar[0] + 0.01)
    for center in centers:
        cont = bar[0] + POLY_OVER_CONT
        box(row, CONT, x + center - CONT_SIZE / 2, cont, x + center + CONT_SIZE / 2, cont + CONT_SIZE)
        box(row, METAL1, x + center - 0.13, cont - 0.05, x + center + 0.13, cont + CONT_SIZE + 0.05)
        edge = cont + CONT_SIZE + 0.05 if gate_side == "up" else cont - 0.05
        pins.append(Pin(x + center, edge, gate, gate_side, 0.26))
    return pins, (activ.right - activ.left) * dbu


# place a kit rppd, vertical, with its two ends as pins
def place_resistor(row, x, length, left_net, right_net):
    params = {"w": um(RES_WIDTH), "l": um(length), "b": 0}
    cell = layout.create_cell("rppd", "SG13_dev", params)

    # lay it on its side, both ends brought up
    turn = db.DTrans(db.DTrans.R90)
    shift = x - cell.dbbox().transformed(turn).left
    trans = db.DTrans(shift, 0) * turn
    row.insert(db.DCellInstArray(cell.cell_index(), trans))
    metal = db.Region(cell.begin_shapes_rec(layer(METAL1))).merged()
    pads = sorted((polygon.bbox().to_dtype(layout.dbu).transformed(trans)
                   for polygon in metal.each()), key=lambda b: b.left)
    left, right = pads[0], pads[-1]
    pins = [Pin(left.center().x, left.top, left_net, "up", 0.3),
            Pin(right.center().x, right.top, right_net, "up", 0.3)]
    return pins, cell.dbbox().transformed(trans).right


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


def pmos_row(name):
    row = layout.create_cell(name)
    pins = []
    x = 0.0

    # M3 and M4 interleaved A B B A, half of each device per cell
    width, length, fingers = MIRROR
    if fingers % 2:
        raise SystemExit("the mirror needs an even finger count to interleave M3 and M4")
    half = (width / 2, length, fingers // 2)
    for device in ("M3", "M4", "M4", "M3"):
        drain = "cascode1" if device == "M3" else "cascode2"
        device_pins, extent = place_mos(row, x, "sg13_lv_pmos", half, drain, "VGP", "VDD", "up")
        pins += device_pins
        x += extent + 1.0

    # cascodes the same way
    width, length, fingers = CASCODE
    if fingers % 2:
        raise SystemExit("the cascodes need an even finger count to interleave M3C and M4C")
    half = (width / 2, length, fingers // 2)
    for device in ("M3C", "M4C", "M4C", "M3C"):
        drain, source = ("VGN", "cascode1") if device == "M3C" else ("VGP", "cascode2")
        device_pins, extent = place_mos(row, x, "sg13_lv_pmos", half, drain, "VCP", source, "up")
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


# tap strip: active with a row of contacts, Metal1 and Metal2 along it
def tap_strip(name, left, right, well):
    cell = layout.create_cell(name)
    height = CONT_SIZE + 2 * 0.1
    box(cell, ACTIV, left, 0, right, height)
    if not well:
        box(cell, PSD, left - 0.1, -0.1, right + 0.1, height + 0.1)
    box(cell, METAL1, left, 0, right, height)
    box(cell, METAL2, left, 0, right, height)
    x = left + 0.12
    while x + CONT_SIZE <= right - 0.12:
        box(cell, CONT, x, 0.1, x + CONT_SIZE, 0.1 + CONT_SIZE)
        x += 0.4
    x = left + 0.15
    while x + VIA_SIZE <= right - 0.15:
        box(cell, VIA1, x, (height - VIA_SIZE) / 2, x + VIA_SIZE, (height + VIA_SIZE) / 2)
        x += 0.5
    return cell, height


# assemble the stack of rows and channels
unit, unit_length, unit_pins = unit_cell()
check_unit_layers(unit)
plan = array_plan()

stack = [("tap", "VSS", False)]
for index, kinds in enumerate(plan):
    stack.append(("row", *array_row(unit, unit_length, unit_pins, kinds, f"array_row{index}"), 0.0))

# the cascode-bias copy in a short row of its own, on the same column grid
start = (ARRAY_COLUMNS - COPY_UNITS) // 2
stack.append(("row", *array_row(unit, unit_length, unit_pins, ["copy"] * COPY_UNITS, "copy_row"),
              start * (unit_length + ROW_GAP)))
stack.append(("tap", "VSS", False))
for row, pins in resistor_rows():
    stack.append(("row", row, pins, 0.0))
stack.append(("tap", "VSS", False))
stack.append(("well", 0.5))
stack.append(("tap", "VDD", True))
stack.append(("row", *pmos_row("pmos_row"), 0.0))
stack.append(("tap", "VDD", True))

ORDER = ["VSS", "VDD", "rtop", "VGN", "VGP", "VCP", "EN", "enb", "startgate", "sub", "sua", "RB",
         "cascode1", "cascode2"]


def net_key(net):
    return (ORDER.index(net), net) if net in ORDER else (len(ORDER), net)


# Metal2 track of one net in one channel, or the Metal2 strip of a tap
class Track:
    def __init__(self, y, left=None, right=None, height=TRACK_WIDTH):
        self.y, self.left, self.right, self.height = y, left, right, height

    def reach(self, x):
        self.left = x if self.left is None else min(self.left, x)
        self.right = x if self.right is None else max(self.right, x)


# collect the nets of each channel; channel k lies below item k of the stack
channel_nets = [[] for _ in range(len(stack) + 1)]
for index, item in enumerate(stack):
    if item[0] == "row":
        for pin in item[2]:
            channel = index if pin.direction == "down" else index + 1
            if pin.net not in channel_nets[channel]:
                channel_nets[channel].append(pin.net)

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
    for k, net in enumerate(sorted(channel_nets[index], key=net_key)):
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

# stubs from each pin to its track, with a via at the track
for pin, channel in stubs:
    track = channels[channel][pin.net]
    low, high = sorted((pin.y, track.y))
    if pin.direction == "up":
        high = track.y + VIA_PAD / 2
    else:
        low = track.y - VIA_PAD / 2
    box(top, METAL1, pin.x - pin.width / 2, low, pin.x + pin.width / 2, high)
    box(top, METAL1, pin.x - VIA_PAD / 2, track.y - VIA_PAD / 2, pin.x + VIA_PAD / 2,
        track.y + VIA_PAD / 2)
    box(top, VIA1, pin.x - VIA_SIZE / 2, track.y - VIA_SIZE / 2, pin.x + VIA_SIZE / 2,
        track.y + VIA_SIZE / 2)
    track.reach(pin.x)

# Spines on Metal3 at the left for every net that spans channels, VDD between the bias
# nodes and the enable logic so that EN edges do not couple into VCP and VGP.
SPINE_ORDER = ["VSS", "rtop", "VGN", "VGP", "VCP", "VDD", "sua", "sub", "startgate", "enb", "EN"]


def spine_key(net):
    return (SPINE_ORDER.index(net), net) if net in SPINE_ORDER else (len(SPINE_ORDER), net)


spine_nets = sorted((net for net, rows in tracks.items() if len(rows) > 1), key=spine_key)
spines = {net: tap_left - 1.0 - k * TRACK_PITCH for k, net in enumerate(spine_nets)}

# draw the tracks, at least 0.6 um long for the Metal2 area rule
for net, rows in tracks.items():
    for track in rows:
        left, right = track.left, track.right
        if right - left < 0.3:
            left, right = left - 0.15, right + 0.15
        if net in spines:
            left = spines[net]
            box(top, VIA2, left - VIA_SIZE / 2, track.y - VIA_SIZE / 2, left + VIA_SIZE / 2,
                track.y + VIA_SIZE / 2)
        box(top, METAL2, left - TRACK_WIDTH / 2, track.y - track.height / 2,
            right + TRACK_WIDTH / 2, track.y + track.height / 2)
    if net in spines:
        ys = [track.y for track in rows]
        x = spines[net]
        box(top, METAL3, x - TRACK_WIDTH / 2, min(ys) - TRACK_WIDTH / 2, x + TRACK_WIDTH / 2,
            max(ys) + TRACK_WIDTH / 2)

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
        where, text_layer = (spines[net], first.y), TEXTS[METAL3]
    else:
        where, text_layer = (first.left, first.y), TEXTS[METAL2]
    top.shapes(layer(text_layer)).insert(db.DText(net, db.DTrans(*where)))

# the schematic must hold one dummy unit, every terminal on VSS, for each drawn here
dummies = sum(row.count("dummy") + 2 for row in plan) + 2
print(f"units: {M1_UNITS} of M1, {M1_UNITS * RATIO} of M2, {COPY_UNITS} copy, {dummies} dummies")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

# picture of the layout with the kit's colours, when run with -rd png=FILE
picture = globals().get("png")
if picture:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(OUTPUT, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                       "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, 800, 660)
    print(f"wrote {picture}")
