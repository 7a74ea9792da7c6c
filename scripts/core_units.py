#!/usr/bin/env python3
# ============================================================================
# core_units.py : types out the native unit lines of maavr_core
# ============================================================================
"""Print the native unit array that spice/maavr_core.spice carries between its
'unit array' markers. Two units share one instance, because the kit bins
nfet_03v3_nvt only up to 101 um of width per device."""

SEGMENTS = [
    ("base", "a", 17, "17 units, LSB is 6% of the base"),
    ("s0", "g0", 1, "fine, 1 unit"),
    ("s1", "g1", 2, "fine, 2 units"),
    ("s2", "g2", 4, "fine, 4 units"),
    ("s3", "g3", 8, "coarse, 8 units"),
    ("s4", "g4", 16, "coarse, 16 units"),
    ("s5", "g5", 33, "coarse, 33 units keeps the 31-to-32 carry positive"),
]
UNIT_UM = 26
DIFFUSION_UM = 0.29


def line(name, gate, width, comment):
    area = round(DIFFUSION_UM * width, 2)
    perimeter = round(2 * (width + DIFFUSION_UM), 2)
    text = (f"{name:<9s} d1 {gate:<2s} vref vss sky130_fd_pr__nfet_03v3_nvt w={width:<3d} l=0.9 "
            f"ad={area:<5} as={area:<5} pd={perimeter:<6} ps={perimeter:<6}")
    return text + (f"  $ {comment}" if comment else "")


def main():
    out = []
    for name, gate, units, comment in SEGMENTS:
        widths = [2 * UNIT_UM] * (units // 2) + [UNIT_UM] * (units % 2)
        out.append(f"* {name}")
        for index, width in enumerate(widths):
            out.append(line(f"xm1{name}{index}", gate, width, comment if index == 0 else ""))
    print("\n".join(out))


if __name__ == "__main__":
    main()
