# ASHREF bias outputs layout

import os
import sys

import klayout.db as db

# the shared layer table, rules and kit PCell calls beside this script
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import parts  # noqa: E402
from parts import (METAL2, METAL3, NWELL, TRACK_PITCH, TRACK_WIDTH, box, metal2_track, metal3_spine,  # noqa: E402
                   order_key, place_mos, stub, tap_strip, Track, via_pad)

OUTPUT = "build/layout/ashref_biasout.gds"

# one finger of the diode and of each sink (w, l, fingers)
FINGER = (1.0, 8.0, 1)

# Every device of the mirror is split into two fingers placed symmetrically about the middle
# of the row, so the diode and all four sinks share one centroid. D is a dummy.
SINK_ROW = ["D", "IB0", "IB1", "IB2", "IB3", "IREF", "IREF", "IB3", "IB2", "IB1", "IB0", "D"]

# small NMOS, left to right from the EN port: name, w, l, drain, gate, source
SMALL_NMOS = [
    ("XMPD1", 0.15, 10.0, "EN", "VDD", "pd1"),
    ("XMPD2", 0.15, 10.0, "pd1", "VDD", "pd2"),
    ("XMPD3", 0.15, 10.0, "pd2", "VDD", "pd3"),
    ("XMPD4", 0.15, 10.0, "pd3", "VDD", "VSS"),
    ("XMINN", 0.74, 0.13, "enb", "EN", "VSS"),
    ("XMBUFN", 0.74, 0.13, "ENI", "enb", "VSS"),
    ("XMOFF", 0.3, 0.13, "IREF", "enb", "VSS"),
]
SMALL_PMOS = [
    ("XMINP", 1.12, 0.13, "enb", "EN", "VDD"),
    ("XMBUFP", 1.12, 0.13, "ENI", "enb", "VDD"),
]

PORTS = ["VDD", "VSS", "EN", "IREF", "IB0", "IB1", "IB2", "IB3", "ENI"]
LABELLED = ["enb"]
EDGE_PORTS = ["IB0", "IB1", "IB2", "IB3"]

# spacing of channels, rows and devices (um)
CHANNEL_MARGIN = 0.5
FINGER_GAP = 1.0
SMALL_GAP = 1.6

layout, top = parts.new_layout("ashref_biasout")


# sink row: the diode, the sinks and a dummy at each end, gates joined below
def sink_row():
    row = layout.create_cell("sink_row")
    pins = []
    x = 0.0
    for net in SINK_ROW:
        if net == "D":
            drain, gate = "VSS", "VSS"
        else:
            drain, gate = net, "IREF"
        device_pins, extent = place_mos(row, x, "sg13_lv_nmos", FINGER, drain, gate, "VSS", "down")
        pins += device_pins
        x += extent + FINGER_GAP
    return row, pins


# a row of small devices, gates joined below
def small_row(name, model, devices):
    row = layout.create_cell(name)
    pins = []
    x = 0.0
    for _, width, length, drain, gate, source in devices:
        device_pins, extent = place_mos(row, x, model, (width, length, 1), drain, gate, source,
                                        "down")
        pins += device_pins
        x += extent + SMALL_GAP
    return row, pins


# assemble the stack of rows and taps from the bottom up
# The NWell and its taps end just past the PMOS row rather than spanning the block.
pmos_row = small_row("pmos_row", "sg13_lv_pmos", SMALL_PMOS)
well_right = pmos_row[0].dbbox().right + 1.0
stack = [
    ("tap", "VSS", False, None),
    ("row", *sink_row()),
    ("tap", "VSS", False, None),
    ("row", *small_row("nmos_row", "sg13_lv_nmos", SMALL_NMOS)),
    ("tap", "VSS", False, None),
    ("well", 0.5),
    ("tap", "VDD", True, well_right),
    ("row", *pmos_row),
    ("tap", "VDD", True, well_right),
]

ORDER = ["VSS", "VDD", "IREF", "IB0", "IB1", "IB2", "IB3", "EN", "pd1", "pd2", "pd3", "enb", "ENI"]


net_key = order_key(ORDER)

# collect the nets of each channel; channel k lies below item k of the stack
channel_nets = [[] for _ in range(len(stack) + 1)]
for index, item in enumerate(stack):
    if item[0] == "row":
        for pin in item[2]:
            channel = index if pin.direction == "down" else index + 1
            if pin.net not in channel_nets[channel]:
                channel_nets[channel].append(pin.net)

tap_left = -1.0
tap_right = max(item[1].dbbox().right for item in stack if item[0] == "row") + 1.0

# place channels and items from the bottom up
y = 0.0
tracks = {}
channels = []
stubs = []
well_bottom = well_top = None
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
        _, net, well, right = item
        right = tap_right if right is None else right
        cell, height = tap_strip(f"tap{index}", tap_left, right, well)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, y)))
        tracks.setdefault(net, []).append(Track(y + height / 2, tap_left, right, height))
        y += height
        if well:
            well_top = y + 0.6
    else:
        _, cell, pins = item
        bbox = cell.dbbox()
        offset = y - bbox.bottom
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, offset)))
        for pin in pins:
            stubs.append((pin.moved(0, offset), index if pin.direction == "down" else index + 1))
        y += bbox.height()

# stubs from each pin to its track, with a via at the track
for pin, channel in stubs:
    track = channels[channel][pin.net]
    stub(top, pin, track)
    via_pad(top, pin.x, track.y)

# Spines on Metal3 at the left for every net that spans channels, IREF next to the block and
# EN outermost, with VDD and VSS between the mirror and the enable nets.
SPINE_ORDER = ["IREF", "VSS", "VDD", "ENI", "enb", "EN"]


spine_key = order_key(SPINE_ORDER)

spine_nets = sorted((net for net, rows in tracks.items() if len(rows) > 1), key=spine_key)
spines = {net: tap_left - 1.0 - k * TRACK_PITCH for k, net in enumerate(spine_nets)}

# draw the tracks, at least 0.6 um long for the Metal2 area rule
# The sink outputs run on to the right edge, where the level above picks them up.
for net, rows in tracks.items():
    for track in rows:
        metal2_track(top, track, spines.get(net), tap_right - TRACK_WIDTH / 2 if net in EDGE_PORTS else None)
    if net in spines:
        metal3_spine(top, spines[net], rows)

# NWell over the PMOS section
box(top, NWELL, tap_left - 0.6, well_bottom, well_right + 0.6, well_top)

# labels on metal in the top cell, sink outputs at the right edge
for net in PORTS + LABELLED:
    first = tracks[net][0]
    if net in spines:
        parts.label(top, net, spines[net], first.y, METAL3)
    elif net in EDGE_PORTS:
        parts.label(top, net, tap_right, first.y, METAL2)
    else:
        parts.label(top, net, first.left, first.y, METAL2)

# the schematic must hold one finger per place of the sink row, dummies with every terminal on VSS
counts = {net: SINK_ROW.count(net) for net in dict.fromkeys(SINK_ROW)}
print("sink row: " + ", ".join(f"{net} {count}" for net, count in counts.items()))

parts.write(top, OUTPUT)

# picture of the layout with the kit's colours, when run with -rd png=FILE
picture = globals().get("png")
if picture:
    parts.picture(OUTPUT, picture)
