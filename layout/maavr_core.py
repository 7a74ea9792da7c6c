#!/usr/bin/env python3
# ============================================================================
# maavr_core.py : common-centroid layout of maavr_core
# ============================================================================
import argparse
import os

import klayout.db as db

# ----------------------------------------------------------------------------
# layers and rules
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "hvi": (75, 20),
    "lvtn": (125, 44), "hvntm": (125, 20), "lvid": (81, 60), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

GRID_NM       = 5
LICON         = 0.17
LICON_PITCH   = 0.34
MCON          = 0.17
MCON_PITCH    = 0.36
VIA1          = 0.15
VIA1_PAD      = 0.32
VIA2          = 0.20
VIA2_PAD_MET2 = 0.37
VIA2_PAD_MET3 = 0.40
STRIP         = 0.32            # met1 over source and drain, wide enough for via1
STUB          = 0.32            # met1 gate stub
LINE          = 0.40            # met2 line
LINE_PITCH    = 0.70
TRUNK         = 0.40            # met3 trunk
HEAD          = 0.44            # poly beyond an n+ diffusion at its gate contact
ENDCAP        = 0.13            # poly beyond diffusion at the open end
TAP           = 0.29


def nm(value):
    return int(round(value * 1000 / GRID_NM)) * GRID_NM


def snap(value):
    return nm(value) / 1000


def cuts(low, high, size, pitch):
    """Lower edges of a centred column of cuts inside [low, high]."""
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    span = (count - 1) * pitch + size
    start = snap(low + (high - low - span) / 2)
    return [snap(start + index * pitch) for index in range(count)]


# ----------------------------------------------------------------------------
# canvas
# ----------------------------------------------------------------------------

class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.labels = {key: self.layout.layer(*value) for key, value in LABELS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layers[layer]).insert(
            db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.labels[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def bbox(self):
        box = self.cell.bbox()
        return box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000

    def write(self, path):
        for index in self.layers.values():
            shapes = self.cell.shapes(index)
            region = db.Region(shapes).merged()
            shapes.clear()
            shapes.insert(region)
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)

    # contacts and vias

    def via1(self, x, y):
        # met1 pads are narrow in x to sit on vertical stubs, met2 pads narrow
        # in y to sit on horizontal lines; both give 0.055 and 0.085 of cover
        self.centred("via1", x, y, VIA1, VIA1)
        self.centred("met1", x, y, 0.26, VIA1_PAD)
        self.centred("met2", x, y, VIA1_PAD, 0.26)

    def via2(self, x, y):
        self.centred("via2", x, y, VIA2, VIA2)
        self.centred("met2", x, y, VIA2_PAD_MET2, VIA2_PAD_MET2)
        self.centred("met3", x, y, VIA2_PAD_MET3, VIA2_PAD_MET3)

    def li_to_met1(self, x0, y0, x1, y1):
        """mcons along an li1 shape, with met1 over them."""
        if x1 - x0 >= y1 - y0:
            positions = [(x, snap((y0 + y1) / 2 - MCON / 2)) for x in cuts(x0, x1, MCON, MCON_PITCH)]
        else:
            positions = [(snap((x0 + x1) / 2 - MCON / 2), y) for y in cuts(y0, y1, MCON, MCON_PITCH)]
        for x, y in positions:
            self.box("mcon", x, y, x + MCON, y + MCON)
        xs = [x for x, _ in positions]
        ys = [y for _, y in positions]
        self.box("met1", min(xs) - 0.06, min(ys) - 0.06, max(xs) + MCON + 0.06, max(ys) + MCON + 0.06)


# ----------------------------------------------------------------------------
# transistors
# ----------------------------------------------------------------------------

class Row:
    """Geometry of a drawn row of fingers, for the routing."""

    def __init__(self):
        self.strips = []        # (x centre, net)
        self.gates = []         # (x left, x right, net)
        self.pads = []          # gate head met1 pads (x0, y0, x1, y1, net)
        self.strip_y = (0, 0)   # met1 extent over source and drain
        self.diff = (0, 0, 0, 0)


def fet_row(canvas, kind, x0, y0, width, length, strips, gates, head="up", sd=0.06, implant=True):
    """Fingers of one diffusion from left to right, strips alternating with gates.

    kind is nfet, pfet or native. sd is the space from a gate to the contacts
    beside it; 0.06 packs the fingers, 0.12 leaves room for a source or drain
    stub to pass a gate head."""
    assert len(strips) == len(gates) + 1
    outer = 0.06 + LICON + sd
    gap = 2 * sd + LICON
    row = Row()
    y1 = y0 + width
    # a gate contact must clear p+ diffusion by 0.235 um, n+ by 0.19 um
    reach = 0.235 if kind == "pfet" else 0.19
    extension = reach + LICON + 0.08

    # gates
    x = x0 + outer
    for net in gates:
        row.gates.append((snap(x), snap(x + length), net))
        x += length + gap
    x_right = snap(row.gates[-1][1] + outer)
    row.diff = (x0, y0, x_right, y1)
    canvas.box("diff", x0, y0, x_right, y1)
    for left, right, _ in row.gates:
        if head == "up":
            canvas.box("poly", left, y0 - ENDCAP, right, y1 + extension)
        else:
            canvas.box("poly", left, y0 - extension, right, y1 + ENDCAP)

    # source and drain strips
    centres = [x0 + 0.06 + LICON / 2]
    centres += [right + sd + LICON / 2 for _, right, _ in row.gates]
    licons = cuts(y0 + 0.06, y1 - 0.06, LICON, LICON_PITCH)
    li_y = (licons[0] - 0.08, licons[-1] + LICON + 0.08)
    mcons = cuts(li_y[0], li_y[1], MCON, MCON_PITCH)
    row.strip_y = (snap(mcons[0] - 0.06), snap(mcons[-1] + MCON + 0.06))
    for centre, net in zip(centres, strips):
        centre = snap(centre)
        row.strips.append((centre, net))
        for y in licons:
            canvas.box("licon", centre - LICON / 2, y, centre + LICON / 2, y + LICON)
        canvas.box("li", centre - LICON / 2, li_y[0], centre + LICON / 2, li_y[1])
        for y in mcons:
            canvas.box("mcon", centre - MCON / 2, y, centre + MCON / 2, y + MCON)
        canvas.box("met1", centre - STRIP / 2, row.strip_y[0], centre + STRIP / 2, row.strip_y[1])

    # gate heads
    for left, right, net in row.gates:
        if head == "up":
            cut_y = y1 + reach
        else:
            cut_y = y0 - reach - LICON
        xs = cuts(left + 0.05, right - 0.05, LICON, LICON_PITCH)
        for x in xs:
            canvas.box("licon", x, cut_y, x + LICON, cut_y + LICON)
        canvas.box("npc", xs[0] - 0.1, cut_y - 0.1, xs[-1] + LICON + 0.1, cut_y + LICON + 0.1)
        canvas.box("li", left, cut_y, right, cut_y + LICON)
        xs = cuts(left + 0.15, right - 0.15, MCON, MCON_PITCH)
        for x in xs:
            canvas.box("mcon", x, cut_y, x + MCON, cut_y + MCON)
        pad = (xs[0] - 0.06, cut_y - 0.03, xs[-1] + MCON + 0.06, cut_y + LICON + 0.03)
        canvas.box("met1", *pad)
        row.pads.append(tuple(snap(value) for value in pad) + (net,))

    # implants
    if implant:
        canvas.box("psdm" if kind == "pfet" else "nsdm", x0 - 0.125, y0 - 0.125, x_right + 0.125, y1 + 0.125)
    if kind == "native":
        canvas.box("lvtn", row.gates[0][0] - 0.18, y0 - 0.18, row.gates[-1][1] + 0.18, y1 + 0.18)
        canvas.box("hvntm", x0 - 0.185, y0 - 0.185, x_right + 0.185, y1 + 0.185)
        for left, right, _ in row.gates:
            canvas.box("lvid", left - 0.1, y0 - 0.1, right + 0.1, y1 + 0.1)
    return row


def tap_ring(canvas, x0, y0, x1, y1, kind):
    """A contacted tap ring whose outer edge is the given box; li1 on it, no metal."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1),
             (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)]
    for side in sides:
        canvas.box("tap", *side)
        canvas.box(implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    inset = (TAP - LICON) / 2
    for x in cuts(x0 + TAP + 0.1, x1 - TAP - 0.1, LICON, LICON_PITCH):
        for y in (y0 + inset, y1 - inset - LICON):
            canvas.box("licon", x, y, x + LICON, y + LICON)
    for y in cuts(y0 + TAP + 0.1, y1 - TAP - 0.1, LICON, LICON_PITCH):
        for x in (x0 + inset, x1 - inset - LICON):
            canvas.box("licon", x, y, x + LICON, y + LICON)
    li_inset = (TAP - LICON) / 2
    canvas.box("li", x0 + li_inset, y0 + li_inset, x1 - li_inset, y0 + li_inset + LICON)
    canvas.box("li", x0 + li_inset, y1 - li_inset - LICON, x1 - li_inset, y1 - li_inset)
    canvas.box("li", x0 + li_inset, y0 + li_inset, x0 + li_inset + LICON, y1 - li_inset)
    canvas.box("li", x1 - li_inset - LICON, y0 + li_inset, x1 - li_inset, y1 - li_inset)


# ----------------------------------------------------------------------------
# routing helpers
# ----------------------------------------------------------------------------

def stub(canvas, x, y_from, y_to, width=STUB):
    """Vertical met1 from a device to a met2 line centred on y_to, with its via."""
    reach = 0.16 if y_to > y_from else -0.16
    canvas.box("met1", x - width / 2, y_from, x + width / 2, y_to + reach)
    canvas.via1(x, y_to)


def line(canvas, x0, x1, y):
    canvas.box("met2", x0, y - LINE / 2, x1, y + LINE / 2)


def trunk(canvas, x, y0, y1):
    """Vertical met3 between two met2 lines, with via2 at both ends."""
    canvas.box("met3", x - TRUNK / 2, min(y0, y1) - VIA2_PAD_MET3 / 2,
               x + TRUNK / 2, max(y0, y1) + VIA2_PAD_MET3 / 2)
    canvas.via2(x, y0)
    canvas.via2(x, y1)


def strip_vias(canvas, x, y0, y1):
    """A column of via1 on a source or drain strip, under a met2 bus."""
    for y in cuts(y0 + 0.1, y1 - 0.1, VIA1, 0.6):
        canvas.via1(x, y + VIA1 / 2)


def pad_x(pad):
    return snap((pad[0] + pad[2]) / 2)


# ----------------------------------------------------------------------------
# native array order
# ----------------------------------------------------------------------------

SEGMENTS = [("a", 17), ("g0", 1), ("g1", 2), ("g2", 4), ("g3", 8), ("g4", 16), ("g5", 33)]
UNITS = sum(count for _, count in SEGMENTS)


def unit_order():
    """Gate net of every native unit, left to right, mirrored about the centre unit.

    The 1-unit segment takes the centre. The odd units left over from the base
    and from segment 5 take the two places beside it, and every other unit has
    its mirror image in the same segment."""
    centre = UNITS // 2
    order = [None] * UNITS
    order[centre] = "g0"
    order[centre - 1] = "a"
    order[centre + 1] = "g5"
    pairs = {net: (count - (net in ("a", "g5"))) // 2 for net, count in SEGMENTS if net != "g0"}
    slots = centre - 1
    placed = {net: 0 for net in pairs}
    for slot in range(slots):
        # spread each segment evenly over the half row
        net = max(pairs, key=lambda name: (pairs[name] * (slot + 1) / slots - placed[name], pairs[name]))
        placed[net] += 1
        order[slot] = net
        order[UNITS - 1 - slot] = net
    assert placed == pairs
    return order


# ----------------------------------------------------------------------------
# core
# ----------------------------------------------------------------------------

NATIVE_W, NATIVE_L = 50, 0.9
NATIVE_GROUPS = [16, 16, 17, 16, 16]
M2_W, M2_L, M2_GROUP = 50, 1.5, 12            # four groups, 2400 um in all
MAIN_LINES = ["a", "vcas", "vss", "g0", "g1", "g2", "g3", "g4", "g5"]
BOTTOM_LINES = ["ngate", "vcas", "ncb", "vss"]
BANK_LINES = ["pgate", "vdd", "ngate", "a", "vcas"]
BANK_ROW = ["dummy", "xpa", "xpb", "xpc", "xpa", "xpb", "xpc", "xpd",
            "xpc", "xpb", "xpa", "xpc", "xpb", "xpa", "dummy"]
BANK_DRAIN = {"xpa": "pgate", "xpb": "ngate", "xpc": "a", "xpd": "vcas", "dummy": "vdd"}
BANK_PITCH = 11.1
SWITCH_PITCH = 8.2
TRACKS = ["code", "codeb", "g", "a"]
MARGIN = 2.0                    # devices to the p+ ring
HVI_COVER = 0.6


def tap_column(canvas, x, y0, y1):
    """A contacted p+ tap column through a row, with met1 along it; returns its centre."""
    canvas.box("tap", x, y0, x + TAP, y1)
    canvas.box("psdm", x - 0.125, y0 - 0.125, x + TAP + 0.125, y1 + 0.125)
    centre = snap(x + TAP / 2)
    licons = cuts(y0 + 0.12, y1 - 0.12, LICON, LICON_PITCH)
    for y in licons:
        canvas.box("licon", centre - LICON / 2, y, centre + LICON / 2, y + LICON)
    canvas.box("li", centre - LICON / 2, licons[0] - 0.08, centre + LICON / 2, licons[-1] + LICON + 0.08)
    canvas.li_to_met1(centre - LICON / 2, licons[0] - 0.08, centre + LICON / 2, licons[-1] + LICON + 0.08)
    return centre


def ring_tie(canvas, ring_x, x_via, y, right=False):
    """met1 from the li1 of a ring's side to a via1 on a met2 line at y."""
    centre = ring_x - TAP / 2 if right else ring_x + TAP / 2
    canvas.li_to_met1(centre - LICON / 2, y - 0.6, centre + LICON / 2, y + 0.6)
    canvas.box("met1", min(centre, x_via), y - 0.16, max(centre, x_via), y + 0.16)
    canvas.via1(x_via, y)


def build(name="maavr_core"):
    canvas = Canvas(name)

    # ------------------------------------------------------------------
    # vertical plan
    # ------------------------------------------------------------------
    bottom_line_y = {net: 1.0 + 0.7 * index for index, net in enumerate(BOTTOM_LINES)}
    y_bottom_devices = 4.2
    y_row = 16.0
    main_line_y = {net: snap(y_row + NATIVE_W + 1.2 + LINE_PITCH * index)
                   for index, net in enumerate(MAIN_LINES)}
    y_switch_n = snap(main_line_y["g5"] + 1.2)          # bottom of the 1 um switch devices
    track_y = {net: snap(y_switch_n + 1.0 + 1.2 + LINE_PITCH * index) for index, net in enumerate(TRACKS)}
    y_pring = snap(track_y["a"] + 0.7)                  # top side of the p+ ring
    y_nring = snap(y_pring + TAP + 0.7)                 # bottom of the n+ ring, in the well
    y_p = snap(y_nring + TAP + 0.9)                     # bottom of the PMOS diffusion
    bank_line_y = {net: snap(y_p + 2.2 + LINE_PITCH * index) for index, net in enumerate(BANK_LINES)}
    y_ntop = snap(bank_line_y["vcas"] + LINE / 2 + 0.6 + TAP)

    # ------------------------------------------------------------------
    # main row: M2 halves and the native array, tap columns between groups
    # ------------------------------------------------------------------
    # Every n+ diffusion must lie within 15 um of a p+ tap, so each row is cut
    # into groups of at most 17 fingers with a tap column between them.
    order = unit_order()
    groups, start = [], 0
    for size in NATIVE_GROUPS:
        groups.append(order[start:start + size])
        start += size
    m2_group = ["vss"] + ["a"] * M2_GROUP + ["vss"]
    pieces = [("m2", m2_group), ("tap", 0.45), ("m2", m2_group), ("tap", 0.45),
              ("gap", 0.95 - 0.45), ("native", ["vss", "vcas", "vss"])]
    for gates in groups:
        pieces += [("tap", 0.45), ("native", ["vss"] + gates + ["vss"])]
    # three dummies mirror the cascode group, so the units and M2 share a centre
    pieces += [("tap", 0.45), ("native", ["vss", "vss", "vss"])]
    pieces += [("gap", 0.95 - 0.45), ("tap", 0.45), ("m2", m2_group), ("tap", 0.45), ("m2", m2_group)]

    x = MARGIN
    natives, m2s, taps = [], [], []
    for kind, value in pieces:
        if kind == "gap":
            x += value
        elif kind == "tap":
            # taps inside an M2 half reach vss through its bus, the others through the channel
            taps.append((snap(x + value), len(m2s) in (1, 3) and len(natives) in (0, len(groups) + 2)))
            x += value + TAP + value
        elif kind == "native":
            if value[1] == "vcas":
                strips = ["vdd", "vdd", "d1", "d1"]
            elif value == ["vss"] * 3:
                strips = ["vref"] * 4
            else:
                inner = ["d1" if index % 2 == 0 else "vref" for index in range(len(value) - 1)]
                strips = [inner[0]] + inner + [inner[-1]]
            natives.append(fet_row(canvas, "native", snap(x), y_row, NATIVE_W, NATIVE_L, strips, value))
            x = natives[-1].diff[2]
        else:
            strips = ["vss"] + ["vss" if index % 2 == 0 else "a" for index in range(M2_GROUP + 1)] + ["vss"]
            m2s.append(fet_row(canvas, "nfet", snap(x), y_row, M2_W, M2_L, strips, value))
            x = m2s[-1].diff[2]
    x_right = snap(x + MARGIN)
    x_native = natives[0].diff[0]
    x_native_end = natives[-1].diff[2]
    x_switch = snap(m2s[2].diff[0])
    x_right = snap(max(x_right, x_switch + 6 * SWITCH_PITCH + MARGIN))

    vref_bus = (y_row + 2, y_row + 8)
    for x_tap, in_m2 in taps:
        centre = tap_column(canvas, x_tap, y_row, y_row + NATIVE_W)
        if in_m2:
            strip_vias(canvas, centre, *vref_bus)
        else:
            stub(canvas, centre, y_row + NATIVE_W - 1.0, main_line_y["vss"])
    canvas.box("hvi", x_native - HVI_COVER, y_row - HVI_COVER, x_native_end + HVI_COVER,
               y_row + NATIVE_W + HEAD + HVI_COVER)

    # native gates to the channel, drains and sources to their buses
    d1_bus = (y_row + 42, y_row + 48)
    d1_x, vref_x, vdd_x = [], [], []
    for row in natives:
        for pad in row.pads:
            stub(canvas, pad_x(pad), pad[1], main_line_y[pad[4]], width=STUB)
        for x_strip, net in row.strips:
            {"d1": d1_x, "vref": vref_x, "vdd": vdd_x}[net].append(x_strip)
    canvas.box("met2", d1_x[0] - 0.3, d1_bus[0], d1_x[-1] + 0.3, d1_bus[1])
    canvas.box("met2", vref_x[0] - 0.3, vref_bus[0], vref_x[-1] + 0.3, vref_bus[1])
    canvas.label("met2", "vref", vref_x[-1], sum(vref_bus) / 2)
    for x_strip in d1_x:
        strip_vias(canvas, x_strip, *d1_bus)
    for x_strip in vref_x:
        strip_vias(canvas, x_strip, *vref_bus)

    # cascode drain and its dummy to vdd, under the row
    y_vdd_bar = y_row - 0.75
    strip_bottom = natives[0].strip_y[0]
    for x_strip in vdd_x:
        canvas.box("met1", x_strip - STRIP / 2, y_vdd_bar - 0.25, x_strip + STRIP / 2, strip_bottom + 0.2)
    canvas.box("met1", vdd_x[0] - STRIP / 2, y_vdd_bar - 0.25, vdd_x[-1] + STRIP / 2, y_vdd_bar + 0.25)
    x_vdd_trunk = snap(sum(vdd_x) / 2)
    canvas.via1(x_vdd_trunk, y_vdd_bar)
    trunk(canvas, x_vdd_trunk, y_vdd_bar, bank_line_y["vdd"])

    # M2 fingers: drains and gates to node a over the row, sources to vss
    for half in m2s:
        active = [pad for pad in half.pads if pad[4] == "a"]
        bar = (active[0][0], active[0][1], active[-1][2], main_line_y["a"] + 0.2)
        canvas.box("met1", *bar)
        for pad in active[::3]:
            canvas.via1(pad_x(pad), main_line_y["a"])
        for pad in half.pads:
            if pad[4] == "vss":
                stub(canvas, pad_x(pad), pad[1], main_line_y["vss"], width=0.26)
        for x_strip, net in half.strips:
            if net == "a":
                canvas.box("met1", x_strip - STRIP / 2, half.strip_y[1] - 0.2, x_strip + STRIP / 2, bar[1] + 0.1)
            else:
                strip_vias(canvas, x_strip, *vref_bus)
    for left, right in ((m2s[0], m2s[1]), (m2s[2], m2s[3])):
        canvas.box("met2", left.strips[0][0] - 0.3, vref_bus[0], right.strips[-1][0] + 0.3, vref_bus[1])
    canvas.box("met2", 0.8, vref_bus[0], m2s[0].strips[0][0], vref_bus[0] + 1.0)
    ring_tie(canvas, 0, 1.0, vref_bus[0] + 0.5)
    canvas.box("met2", m2s[3].strips[-1][0], vref_bus[0], x_right - 0.8, vref_bus[0] + 1.0)
    ring_tie(canvas, x_right, x_right - 1.0, vref_bus[0] + 0.5, right=True)

    # ------------------------------------------------------------------
    # main gate channel
    # ------------------------------------------------------------------
    for net, y in main_line_y.items():
        line(canvas, 0.8, x_right - 0.8, y)
    ring_tie(canvas, 0, 1.0, main_line_y["vss"])
    canvas.label("met2", "a", x_native + 1.0, main_line_y["a"])

    # ------------------------------------------------------------------
    # M3, cascode bias stack, bottom channel
    # ------------------------------------------------------------------
    for net, y in bottom_line_y.items():
        line(canvas, 0.8, x_right - 0.8, y)
    ring_tie(canvas, 0, 1.0, bottom_line_y["vss"])
    x_m3 = snap(x_native + 60)
    m3 = fet_row(canvas, "nfet", x_m3, y_bottom_devices, 10, 10, ["vss", "vref"], ["ngate"], head="down", sd=0.12)
    xmb2 = fet_row(canvas, "nfet", snap(x_m3 + 14), y_bottom_devices, 1, 10, ["vss", "ncb"], ["ncb"], head="down", sd=0.12)
    xmb1 = fet_row(canvas, "native", snap(x_native + 6), y_bottom_devices, 4, NATIVE_L, ["ncb", "vcas"], ["vcas"],
                   head="down", sd=0.12)
    bx0, by0, bx1, by1 = xmb1.diff
    canvas.box("hvi", bx0 - HVI_COVER, by0 - HEAD - HVI_COVER, bx1 + HVI_COVER, by1 + HVI_COVER)
    for device in (m3, xmb2, xmb1):
        for pad in device.pads:
            stub(canvas, pad_x(pad), pad[3], bottom_line_y[pad[4]], width=0.26)
        for x, net in device.strips:
            if net == "vref":
                canvas.via1(x, device.strip_y[1] - 0.3)
                canvas.box("met2", x - 0.2, device.strip_y[1] - 0.5, x + 0.2, vref_bus[0] + 0.5)
            else:
                stub(canvas, x, device.strip_y[0] + 0.2, bottom_line_y[net])

    # ------------------------------------------------------------------
    # segment switches and drivers
    # ------------------------------------------------------------------
    for bit in range(6):
        cx = snap(x_switch + bit * SWITCH_PITCH)
        gate = f"g{bit}"
        for net, y in track_y.items():
            line(canvas, cx - 0.1, cx + 7.9, y)
        top_n = y_switch_n + 1.0
        small = dict(sd=0.12, implant=False)
        nmos = [fet_row(canvas, "nfet", cx, top_n - 0.42, 0.42, 0.5, ["vss", "codeb"], ["code"], **small),
                fet_row(canvas, "nfet", cx + 1.6, top_n - 0.42, 0.42, 0.5, ["vss", "g"], ["codeb"], **small),
                fet_row(canvas, "nfet", cx + 3.2, y_switch_n, 1.0, 0.5, ["a", "g"], ["code"], **small)]
        pmos = [fet_row(canvas, "pfet", cx + 5.0, y_p, 0.42, 0.5, ["vdd", "codeb"], ["code"], head="down", **small),
                fet_row(canvas, "pfet", cx + 6.6, y_p, 1.0, 0.5, ["a", "g"], ["codeb"], head="down", **small)]
        # one implant over each group of small islands, which sit closer than its spacing
        canvas.box("nsdm", cx - 0.125, y_switch_n - 0.125, nmos[-1].diff[2] + 0.125, top_n + 0.125)
        canvas.box("psdm", cx + 5.0 - 0.125, y_p - 0.125, pmos[-1].diff[2] + 0.125, y_p + 1.0 + 0.125)
        for device in nmos:
            for pad in device.pads:
                stub(canvas, pad_x(pad), pad[1], track_y[pad[4]], width=0.26)
            for x, net in device.strips:
                if net == "vss":
                    stub(canvas, x, device.strip_y[0] + 0.2, main_line_y["vss"])
                else:
                    stub(canvas, x, device.strip_y[1] - 0.2, track_y[net])
        for device in pmos:
            for pad in device.pads:
                stub(canvas, pad_x(pad), pad[3], track_y[pad[4]], width=0.26)
            for x, net in device.strips:
                if net == "vdd":
                    y_tie = y_nring + (TAP - LICON) / 2
                    canvas.box("mcon", x - MCON / 2, y_tie, x + MCON / 2, y_tie + MCON)
                    canvas.box("met1", x - STRIP / 2, y_tie - 0.06, x + STRIP / 2, device.strip_y[0] + 0.2)
                else:
                    stub(canvas, x, device.strip_y[0] + 0.2, track_y[net])
        trunk(canvas, cx + 0.4, track_y["a"], main_line_y["a"])
        trunk(canvas, cx + 1.4, track_y["g"], main_line_y[gate])
        x_code = cx + 6.2
        canvas.box("met3", x_code - TRUNK / 2, track_y["code"] - VIA2_PAD_MET3 / 2, x_code + TRUNK / 2, y_ntop + 0.5)
        canvas.via2(x_code, track_y["code"])
        canvas.label("met3", f"code{bit}", x_code, y_ntop + 0.3)
    x_switch_end = x_switch + 5 * SWITCH_PITCH + 7.9

    # ------------------------------------------------------------------
    # PMOS mirror bank
    # ------------------------------------------------------------------
    x_bank = MARGIN
    for place, device in enumerate(BANK_ROW):
        x = snap(x_bank + place * BANK_PITCH)
        gate = "vdd" if device == "dummy" else "pgate"
        fet = fet_row(canvas, "pfet", x, y_p, 1.0, 10, ["vdd", BANK_DRAIN[device]], [gate], sd=0.12, implant=False)
        for pad in fet.pads:
            stub(canvas, pad_x(pad), pad[1], bank_line_y[pad[4]], width=0.26)
        for x_strip, net in fet.strips:
            stub(canvas, x_strip, fet.strip_y[1] - 0.2, bank_line_y[net])
    x_bank_end = fet.diff[2]
    assert x_bank_end + 1.0 < x_switch + 5.0, "mirror bank runs into the switches"
    canvas.box("psdm", x_bank - 0.125, y_p - 0.125, x_bank_end + 0.125, y_p + 1.125)
    for net, y in bank_line_y.items():
        line(canvas, x_bank - 1.0, x_bank_end + 0.5, y)
    canvas.label("met2", "pgate", x_bank + 1.0, bank_line_y["pgate"])
    canvas.label("met2", "ngate", x_bank + 1.0, bank_line_y["ngate"])

    # trunks between the channels
    x_trunk = x_native - 4.0
    trunk(canvas, x_trunk, bank_line_y["a"], main_line_y["a"])
    trunk(canvas, x_trunk - 0.8, bank_line_y["vcas"], main_line_y["vcas"])
    trunk(canvas, x_trunk - 0.8, main_line_y["vcas"], bottom_line_y["vcas"])
    trunk(canvas, x_trunk - 1.6, bank_line_y["ngate"], bottom_line_y["ngate"])

    # ------------------------------------------------------------------
    # wells and rings
    # ------------------------------------------------------------------
    tap_ring(canvas, 0, 0, x_right, y_pring + TAP, "p")
    canvas.li_to_met1(0.5, 0.06, 6.0, 0.23)
    canvas.label("met1", "vss", 3.0, 0.145)
    x_well_right = snap(x_switch_end + 1.0)
    tap_ring(canvas, 0, y_nring, x_well_right, y_ntop, "n")
    canvas.box("nwell", -0.2, y_nring - 0.2, x_well_right + 0.2, y_ntop + 0.2)
    ring_tie(canvas, 0, x_bank - 0.6, bank_line_y["vdd"])
    canvas.li_to_met1(0.5, y_ntop - 0.23, 6.0, y_ntop - 0.06)
    canvas.label("met1", "vdd", 3.0, y_ntop - 0.145)
    canvas.box("boundary", -0.5, -0.5, x_right + 0.5, y_ntop + 0.7)
    return canvas


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, 1400, 560)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/maavr_core.gds")
    parser.add_argument("--png", help="also write a picture of the drawn core")
    arguments = parser.parse_args()
    canvas = build()
    canvas.write(arguments.gds)
    left, bottom, right, top = canvas.bbox()
    print(f"{arguments.gds}: {right - left:.2f} um by {top - bottom:.2f} um")
    if arguments.png:
        picture(arguments.gds, arguments.png)


if __name__ == "__main__":
    main()
