#!/usr/bin/env python3
# ============================================================================
# sky130_draw.py : the kit's layers, contacts and the device-drawing
# functions that the block layout scripts share
# ============================================================================
# Every block script places these by coordinates that it computes itself;
# the module holds no router and no generator library.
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
    "rpoly": (66, 13), "rpm": (86, 20), "capm": (89, 44), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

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



def gate_heads(canvas, row, kind, head="up", away=0.0):
    """Widens the li over every gate head of a row for li.5.

    fet_row's head li ends 0.065 um past the last cut of a 2 um gate and
    0.075 um past that of a 1 um gate, so it grows by 0.03 um a side and by
    away beyond the cut. A gate under 0.3 um is narrower than its cut, so its
    poly and li grow round the cut."""
    x0, y0, x1, y1 = row.diff
    reach = 0.235 if kind == "pfet" else 0.19
    for left, right, _ in row.gates:
        if head == "up":
            cut_y = y1 + reach
            li = (cut_y, cut_y + LICON + away)
        else:
            cut_y = y0 - reach - LICON
            li = (cut_y - away, cut_y + LICON)
        if right - left < 0.3:
            centre = (left + right) / 2
            canvas.box("poly", centre - 0.165, cut_y - 0.08, centre + 0.165, cut_y + LICON + 0.08)
            canvas.box("li", centre - 0.165, cut_y, centre + 0.165, cut_y + LICON)
        else:
            canvas.box("li", left - 0.03, li[0], right + 0.03, li[1])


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


def picture(gds, png, width=1400, height=560):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, width, height)


# ----------------------------------------------------------------------------
# res_high_po leg
# ----------------------------------------------------------------------------

RES_W         = 0.35            # the kit's 0.35 um res_high_po
RES_HEAD      = 2.08            # poly beyond the body at each end, for the contact slot
RES_PITCH     = 0.83            # legs side by side, as the kit's generator places them
RES_SLOT      = (0.19, 2.0)     # licon slot in each head


def res_leg(canvas, x, y0, length):
    """A vertical res_high_po leg of the given body length, centred on x, poly
    starting at y0, drawn as the kit's generator draws it. Returns the met1 of
    its bottom and top heads as (x0, y0, x1, y1)."""
    half = RES_W / 2
    y1 = y0 + length + 2 * RES_HEAD
    canvas.box("poly", x - half, y0, x + half, y1)
    canvas.box("rpoly", x - half, y0 + RES_HEAD, x + half, y1 - RES_HEAD)
    canvas.box("npc", x - half - 0.095, y0 - 0.095, x + half + 0.095, y1 + 0.095)
    # p+ implant reaches halfway to the next leg, so a row of legs shares one
    canvas.box("psdm", x - RES_PITCH / 2, y0 - 0.11, x + RES_PITCH / 2, y1 + 0.11)
    canvas.box("rpm", x - half - 0.46, y0 - 0.2, x + half + 0.46, y1 + 0.2)
    heads = []
    for inner, outer in ((y0 + RES_HEAD, y0), (y1 - RES_HEAD, y1)):
        sign = 1 if outer > inner else -1
        # the slot starts at the body and ends 0.08 um short of the poly's
        # end: the NPC, 0.095 um past that end, encloses it by 0.175 um
        # (licon.15 asks 0.1 um), and the poly encloses it by 0.08 um
        # (licon.8 asks 0.05 um)
        slot0, slot1 = inner, inner + sign * RES_SLOT[1]
        canvas.box("licon", x - RES_SLOT[0] / 2, slot0, x + RES_SLOT[0] / 2, slot1)
        canvas.box("li", x - half, inner - sign * 0.08, x + half, outer)
        ys = cuts(min(slot0, slot1), max(slot0, slot1), MCON, MCON_PITCH)
        for y in ys:
            canvas.box("mcon", x - MCON / 2, y, x + MCON / 2, y + MCON)
        pad = (snap(x - 0.125), snap(ys[0] - 0.065), snap(x + 0.125), snap(ys[-1] + MCON + 0.065))
        canvas.box("met1", *pad)
        heads.append(pad)
    return heads


# ----------------------------------------------------------------------------
# command line of a block script
# ----------------------------------------------------------------------------

def run(build, cell, width=1400):
    """Draws the block into --gds and, with --png, writes its picture
    width pixels wide."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=f"build/gds/{cell}.gds")
    parser.add_argument("--png", help="also write a picture of the drawn block")
    arguments = parser.parse_args()
    canvas = build()
    canvas.write(arguments.gds)
    left, bottom, right, top = canvas.bbox()
    print(f"{arguments.gds}: {right - left:.2f} um by {top - bottom:.2f} um")
    if arguments.png:
        picture(arguments.gds, arguments.png, width, int(width * (top - bottom) / (right - left)))
