#!/usr/bin/env python3
# ============================================================================
# maavr_buf.py : layout of the output buffer maavr_buf
# ============================================================================

from sky130_draw import (HEAD, LICON, LICON_PITCH, RES_PITCH, TAP, Canvas, cuts, fet_row, gate_heads, line,
                         pad_x, res_leg, ring_tie, run, snap, stub, tap_column, tap_ring, trunk)

# ----------------------------------------------------------------------------
# plan
# ----------------------------------------------------------------------------

MARGIN = 2.0                    # devices to a ring
GAP = 1.0                       # between separate diffusions
HVI_COVER = 0.6
LINE_PITCH = 0.7
TRUNK_PITCH = 0.8

RZ_LEGS, RZ_L = 32, 90
CC_SIDE = 53
VIA3, VIA3_PITCH, VIA3_INSET = 0.2, 0.4, 0.3
CAPM_CLEAR = 1.9                # other met3 to the capacitor, above the 1.34 of capm.11

# Each device as (kind, width, length, strips, gates), left to right; a
# dummy has both diffusions on its row's own net and its gate off. The
# input pair and the mirror load each stand in the order ABBA. Every row
# has its own channel of met2 lines, in the order given with its row.
NMOS_LOW = [
    ("tap",),
    ("nfet", 12, 2, ["vss", "n2"], ["n1"]),
    ("nfet", 18, 2, ["out", "vss"], ["n1"]),
    ("tap",),
    ("native", 20, 0.9, ["out", "fm", "fd"], ["n2", "n2"]),
    ("tap",),
    ("nfet", 0.42, 0.5, ["out", "vss", "n1"], ["enb", "enb"]),
    ("nfet", 0.42, 0.5, ["n2", "vss", "nb"], ["enb", "enb"]),
    ("nfet", 0.42, 0.5, ["enb", "vss"], ["en"]),
    ("nfet", 1, 0.5, ["bd", "nb"], ["en"]),
    ("nfet", 2, 4, ["vss", "nb"], ["nb"]),
    ("nfet", 1, 4, ["vss", "pb"], ["nb"]),
]
NMOS_LOW_LINES = ["vss", "out", "fd", "n2", "n1", "pb", "nb", "bd", "enb", "en"]
NMOS_LOAD = [
    ("nfet", 10, 10, ["mir", "mir", "vss", "n1", "vss", "mir", "mir"], ["vss", "mir", "mir", "mir", "mir", "vss"]),
]
NMOS_LOAD_LINES = ["n1", "mir", "vss"]
PMOS_LOW = [
    ("pfet", 2, 2, ["cs", "vdd", "cs", "vdd", "n2", "vdd", "n2", "vdd", "n2"], ["pb"] * 8),
    ("pfet", 1, 2, ["pb", "vdd"], ["pb"]),
    ("pfet", 1, 20, ["bd", "vdd"], ["pgate"]),
    ("pfet", 0.42, 0.5, ["pb", "vdd", "enb"], ["en", "en"]),
    ("pfet", 4, 0.5, ["fd", "vdd"], ["enb"]),
]
PMOS_LOW_LINES = ["vdd", "fd", "n2", "cs", "pb", "bd", "pgate", "enb", "en"]
# Each side of the pair is four fingers of 10 um with their drains between
# two of their own gates, so the end dummies sit on cs. Dummies on mir
# coupled it alone to VDD and cost 4 dB of supply rejection.
PAIR = [
    ("lvt", 10, 10, ["cs", "cs", "mir", "cs", "n1", "cs", "n1", "cs", "mir", "cs", "cs"],
     ["vdd", "fb", "fb", "inp", "inp", "inp", "inp", "fb", "fb", "vdd"]),
]
# inp, which is VREF, runs nearest the pair beside the quiet vdd line, so
# the lines that swing at a BUF_EN edge (fb, cs, n1) lie away from it.
PAIR_LINES = ["fb", "cs", "n1", "mir", "vdd", "inp"]
SHARED = ["en", "enb", "bd", "pb", "fd", "n2", "cs", "n1", "mir"]


# ----------------------------------------------------------------------------
# drawing helpers of this block
# ----------------------------------------------------------------------------

def via3(canvas, x, y):
    canvas.centred("via3", x, y, VIA3, VIA3)
    canvas.centred("met3", x, y, 0.6, 0.6)
    canvas.centred("met4", x, y, 0.4, 0.4)


def mim(canvas, x0, y0, side):
    """A cap_mim_m3_1 with the enclosures of the kit's generator: met3 bottom
    plate 0.2 beyond the capm top plate, a via3 grid on the top plate under
    met4. Both plates are reached from outside, so no via3 lands on met3."""
    x1, y1 = x0 + side, y0 + side
    canvas.box("capm", x0, y0, x1, y1)
    canvas.box("met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    columns = cuts(x0 + VIA3_INSET, x1 - VIA3_INSET, VIA3, VIA3_PITCH)
    rows = cuts(y0 + VIA3_INSET, y1 - VIA3_INSET, VIA3, VIA3_PITCH)
    for x in columns:
        for y in rows:
            canvas.box("via3", x, y, x + VIA3, y + VIA3)
    canvas.box("met4", x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)


def tap_bar(canvas, x0, x1, y, kind):
    """A contacted horizontal tap from x0 to x1, bottom on y, li1 along it."""
    canvas.box("tap", x0, y, x1, y + TAP)
    canvas.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP + 0.125)
    inset = (TAP - LICON) / 2
    for x in cuts(x0 + TAP + 0.25, x1 - TAP - 0.25, LICON, LICON_PITCH):
        canvas.box("licon", x, y + inset, x + LICON, y + inset + LICON)
    canvas.box("li", x0 + inset, y + inset, x1 - inset, y + inset + LICON)


def via_stack(canvas, x, y):
    """met2 up to met4 at one point."""
    canvas.via2(x, y)
    via3(canvas, x, y)


def lines_from(nets, y):
    return {net: snap(y + LINE_PITCH * index) for index, net in enumerate(nets)}


def place_row(canvas, row, x, y, head, lines):
    """Draws one row of devices from x, bottoms on y, with every gate and strip
    stubbed to its line; returns the right end and the tap columns drawn."""
    taps, hvi = [], []
    for device in row:
        if device[0] == "tap":
            taps.append(tap_column(canvas, snap(x + 0.6), y, y + 18))
            x = snap(x + 0.6 + TAP + 0.6)
            continue
        kind, width, length, strips, gates = device
        if kind == "native":
            x += HVI_COVER + GAP
        fet = fet_row(canvas, "pfet" if kind == "lvt" else kind, snap(x), y, width, length, strips, gates,
                      head=head, sd=0.12)
        x0, y0, x1, y1 = fet.diff
        gate_heads(canvas, fet, "pfet" if kind == "lvt" else kind, head, away=0.08)
        if kind == "lvt":
            canvas.box("lvtn", fet.gates[0][0] - 0.18, y0 - 0.18, fet.gates[-1][1] + 0.18, y1 + 0.18)
        if kind == "native":
            hvi.append((x0 - HVI_COVER, y0 - HVI_COVER, x1 + HVI_COVER, y1 + HEAD + HVI_COVER))
        for pad in fet.pads:
            y_from = pad[3] if head == "up" else pad[1]
            stub(canvas, pad_x(pad), y_from, lines[pad[4]], width=0.26)
        for x_strip, net in fet.strips:
            if net in lines:
                y_from = fet.strip_y[1] - 0.2 if head == "up" else fet.strip_y[0] + 0.2
                stub(canvas, x_strip, y_from, lines[net])
        x = snap(x1 + GAP + (HVI_COVER + GAP if kind == "native" else 0))
    for box in hvi:
        canvas.box("hvi", *box)
    return x, taps


# ----------------------------------------------------------------------------
# buffer
# ----------------------------------------------------------------------------

def build(name="maavr_buf"):
    canvas = Canvas(name)

    # ------------------------------------------------------------------
    # nulling resistor: 32 legs in series, a dummy leg at each end
    # ------------------------------------------------------------------
    # Legs 1 to 32 are xrz0 to xrz31; neighbours join at the top when the
    # lower one is odd, so both ends of the string sit at the bottom.
    y_res = 2.6
    x_leg = [snap(2.95 + index * RES_PITCH) for index in range(RZ_LEGS + 2)]
    heads = [res_leg(canvas, x, y_res, RZ_L) for x in x_leg]
    for index in range(1, RZ_LEGS):
        side = 1 if index % 2 == 1 else 0
        left, right = heads[index][side], heads[index + 1][side]
        canvas.box("met1", left[0], left[1] + 0.3, right[2], left[3] - 0.3)
    x_res_right = x_leg[-1] + 0.7
    y_res_top = y_res + RZ_L + 4.16

    # ------------------------------------------------------------------
    # vertical plan
    # ------------------------------------------------------------------
    # NMOS rows below the n-well, PMOS rows in it; the lower row of each
    # pair points its gates up and the upper one down, each into its own
    # lines, so no stub of one row reaches the other's lines.
    y_run = {"n2": 1.0, "nc": 1.7}                      # string ends, under the resistor and capacitor
    y_low = 2.0
    low_line = lines_from(NMOS_LOW_LINES, 23.4)
    load_line = lines_from(NMOS_LOAD_LINES, low_line["en"] + LINE_PITCH)
    y_load = snap(load_line["vss"] + 1.2)
    y_ptap = snap(y_load + 10 + 0.6)
    y_nring = snap(y_ptap + TAP + 1.1)
    y_plow = snap(y_nring + TAP + 1.0)
    plow_line = lines_from(PMOS_LOW_LINES, y_plow + 4 + 1.4)
    pair_line = lines_from(PAIR_LINES, plow_line["en"] + LINE_PITCH)
    y_pair = snap(pair_line["vdd"] + 1.4)
    y_ntop = snap(y_pair + 20 + MARGIN)
    height = snap(max(y_res_top + 0.2 + MARGIN + TAP, y_ntop + 1.5))

    # ------------------------------------------------------------------
    # compensation capacitor beside the string, n1 on its bottom plate
    # ------------------------------------------------------------------
    x_stack = snap(x_res_right + 1.2)
    x_cc = snap(x_stack + 0.3 + CAPM_CLEAR)
    y_cc = 4.0
    mim(canvas, x_cc, y_cc, CC_SIDE)
    x_cc_right = x_cc + CC_SIDE

    # top plate down to the string's end
    canvas.box("met4", x_stack - 0.2, y_run["nc"] - 0.2, x_cc + 1.0, y_run["nc"] + 0.2)
    canvas.box("met4", x_cc + 0.2, y_run["nc"] - 0.2, x_cc + 1.0, y_cc + 1.0)
    via_stack(canvas, x_stack, y_run["nc"])
    line(canvas, x_leg[RZ_LEGS], x_stack, y_run["nc"])
    end = heads[RZ_LEGS][0]
    canvas.box("met1", end[0], y_run["nc"], end[2], end[3])
    canvas.via1(x_leg[RZ_LEGS], y_run["nc"])

    # bottom plate to the n1 line
    x_n1 = snap(x_cc_right + 1.0)
    canvas.box("met3", x_cc_right - 1.0, low_line["n1"] - 0.3, x_n1 + 0.2, low_line["n1"] + 0.3)
    canvas.via2(x_n1, low_line["n1"])

    # string start to the n2 line
    x_n2 = snap(x_cc_right + 2.0)
    start = heads[1][0]
    line(canvas, x_leg[1] - 0.2, x_n2 + 0.2, y_run["n2"])
    canvas.box("met1", start[0], y_run["n2"], start[2], start[3])
    canvas.via1(x_leg[1], y_run["n2"])
    trunk(canvas, x_n2, y_run["n2"], low_line["n2"])

    # dummy legs to the ring, both ends
    for index in (0, RZ_LEGS + 1):
        bottom, top = heads[index]
        canvas.li_to_met1(x_leg[index] - 0.3, 0.06, x_leg[index] + 0.3, 0.23)
        canvas.box("met1", bottom[0], 0.06, bottom[2], bottom[3])
        canvas.li_to_met1(x_leg[index] - 0.3, height - 0.23, x_leg[index] + 0.3, height - 0.06)
        canvas.box("met1", top[0], top[1], top[2], height - 0.06)

    # ------------------------------------------------------------------
    # rows
    # ------------------------------------------------------------------
    x_t = snap(x_n2 + 1.5)
    rows = [(NMOS_LOW, y_low, "up", low_line), (NMOS_LOAD, y_load, "down", load_line),
            (PMOS_LOW, y_plow, "up", plow_line), (PAIR, y_pair, "down", pair_line)]
    ends = []
    for devices, y, head, lines in rows:
        x_end, taps = place_row(canvas, devices, x_t, y, head, lines)
        ends.append(x_end)
        for centre in taps:
            stub(canvas, centre, y + 17.0, lines["vss"])

    # ------------------------------------------------------------------
    # channels and the trunks that join them
    # ------------------------------------------------------------------
    x_trunks = snap(max(ends) + 0.5)
    x_trunk = {net: snap(x_trunks + TRUNK_PITCH * index) for index, net in enumerate(SHARED)}
    x_nwell_right = snap(x_trunks + TRUNK_PITCH * len(SHARED) + 0.6)
    width = snap(x_nwell_right + 1.5)
    rails = {"vss": width - 0.8, "vdd": x_nwell_right - 0.8}
    for (_, _, _, lines), x_end in zip(rows, ends):
        for net, y in lines.items():
            left = x_t - 0.5
            if lines is low_line:
                left = {"n1": x_n1 - 0.3, "n2": x_n2 - 0.3}.get(net, left)
            right = rails.get(net, x_trunk[net] + 0.3 if net in x_trunk else x_end)
            line(canvas, left, right, y)
    for net, x in x_trunk.items():
        ys = [lines[net] for _, _, _, lines in rows if net in lines]
        trunk(canvas, x, min(ys), max(ys))
        for y in ys:
            canvas.via2(x, y)

    # ------------------------------------------------------------------
    # rings, well and ports
    # ------------------------------------------------------------------
    tap_ring(canvas, 0, 0, width, height, "p")
    for lines in (low_line, load_line):
        ring_tie(canvas, width, width - 1.0, lines["vss"], right=True)
    # the load row's own tap, which the ring leaves too far away
    tap_bar(canvas, x_t - 1.0, width, y_ptap, "p")
    canvas.li_to_met1(0.5, 0.06, 1.5, 0.23)
    canvas.label("met1", "vss", 1.0, 0.145)
    x_nwell = snap(x_t - 2.0)
    tap_ring(canvas, x_nwell, y_nring, x_nwell_right, y_ntop, "n")
    canvas.box("nwell", x_nwell - 0.2, y_nring - 0.2, x_nwell_right + 0.2, y_ntop + 0.2)
    # the pair's channel keeps its row over 15 um from the ring's lower side
    tap_bar(canvas, x_nwell, x_nwell_right, snap(y_pair - 0.8 - TAP), "n")
    for lines in (plow_line, pair_line):
        ring_tie(canvas, x_nwell_right, x_nwell_right - 1.0, lines["vdd"], right=True)
    canvas.li_to_met1(x_nwell + 0.5, y_ntop - 0.23, x_nwell + 2.0, y_ntop - 0.06)
    canvas.label("met1", "vdd", x_nwell + 1.2, y_ntop - 0.145)
    for net, lines in (("pgate", plow_line), ("inp", pair_line), ("fb", pair_line), ("en", low_line),
                       ("out", low_line)):
        canvas.label("met2", net, x_t, lines[net])
    canvas.box("boundary", -0.5, -0.5, width + 0.5, height + 0.5)
    return canvas


if __name__ == "__main__":
    run(build, "maavr_buf", width=1000)
