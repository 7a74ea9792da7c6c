#!/usr/bin/env python3
# ============================================================================
# maavr_bias.py : layout of the beta multiplier's NMOS half
# ============================================================================

import klayout.db as db
from sky130_draw import (RES_PITCH, TRUNK, VIA2_PAD_MET3, Canvas, fet_row, line, nm, pad_x, res_leg, ring_tie,
                         run, snap, tap_ring)

# ----------------------------------------------------------------------------
# plan
# ----------------------------------------------------------------------------

UNIT_W, UNIT_L = 10, 10
# xn1 in the centre, the eight units of xn2 around it, a dummy at each end
PAIR_ORDER = ["dummy", "xn2", "xn2", "xn2", "xn2", "xn1", "xn2", "xn2", "xn2", "xn2", "dummy"]
UNIT_NETS = {                   # source, drain, gate
    "xn1":   ("vss", "ngate", "ngate"),
    "xn2":   ("nsrc", "pgate", "ngate"),
    "dummy": ("vss", "vss", "vss"),
}
UNIT_PITCH = 11.6
UNIT_SD = 0.12
BUSES = ["ngate", "pgate", "nsrc", "vss"]
BUS_PITCH = 1.6
LEGS = 8
LEG_L = 90
STARTUP_W, STARTUP_L = 0.63, 10
MARGIN = 2.0                    # devices to the p+ ring
Y_BASE = 2.6


def build(name="maavr_bias"):
    canvas = Canvas(name)
    bus_x = {}
    bus_taps = {net: [] for net in BUSES}

    def to_bus(net, x_from, y):
        """met2 line from a via1 at x_from to the net's met3 bus."""
        x_bus = bus_x[net]
        left, right = sorted((x_from, x_bus))
        line(canvas, left - 0.16, right + 0.2, y)
        bus_taps[net].append(y)

    # ------------------------------------------------------------------
    # pair column: one unit of 10/10 um per place, bottom to top
    # ------------------------------------------------------------------
    # Every unit is its own diffusion with its source on the left, so all
    # nine active units see the same surroundings and the same orientation.
    x_unit = MARGIN
    units = []
    for place, device in enumerate(PAIR_ORDER):
        source, drain, gate = UNIT_NETS[device]
        y0 = snap(Y_BASE + place * UNIT_PITCH)
        units.append((y0, fet_row(canvas, "nfet", x_unit, y0, UNIT_W, UNIT_L, [source, drain], [gate], sd=UNIT_SD)))
    x_pair_end = units[0][1].diff[2]
    for index, net in enumerate(BUSES):
        bus_x[net] = snap(x_pair_end + 1.2 + index * BUS_PITCH)

    for y0, unit in units:
        (x_source, source), (x_drain, drain) = unit.strips
        canvas.via1(x_source, y0 + 3)
        to_bus(source, x_source, y0 + 3)
        canvas.via1(x_drain, y0 + 7)
        to_bus(drain, x_drain, y0 + 7)
        pad = unit.pads[0]
        y_gate = snap((pad[1] + pad[3]) / 2)
        canvas.via1(pad_x(pad), y_gate)
        to_bus(pad[4], pad_x(pad), y_gate)

    # ------------------------------------------------------------------
    # degeneration string: eight legs and a dummy leg at each end
    # ------------------------------------------------------------------
    x_leg0 = snap(max(bus_x.values()) + 1.6)
    heads = []
    for index in range(LEGS + 2):
        heads.append(res_leg(canvas, snap(x_leg0 + index * RES_PITCH), Y_BASE, LEG_L))

    # legs 1 to 8 in series, joined alternately at the bottom and at the top
    for leg in range(1, LEGS):
        end = 0 if leg % 2 else 1
        first, second = heads[leg][end], heads[leg + 1][end]
        canvas.box("met1", first[0], first[1], second[2], second[3])

    # nsrc at the top of leg 1, vss at the top of leg 8 and on both dummies
    bottom, top = heads[0]
    y_nsrc = snap(top[1] + 0.3)
    y_top_vss = snap(top[3] - 0.3)
    y_bottom_vss = snap(bottom[1] + 0.3)
    canvas.via1(snap(x_leg0 + RES_PITCH), y_nsrc)
    to_bus("nsrc", snap(x_leg0 + RES_PITCH), y_nsrc)
    for leg in (0, LEGS, LEGS + 1):
        canvas.via1(snap(x_leg0 + leg * RES_PITCH), y_top_vss)
    for leg in (0, LEGS + 1):
        canvas.via1(snap(x_leg0 + leg * RES_PITCH), y_bottom_vss)
    to_bus("vss", snap(x_leg0 + (LEGS + 1) * RES_PITCH), y_top_vss)
    to_bus("vss", snap(x_leg0 + (LEGS + 1) * RES_PITCH), y_bottom_vss)
    x_legs_end = snap(x_leg0 + (LEGS + 1) * RES_PITCH + 0.64)

    # ------------------------------------------------------------------
    # start-up device, above the string and away from the pair
    # ------------------------------------------------------------------
    # It is level with pair unit 8, so its lines fall between that unit's lines
    # to the same buses.
    y_startup = snap(units[8][0] + 5.0)
    startup = fet_row(canvas, "nfet", x_leg0 - 0.5, y_startup, STARTUP_W, STARTUP_L, ["ngate", "vdd"], ["pgate"],
                      sd=0.12)
    (x_source, _), (x_drain, _) = startup.strips
    y_low = snap(y_startup - 0.8)
    for x_strip in (x_source, x_drain):
        canvas.box("met1", x_strip - 0.16, y_low - 0.16, x_strip + 0.16, startup.strip_y[1])
        canvas.via1(x_strip, y_low)
    to_bus("ngate", x_source, y_low)
    pad = startup.pads[0]
    y_gate = snap((pad[1] + pad[3]) / 2)
    canvas.via1(pad_x(pad), y_gate)
    to_bus(pad[4], pad_x(pad), y_gate)

    # ------------------------------------------------------------------
    # buses, ring and ports
    # ------------------------------------------------------------------
    x_right = snap(max(startup.diff[2], x_legs_end) + MARGIN)
    y_top = snap(units[-1][0] + UNIT_W + 0.5 + MARGIN)
    y_tie = 1.2
    ring_tie(canvas, 0, 1.0, y_tie)
    to_bus("vss", 1.0, y_tie)
    line(canvas, x_drain - 0.16, x_right - 0.8, y_low)
    canvas.label("met2", "vdd", x_right - 1.2, y_low)

    for net, x in bus_x.items():
        taps = bus_taps[net]
        canvas.box("met3", x - TRUNK / 2, min(taps) - VIA2_PAD_MET3 / 2, x + TRUNK / 2, max(taps) + VIA2_PAD_MET3 / 2)
        for y in taps:
            canvas.via2(x, y)
    for net in ("ngate", "pgate", "nsrc"):
        y = units[5][0] + 5.0
        canvas.label("met3", net, bus_x[net], y)

    tap_ring(canvas, 0, 0, x_right, y_top, "p")
    canvas.li_to_met1(0.5, 0.06, 6.0, 0.23)
    canvas.label("met1", "vss", 3.0, 0.145)
    canvas.box("boundary", -0.5, -0.5, x_right + 0.5, y_top + 0.5)

    # The block is drawn standing and turned a quarter clockwise, so the pair
    # lies in one row along its long side and the string below it.
    canvas.cell.transform(db.Trans(db.Trans.R270, db.Vector(0, nm(x_right))))
    return canvas


if __name__ == "__main__":
    run(build, "maavr_bias", width=1400)
