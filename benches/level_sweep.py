#!/usr/bin/env python3
# ============================================================================
# level_sweep.py : tempco against output level, M2 geometry swept
# ============================================================================
"""Writes copies of maavr_core with the M2 fingers resized into build/level/,
runs each at tt and the reset code (range 0, code 57) from 0 C to 70 C, and prints what ngspice gives.
The box tempco is taken inside ngspice, so this script only edits and runs."""

import os
import re
import subprocess
import sys

LENGTHS_UM = [1.0, 1.5, 2.0]
WIDTHS_UM = [1600, 2000, 2400, 2800, 3200, 3600, 4000]
FINGERS = 4
LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
M2_LINE = re.compile(r"^xm2[a-z]+\s.*$", re.MULTILINE)

DECK = """* level sweep
.lib {library} tt
.include {root}/spice/maavr_bias.spice
.include {core}
vdd vdd 0 1.6
xbias vdd 0 pgate ngate maavr_bias
xcore vdd 0 pgate ngate c0 c1 c2 c3 c4 c5 c6 vref maavr_core
vc0 c0 0 1.6
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 1.6
vc4 c4 0 1.6
vc5 c5 0 1.6
vc6 c6 0 0
.control
set num_threads=1
dc temp 0 70 5
let vmid = v(vref)[5]
let tc = (vecmax(v(vref)) - vecmin(v(vref))) / mean(v(vref)) / 70 * 1e6
echo row {length} {width} $&vmid $&tc
.endc
.end
"""


def core_with(text, length, width):
    fingers = "\n".join(
        f"xm2{chr(97 + index)}  a a vss vss sky130_fd_pr__nfet_01v8 w={width / FINGERS:g} l={length:g}"
        for index in range(FINGERS))
    first = M2_LINE.search(text)
    if not first:
        sys.exit("level_sweep: no M2 line in maavr_core")
    stripped = M2_LINE.sub("", text)
    return stripped[:first.start()] + fingers + stripped[first.start():]


def main():
    root = os.getcwd()
    folder = os.path.join(root, "build", "level")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(root, "spice", "maavr_core.spice")) as handle:
        core = handle.read()
    library = os.path.expandvars(LIBRARY)
    print(f"{'l2_um':>6} {'w2_um':>6} {'vref_25c_v':>11} {'tc_ppm':>8}")
    for length in LENGTHS_UM:
        for width in WIDTHS_UM:
            name = f"core_l{length:g}_w{width}"
            core_path = os.path.join(folder, name + ".spice")
            with open(core_path, "w") as handle:
                handle.write(core_with(core, length, width))
            deck = os.path.join(folder, name + ".sp")
            with open(deck, "w") as handle:
                handle.write(DECK.format(library=library, root=root, core=core_path, length=length, width=width))
            done = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
            rows = [line.split() for line in done.stdout.splitlines() if line.startswith("row ")]
            if done.returncode != 0 or len(rows) != 1:
                sys.exit(f"level_sweep: {name} gave no result")
            _, l2, w2, vref, tc = rows[0]
            print(f"{float(l2):>6.1f} {int(float(w2)):>6d} {float(vref):>11.4f} {float(tc):>8.1f}")


if __name__ == "__main__":
    main()
