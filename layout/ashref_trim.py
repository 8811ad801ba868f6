# ASHREF trim ladder layout

import os
import re
import sys

import klayout.db as db

# the shared layer table, rules and kit PCell calls beside this script
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import parts  # noqa: E402
from parts import (METAL1, METAL2, METAL3, NWELL, PSD, TRACK_PITCH, TRACK_WIDTH, VIA2,  # noqa: E402
                   VIA_SIZE, Track, box, place_mos, place_resistor, tap_strip, via_pad)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "ashref_trim.spice")
OUTPUT = "build/layout/ashref_trim.gds"

# R0's rppd width, as the core draws it
RES_WIDTH = 1.0

# spacing (um)
RES_GAP = 1.0
DEVICE_GAP = 0.6
COLUMN_GAP = 0.6
CHANNEL_MARGIN = 0.5
WELL_MARGIN = 0.6
WELL_TO_RESISTOR = 1.0
SPINE_CLEARANCE = 1.5

# Metal3 lines of each switch column, from the left edge of its inverter
LINE_OFFSETS = {"SEL": -0.3, "SELB": 1.11, "N": 2.325}

CODES = 32

layout, top = parts.new_layout("ashref_trim")


# read the generated schematic
def read_schematic(path):
    devices = {}
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].startswith("X"):
                continue
            nets = [field for field in fields[1:] if "=" not in field]
            params = {}
            for field in fields[1:]:
                if "=" not in field:
                    continue
                key, value = field.split("=")
                match = re.fullmatch(r"([0-9.]+)(u?)", value)
                if not match:
                    raise SystemExit(f"{path}: {fields[0]} has {field}, which this script can't draw")
                params[key] = float(match.group(1)) if match.group(2) else int(match.group(1))
            devices[fields[0]] = (nets[:-1], nets[-1], params)
    return devices


devices = read_schematic(SCHEMATIC)

# follow the ladder from N0 up to RB
resistors = {name: device for name, device in devices.items() if device[1] == "rppd"}
chain = []
node = "N0"
while node != "RB":
    found = [name for name, (nets, _, _) in resistors.items() if nets[1] == node]
    if len(found) != 1:
        raise SystemExit(f"{SCHEMATIC}: {len(found)} segments hang from {node}, the row needs one")
    name = found[0]
    nets, _, params = resistors[name]
    if abs(params["w"] - RES_WIDTH) > 1e-9:
        raise SystemExit(f"{name} is {params['w']} um wide, R0 is {RES_WIDTH} um")
    chain.append((name, nets[1], nets[0], params["l"]))
    node = nets[0]
if len(chain) != len(resistors) or len(chain) != CODES - 1:
    raise SystemExit(f"{SCHEMATIC}: {len(resistors)} segments, {len(chain)} of them in the chain")
taps = [bottom for _, bottom, _, _ in chain] + ["RB"]

# every switch column has the sizes and nets of column 0, with the names of its own tap
SWITCHES = {"XMIN": "sg13_lv_nmos", "XMN": "sg13_lv_nmos", "XMIP": "sg13_lv_pmos", "XMP": "sg13_lv_pmos"}


def roles(code):
    return {taps[code]: "N", f"SEL{code}": "SEL", f"SELB{code}": "SELB", "VSS": "VSS", "VDD": "VDD"}


def switch(prefix, code):
    name = f"{prefix}{code}"
    if name not in devices:
        raise SystemExit(f"{SCHEMATIC}: no {name}")
    nets, model, params = devices[name]
    if model != SWITCHES[prefix]:
        raise SystemExit(f"{name} is a {model}, the column draws a {SWITCHES[prefix]}")
    mapped = [roles(code).get(net) for net in nets]
    if None in mapped:
        raise SystemExit(f"{name} has nets {nets}, outside its column")
    size = (params["w"], params["l"], params.get("ng", 1))
    return mapped, size


column = {prefix: switch(prefix, 0) for prefix in SWITCHES}
for code in range(1, CODES):
    for prefix in SWITCHES:
        if switch(prefix, code) != column[prefix]:
            raise SystemExit(f"{prefix}{code} differs from {prefix}0, the columns must be alike")


# switch halves of one column, inverter on the left
def pair(name, prefixes, gate_side):
    cell = layout.create_cell(name)
    pins = []
    x = 0.0
    for prefix in prefixes:
        (drain, gate, source, _), size = column[prefix]
        device_pins, extent = place_mos(cell, x, SWITCHES[prefix], size, drain, gate, source, gate_side)
        pins += device_pins
        x += extent + DEVICE_GAP

    # one pSD over both PMOS, whose own implants would leave a notch under pSD.b between them
    implant = db.Region(cell.begin_shapes_rec(parts.layer(PSD)))
    if not implant.is_empty():
        cell.shapes(parts.layer(PSD)).insert(implant.bbox())
    return cell, pins


nmos_pair, nmos_pins = pair("nmos_pair", ["XMIN", "XMN"], "up")
pmos_pair, pmos_pins = pair("pmos_pair", ["XMIP", "XMP"], "down")

column_left = min(nmos_pair.dbbox().left, pmos_pair.dbbox().left,
                  min(LINE_OFFSETS.values()) - TRACK_WIDTH)
column_right = max(nmos_pair.dbbox().right, pmos_pair.dbbox().right,
                   max(LINE_OFFSETS.values()) + TRACK_WIDTH)
pitch = column_right - column_left + COLUMN_GAP
print(f"switch column {column_right - column_left:.2f} um wide, {pitch:.2f} um pitch at least")

# Place the segments end to end from N0 and put each column's N line over its tap. Where a
# tap comes closer than a column pitch to the one before, the gap before that segment grows.
# RB's column is the exception: it may sit to the right of RB's head, reached by its track.
resistor_row = layout.create_cell("resistor_row")
resistor_pins = []
columns = []
gaps = []
x = 0.0
for index, (name, bottom, upper, length) in enumerate(chain):
    if index > 0:
        x += RES_GAP
        left_pad = x + head_offset
        tap = (right_pad + left_pad) / 2
        short = columns[-1] + pitch - (tap - LINE_OFFSETS["N"])
        if short > 0:
            x += 2 * short
        gaps.append(x - resistor_row.dbbox().right)
    pins, x = place_resistor(resistor_row, x, RES_WIDTH, length, bottom, upper)
    resistor_pins += pins
    if index == 0:
        head_offset = pins[0].x
        columns.append(pins[0].x - LINE_OFFSETS["N"])
    else:
        columns.append((right_pad + pins[0].x) / 2 - LINE_OFFSETS["N"])
    right_pad = pins[1].x
columns.append(max(right_pad - LINE_OFFSETS["N"], columns[-1] + pitch))

pitches = [columns[k + 1] - columns[k] for k in range(CODES - 1)]
print(f"{len(chain)} segments, gaps {min(gaps):.2f} to {max(gaps):.2f} um, "
      f"column pitch {min(pitches):.2f} to {max(pitches):.2f} um")

# rows and channels, bottom to top, with the track roles of each channel
nmos_row = layout.create_cell("nmos_row")
for x in columns:
    nmos_row.insert(db.DCellInstArray(nmos_pair.cell_index(), db.DTrans(x, 0)))
pmos_row = layout.create_cell("pmos_row")
for x in columns:
    pmos_row.insert(db.DCellInstArray(pmos_pair.cell_index(), db.DTrans(x, 0)))

stack = [
    ("tap", "VSS", False),
    ("channel", ["N", "SELB"]),
    ("row", nmos_row),
    ("channel", ["SEL", "SELB"]),
    ("row", pmos_row),
    ("channel", ["SELB", "N", "VSS"]),
    ("tap", "VDD", True),
    ("space", WELL_TO_RESISTOR + WELL_MARGIN),
    ("row", resistor_row),
    ("channel", ["N"]),
]

tap_left = min(columns[0] + column_left, 0.0) - SPINE_CLEARANCE - 1.0
tap_right = max(columns[-1] + column_right, resistor_row.dbbox().right) + SPINE_CLEARANCE + 1.0
spines = [tap_left + 0.5, tap_right - 0.5]

# stack the items from the bottom up
y = 0.0
channel_y = []
strips = {}
row_y = {}
for item in stack:
    if item[0] == "tap":
        cell, height = tap_strip(f"tap_{item[1].lower()}", tap_left, tap_right, item[2])
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, y)))
        strips[item[1]] = (y, y + height)
        y += height
    elif item[0] == "channel":
        y += CHANNEL_MARGIN
        channel_y.append({role: y + (k + 0.5) * TRACK_PITCH for k, role in enumerate(item[1])})
        y += len(item[1]) * TRACK_PITCH + CHANNEL_MARGIN
    elif item[0] == "space":
        y += item[1]
    else:
        cell = item[1]
        offset = y - cell.dbbox().bottom
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, offset)))
        row_y[cell.name] = offset
        y += cell.dbbox().height()

# NWell over the PMOS row and its tap
pmos_bottom = row_y["pmos_row"] + pmos_row.dbbox().bottom
box(top, NWELL, tap_left - WELL_MARGIN, pmos_bottom - WELL_MARGIN, tap_right + WELL_MARGIN,
    strips["VDD"][1] + WELL_MARGIN)


def net_of(role, code):
    return {"N": taps[code], "SEL": f"SEL{code}", "SELB": f"SELB{code}"}.get(role, role)


tracks = {}


def track(channel, net):
    key = (channel, net)
    if key not in tracks:
        role = {"RB": "N"}.get(re.sub(r"\d+$", "", net), re.sub(r"\d+$", "", net))
        tracks[key] = Track(channel_y[channel][role])
    return tracks[key]


# stub from a pin to its track, with a via; or straight onto the tap strip beside its channel
STRIP_CHANNELS = {"VSS": 0, "VDD": 2}


def stub(pin, channel):
    if STRIP_CHANNELS.get(pin.net) == channel:
        bottom, upper = strips[pin.net]
        low, high = (bottom + 0.05, pin.y) if pin.direction == "down" else (pin.y, upper - 0.05)
        box(top, METAL1, pin.x - pin.width / 2, low, pin.x + pin.width / 2, high)
        return
    target = track(channel, pin.net)
    parts.stub(top, pin, target)
    via_pad(top, pin.x, target.y)


# channels 0 to 3 lie above the VSS tap, the NMOS row, the PMOS row and the resistor row
for pin in nmos_pins:
    for code, x in enumerate(columns):
        moved = pin.moved(x, row_y["nmos_row"])
        moved.net = net_of(pin.net, code)
        stub(moved, 0 if pin.direction == "down" else 1)
for pin in pmos_pins:
    for code, x in enumerate(columns):
        moved = pin.moved(x, row_y["pmos_row"])
        moved.net = net_of(pin.net, code)
        stub(moved, 1 if pin.direction == "down" else 2)
for pin in resistor_pins:
    stub(pin.moved(0, row_y["resistor_row"]), 3)

# Metal3 lines of each column, with a Via2 on every track of their net
lines = {}
for code, x in enumerate(columns):
    for role, offset in LINE_OFFSETS.items():
        net = net_of(role, code)
        found = [(channel, tracks[(channel, net)]) for channel in range(len(channel_y))
                 if (channel, net) in tracks]
        if not found:
            raise SystemExit(f"{net} has no track")
        ys = [target.y for _, target in found]
        line_x = x + offset
        for _, target in found:
            target.reach(line_x)
            box(top, VIA2, line_x - VIA_SIZE / 2, target.y - VIA_SIZE / 2, line_x + VIA_SIZE / 2,
                target.y + VIA_SIZE / 2)

        # the select lines run down to the bottom edge, the side that faces the decoder
        low = 0.0 if role == "SEL" else min(ys) - TRACK_WIDTH / 2
        high = max(ys) + TRACK_WIDTH / 2
        box(top, METAL3, line_x - TRACK_WIDTH / 2, low, line_x + TRACK_WIDTH / 2, high)
        lines[net] = (line_x, low, high)

# VSS track over the PMOS row, joined to the substrate tap by a spine at each end
vss = track(2, "VSS")
for x in spines:
    vss.reach(x)
    middle = sum(strips["VSS"]) / 2
    for y in (middle, vss.y):
        box(top, VIA2, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)
    box(top, METAL3, x - TRACK_WIDTH / 2, strips["VSS"][0], x + TRACK_WIDTH / 2,
        vss.y + TRACK_WIDTH / 2)

# draw the tracks, at least 0.6 um long for the Metal2 area rule
for target in tracks.values():
    left, right = target.left, target.right
    if right - left < 0.3:
        left, right = left - 0.15, right + 0.15
    box(top, METAL2, left - TRACK_WIDTH / 2, target.y - TRACK_WIDTH / 2, right + TRACK_WIDTH / 2,
        target.y + TRACK_WIDTH / 2)

# labels: select inputs at the bottom, taps and RB at the top of their lines
for code in range(CODES):
    x, low, high = lines[f"SEL{code}"]
    parts.label(top, f"SEL{code}", x, low + TRACK_WIDTH / 2, METAL3)
    x, low, high = lines[taps[code]]
    parts.label(top, taps[code], x, high - TRACK_WIDTH / 2, METAL3)
parts.label(top, "VSS", spines[0], sum(strips["VSS"]) / 2, METAL3)

# VDD's label sits on a piece of Metal2 in the top cell over its tap
bottom, upper = strips["VDD"]
box(top, METAL2, tap_left, bottom, tap_left + 1.0, upper)
parts.label(top, "VDD", tap_left + 0.5, (bottom + upper) / 2, METAL2)

parts.write(top, OUTPUT)

# picture of the layout with the kit's colours, when run with -rd png=FILE, as long as the row
picture = globals().get("png")
if picture:
    parts.picture(OUTPUT, picture, 1600, 180)
