# ASHREF layout parts shared by the block scripts: the kit's layer table, the rules the
# scripts draw to, a kit PCell placed with its terminals brought out, a tap strip, labels
# and the picture. Each block script places and joins its own devices.

import os

import klayout.db as db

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
VIA3 = (49, 0)
METAL4 = (50, 0)
TEXTS = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

# drawing rules used by the scripts (um)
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
FINGER_MAX = 10.0

# the layout that the functions below draw into, made by new_layout()
layout = None


def new_layout(name):
    """A layout in the kit's technology with its top cell."""
    global layout
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(name)


def layer(spec):
    return layout.layer(*spec)


def box(cell, spec, left, bottom, right, top):
    cell.shapes(layer(spec)).insert(db.DBox(left, bottom, right, top))


def um(value):
    """A PCell length parameter, as the kit writes it."""
    return f"{round(value, 4):g}u"


class Pin:
    """A spot on Metal1 where a stub to a routing track starts."""

    def __init__(self, x, y, net, direction, width=STUB_WIDTH):
        self.x, self.y, self.net, self.direction, self.width = x, y, net, direction, width

    def moved(self, dx, dy):
        return Pin(self.x + dx, self.y + dy, self.net, self.direction, self.width)


def mos_cell(model, width, length, fingers):
    """The kit's MOS PCell with its Metal1 strips and gates, left to right, and its active box."""
    if width / fingers > FINGER_MAX + 1e-9:
        raise SystemExit(f"{model} w={width} ng={fingers}: fingers wider than {FINGER_MAX} um")
    params = {"model": model, "w": um(width), "l": um(length), "ng": fingers}
    cell = layout.create_cell("pmos" if "pmos" in model else "nmos", "SG13_dev", params)
    metal = db.Region(cell.begin_shapes_rec(layer(METAL1))).merged()
    poly = db.Region(cell.begin_shapes_rec(layer(GATPOLY))).merged()
    activ = db.Region(cell.begin_shapes_rec(layer(ACTIV))).merged()
    strips = sorted((polygon.bbox() for polygon in metal.each()), key=lambda b: b.left)
    gates = sorted((polygon.bbox() for polygon in poly.each()), key=lambda b: b.left)
    return cell, strips, gates, activ.bbox()


def place_mos(row, x, model, size, drain, gate, source, gate_side):
    """A kit MOS at x with its gates joined by a poly bar on gate_side ('up' or 'down') and
    its source and drain strips brought out on the other side. Returns its pins and width."""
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


def place_resistor(row, x, width, length, left_net, right_net):
    """A kit rppd at x, turned on its side with both heads brought up. Returns its two pins and
    its right edge."""
    params = {"w": um(width), "l": um(length), "b": 0}
    cell = layout.create_cell("rppd", "SG13_dev", params)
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


def mim_cell(width, length):
    """The kit's MIM PCell, cap_cmim, with its bottom plate on Metal5 and top on TopMetal1."""
    return layout.create_cell("cmim", "SG13_dev", {"w": um(width), "l": um(length)})


def order_key(order):
    """Sort key that puts the named nets first, in the given order, and the rest by name."""
    def key(net):
        return (order.index(net), net) if net in order else (len(order), net)
    return key


class Track:
    """A Metal2 track of one net in one channel, or the Metal2 strip of a tap, as far as its
    pins reach."""

    def __init__(self, y, left=None, right=None, height=TRACK_WIDTH):
        self.y, self.left, self.right, self.height = y, left, right, height

    def reach(self, x):
        self.left = x if self.left is None else min(self.left, x)
        self.right = x if self.right is None else max(self.right, x)


def stub(cell, pin, track):
    """Metal1 from a pin up or down to the middle of its track's via pad."""
    low, high = sorted((pin.y, track.y))
    if pin.direction == "up":
        high = track.y + VIA_PAD / 2
    else:
        low = track.y - VIA_PAD / 2
    box(cell, METAL1, pin.x - pin.width / 2, low, pin.x + pin.width / 2, high)
    track.reach(pin.x)


def via_pad(cell, x, y):
    """A Metal1 pad and a Via1 onto the Metal2 track at y."""
    box(cell, METAL1, x - VIA_PAD / 2, y - VIA_PAD / 2, x + VIA_PAD / 2, y + VIA_PAD / 2)
    box(cell, VIA1, x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)


def metal2_track(cell, track, spine=None, right=None):
    """A track on Metal2 over the pins it reaches, at least 0.6 um long for the area rule, on to
    right where given, and on to its spine with a Via2 there."""
    left, end = track.left, track.right
    if end - left < 0.3:
        left, end = left - 0.15, end + 0.15
    if right is not None:
        end = right
    if spine is not None:
        box(cell, VIA2, spine - VIA_SIZE / 2, track.y - VIA_SIZE / 2, spine + VIA_SIZE / 2,
            track.y + VIA_SIZE / 2)
        left, end = min(left, spine), max(end, spine)
    box(cell, METAL2, left - TRACK_WIDTH / 2, track.y - track.height / 2, end + TRACK_WIDTH / 2,
        track.y + track.height / 2)


def metal3_spine(cell, x, tracks):
    """A vertical Metal3 spine at x across the given tracks of one net."""
    ys = [track.y for track in tracks]
    box(cell, METAL3, x - TRACK_WIDTH / 2, min(ys) - TRACK_WIDTH / 2, x + TRACK_WIDTH / 2,
        max(ys) + TRACK_WIDTH / 2)


def tap_strip(name, left, right, well):
    """A tap strip: active with a row of contacts, Metal1 and Metal2 along it; a substrate tie
    under pSD, or a well tie inside NWell."""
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


def label(cell, net, x, y, metal):
    """A net's name as text on a metal's label layer, in the given cell."""
    cell.shapes(layer(TEXTS[metal])).insert(db.DText(net, db.DTrans(x, y)))


def write(top, output):
    """Write the GDS and say how large the block is."""
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    print(f"wrote {output}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


def picture(gds, png, width=800, height=660):
    """A picture of the GDS in the kit's colours."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                       "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")
