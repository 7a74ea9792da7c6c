#!/usr/bin/env python3
# ============================================================================
# maavr_cmp.py : matched layout of the trim comparator
# ============================================================================

from sky130_draw import (LICON, LINE_PITCH, TAP, TRUNK, VIA2_PAD_MET3, Canvas, fet_row, gate_heads, line,
                         pad_x, ring_tie, run, snap, stub, tap_ring)

# ----------------------------------------------------------------------------
# rows and channels
# ----------------------------------------------------------------------------

SD = 0.12                       # leaves room for strip stubs beside the gate pads
SD_SHORT = 0.30                 # 0.15 um gates carry pads wider than the gate
MARGIN = 2.0                    # devices to the sides of a ring
ROW_TO_LINES = 1.2
LINES_TO_RING = 0.8
WELL_GAP = 1.8                  # rings of wells on different nets
SMALL_GAP = 0.8

# Both sides of the pair are two 20/4.5 um fingers in ABBA order, and the
# low-threshold load mirror two 5/10 um fingers a side, with a dummy at each
# end whose diffusions both sit on mir.
PAIR_STRIPS = ["mir", "mir", "cs", "out1", "cs", "mir", "mir"]
PAIR_GATES = ["cs", "inp", "inn", "inn", "inp", "cs"]
LOAD_STRIPS = ["mir", "mir", "vss", "out1", "vss", "mir", "mir"]
LOAD_GATES = ["vss", "mir", "mir", "mir", "mir", "vss"]
TAIL_STRIPS = ["vdd" if index % 2 == 0 else "cs" for index in range(17)]

LOAD_LINES = ["vss", "mir", "out1"]
NMOS_LINES = ["bd", "nb", "pb", "pc", "vss", "out1", "en", "enb", "out2", "o1", "o2", "out"]
TAIL_LINES = ["vdd", "cs", "pb"]
PAIR_LINES = ["cs", "inp", "inn", "mir", "out1"]
PMOS_LINES = ["vdd", "pgate", "bd", "pb", "pc", "en", "enb", "out2", "o1", "o2", "out"]

# Lines and risers of the bias nets and of out1 keep away from the logic
# nets, which swing the full supply at each decision.
RISERS = ["out", "o2", "o1", "out2", "enb", "en", "vdd", "pc", "pb", "bd", "cs", "mir", "out1"]
RISER_PITCH = 0.8

# (kind, width, length, strips, gates, threshold) of the second NMOS row
NMOS_ROW = [
    ("nfet", 1, 2, ["nb", "vss", "pb", "vss", "pb", "vss", "pb", "vss", "pb", "vss", "pc", "vss"],
     ["nb"] * 11, ""),                                  # xnb, xsb0..7, xsc0..1
    ("nfet", 5, 10, ["out2", "vss"], ["out1"], "lvt"),  # xgain
    ("nfet", 0.42, 0.5, ["nb", "vss", "out1"], ["enb", "enb"], ""),  # xnbd, xo1d
    ("nfet", 0.42, 0.5, ["enb", "vss"], ["en"], ""),    # xenn
    ("nfet", 1, 0.5, ["bd", "nb"], ["en"], ""),         # xbs
    ("nfet", 0.42, 1, ["o1", "vss"], ["out2"], ""),     # xi1n
    ("nfet", 0.42, 0.15, ["o2", "vss"], ["o1"], ""),    # xi2n
    ("nfet", 0.84, 0.15, ["out", "vss"], ["o2"], ""),   # xi3n
]
PMOS_ROW = [
    ("pfet", 4, 10, ["bd", "vdd"], ["pgate"], ""),      # xb0
    ("pfet", 4, 2, ["pb", "vdd", "pb", "vdd", "pb", "vdd", "pb", "vdd", "pb"], ["pb"] * 8, ""),  # xpb0..7
    ("pfet", 2, 2, ["pc", "vdd", "out2", "vdd"], ["pc"] * 3, "lvt"),  # xpc, xsrc0..1
    ("pfet", 0.42, 0.5, ["pb", "vdd", "pc"], ["en", "en"], ""),       # xpbu, xpcu
    ("pfet", 0.42, 0.5, ["out2", "vdd", "enb"], ["en", "en"], ""),    # xo2u, xenp
    ("pfet", 0.84, 1, ["o1", "vdd"], ["out2"], ""),     # xi1p
    ("pfet", 0.84, 0.15, ["o2", "vdd"], ["o1"], ""),    # xi2p
    ("pfet", 1.68, 0.15, ["out", "vdd"], ["o2"], ""),   # xi3p
]


def spacing(length):
    return SD_SHORT if length < 0.3 else SD


def row_width(gates, length):
    sd = spacing(length)
    return 2 * (0.06 + LICON + sd) + gates * length + (gates - 1) * (2 * sd + LICON)


def device(canvas, kind, x, y, width, length, strips, gates, threshold=""):
    """One diffusion of fingers, gate heads up, with the pads that a short gate needs."""
    row = fet_row(canvas, kind, snap(x), snap(y), width, length, strips, gates, sd=spacing(length))
    if threshold == "lvt":
        canvas.box("lvtn", row.gates[0][0] - 0.18, y - 0.18, row.gates[-1][1] + 0.18, y + width + 0.18)
    gate_heads(canvas, row, kind)
    return row


class Channel:
    """Horizontal met2 lines, each drawn only as far as its stubs, ties and risers reach."""

    def __init__(self, nets, y0):
        self.y = {net: snap(y0 + LINE_PITCH * index) for index, net in enumerate(nets)}
        self.reach = {}

    def __getitem__(self, net):
        return self.y[net]

    def __contains__(self, net):
        return net in self.y

    def touch(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def draw(self, canvas):
        for net, (low, high) in self.reach.items():
            line(canvas, low - 0.3, high + 0.3, self.y[net])


def connect(canvas, row, lines):
    """Gate pads and source and drain strips up to their lines."""
    for pad in row.pads:
        stub(canvas, pad_x(pad), pad[1], lines[pad[4]], width=0.26)
        lines.touch(pad[4], pad_x(pad))
    for x, net in row.strips:
        stub(canvas, x, row.strip_y[1] - 0.2, lines[net])
        lines.touch(net, x)


def tie(canvas, ring_x, lines, net):
    ring_tie(canvas, ring_x, ring_x + 0.9, lines[net])
    lines.touch(net, ring_x + 0.9)


def riser(canvas, x, ys):
    """Vertical met3 through several channels, with via2 on each line of its net."""
    canvas.box("met3", x - TRUNK / 2, min(ys) - VIA2_PAD_MET3 / 2, x + TRUNK / 2, max(ys) + VIA2_PAD_MET3 / 2)
    for y in ys:
        canvas.via2(x, y)


def place_row(canvas, devices, x, y):
    rows = []
    for kind, width, length, strips, gates, threshold in devices:
        rows.append(device(canvas, kind, x, y, width, length, strips, gates, threshold))
        x = rows[-1].diff[2] + (1.0 if width >= 1 else SMALL_GAP)
    return rows


def top_of(devices, y):
    return y + max(width for _, width, *_ in devices)


def lined_device(canvas, channels, key, kind, x, y, width, length, strips, gates, lines, threshold=""):
    """One diffusion of fingers with its own channel of lines above it."""
    row = device(canvas, kind, x, y, width, length, strips, gates, threshold)
    channel = channels[key] = Channel(lines, y + width + ROW_TO_LINES)
    connect(canvas, row, channel)
    return row, channel


def lined_rows(canvas, channels, key, rows, y, lines, x_limit):
    """A row of small devices with its own channel of lines above it."""
    drawn = place_row(canvas, rows, MARGIN, y)
    channel = channels[key] = Channel(lines, top_of(rows, y) + ROW_TO_LINES)
    for row in drawn:
        connect(canvas, row, channel)
    assert max(row.diff[2] for row in drawn) < x_limit, f"{key} row runs past the ring"
    return channel


def well_row(canvas, channels, key, x, y_ring, width, length, strips, gates, lines, tie_net, threshold=""):
    """One PMOS row with its lines in an n-well of its own, the ring tied to
    tie_net; returns the top of the ring."""
    y_row = snap(y_ring + TAP + 0.9)
    row, channel = lined_device(canvas, channels, key, "pfet", x, y_row, width, length, strips, gates, lines,
                                threshold)
    x_ring = snap(x - MARGIN)
    top = snap(channel[lines[-1]] + LINES_TO_RING + TAP)
    right = snap(row.diff[2] + MARGIN)
    tap_ring(canvas, x_ring, y_ring, right, top, "n")
    canvas.box("nwell", x_ring - 0.2, y_ring - 0.2, right + 0.2, top + 0.2)
    tie(canvas, x_ring, channel, tie_net)
    return top


# ----------------------------------------------------------------------------
# comparator
# ----------------------------------------------------------------------------

def build(name="maavr_cmp"):
    canvas = Canvas(name)
    load_width = row_width(len(LOAD_GATES), 10)
    x_right = snap(MARGIN + load_width + MARGIN)
    centre = x_right / 2
    channels = {}

    # ------------------------------------------------------------------
    # NMOS region: load mirror, bias sinks, second stage, logic
    # ------------------------------------------------------------------
    y_load = 2.0
    lined_device(canvas, channels, "load", "nfet", MARGIN, y_load, 5, 10, LOAD_STRIPS, LOAD_GATES, LOAD_LINES,
                 "lvt")
    y_nmos = snap(channels["load"]["out1"] + ROW_TO_LINES)
    lined_rows(canvas, channels, "nmos", NMOS_ROW, y_nmos, NMOS_LINES, x_right - MARGIN)

    y_pring = snap(channels["nmos"]["out"] + LINES_TO_RING)
    tap_ring(canvas, 0, 0, x_right, y_pring + TAP, "p")
    for lines in (channels["load"], channels["nmos"]):
        tie(canvas, 0, lines, "vss")

    # ------------------------------------------------------------------
    # lower tail half, in its own well
    # ------------------------------------------------------------------
    tail_width = row_width(16, 2)
    x_tail = snap(centre - tail_width / 2)
    ring_b_top = well_row(canvas, channels, "tail_b", x_tail, snap(y_pring + TAP + 0.7), 4, 2, TAIL_STRIPS,
                          ["pb"] * 16, TAIL_LINES, "vdd")

    # ------------------------------------------------------------------
    # input pair, in a well on cs
    # ------------------------------------------------------------------
    pair_width = row_width(len(PAIR_GATES), 4.5)
    x_pair = snap(centre - pair_width / 2)
    ring_c_top = well_row(canvas, channels, "pair", x_pair, snap(ring_b_top + WELL_GAP), 20, 4.5, PAIR_STRIPS,
                          PAIR_GATES, PAIR_LINES, "cs", "lvt")

    # ------------------------------------------------------------------
    # upper tail half and the PMOS bias, in the top well
    # ------------------------------------------------------------------
    y_ring_a = snap(ring_c_top + WELL_GAP)
    y_tail_a = snap(y_ring_a + TAP + 0.9)
    lined_device(canvas, channels, "tail_a", "pfet", x_tail, y_tail_a, 4, 2, TAIL_STRIPS, ["pb"] * 16, TAIL_LINES)
    y_pmos = snap(channels["tail_a"]["pb"] + ROW_TO_LINES)
    lined_rows(canvas, channels, "pmos", PMOS_ROW, y_pmos, PMOS_LINES, x_right - MARGIN)

    y_top = snap(channels["pmos"]["out"] + LINES_TO_RING + TAP)
    tap_ring(canvas, 0, y_ring_a, x_right, y_top, "n")
    canvas.box("nwell", -0.2, y_ring_a - 0.2, x_right + 0.2, y_top + 0.2)
    for lines in (channels["tail_a"], channels["pmos"]):
        tie(canvas, 0, lines, "vdd")

    # ------------------------------------------------------------------
    # risers between the channels
    # ------------------------------------------------------------------
    for index, net in enumerate(RISERS):
        x = snap(x_right - 1.6 - RISER_PITCH * (len(RISERS) - 1 - index))
        crossed = [lines for lines in channels.values() if net in lines]
        assert len(crossed) > 1, f"{net} sits in one channel"
        riser(canvas, x, [lines[net] for lines in crossed])
        for lines in crossed:
            lines.touch(net, x)
    for lines in channels.values():
        lines.draw(canvas)

    # ------------------------------------------------------------------
    # ports and inner nets
    # ------------------------------------------------------------------
    for net, lines in (("vss", "nmos"), ("vdd", "pmos"), ("pgate", "pmos"), ("en", "pmos"), ("out", "pmos"),
                       ("inp", "pair"), ("inn", "pair"), ("cs", "pair"), ("mir", "pair"), ("out1", "pair"),
                       ("out2", "pmos"), ("pb", "pmos"), ("pc", "pmos"), ("bd", "pmos")):
        low, _ = channels[lines].reach[net]
        canvas.label("met2", net, low, channels[lines][net])
    canvas.box("boundary", -0.5, -0.5, x_right + 0.5, y_top + 0.5)
    return canvas


if __name__ == "__main__":
    run(build, "maavr_cmp", width=700)
