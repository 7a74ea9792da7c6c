#!/usr/bin/env python3
# ============================================================================
# wire_caps.py : wire capacitance between the macro's blocks
# ============================================================================
"""The top level's wires are what the macro's flat extraction holds beyond
the blocks' own extractions, net by net and between pairs of nets."""

import argparse
import os
import re
import sys
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import trimrun  # noqa: E402

ANALOG_NETS = ("vref", "pgate")
DIGITAL_NETS = ("code0", "code1", "code2", "code3", "code4", "code5", "code6", "cmp_en")
WIRE_BUDGET_FF = 150.0
COUPLING_BUDGET_FF = 1.0
NEGATIVE_LIMIT_FF = -0.5


class WireError(Exception):
    pass


# ----------------------------------------------------------------------------
# netlists
# ----------------------------------------------------------------------------

def parse_value(text):
    try:
        return trimrun.spice_number(text, unit="f")
    except trimrun.BenchError:
        raise WireError(f"capacitor value {text!r} does not parse") from None


def read_lines(path):
    if not os.path.isfile(path):
        raise WireError(f"no file at {path}")
    try:
        with open(path) as handle:
            raws = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise WireError(f"{path} can't be read ({problem})") from None
    lines = []
    for raw in raws:
        text = re.split(r"\s\$", raw)[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise WireError(f"{path} begins with a continuation line")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def read_subckt(path, cell):
    """The ports and the element lines, split into words, of one .subckt."""
    lines = read_lines(path)
    for start, line in enumerate(lines):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            break
    else:
        raise WireError(f"{path} has no .subckt {cell} line")
    ports = [word for word in words[2:] if "=" not in word and word != "params:"]
    body = []
    for line in lines[start + 1:]:
        words = line.split()
        if words[0] == ".ends":
            break
        if not words[0].startswith("."):
            body.append(words)
    return ports, body


def read_extraction(path, cell):
    """Ports, every net named, and the capacitors of one extracted cell."""
    ports, body = read_subckt(path, cell)
    nets = set(ports)
    capacitors = []
    for words in body:
        nets.update([word for word in words if "=" not in word][1:-1])
        if words[0].startswith("c"):
            try:
                capacitors.append((words[1], words[2], parse_value(words[3])))
            except (IndexError, WireError):
                raise WireError(f"{path}: capacitor line '{' '.join(words)}' does not parse") from None
    return ports, nets, capacitors


def read_instances(path, cell):
    _, body = read_subckt(path, cell)
    instances = []
    for words in body:
        if words[0].startswith("x"):
            plain = [word for word in words if "=" not in word and word != "params:"]
            instances.append((plain[0], plain[1:-1], plain[-1]))
    if not instances:
        raise WireError(f"{path}: .subckt {cell} holds no instances")
    return instances


# ----------------------------------------------------------------------------
# subtraction
# ----------------------------------------------------------------------------

def tally(capacitors):
    totals = defaultdict(float)
    pairs = defaultdict(float)
    for first, second, value in capacitors:
        if first != second:
            totals[first] += value
            totals[second] += value
            pairs[frozenset((first, second))] += value
    return totals, pairs


def block_capacitors(instances, extracted):
    """Every block's own capacitors, with its ports renamed to macro nets."""
    capacitors = []
    for name, nets, cell in instances:
        path = os.path.join(extracted, cell + ".spice")
        if not os.path.isfile(path):
            raise WireError(f"{name} is a {cell}, which has no extraction at {path}")
        ports, _, own = read_extraction(path, cell)
        if len(nets) != len(ports):
            raise WireError(f"{name} joins {len(nets)} nets, but the extraction of {cell} "
                            f"lists {len(ports)} ports ({' '.join(ports)})")
        macro_net = dict(zip(ports, nets))

        # Inner nets take the instance name, so that two blocks' inner nets never merge.
        for first, second, value in own:
            capacitors.append((macro_net.get(first, f"{name}/{first}"),
                               macro_net.get(second, f"{name}/{second}"), value))
    return capacitors


def femto(value):
    # Rounded to 1e-6 fF, so that float noise in the sums never decides a
    # budget at its exact edge.
    return round(value * 1e15, 6)


def wire_figures(schematic, extracted, macro):
    """Wire capacitance of every net between blocks, and the couplings, in fF."""
    instances = read_instances(schematic, macro)
    _, held, macro_own = read_extraction(os.path.join(extracted, macro + ".spice"), macro)
    blocks = block_capacitors(instances, extracted)

    joined = [net for _, nets, _ in instances for net in nets]
    unjoined = [net for net in ANALOG_NETS if net not in joined]
    if unjoined:
        raise WireError(f"no instance in {schematic} joins {', '.join(unjoined)}")
    wire_nets = list(dict.fromkeys(list(ANALOG_NETS) + joined))
    missing = [net for net in dict.fromkeys(wire_nets + list(DIGITAL_NETS)) if net not in held]
    if missing:
        raise WireError(f"the extraction of {macro} holds no net {', '.join(missing)}")

    macro_totals, macro_pairs = tally(macro_own)
    block_totals, block_pairs = tally(blocks)
    wires = {net: femto(macro_totals[net] - block_totals[net]) for net in wire_nets}
    negative = [f"{net} ({value:.2f} fF)" for net, value in wires.items() if value < NEGATIVE_LIMIT_FF]
    if negative:
        raise WireError("the blocks' own capacitance exceeds the macro's on " + ", ".join(negative))
    couplings = {}
    for net in ANALOG_NETS:
        for line in DIGITAL_NETS:
            pair = frozenset((net, line))
            couplings[net, line] = femto(macro_pairs[pair] - block_pairs[pair])
    return wires, couplings


# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------

def shown(value):
    return f"{round(value, 2) + 0.0:.2f}"


def worst_couplings(couplings):
    worst = {}
    for net in ANALOG_NETS:
        line = max(DIGITAL_NETS, key=lambda candidate: abs(couplings[net, candidate]))
        worst[net] = (abs(couplings[net, line]), line)
    return worst


def report(wires, couplings):
    worst = worst_couplings(couplings)
    lines = [f"wire_{net}_ff = {shown(value)}" for net, value in wires.items()]
    lines += [f"couple_{net}_{line}_ff = {shown(couplings[net, line])}"
              for net in ANALOG_NETS for line in DIGITAL_NETS]
    lines += [f"couple_{net}_worst_ff = {shown(worst[net][0])}" for net in ANALOG_NETS]

    lines += ["", f"{'Net':<8}{'Wire (fF)':>10}{'Worst coupling (fF)':>22}  To"]
    for net in ANALOG_NETS:
        value, line = worst[net]
        lines.append(f"{net:<8}{shown(wires[net]):>10}{shown(value):>22}  {line if value else 'none'}")
    return lines


def budget_misses(wires, couplings):
    misses = []
    if wires["vref"] > WIRE_BUDGET_FF:
        misses.append(f"budget missed: wire on vref is {wires['vref']:g} fF, above {WIRE_BUDGET_FF:g} fF")
    for net, (value, line) in worst_couplings(couplings).items():
        if value >= COUPLING_BUDGET_FF:
            misses.append(f"budget missed: coupling from {line} to {net} is {value:g} fF, "
                          f"not under {COUPLING_BUDGET_FF:g} fF")
    return misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", default=os.path.join(ROOT, "spice", "maavr_macro.spice"))
    parser.add_argument("--extracted", default=os.path.join(ROOT, "build", "extracted"))
    parser.add_argument("--macro", default="maavr_macro")
    parser.add_argument("--budget", action="store_true", help="exit 1 when a wire budget is missed")
    options = parser.parse_args()

    try:
        wires, couplings = wire_figures(options.schematic, options.extracted, options.macro.lower())
    except WireError as problem:
        print(f"wire_caps: {problem}", file=sys.stderr)
        sys.exit(2)
    print("\n".join(report(wires, couplings)))

    if options.budget:
        misses = budget_misses(wires, couplings)
        print("\n".join(misses) if misses else "budgets met")
        sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
