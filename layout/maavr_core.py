#!/usr/bin/env python3
# ============================================================================
# maavr_core.py : common-centroid layout of maavr_core
# ============================================================================

from sky130_draw import (HEAD, LICON, LINE, LINE_PITCH, MCON, STRIP, STUB, TAP, TRUNK, VIA2_PAD_MET3, Canvas,
                         fet_row, line, pad_x, ring_tie, run, snap, strip_vias, stub, tap_column, tap_ring,
                         trunk)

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


def m2_gates(share):
    """Gate nets of one M2 group, left to right, with its on fingers spread
    evenly among the range share and a dummy at each end."""
    on = M2_GROUP - share
    places = {int((index + 0.5) * M2_GROUP / on) for index in range(on)}
    return ["vss"] + ["a" if slot in places else "gr" for slot in range(M2_GROUP)] + ["vss"]


# ----------------------------------------------------------------------------
# core
# ----------------------------------------------------------------------------

NATIVE_W, NATIVE_L = 26, 0.9
NATIVE_GROUPS = [16, 16, 17, 16, 16]
M2_W, M2_L, M2_GROUP = 50, 1.5, 12            # four groups, 2400 um in all
M2_SHARE = [7, 8]                             # range share of the two left groups, mirrored on the right
MAIN_LINES = ["a", "gr", "vcas", "vss", "g0", "g1", "g2", "g3", "g4", "g5"]
BOTTOM_LINES = ["ngate", "vcas", "ncb", "vss"]
BANK_LINES = ["pgate", "vdd", "ngate", "a", "vcas"]
BANK_ROW = ["dummy", "xpa", "xpb", "xpc", "xpa", "xpb", "xpc", "xpd",
            "xpc", "xpb", "xpa", "xpc", "xpb", "xpa", "dummy"]
BANK_DRAIN = {"xpa": "pgate", "xpb": "ngate", "xpc": "a", "xpd": "vcas", "dummy": "vdd"}
BANK_PITCH = 11.1
SWITCH_PITCH = 8.2
TRACKS = ["code", "codeb", "g", "a"]
# gate line of each switch column, and the tracks on the gates of its pull-down
# and of the NMOS and PMOS halves of its transmission gate
SWITCHES = [(f"g{bit}", "codeb", "code", "codeb") for bit in range(6)]
SWITCHES += [("gr", "code", "codeb", "code")]                 # range switch
MARGIN = 2.0                    # devices to the p+ ring
HVI_COVER = 0.6


def build(name="maavr_core"):
    canvas = Canvas(name)

    # ------------------------------------------------------------------
    # vertical plan
    # ------------------------------------------------------------------
    bottom_line_y = {net: 1.0 + 0.7 * index for index, net in enumerate(BOTTOM_LINES)}
    y_bottom_devices = 4.2
    # M2 is taller than the units and reaches down to the bottom channel, so
    # both rows end level under the gate channel
    y_m2 = MARGIN
    y_top = y_m2 + M2_W
    y_row = y_top - NATIVE_W
    main_line_y = {net: snap(y_top + 1.2 + LINE_PITCH * index)
                   for index, net in enumerate(MAIN_LINES)}
    y_switch_n = snap(main_line_y[MAIN_LINES[-1]] + 1.2)    # bottom of the 1 um switch devices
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
    outer, inner = (m2_gates(share) for share in M2_SHARE)
    pieces = [("m2", outer), ("tap", 0.45), ("m2", inner), ("tap", 0.45),
              ("gap", 0.95 - 0.45), ("native", ["vss", "vcas", "vss"])]
    for gates in groups:
        pieces += [("tap", 0.45), ("native", ["vss"] + gates + ["vss"])]
    # three dummies mirror the cascode group, so the units and M2 share a centre
    pieces += [("tap", 0.45), ("native", ["vss", "vss", "vss"])]
    pieces += [("gap", 0.95 - 0.45), ("tap", 0.45), ("m2", inner[::-1]), ("tap", 0.45), ("m2", outer[::-1])]

    x = MARGIN
    natives, m2s, taps = [], [], []
    for kind, value in pieces:
        if kind == "gap":
            x += value
        elif kind == "tap":
            # taps beside M2 run its height; those inside an M2 half reach vss
            # through its bus, the others through the channel
            beside_m2 = len(natives) in (0, len(groups) + 2)
            taps.append((snap(x + value), beside_m2 and len(m2s) in (1, 3), beside_m2))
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
            m2s.append(fet_row(canvas, "nfet", snap(x), y_m2, M2_W, M2_L, strips, value))
            x = m2s[-1].diff[2]
    x_right = snap(x + MARGIN)
    x_native = natives[0].diff[0]
    x_native_end = natives[-1].diff[2]
    x_switch = snap(x_right - MARGIN - len(SWITCHES) * SWITCH_PITCH)

    vref_bus = (y_row + 2, y_row + 8)
    for x_tap, in_m2, beside_m2 in taps:
        centre = tap_column(canvas, x_tap, y_m2 if beside_m2 else y_row, y_top)
        if in_m2:
            strip_vias(canvas, centre, *vref_bus)
        else:
            stub(canvas, centre, y_top - 1.0, main_line_y["vss"])
    canvas.box("hvi", x_native - HVI_COVER, y_row - HVI_COVER, x_native_end + HVI_COVER,
               y_top + HEAD + HVI_COVER)

    # native gates to the channel, drains and sources to their buses
    d1_bus = (y_top - 8, y_top - 2)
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

    # M2 fingers: gates to their lines, drains to node a, sources to vss
    for half in m2s:
        for pad in half.pads:
            stub(canvas, pad_x(pad), pad[1], main_line_y[pad[4]], width=0.26)
        for x_strip, net in half.strips:
            if net == "a":
                stub(canvas, x_strip, half.strip_y[1] - 0.2, main_line_y["a"], width=STRIP)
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
    canvas.label("met2", "gr", x_native + 1.0, main_line_y["gr"])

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
    # segment and range switches and drivers
    # ------------------------------------------------------------------
    # Each NMOS source is tied to the p+ ring above its tracks rather than to
    # the channel's vss line, so the gate stubs under the switches can reach
    # any line of the channel.
    y_ring_tie = y_pring + (TAP - LICON) / 2
    for bit, (gate, pull_down, pass_n, pass_p) in enumerate(SWITCHES):
        cx = snap(x_switch + bit * SWITCH_PITCH)
        for net, y in track_y.items():
            line(canvas, cx - 0.1, cx + 7.9, y)
        top_n = y_switch_n + 1.0
        small = dict(sd=0.12, implant=False)
        nmos = [fet_row(canvas, "nfet", cx, top_n - 0.42, 0.42, 0.5, ["vss", "codeb"], ["code"], **small),
                fet_row(canvas, "nfet", cx + 1.6, top_n - 0.42, 0.42, 0.5, ["vss", "g"], [pull_down], **small),
                fet_row(canvas, "nfet", cx + 3.2, y_switch_n, 1.0, 0.5, ["a", "g"], [pass_n], **small)]
        pmos = [fet_row(canvas, "pfet", cx + 5.0, y_p, 0.42, 0.5, ["vdd", "codeb"], ["code"], head="down", **small),
                fet_row(canvas, "pfet", cx + 6.6, y_p, 1.0, 0.5, ["a", "g"], [pass_p], head="down", **small)]
        # one implant over each group of small islands, which sit closer than its spacing
        canvas.box("nsdm", cx - 0.125, y_switch_n - 0.125, nmos[-1].diff[2] + 0.125, top_n + 0.125)
        canvas.box("psdm", cx + 5.0 - 0.125, y_p - 0.125, pmos[-1].diff[2] + 0.125, y_p + 1.0 + 0.125)
        for device in nmos:
            for pad in device.pads:
                stub(canvas, pad_x(pad), pad[1], track_y[pad[4]], width=0.26)
            for x, net in device.strips:
                if net == "vss":
                    canvas.box("mcon", x - MCON / 2, y_ring_tie, x + MCON / 2, y_ring_tie + MCON)
                    canvas.box("met1", x - STRIP / 2, device.strip_y[1] - 0.2, x + STRIP / 2, y_ring_tie + MCON + 0.06)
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
    x_switch_end = cx + 7.9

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
    # the macro's VDD drop lands here, away from the ring's single met1 label
    canvas.label("met2", "vdd", x_bank + 1.0, bank_line_y["vdd"])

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


if __name__ == "__main__":
    run(build, "maavr_core", width=1400)
