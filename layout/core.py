import os
import sys

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "hvi": (75, 20), "hvntm": (125, 20), "lvtn": (125, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "urpm": (79, 20),
    "li.label": (67, 5), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Sheet:
    """One cell being drawn, in microns."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".label"]).insert(db.DText(text, snap(x), snap(y)))

    def place(self, sheet, x, y):
        self.cell.insert(db.DCellInstArray(sheet.cell.cell_index(), db.DTrans(snap(x), snap(y))))

    # contacts and vias, centred on (x, y)

    def licon(self, x, y):
        return self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def mcon(self, x, y):
        return self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def via1(self, x, y):
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.15, y - 0.185, x + 0.15, y + 0.185)
        self.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via3(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    # wires: a vertical or horizontal run of given width between two points

    def wire(self, layer, x1, y1, x2, y2, width):
        half = width / 2
        if x1 == x2:
            return self.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        if y1 == y2:
            return self.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        raise ValueError("wire must be straight")


def write(layout, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


def contact_centres(start, end, size, pitch, edge):
    """Centres of a row of square contacts fitted between start and end."""
    span = end - start - 2 * edge - size
    if span < 0:
        return [snap((start + end) / 2)]
    count = int(span / pitch + 1e-6) + 1
    first = start + edge + size / 2 + (span - (count - 1) * pitch) / 2
    return [snap(first + i * pitch) for i in range(count)]


def contact_column(sheet, cx, y1, y2, edge, toward=1):
    """licon, li, mcon and met1 up a diffusion column. Returns the stub point at its top, or at its
    bottom for toward = -1."""
    for cy in contact_centres(y1, y2, 0.17, 0.34, edge):
        sheet.licon(cx, cy)
    sheet.box("li", cx - 0.085, y1 - 0.02, cx + 0.085, y2 + 0.02)
    mcons = contact_centres(y1, y2, 0.17, 0.36, 0.09)
    for cy in mcons:
        sheet.mcon(cx, cy)
    sheet.box("met1", cx - 0.145, mcons[0] - 0.145, cx + 0.145, mcons[-1] + 0.145)
    return (snap(cx), snap(mcons[-1] if toward > 0 else mcons[0]))


def tap_column(sheet, kind, left, y, w):
    """A body tap column of the well's own kind, w tall."""
    right = left + 0.29
    sheet.box("tap", left, y, right, y + w)
    implant = "nsdm" if kind == "pmos" else "psdm"
    sheet.box(implant, left - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    return contact_column(sheet, (left + right) / 2, y, y + w, 0.12)


KINDS = {
    "nmos": "sky130_fd_pr__nfet_g5v0d10v5",
    "pmos": "sky130_fd_pr__pfet_g5v0d10v5",
    "native": "sky130_fd_pr__nfet_05v0_nvt",
}


def mos(sheet, kind, x, y, w, l, fingers=1, tap="left"):
    """A thick-oxide transistor, gates vertical, gate contacts above the diffusion.

    Columns alternate source and drain from the left. Returns the stub points of each terminal:
    'source' and 'drain' lists, 'gate', 'body', and the outline (x1, y1, x2, y2).
    """
    column = 0.29
    pitch = l + column
    length = fingers * l + (fingers + 1) * column
    sheet.box("diff", x, y, x + length, y + w)

    # source and drain columns
    points = {"source": [], "drain": []}
    for k in range(fingers + 1):
        cx = x + column / 2 + k * pitch
        points["source" if k % 2 == 0 else "drain"].append(contact_column(sheet, cx, y, y + w, 0.06))

    # gates joined by a poly bar above the diffusion
    head = y + w + 0.32
    for k in range(fingers):
        gx = x + column + k * pitch
        sheet.box("poly", gx, y - 0.13, gx + l, head + 0.165)
        for cx in contact_centres(gx, gx + l, 0.17, 0.34, 0.05):
            sheet.licon(cx, head)
    gate_left, gate_right = x + column, x + column + (fingers - 1) * pitch + l
    sheet.box("poly", gate_left, head - 0.165, gate_right, head + 0.165)
    sheet.box("li", gate_left - 0.1, head - 0.085, gate_right + 0.1, head + 0.085)
    sheet.box("npc", gate_left - 0.1, head - 0.185, gate_right + 0.1, head + 0.185)
    gate_x = snap(x + column + l / 2)
    sheet.mcon(gate_x, head)
    sheet.box("met1", gate_x - 0.145, head - 0.145, gate_x + 0.145, head + 0.145)
    points["gate"] = (gate_x, snap(head))

    # implants
    if kind == "pmos":
        sheet.box("psdm", x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)
    else:
        sheet.box("nsdm", x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)
        sheet.box("hvntm", x - 0.185, y - 0.185, x + length + 0.185, y + w + 0.185)
    if kind == "native":
        sheet.box("lvtn", x + 0.11, y - 0.18, x + length - 0.11, y + w + 0.18)

    # body tap column
    left = x - 0.4 - column if tap == "left" else x + length + 0.4
    right = left + column
    points["body"] = tap_column(sheet, kind, left, y, w)

    outline = (min(x, left), y, max(x + length, right), y + w + 0.44)
    well = (outline[0] - 0.4, y - 0.4, outline[2] + 0.4, y + w + 0.4)
    sheet.box("hvi", *well)
    if kind == "pmos":
        sheet.box("nwell", *well)
    points["outline"] = outline
    return points


def stripe(sheet, x, y, w, l):
    """A res_xhigh_po stripe, body from y to y + l, heads below and above. Returns the head pads' centres."""
    head = 2.08
    sheet.box("poly", x, y - head, x + w, y + l + head)
    sheet.box("polyres", x, y, x + w, y + l)
    sheet.box("psdm", x - 0.11, y - head - 0.11, x + w + 0.11, y + l + head + 0.11)
    margin = max(0.2, (1.27 - w) / 2)
    sheet.box("urpm", x - margin, y - head - 0.2, x + w + margin, y + l + head + 0.2)
    sheet.box("npc", x - 0.095, y - head - 0.095, x + w + 0.095, y + l + head + 0.095)
    pads = []
    for bottom in (y - head + 0.08, y + l):
        slots = contact_centres(x, x + w, 0.19, 0.71, 0.11) if w > 0.5 else [x + w / 2]
        for cx in slots:
            sheet.box("licon", cx - 0.095, bottom, cx + 0.095, bottom + 2.0)
        sheet.box("li", x, bottom - 0.08, x + w, bottom + 2.08)
        for cx in contact_centres(x, x + w, 0.17, 0.36, 0.0):
            for cy in contact_centres(bottom, bottom + 2.0, 0.17, 0.36, 0.06):
                sheet.mcon(cx, cy)
        sheet.box("met1", x + 0.02, bottom + 0.03, x + w - 0.02, bottom + 1.97)
        pads.append((snap(x + w / 2), snap(bottom + 1.0)))
    return {"bottom": pads[0], "top": pads[1]}


def plates(sheet, x, y, w, l, reach=0.0):
    """capm w by l with its met4 top plate, over a met3 bottom plate that reaches on to the right."""
    sheet.box("capm", x, y, x + w, y + l)
    sheet.box("met3", x - 0.2, y - 0.2, x + w + 0.2 + reach, y + l + 0.2)
    sheet.box("met4", x + 0.14, y + 0.14, x + w - 0.14, y + l - 0.14)
    for cx in contact_centres(x, x + w, 0.2, 0.4, 0.14 + 0.065):
        for cy in contact_centres(y, y + l, 0.2, 0.4, 0.14 + 0.065):
            sheet.box("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)


def mim(sheet, x, y, w, l):
    """cap_mim_m3_1, w by l of capm. Returns stub points of the top plate (met4 then met3 pad on its left)
    and the bottom plate (met3 on its right)."""
    plates(sheet, x, y, w, l, reach=1.0)

    # top plate brought down beside the bottom plate
    pad_x = x - 0.2 - 1.4 - 0.19
    sheet.box("met4", pad_x - 0.165, y + 0.14, x + 0.5, y + 0.14 + 0.6)
    sheet.via3(pad_x, y + 0.44)
    return {"top": (snap(pad_x), snap(y + 0.44)), "bottom": (snap(x + w + 0.2 + 0.5), snap(y + l / 2)),
            "outline": (pad_x - 0.19, y - 0.2, x + w + 1.2, y + l + 0.2)}


PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"


def pnp_library(layout):
    """Reads the kit's pnp cell into the layout and returns it."""
    library = db.Layout()
    library.read(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"))
    source = library.cell(PNP)
    target = layout.create_cell(PNP)
    target.copy_tree(source)
    return target


class Channel:
    """Horizontal met2 tracks at fixed heights, one per net, joined to terminals by met1 stubs."""

    def __init__(self, sheet, y, nets, pitch=0.7):
        self.sheet = sheet
        self.y = {net: snap(y + 0.3 + i * pitch) for i, net in enumerate(nets)}
        self.xs = {net: [] for net in nets}
        self.top = snap(y + 0.3 + len(nets) * pitch)

    def stub(self, net, point):
        """A met1 stub from a terminal up (or down) to the net's track."""
        self.riser(net, point, "met1", 0.145, 0.16, self.sheet.via1)

    def drop(self, net, point):
        """A met3 stub from a point down (or up) to the net's track."""
        self.riser(net, point, "met3", 0.165, 0.165, self.sheet.via2)

    def riser(self, net, point, layer, half, beyond, via):
        x, y = point
        track = self.y[net]
        self.sheet.box(layer, x - half, min(y, track) - half, x + half, max(y, track) + beyond)
        via(x, track)
        self.xs[net].append(x)

    def reach(self, net, x):
        self.xs[net].append(x)

    def draw(self):
        for net, xs in self.xs.items():
            if xs:
                y = self.y[net]
                self.sheet.box("met2", min(xs) - 0.2, y - 0.16, max(xs) + 0.2, y + 0.16)


# pnp array
UNIT = 6.7
# the kit cell's collector tap reaches 0.13 um from its edge and its psdm the edge itself, so abutted
# cells break difftap.3 (0.27) and psdm.1 (0.38); a 0.38 gap clears both without extra implant shapes
PNP_PITCH = UNIT + 0.38
BASE_HOLE = (1.305, 5.395)

# resistor row
WIDTH = 2.85
LENGTH = 15.0
STRIPE_PITCH = WIDTH + 0.38


def stripe_order():
    # dummies at both ends; ra and rb alternate so a gradient along the row reaches both alike;
    # the two r1 units sit in the middle
    left = ["A" if k % 2 else "B" for k in range(1, 16)]
    right = ["B" if k % 2 == 0 else "A" for k in range(18, 33)]
    return ["D"] + left + ["R1", "R1"] + right + ["D"]


def via1_array(sheet, cx, cy, columns, rows, pitch):
    for i in range(columns):
        for j in range(rows):
            sheet.via1(cx + (i - (columns - 1) / 2) * pitch, cy + (j - (rows - 1) / 2) * pitch)


def via2_array(sheet, cx, cy, columns, rows, pitch):
    for i in range(columns):
        for j in range(rows):
            sheet.via2(cx + (i - (columns - 1) / 2) * pitch, cy + (j - (rows - 1) / 2) * pitch)


def region(x1, y1, x2, y2):
    return db.Region(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)).to_itype(0.001))


def pnp_array(sheet, layout, ax, ay):
    """5 by 5 pnp units; returns the emitter centres of q1 and of the q2 ring, and the array outline."""
    pnp = pnp_library(layout)
    centre = {}
    for i in range(5):
        for j in range(5):
            x, y = ax + i * PNP_PITCH, ay + j * PNP_PITCH
            sheet.cell.insert(db.DCellInstArray(pnp.cell_index(), db.DTrans(snap(x), snap(y))))
            centre[(i, j)] = (snap(x + UNIT / 2), snap(y + UNIT / 2))

    # q1 in the centre and the eight q2 units around it share one centroid, so linear gradients
    # cancel in vbe1 - vbe2; the outer ring of sixteen dummies gives every active unit the same neighbours
    q1 = (2, 2)
    q2 = [(i, j) for i in range(1, 4) for j in range(1, 4) if (i, j) != q1]
    active = [q1] + q2

    x1, y1 = ax + 0.13, ay + 0.13
    x2, y2 = ax + 4 * PNP_PITCH + UNIT - 0.13, ay + 4 * PNP_PITCH + UNIT - 0.13

    # base and collector rings tied on li, with a met1 plate over them
    li = region(x1, y1, x2, y2)
    metal = li.dup()
    for (i, j) in centre:
        x, y = ax + i * PNP_PITCH, ay + j * PNP_PITCH
        hole = region(x + BASE_HOLE[0], y + BASE_HOLE[0], x + BASE_HOLE[1], y + BASE_HOLE[1])
        li -= hole
        if (i, j) in active:
            metal -= hole
    sheet.cell.shapes(sheet.index["li"]).insert(li)
    sheet.cell.shapes(sheet.index["met1"]).insert(metal)

    # contacts on a 1 um grid wherever both plates lie
    li_inside, metal_inside = li.sized(-100), metal.sized(-60)
    pitch = 1.0
    count_x = int((x2 - x1 - 0.6) / pitch) + 1
    count_y = int((y2 - y1 - 0.6) / pitch) + 1
    for m in range(count_x):
        for n in range(count_y):
            px, py = snap(x1 + 0.3 + m * pitch), snap(y1 + 0.3 + n * pitch)
            probe = region(px - 0.085, py - 0.085, px + 0.085, py + 0.085)
            if (probe - li_inside).is_empty() and (probe - metal_inside).is_empty():
                sheet.mcon(px, py)

    # active emitters up to met2
    for key in active:
        cx, cy = centre[key]
        via1_array(sheet, cx, cy, 4, 4, 0.6)
        sheet.box("met2", cx - 1.2, cy - 1.2, cx + 1.2, cy + 1.2)

    # q2 emitters joined by a met2 ring through their centres
    qx, qy = centre[q1]
    span, half = PNP_PITCH, 1.2
    sheet.box("met2", qx - span - half, qy + span - half, qx + span + half, qy + span + half)
    sheet.box("met2", qx - span - half, qy - span - half, qx + span + half, qy - span + half)
    sheet.box("met2", qx - span - half, qy - span - half, qx - span + half, qy + span + half)
    sheet.box("met2", qx + span - half, qy - span - half, qx + span + half, qy + span + half)

    # q1 emitter up to met3
    via2_array(sheet, qx, qy, 3, 3, 0.6)
    sheet.box("met3", qx - 1.2, qy - 1.2, qx + 1.2, qy + 1.2)

    # q2 ring up to met3 at the top left unit
    ex, ey = centre[(1, 3)]
    via2_array(sheet, ex, ey, 3, 3, 0.6)
    sheet.box("met3", ex - 1.2, ey - 1.2, ex + 1.2, ey + 1.2)

    return {"INA": (qx, qy), "EMIT": (ex, ey), "outline": (x1, y1, x2, y2)}


def strap_met1(sheet, left, right, reach):
    """A met1 bar beyond the heads from one pad to another; reach is +1 above the top heads, -1 below the bottom."""
    (xa, ya), (xb, _) = left, right
    edge = ya + reach * 0.97
    bar = edge + reach * 0.55
    for x in (xa, xb):
        sheet.box("met1", x - 0.5, ya, x + 0.5, bar)
    sheet.box("met1", xa - 0.5, bar - 0.25, xb + 0.5, bar + 0.25)
    return bar


def strap_met2(sheet, left, right):
    """A met2 bar across the heads from one pad to another."""
    (xa, ya), (xb, _) = left, right
    for x in (xa, xb):
        via1_array(sheet, x, ya, 3, 2, 0.7)
    sheet.box("met2", xa - 1.2, ya - 0.5, xb + 1.2, ya + 0.5)


def resistor_row(sheet, x0, y):
    order = stripe_order()

    # identical heads and contacts on every stripe, dummies included, so the end resistance is the
    # same fixed share of each unit and cancels in the ratios
    pads = [stripe(sheet, x0 + k * STRIPE_PITCH, y, WIDTH, LENGTH) for k in range(len(order))]

    # at a 0.38 um gap the stripes' own psdm and npc leave slots under psdm.1 and npc.2, so both
    # are drawn once over the whole row
    right = x0 + (len(order) - 1) * STRIPE_PITCH + WIDTH
    sheet.box("psdm", x0 - 0.11, y - 2.19, right + 0.11, y + LENGTH + 2.19)
    sheet.box("npc", x0 - 0.095, y - 2.175, right + 0.095, y + LENGTH + 2.175)

    a = [k for k, kind in enumerate(order) if kind == "A"]
    b = [k for k, kind in enumerate(order) if kind == "B"]
    r1 = [k for k, kind in enumerate(order) if kind == "R1"]

    # series joints alternate bottom and top; ra uses met1 bars beyond the heads and rb met2 bars
    # over the heads, so straps of the two resistors cross without touching
    top_bar = None
    for k in range(len(a) - 1):
        end = "bottom" if k % 2 == 0 else "top"
        bar = strap_met1(sheet, pads[a[k]][end], pads[a[k + 1]][end], -1 if end == "bottom" else 1)
        if end == "top":
            top_bar = bar
    for k in range(len(b) - 1):
        end = "bottom" if k % 2 == 0 else "top"
        strap_met2(sheet, pads[b[k]][end], pads[b[k + 1]][end])

    # r1 joint on top, both ends below
    (xa, ya), (xb, _) = pads[r1[0]]["top"], pads[r1[1]]["top"]
    sheet.box("met1", xa, ya - 0.6, xb, ya + 0.6)

    # ra and rb start together at the top left
    (xa, ya), (xb, _) = pads[a[0]]["top"], pads[b[0]]["top"]
    sheet.box("met1", xa, ya - 0.6, xb, ya + 0.6)

    # dummies tied over their own body
    for k, kind in enumerate(order):
        if kind == "D":
            (xd, yb), (_, yt) = pads[k]["bottom"], pads[k]["top"]
            sheet.box("met1", xd - 0.5, yb, xd + 0.5, yt)

    ends = {
        "VREF": pads[a[0]]["top"],
        "INA": pads[a[-1]]["bottom"],
        "INB": [pads[b[-1]]["bottom"], pads[r1[0]]["bottom"]],
        "EMIT": pads[r1[1]]["bottom"],
        "VSS": [pads[k]["bottom"] for k, kind in enumerate(order) if kind == "D"],
    }
    return ends, top_bar + 0.25


def draw_bgr_core(layout):
    sheet = Sheet(layout, "bgr_core")
    count = len(stripe_order())
    row_width = (count - 1) * STRIPE_PITCH + WIDTH
    array_width = 4 * PNP_PITCH + UNIT

    # array centred under the row, so q1 sits under the r1 pair
    x0 = 0.2
    ax = snap(x0 + row_width / 2 - array_width / 2)
    array = pnp_array(sheet, layout, ax, 0.0)
    top_of_array = array["outline"][3]

    channel = Channel(sheet, top_of_array + 0.3, ["VSS", "INA", "EMIT", "INB"])
    row_y = snap(channel.y["INB"] + 3.4)
    ends, row_top = resistor_row(sheet, x0, row_y)
    edge = snap(row_top + 0.6)

    # resistor ends into the channel
    channel.stub("INA", ends["INA"])
    channel.stub("EMIT", ends["EMIT"])
    for point in ends["INB"]:
        channel.stub("INB", point)
    for point in ends["VSS"]:
        channel.stub("VSS", point)

    # array plate into the channel
    x1, _, x2, y2 = array["outline"]
    for k in range(6):
        channel.stub("VSS", (snap(x1 + 0.6 + k * (x2 - x1 - 1.2) / 5), snap(y2 - 0.4)))

    # emitters up through the channel to the top edge
    ports = {}
    for net in ("INA", "EMIT"):
        x, y = array[net]
        sheet.box("met3", x - 0.3, y, x + 0.3, edge)
        channel.drop(net, (x, y))
        ports[net] = (x, edge)
    qx = array["INA"][0]
    for net, x in (("VSS", qx + PNP_PITCH), ("INB", qx + 2 * PNP_PITCH)):
        x = snap(x)
        channel.drop(net, (x, channel.y[net]))
        sheet.box("met3", x - 0.3, channel.y[net], x + 0.3, edge)
        ports[net] = (x, edge)

    # vref straight up from the first pair of heads
    vx, vy = ends["VREF"]
    via1_array(sheet, vx, vy, 3, 2, 0.7)
    sheet.box("met2", vx - 1.2, vy - 0.6, vx + 1.2, vy + 0.6)
    via2_array(sheet, vx, vy, 3, 2, 0.7)
    sheet.box("met3", vx - 1.2, vy - 0.6, vx + 1.2, vy + 0.6)
    sheet.box("met3", vx - 0.3, vy, vx + 0.3, edge)
    ports["VREF"] = (vx, edge)

    channel.draw()
    return sheet, ports


AMP_PORTS = ["VDD", "VSS", "INP", "INN", "VPB", "VREF", "THIRD", "FLOOR"]
COLUMN = 0.29
LEVEL = 0.6
GAP = 0.4
FOLD_SIDE = 9.85


def row(sheet, kind, x, y, items, flip=False):
    """Transistors in one row of diffusion islands, under one well, with a tap strip along the back.

    items are islands (w, l, source/drain column nets, gate nets) or "tap" for a tap column.
    y is the back edge of the tallest island; the gates of each net get their own contact level
    beyond the diffusion, above it or below it when flipped. Islands line up on the gate side.
    """
    def box(layer, x1, v1, x2, v2):
        return sheet.box(layer, x1, y - v1 if flip else y + v1, x2, y - v2 if flip else y + v2)

    def at(v):
        return snap(y - v if flip else y + v)

    def contacts(cx, v1, v2, edge):
        low, high = sorted((y - v1, y - v2) if flip else (y + v1, y + v2))
        return contact_column(sheet, cx, low, high, edge, toward=-1 if flip else 1)

    islands = [item for item in items if item != "tap"]
    top = max(island[0] for island in islands)
    levels = list(dict.fromkeys(net for island in islands for net in island[3]))
    head = {net: top + 0.32 + k * LEVEL for k, net in enumerate(levels)}
    body = "VDD" if kind == "pmos" else "VSS"
    tap_implant = "nsdm" if kind == "pmos" else "psdm"
    terminals, taps, licons, stretches = [], [], {net: [] for net in levels}, [[]]

    cursor = x
    for item in items:
        if item == "tap":
            if cursor > x:
                cursor += GAP
            box("tap", cursor, -GAP, cursor + COLUMN, top)
            box(tap_implant, cursor - 0.125, -GAP, cursor + COLUMN + 0.125, top + 0.125)
            taps.append((body, contacts(cursor + COLUMN / 2, 0, top, 0.12)))
            cursor += COLUMN + GAP
            stretches.append([])
            continue
        w, l, columns, nets = item
        if stretches[-1]:
            cursor += GAP
        length = len(nets) * l + len(columns) * COLUMN
        box("diff", cursor, top - w, cursor + length, top)
        stretches[-1].append((cursor, cursor + length))
        for k, net in enumerate(columns):
            terminals.append((net, contacts(cursor + COLUMN / 2 + k * (l + COLUMN), top - w, top, 0.06)))
        for k, net in enumerate(nets):
            gx = cursor + COLUMN + k * (l + COLUMN)
            box("poly", gx, top - w - 0.13, gx + l, head[net] + 0.165)
            for cx in contact_centres(gx, gx + l, 0.17, 0.34, 0.05):
                box("licon", cx - 0.085, head[net] - 0.085, cx + 0.085, head[net] + 0.085)
                licons[net].append((cx, gx + l / 2))
        cursor += length
    right = cursor - GAP if items[-1] == "tap" else cursor

    # gate levels
    for net, spots in licons.items():
        v = head[net]
        box("li", spots[0][0] - 0.165, v - 0.085, spots[-1][0] + 0.165, v + 0.085)
        gx = snap(spots[0][1])
        box("mcon", gx - 0.085, v - 0.085, gx + 0.085, v + 0.085)
        box("met1", gx - 0.145, v - 0.145, gx + 0.145, v + 0.145)
        terminals.append((net, (gx, at(v))))
    spans = [span for stretch in stretches for span in stretch]
    box("npc", spans[0][0] + COLUMN - 0.1, head[levels[0]] - 0.185,
        spans[-1][1] - COLUMN + 0.1, head[levels[-1]] + 0.185)

    # implants
    for stretch in stretches:
        if not stretch:
            continue
        a, b = stretch[0][0], stretch[-1][1]
        if kind == "pmos":
            box("psdm", a - 0.125, -0.125, b + 0.125, top + 0.125)
        else:
            box("nsdm", a - 0.125, -0.125, b + 0.125, top + 0.125)
            box("hvntm", a - 0.185, -0.185, b + 0.185, top + 0.185)
        if kind == "native":
            box("lvtn", a + 0.11, -0.18, b - 0.11, top + 0.18)

    # back tap strip, joined to every tap column
    strip = -GAP - COLUMN
    box("tap", x, strip, right, -GAP)
    box(tap_implant, x - 0.125, strip - 0.125, right + 0.125, -GAP + 0.125)
    for cx in contact_centres(x, right, 0.17, 0.34, 0.12):
        box("licon", cx - 0.085, strip + 0.06, cx + 0.085, strip + 0.23)
    box("li", x, strip + 0.06, right, strip + 0.23)

    # wells
    box("hvi", x - 0.4, strip - 0.4, right + 0.4, top + 0.4)
    if kind == "pmos":
        box("nwell", x - 0.4, strip - 0.4, right + 0.4, top + 0.4)
    edge = head[levels[-1]] + 0.165
    # one body stub is enough: the strip joins the taps
    return {"terminals": terminals + taps[:1], "face": at(edge), "back": at(strip - 0.4),
            "right": snap(right + 0.4)}


def depth(items):
    """Distance from a row's y to the far edge of its gate contacts."""
    islands = [item for item in items if item != "tap"]
    levels = set(net for island in islands for net in island[3])
    return max(island[0] for island in islands) + 0.32 + (len(levels) - 1) * LEVEL + 0.165


class Bank:
    """Resistor stripes side by side, bodies ending at one height, chained by straps at the heads.

    Neighbouring stripes of a chain are joined by met1, others by met2 lanes across the heads.
    """

    def __init__(self, sheet, x, y, stripes, gap=0.38):
        self.sheet = sheet
        self.pads = []
        self.links = {"bottom": [], "top": []}
        cursor, bottom = x, None
        for w, l in stripes:
            # implant and npc gaps narrower than their spacing rule are filled
            if bottom is not None:
                low = max(bottom, y - l - 2.08)
                sheet.box("psdm", cursor - gap - 0.11, low - 0.11, cursor + 0.11, y + 2.19)
                sheet.box("npc", cursor - gap - 0.095, low - 0.095, cursor + 0.095, y + 2.175)
            self.pads.append(stripe(sheet, cursor, y - l, w, l))
            bottom = y - l - 2.08
            cursor += w + gap
        self.right = snap(cursor - gap)
        self.top = snap(y + 2.08)

    def chain(self, order, start="top"):
        """Joins the stripes in order and returns the two free pads."""
        end = start
        for a, b in zip(order, order[1:]):
            end = "bottom" if end == "top" else "top"
            pa, pb = self.pads[a][end], self.pads[b][end]
            if abs(a - b) == 1:
                self.sheet.box("met1", pa[0], pa[1] - 0.5, pb[0], pa[1] + 0.5)
            else:
                self.links[end].append((min(pa[0], pb[0]), max(pa[0], pb[0]), pa[1]))
        last = "bottom" if end == "top" else "top"
        return self.pads[order[0]][start], self.pads[order[-1]][last]

    def draw(self):
        for links in self.links.values():
            lanes = []
            for x1, x2, y in sorted(links):
                free = [k for k, reach in enumerate(lanes) if reach + 0.8 < x1]
                k = free[0] if free else len(lanes)
                if not free:
                    lanes.append(0)
                lanes[k] = x2
                ly = snap(y + (0, 0.6, -0.6)[k])
                self.sheet.via1(x1, ly)
                self.sheet.via1(x2, ly)
                self.sheet.box("met2", x1 - 0.16, ly - 0.16, x2 + 0.16, ly + 0.16)


def order_tracks(below, above, preferred):
    """Track order in which no stub from below overlaps a stub of another net from above.

    below and above are (net, x) pairs; a net met from below close to the x of another net met
    from above must take the lower track.
    """
    nets = list(dict.fromkeys(preferred + [n for n, _ in below] + [n for n, _ in above]))
    lower = {net: set() for net in nets}
    for a, xa in below:
        for b, xb in above:
            if a != b and abs(xa - xb) < 0.45:
                lower[b].add(a)
    ordered = []
    while len(ordered) < len(nets):
        ready = [n for n in nets if n not in ordered and lower[n] <= set(ordered)]
        if not ready:
            raise ValueError("stubs cross in every track order")
        ordered.append(ready[0])
    return ordered


def channel(sheet, y, below, above, extra=()):
    """A channel between the rows below and above, every terminal stubbed to its net's track."""
    low = {n for n, _ in below}
    high = {n for n, _ in above} | set(extra)
    preferred = sorted(low - high) + sorted(low & high) + sorted(high - low)
    nets = order_tracks([(n, p[0]) for n, p in below], [(n, p[0]) for n, p in above], preferred)
    ch = Channel(sheet, y, nets)
    for net, p in below + above:
        ch.stub(net, p)

    # stubs of one net meeting a track nearly in line from both sides are joined to avoid a notch
    for net, p in below:
        for other, q in above:
            if net == other and abs(p[0] - q[0]) < 0.45:
                ty = ch.y[net]
                sheet.box("met1", min(p[0], q[0]) - 0.145, ty - 0.16, max(p[0], q[0]) + 0.145, ty + 0.16)
    return ch


def shift_clear(below, rows, flip):
    """The smallest x shift of the rows above a channel that leaves a valid track order."""
    lower = [(n, p[0]) for n, p in below]
    trial = Sheet(db.Layout(), "trial")
    for k in range(40):
        dx = snap(0.05 * k)
        upper = []
        for kind, x, y, items in rows:
            upper += [(n, p[0]) for n, p in row(trial, kind, x + dx, y, items, flip=flip)["terminals"]]
        try:
            order_tracks(lower, upper, [])
            return dx
        except ValueError:
            pass
    raise ValueError("no shift clears the channel")


def draw_bgr_amp(layout):
    sheet = Sheet(layout, "bgr_amp")

    # resistor bank
    # xrd3 and xrd4 interleave as a b b a groups about the bank's centre, and xrdt and xrdb are
    # split evenly to both ends, so all four degeneration resistors share one centroid
    # xrz stands left of the rows, under the riser to xcvp in the free corner of the core
    # xrz is four 12.5 um stripes because two of 25 um would hang below the bank. The added pair
    # stands on the far left, and vpb and nz keep their heads on the inner pair
    order = "B B B B t t t a b b a a b b a a b b a t t t B B B B".split()
    spec = [(2.85, 12.5)] * 4 + [(1.41, 23.5)] * 26 + [(0.69, 22.5)] * 14 + [(0.69, 15)] * 4
    bank = Bank(sheet, 0.5 - 4 * (2.85 + 0.38), 2.08 + 23.5, spec)
    resistors = []
    for name, ends in (("B", ("VDD", "sb")), ("t", ("VDD", "st")), ("a", ("VDD", "s3")), ("b", ("VDD", "s4"))):
        resistors += zip(ends, bank.chain([k + 4 for k, n in enumerate(order) if n == name]))
    resistors += zip(("VDD", "scp"), bank.chain(list(range(30, 44))))
    resistors += zip(("vcn", "gcn"), bank.chain(list(range(44, 48))))
    vpb, nz = bank.chain([3, 0, 1, 2])
    resistors.append(("VPB", vpb))
    bank.draw()

    # nz straight up to met4 on its own pad
    nx, ny = nz
    via1_array(sheet, nx, ny, 3, 2, 0.7)
    sheet.box("met2", nx - 1.2, ny - 0.6, nx + 1.2, ny + 0.6)
    via2_array(sheet, nx, ny, 3, 2, 0.7)
    sheet.box("met3", nx - 1.2, ny - 0.6, nx + 1.2, ny + 0.6)
    for cx in (nx - 0.7, nx, nx + 0.7):
        sheet.via3(cx, ny)
    sheet.box("met4", nx - 1.0, ny - 0.3, nx + 1.0, ny + 0.3)

    # folded cascode tops and pmos cascodes
    # xmp3 halves sit either side of xmp4 (a b b a) and xmp5 halves either side of xmp6, so each
    # pair shares a centroid; the top bias diode xmpb2 and the tail replica xmpt share the row
    tops = ["tap",
            (5, 4, ["sb", "vbp", "sb"], ["vbp", "vbp"]),
            (5, 4, ["s3", "f1"], ["vbp"]),
            (5, 4, ["s4", "f2", "s4"], ["vbp", "vbp"]),
            (5, 4, ["f1", "s3"], ["vbp"]),
            (5, 4, ["st", "tn", "st"], ["vbp", "vbp"]),
            (5, 4, ["f1", "d1"], ["vcp"]),
            (5, 4, ["f2", "VPB", "f2"], ["vcp", "vcp"]),
            (5, 4, ["d1", "f1"], ["vcp"]),
            (5, 4, ["scp", "vcp"], ["vcp"]),
            "tap"]
    c1_y = bank.top + 0.2
    c1_tracks = 16
    p23 = row(sheet, "pmos", 0.5, c1_y + 0.5 + c1_tracks * 0.7 + depth(tops), tops, flip=True)
    c1 = channel(sheet, c1_y, resistors, p23["terminals"])
    assert c1.top <= c1_y + 0.3 + c1_tracks * 0.7 + 1e-6

    # nmos bias mirrors
    bias = ["tap",
            (2, 4, ["nbias", "VSS", "vbp"], ["nbias", "nbias"]),
            (1, 4, ["VSS", "vcp"], ["nbias"]),
            (2, 4, ["VSS", "tn", "VSS", "tail", "VSS", "tail"], ["tn"] * 5),
            (2, 8, ["VSS", "gcn"], ["gcn"]),
            "tap"]
    nb = row(sheet, "nmos", 0.5, p23["back"] + 1.5 + 2 * GAP + COLUMN, bias)

    # input pair, vdd/3 natives and nmos cascodes
    # the pair is a b | b a, two halves of one common-centroid row that share the tail, with a tap
    # between them because one 33 um diffusion would leave its middle beyond latch-up reach of a tap
    natives = ["tap",
               (20, 8, ["f1", "tail", "f2"], ["INP", "INN"]),
               "tap",
               (20, 8, ["f2", "tail", "f1"], ["INN", "INP"]),
               "tap",
               (8, 1, ["s8", "VPB", "s8"], ["THIRD", "THIRD"]),
               (8, 1, ["FLOOR", "VDD", "FLOOR"], ["THIRD", "THIRD"]),
               (2, 1, ["f1", "VDD", "f2"], ["THIRD", "THIRD"]),
               "tap"]
    cascodes = ["tap",
                (8, 4, ["s5", "d1"], ["vcn"]),
                (8, 4, ["s6", "s8"], ["vcn"]),
                (8, 4, ["s6r", "FLOOR"], ["vcn"]),
                "tap"]
    c2_y = nb["face"] + 0.2
    c2_tracks = 21
    y = c2_y + 0.5 + c2_tracks * 0.7 + depth(natives)
    trial = row(Sheet(db.Layout(), "trial"), "native", 0.5, y, natives, flip=True)
    dx = shift_clear(nb["terminals"], [("native", 0.5, y, natives), ("nmos", trial["right"] + 1.5, y, cascodes)], True)
    nat = row(sheet, "native", 0.5 + dx, y, natives, flip=True)
    nc = row(sheet, "nmos", nat["right"] + 1.5, y, cascodes, flip=True)
    c2 = channel(sheet, c2_y, nb["terminals"], nat["terminals"] + nc["terminals"])
    assert c2.top <= c2_y + 0.3 + c2_tracks * 0.7 + 1e-6

    # fold capacitor
    # xcfold stands over bare field above the short natives, with its bottom plate on the first tap
    # of the cascode row, and the f1 drop passes left of xmn9 to keep clear of the vpb drain
    tap_x = nat["right"] + 1.5 + COLUMN / 2
    fold = mim(sheet, tap_x - 0.7 - FOLD_SIDE, nat["back"] - 1.2 - FOLD_SIDE, FOLD_SIDE, FOLD_SIDE)
    via2_array(sheet, *fold["bottom"], 1, 2, 0.7)
    via1_array(sheet, *fold["bottom"], 1, 2, 0.7)
    c2.drop("f1", fold["top"])
    assert all(abs(point[0] - fold["top"][0]) > 1.0 for net, point in nat["terminals"] if net == "VPB")

    # load mirror
    # xmn5, xmn6 and replica xmn6r are a b c over c b a, one 2 x 3 common centroid across the
    # channel; the upper row is shifted 0.6 um, which moves all three centroids alike, so that
    # no stub from below lines up with a stub of another net from above
    low = ["tap", (4, 16, ["s5", "VSS", "s6"], ["d1", "d1"]), (4, 16, ["VSS", "s6r"], ["d1"]), "tap"]
    high = ["tap", (4, 16, ["s6r", "VSS", "s6"], ["d1", "d1"]), (4, 16, ["VSS", "s5"], ["d1"]), "tap"]
    nl1 = row(sheet, "nmos", 0.5, nat["back"] + 0.96, low)
    c3_y = nl1["face"] + 0.2
    nl2 = row(sheet, "nmos", 1.1, c3_y + 0.5 + 5 * 0.7 + depth(high), high, flip=True)
    c3 = channel(sheet, c3_y, nl1["terminals"], nl2["terminals"])

    # output device
    # xmpb1 continues the fingers of xmpout in one diffusion, so the 1/8 copy matches it
    output = ["tap",
              (15, 1, ["VDD", "VREF"] * 4 + ["VDD", "nbias"], ["VPB"] * 9),
              (7.5, 1, ["VDD", "vcn"], ["VPB"]),
              "tap"]
    c4_y = nl2["back"] + 0.2
    c4_tracks = 5
    p1 = row(sheet, "pmos", 0.5, c4_y + 0.5 + c4_tracks * 0.7 + depth(output), output, flip=True)
    c4 = channel(sheet, c4_y, [], p1["terminals"])
    assert c4.top <= c4_y + 0.3 + c4_tracks * 0.7 + 1e-6
    top = p1["back"]

    # met3 risers at the left, ports 2 um apart at the top edge
    channels = [c1, c2, c3, c4]
    nets = sorted({n for ch in channels for n in ch.y if ch.xs[n]})
    spread = [n for n in nets if n not in AMP_PORTS and sum(bool(ch.xs.get(n)) for ch in channels) > 1]
    slots = [1.0 + 2 * k for k in range(len(AMP_PORTS))] + [2.0 + 2 * k for k in range(len(AMP_PORTS) - 1)]
    slots += [slots[-1] + 2.0 + k for k in range(len(spread) - len(AMP_PORTS) + 1)]
    ports = {}
    for net, x in zip(AMP_PORTS + spread, slots):
        ys = []
        for ch in channels:
            if ch.xs.get(net):
                ch.reach(net, x)
                sheet.via2(x, ch.y[net])
                ys.append(ch.y[net])
        end = top if net in AMP_PORTS else max(ys) + 0.2
        sheet.box("met3", x - 0.2, min(ys) - 0.2, x + 0.2, end)
        if net in AMP_PORTS:
            ports[net] = (snap(x), top)
    for ch in channels:
        ch.draw()

    # lower left corner to the origin
    frame = sheet.cell.dbbox()
    dx, dy = snap(-frame.left), snap(-frame.bottom)
    sheet.cell.transform(db.DTrans(db.DVector(dx, dy)))
    ports = {net: (snap(x + dx), snap(y + dy)) for net, (x, y) in ports.items()}
    return sheet, ports, (snap(nx + dx), snap(ny + dy))


DETECTOR_PORTS = ["VDD", "VSS", "VPB", "INA", "INB", "EMIT", "REG", "THIRD", "FLOOR"]

TRACK_PITCH = 0.7
LANE_PITCH = 0.8
PORT_SPACING = 2.4
ROW_GAP = 2.6

# device gaps, outline to outline
GAP_NMOS = 0.6
GAP_WELL_SHARED = 0.8
# hv wells on different nets stay 2 um apart (nwell.8)
GAP_WELL_SEPARATE = 2.9
GAP_MIXED = 1.6


def device(name, kind, w, l, drain, gate, source, body=None, fingers=1, taps=1):
    if body is None:
        body = "VDD" if kind == "pmos" else "VSS"
    return dict(name=name, kind=kind, w=w, l=l, fingers=fingers, d=drain, g=gate, s=source, b=body, taps=taps)


# the unit sits between the halves of the doubled device, so a gradient along the row
# moves both sides of the pair alike
def split_pair(unit, double):
    half_a = dict(double, name=double["name"] + "a")
    half_b = dict(double, name=double["name"] + "b")
    return [half_a, unit, half_b]


ROWS = [
    # tails, formed and regulating pairs
    [device("XMNR1", "nmos", 2, 4, "nbr", "nbr", "VSS"),
     device("XMNT1", "nmos", 2, 4, "t1", "nbr", "VSS", fingers=2),
     *split_pair(device("XMF1", "native", 4, 4, "VDD", "INB", "t1"),
                 device("XMF2", "native", 4, 4, "fb", "EMIT", "t1")),
     device("XMNT2", "nmos", 2, 4, "t2", "nbr", "VSS", fingers=2),
     *split_pair(device("XMR2", "native", 2, 4, "rb", "INA", "t2"),
                 device("XMR1", "native", 2, 4, "VDD", "INB", "t2"))],
    # swing pair, its load mirror, start-up pull-down and bypass
    [device("XMNT3", "nmos", 2, 4, "t3", "nbr", "VSS", fingers=2),
     *split_pair(device("XMW1", "native", 4, 4, "VDD", "VPB", "t3"),
                 device("XMW2", "native", 4, 4, "wb", "FLOOR", "t3")),
     device("XMW4", "nmos", 2, 4, "wp", "nbr", "VSS"),
     device("XMNS1", "nmos", 2, 4, "nb0", "nb0", "VSS"),
     device("XMN0", "nmos", 4, 4, "NG", "nb0", "sn0", fingers=2),
     device("XMNEN", "nmos", 4, 1, "sn0", "FORMED", "VSS"),
     device("XMN1", "nmos", 1, 2, "nx", "NG", "VSS"),
     device("XMN2", "native", 4, 1, "VPB", "VPB", "ny")],
    # formed buffer and the reg gate
    [device("XMI1N", "nmos", 1, 1, "fbn", "fb", "VSS"),
     device("XMI2N", "nmos", 1, 1, "FORMED", "fbn", "VSS"),
     device("XMA5N", "nmos", 1, 1, "nd", "alive", "VSS"),
     device("XMA4N", "nmos", 1, 1, "nw", "wb", "nd"),
     device("XMA2N", "nmos", 1, 1, "na", "rb", "nw"),
     device("XMA1N", "nmos", 1, 1, "regn", "fb", "na"),
     device("XMA3N", "nmos", 1, 1, "REG", "regn", "VSS"),
     device("XMA3P", "pmos", 2, 1, "REG", "regn", "VDD"),
     device("XMA1P", "pmos", 1, 2, "regn", "fb", "VDD"),
     device("XMA2P", "pmos", 1, 2, "regn", "rb", "VDD"),
     device("XMA4P", "pmos", 1, 2, "regn", "wb", "VDD"),
     device("XMA5P", "pmos", 1, 2, "regn", "alive", "VDD"),
     device("XMI2P", "pmos", 2, 1, "FORMED", "fbn", "VDD"),
     device("XMI1P", "pmos", 1, 2, "fbn", "fb", "VDD")],
    # pmos loads and copies of the core current
    # xmps1 is three fingers of 5 um, merged to 15 um, to keep the row height
    [device("XMPS1", "pmos", 5, 1, "nb0", "VPB", "VDD", fingers=3),
     device("XMPR1", "pmos", 5, 8, "nbr", "VPB", "VDD"),
     device("XMF3", "pmos", 5, 8, "fb", "VPB", "VDD"),
     device("XMR3", "pmos", 5, 8, "rb", "VPB", "VDD"),
     device("XMW5", "pmos", 5, 8, "wp", "wp", "VDD"),
     device("XMW3", "pmos", 5, 8, "wb", "wp", "VDD"),
     device("XMDA", "pmos", 6, 2, "alive", "VPB", "VDD"),
     device("XMP0", "pmos", 2, 1, "NG", "THIRD", "sp0", body="sp0")],
    # start-up divider, one well per body
    [device("XMD1", "pmos", 1, 20, "n2", "n2", "VDD", body="VDD", taps=2),
     device("XMD2", "pmos", 1, 20, "THIRD", "THIRD", "n2", body="n2", taps=2),
     device("XMD3", "pmos", 1, 20, "VSS", "VSS", "THIRD", body="THIRD", taps=2)],
]

# series stripes of res_xhigh_po, both ends at the top
RDA_STRIPES, RDA_LENGTH = 56, 72.645
RS_STRIPES, RS_LENGTH = 4, 67.5
BY_STRIPES, BY_LENGTH = 2, 45.0
NARROW_WIDTH, NARROW_PITCH = 0.35, 1.2

# mim caps in one row over the resistor: name, side, top plate net, bottom plate net
CAPS = [("XCD1", 10, "VDD", "n2"), ("XCD2", 10, "n2", "THIRD"), ("XCD3", 10, "THIRD", "VSS"),
        ("XCF", 7, "fb", "VSS"), ("XCR", 7, "rb", "VSS"), ("XCW", 5, "wb", "VSS")]
CAP_GAP = 4.5

# met2 tracks of each channel, bottom up; nets sharing a track run left to right
TRACKS = [
    # over the resistor and caps
    [["VDD", "ny"], ["alive", "sp0", "nx"], ["n2", "fb"], ["VSS"], ["THIRD"], ["rb"], ["wb"]],
    [["VSS"], ["nbr", "t2"], ["t1", "rb"], ["EMIT", "INA"], ["fb"], ["INB"], ["VDD"]],
    [["VSS"], ["nbr", "wp", "nx"], ["t3", "nb0", "NG", "ny"], ["FLOOR", "sn0"], ["wb", "FORMED"], ["VPB"], ["VDD"]],
    [["VSS"], ["fb"], ["fbn"], ["FORMED"], ["alive"], ["nd", "nw", "na", "regn"], ["wb"], ["rb"], ["REG"], ["VDD"]],
    [["VDD", "sp0"], ["VPB"], ["nb0", "alive"], ["nbr", "fb", "rb", "wp", "NG"], ["wb"], ["THIRD"]],
    [["VDD", "THIRD"], ["n2"], ["VSS"]],
]

# met3 lanes join a net's tracks in every channel; port lanes go on to the top edge
LANES = {
    "nbr": 9.35, "REG": 21.515, "n2": 22.325, "FLOOR": 23.98, "fb": 25.54, "VSS": 26.415, "VDD": 28.875,
    "VPB": 31.37, "EMIT": 33.85, "rb": 35.415, "wb": 36.28, "nb0": 37.12, "alive": 38.85, "FORMED": 43.065,
    "wp": 45.485, "INB": 47.28, "THIRD": 50.365, "INA": 53.15, "NG": 55.02, "sp0": 63.505,
    "ny": 72.3, "nx": 73.175,
}


def gap(left, right):
    if left["kind"] == "pmos" and right["kind"] == "pmos":
        return GAP_WELL_SHARED if left["b"] == right["b"] else GAP_WELL_SEPARATE
    if left["kind"] == "pmos" or right["kind"] == "pmos":
        return GAP_MIXED
    return GAP_NMOS


def transistor(sheet, spec, x, y):
    """One device with its tap at the left edge x. Returns its terminals and outline."""
    w, l, fingers = spec["w"], spec["l"], spec["fingers"]
    points = mos(sheet, spec["kind"], x + 0.69, y, w, l, fingers)

    terminals = [(spec["s"], p) for p in points["source"]] + [(spec["d"], p) for p in points["drain"]]
    terminals += [(spec["g"], points["gate"]), (spec["b"], points["body"])]
    outline = points["outline"]

    # long pmos diffusion reaches past 15 um from the left tap (LU.3), so a second tap closes the far end
    if spec["taps"] == 2:
        left = outline[2] + 0.4
        terminals.append((spec["b"], tap_column(sheet, spec["kind"], left, y, w)))
        outline = (outline[0], outline[1], left + 0.29, outline[3])
        sheet.box("nwell", outline[2] - 1.0, y - 0.4, outline[2] + 0.4, y + w + 0.4)
        sheet.box("hvi", outline[2] - 1.0, y - 0.4, outline[2] + 0.4, y + w + 0.4)
    bottom = y - (0.4 if spec["kind"] == "pmos" else 0.185)
    return terminals, (outline[0], bottom, outline[2], outline[3])


def place_row(sheet, specs, x, y):
    terminals, box = [], [x, y, x, y]
    previous = None
    for spec in specs:
        if previous is not None:
            x += gap(previous, spec)
        found, outline = transistor(sheet, spec, x, y)
        terminals += found
        box = [min(box[0], outline[0]), min(box[1], outline[1]), max(box[2], outline[2]), max(box[3], outline[3])]
        x = outline[2]
        previous = spec
    return terminals, box


def place_resistors(sheet, x, y):
    """XRDA, XRS and XRBY at one stripe pitch, which merges their urpm. Returns the end pads."""
    pads = []
    groups = ((RDA_STRIPES, RDA_LENGTH, ("alive", "VSS")), (RS_STRIPES, RS_LENGTH, ("VDD", "sp0")),
              (BY_STRIPES, BY_LENGTH, ("nx", "ny")))
    for count, length, ends in groups:
        heads = [stripe(sheet, x + i * NARROW_PITCH, y, NARROW_WIDTH, length) for i in range(count)]
        for i in range(count - 1):
            side = "bottom" if i % 2 == 0 else "top"
            (x1, y1), (x2, _) = heads[i][side], heads[i + 1][side]
            sheet.box("met1", x1 - 0.155, y1 - 0.5, x2 + 0.155, y1 + 0.5)
        pads += [(ends[0], heads[0]["top"]), (ends[1], heads[-1]["top"])]
        x += count * NARROW_PITCH
    return pads, x - NARROW_PITCH + NARROW_WIDTH


def place_caps(sheet, x, top):
    """Caps with their tops aligned. Returns the met3 stub points of both plates."""
    points = []
    x += 1.98
    for name, side, top_net, bottom_net in CAPS:
        found = mim(sheet, x, top - side, side, side)
        points += [(top_net, found["top"]), (bottom_net, found["bottom"])]
        x += side + CAP_GAP
    return points, x - CAP_GAP + 1.2


def build(sheet, row_ys):
    """Draws every device and returns the terminals of each channel with the row boxes."""
    channels = [[] for _ in range(len(ROWS) + 1)]
    pads, resistor_right = place_resistors(sheet, 1.0, 2.5)
    channels[0] += [("met1", net, point) for net, point in pads]
    caps, caps_right = place_caps(sheet, 0.5, 2.5 + RDA_LENGTH)
    channels[0] += [("met3", net, point) for net, point in caps]
    boxes = []
    for index, (specs, y) in enumerate(zip(ROWS, row_ys)):
        found, box = place_row(sheet, specs, 0.5, y)
        channels[index + 1] += [("met1", net, point) for net, point in found]
        boxes.append(box)
    bottom_top = 2.5 + RDA_LENGTH + 2.08
    right = max([resistor_right + 0.6, caps_right] + [box[2] for box in boxes])
    return channels, boxes, bottom_top, right


def channel_height(count):
    return 0.3 + count * TRACK_PITCH


def check_plan(channels, right):
    """Stops on a track or lane plan that no longer fits the terminals."""
    spans = {}
    for index, terminals in enumerate(channels):
        on_track = {net for track in TRACKS[index] for net in track}
        extents = {}
        for _, net, (x, _) in terminals:
            assert net in on_track, "%s has no track in channel %d" % (net, index)
            extents.setdefault(net, []).append(x)
        for net in on_track:
            spans.setdefault(net, []).append(index)
            if net in LANES:
                extents.setdefault(net, []).append(LANES[net])
        for track in TRACKS[index]:
            for left, right_net in zip(track, track[1:]):
                assert max(extents[left]) + 1.1 < min(extents[right_net]), "%s runs into %s" % (left, right_net)

    runs = [(x, -1, 0) for terminals in channels for layer, _, (x, _) in terminals if layer == "met3"]
    for net, indices in spans.items():
        high = len(channels) if net in DETECTOR_PORTS else max(indices)
        assert net in LANES or min(indices) == high, "%s needs a lane" % net
    for net, x in LANES.items():
        low = min(spans[net])
        high = len(channels) if net in DETECTOR_PORTS else max(spans[net])
        assert 1.0 <= x <= right - 1.0
        for other, other_low, other_high in runs:
            assert abs(x - other) >= LANE_PITCH or high < other_low or low > other_high, "lane %s" % net
        runs.append((x, low, high))
    for net in DETECTOR_PORTS:
        assert all(abs(LANES[net] - LANES[other]) >= PORT_SPACING for other in DETECTOR_PORTS if other != net)


def draw_detector(layout):
    # rows are drawn once at y = 0 to learn their heights
    scratch = Sheet(db.Layout(), "scratch")
    channels, boxes, bottom_top, right = build(scratch, [0.0] * len(ROWS))
    check_plan(channels, right)

    # channels and rows stacked upwards
    bases, row_ys = [], []
    base = bottom_top + 0.3
    for index, box in enumerate(boxes):
        bases.append(base)
        y = base + channel_height(len(TRACKS[index])) + 0.3 - box[1]
        if row_ys:
            y = max(y, row_ys[-1] + boxes[index - 1][3] + ROW_GAP - box[1])
        row_ys.append(snap(y))
        base = snap(y + box[3] + 0.3)
    bases.append(base)
    top_edge = snap(base + channel_height(len(TRACKS[-1])) + 1.0)

    sheet = Sheet(layout, "detector")
    channels, boxes, _, right = build(sheet, row_ys)
    sheet.box("hvi", 0.0, boxes[0][1] - 0.5, right, boxes[-1][3] + 0.5)

    track_y = [{net: snap(base + 0.3 + track * TRACK_PITCH) for track, nets in enumerate(tracks) for net in nets}
               for base, tracks in zip(bases, TRACKS)]

    # stubs
    extents = [{} for _ in channels]
    for index, terminals in enumerate(channels):
        for layer, net, (x, y) in terminals:
            ty = track_y[index][net]
            extents[index].setdefault(net, []).append(x)
            if layer == "met1":
                sheet.box("met1", x - 0.145, min(y, ty) - 0.145, x + 0.145, max(y, ty) + 0.16)
                sheet.via1(x, ty)
            else:
                sheet.box("met3", x - 0.165, min(y, ty) - 0.165, x + 0.165, max(y, ty) + 0.165)
                sheet.via2(x, ty)

    # lanes
    for net, x in LANES.items():
        ys = []
        for index in range(len(channels)):
            if net in track_y[index]:
                ys.append(track_y[index][net])
                extents[index].setdefault(net, []).append(x)
                sheet.via2(x, track_y[index][net])
        sheet.box("met3", x - 0.15, min(ys) - 0.15, x + 0.15, top_edge if net in DETECTOR_PORTS else max(ys))

    # tracks
    for index, found in enumerate(extents):
        for net, xs in found.items():
            y = track_y[index][net]
            sheet.box("met2", min(xs) - 0.2, y - 0.16, max(xs) + 0.2, y + 0.16)

    return sheet, {net: (LANES[net], top_edge) for net in DETECTOR_PORTS}


# core ports, in track order of the top channel; vpb takes the top track, beside vdd alone
NETS = ["VSS", "VREF", "VCORE", "INA", "INB", "EMIT", "REG", "THIRD", "FLOOR", "VDD", "VPB"]
PORTS = ["VDD", "VSS", "VREF", "VCORE", "VPB", "INA", "INB", "EMIT", "REG"]

# xcvp; unrelated met3 stays 1.34 um from capm in Magic's rules (capm.11)
CVP_WIDTH, CVP_LENGTH = 50, 71.65
CVP_CLEARANCE = 1.4


def draw_core(layout):
    top = Sheet(layout, "core")
    amp, amp_ports, nz = draw_bgr_amp(layout)
    blocks = [
        (draw_bgr_core(layout), {"VREF": "VCORE"}),
        ((amp, amp_ports), {"INP": "INB", "INN": "INA"}),
        (draw_detector(layout), {}),
    ]

    # blocks side by side, bottoms aligned
    x, height, drops, frames = 0.0, 0.0, [], []
    for (sheet, ports), rename in blocks:
        box = sheet.cell.dbbox()
        dx, dy = snap(x - box.left), snap(-box.bottom)
        top.place(sheet, dx, dy)
        found = [(rename.get(net, net), (snap(px + dx), snap(py + dy))) for net, (px, py) in ports.items()]
        drops += found
        frames.append({"offset": (dx, dy), "top": snap(box.top + dy), "ports": [p[0] for _, p in found]})
        x += box.width() + 6.0
        height = max(height, box.height())
    channel = Channel(top, height + 2.0, NETS)

    # xcvp over the empty corner above the bandgap core, between its port lanes and the amplifier's
    # risers, with nothing under it but field
    core_frame, amp_frame = frames[:2]
    right = snap(min(amp_frame["ports"]) - 0.2 - CVP_CLEARANCE)
    left, bottom = snap(right - CVP_WIDTH), snap(core_frame["top"] + 1.2)
    assert left - CVP_CLEARANCE > max(core_frame["ports"]) + 0.3
    assert bottom + CVP_LENGTH + 0.2 < channel.y[NETS[0]] - 1.0
    plates(top, left, bottom, CVP_WIDTH, CVP_LENGTH)
    channel.drop("VDD", (snap(right - 1.0), snap(bottom + CVP_LENGTH + 0.2)))

    # nz on met4 from the head of xrz into the top plate
    # a tongue of the bottom plate runs under the riser, so that the riser's fringe ends on vdd
    # and not on the substrate
    nx, ny = snap(nz[0] + amp_frame["offset"][0]), snap(nz[1] + amp_frame["offset"][1])
    assert left + 1.0 < nx < right - 1.0
    top.box("met4", nx - 0.3, ny - 0.3, nx + 0.3, bottom + 1.0)
    top.box("met3", nx - 1.3, ny + 1.2, nx + 1.3, bottom)

    # one channel above every block
    for net, point in drops:
        channel.drop(net, point)
    channel.draw()
    for net in PORTS:
        top.label("met2", net, min(channel.xs[net]), channel.y[net])
    return top


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: core.py GDS")
    layout = db.Layout()
    layout.dbu = 0.001
    draw_core(layout)
    write(layout, sys.argv[1])


if __name__ == "__main__":
    main()
