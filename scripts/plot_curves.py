#!/usr/bin/env python3
# ============================================================================
# plot_curves.py : datasheet curves of VREF at tt, extracted core
# ============================================================================
"""Runs the macro at tt with ngspice, the core from its extracted layout, and
writes doc/vref_temperature.png (code 20, 1.6 V, 0 C to 70 C) and
doc/vref_code.png (64 codes, 27 C, 1.6 V)."""

import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIBRARY = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice")

DECK = """* datasheet curves
.lib {library} tt
.include {root}/spice/maavr_bias.spice
.include {root}/build/extracted/maavr_core.spice
.include {root}/spice/maavr_cmp.spice
.include {root}/spice/maavr_top.spice
xtop vdd 0 vref vtrim b0 b1 b2 b3 b4 b5 en out maavr_top
vdd vdd 0 1.6
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 1.6
vb3 b3 0 0
vb4 b4 0 1.6
vb5 b5 0 0
ren en 0 1k
rvt vtrim 0 10meg
.control
set num_threads=1
dc temp 0 70 2
let index = 0
while index < length(v(vref))
  let value = v(vref)[index]
  echo temperature $&index $&value
  let index = index + 1
end
destroy
option temp=27
let code = 0
let bit = 0
let level = 0
while code < 64
  let bit = code
{code_lines}
  op
  let value = v(vref)
  echo code $&code $&value
  destroy
  let code = code + 1
end
.endc
.end
"""


def save(name, x, volts, xlabel, title, marker=None, target_mv=None):
    plt.figure(figsize=(4.5, 3))
    plt.plot(x, [1e3 * value for value in volts], marker=marker, markersize=3)
    if target_mv is not None:
        plt.axhline(target_mv, color="grey", linestyle="--", linewidth=0.8)
    plt.xlabel(xlabel)
    plt.ylabel("VREF (mV)")
    plt.title(title, fontsize=9)
    plt.grid(True, alpha=0.3)
    plt.tight_layout()
    plt.savefig(os.path.join(os.getcwd(), "doc", name), dpi=100)
    plt.close()


def target_mv(root):
    with open(os.path.join(root, "benches", "target.inc")) as handle:
        found = re.search(r"^\.param\s+vtarget\s*=\s*([0-9.]+)", handle.read(), re.MULTILINE)
    if not found:
        sys.exit("plot_curves: benches/target.inc gives no vtarget")
    return 1000 * float(found.group(1))


def main():
    root = os.getcwd()
    if not os.path.isfile(os.path.join(root, "build", "extracted", "maavr_core.spice")):
        sys.exit("plot_curves: no extracted core; run signoff extract signoff/maavr_core.toml maavr_core")
    folder = os.path.join(root, "build", "plots")
    os.makedirs(folder, exist_ok=True)
    code_lines = "\n".join(
        f"  let level = 1.6 * (bit - 2 * floor(bit / 2))\n  alter vb{bit} dc = $&level\n  let bit = floor(bit / 2)"
        for bit in range(6))
    deck = os.path.join(folder, "curves.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(library=LIBRARY, root=root, code_lines=code_lines))
    done = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder)
    temperature, code = [], []
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("temperature", "code"):
            (temperature if words[0] == "temperature" else code).append((int(words[1]), float(words[2])))
    if done.returncode != 0 or len(temperature) != 36 or len(code) != 64:
        sys.exit("plot_curves: ngspice gave no complete sweep")

    save("vref_temperature.png", [2 * index for index, _ in temperature], [value for _, value in temperature],
         "Temperature (C)", "tt, 1.6 V, code 20, extracted core")
    save("vref_code.png", [index for index, _ in code], [value for _, value in code],
         "Trim code", "tt, 1.6 V, 27 C, extracted core; dashed: target", marker=".", target_mv=target_mv(root))


if __name__ == "__main__":
    main()
