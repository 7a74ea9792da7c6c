#!/usr/bin/env python3
# ============================================================================
# crossings.py : benches at the passive and skew crossings
# ============================================================================
import argparse
import math
import os
import re
import subprocess
import sys

import trimrun

CONFIG = "benches/crossings.toml"
OUTPUT = "build/crossings"
CORES = 4
CELLS = ["maavr_bias", "maavr_core", "maavr_cmp", "maavr_buf"]
LOOP_50P = {"cload": "50p", "iload": "0"}
LOOP_2P = {"cload": "2p", "iload": "0"}
STEP_50P = {"cload": "50p"}

# bench, samples and parameters given to --at, run at each corner of a kind
PASSIVE_RUNS = [("dac", 0, {}), ("dac", 20, {}), ("startup", 0, {}), ("cmp", 0, {}),
                ("buf_loop", 0, LOOP_50P), ("buf_loop", 0, LOOP_2P), ("buf_step", 0, STEP_50P)]
SKEW_RUNS = [("dac", 0, {}), ("dac", 20, {}), ("system", 0, {}), ("mission", 0, {}),
             ("buf_loop", 0, LOOP_50P), ("buf_loop", 0, LOOP_2P)]

# bench, corner, samples, parameters given to --at
RUNS = [(bench, corner, samples, at) for corner in ("ss_low", "ff_high") for bench, samples, at in PASSIVE_RUNS]
RUNS += [(bench, corner, samples, at) for corner in ("sf_mid", "fs_mid") for bench, samples, at in SKEW_RUNS]

# figures in the summary, with the direction that is worse
REPORT = {
    "dac": [("vref_centre_v", None), ("step_max_mv", "high"), ("step_min_mv", "low"), ("cover_mv", "low")],
    "startup": [("settle_us", "high"), ("settle_zero_us", "high"), ("bias_na", "low"), ("startup_na", "high")],
    "cmp": [("offset_mv", None), ("tail_margin_mv", "low"), ("resolve_us", "high"), ("vref_kick_mv", "high")],
    "system": [("code", None), ("code_error", "high"), ("error_pct", "high"), ("overdrive_min_mv", "low")],
    "mission": [("code", None), ("tc_ppm", "high"), ("ls_pct_per_v", "high")],
    "buf_loop": [("pm_deg", "low"), ("gm_db", "low"), ("ugf_hz", None)],
    "buf_step": [("settle_us", "high"), ("reg_mv", "high")],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ITEM = re.compile(rf"([A-Za-z_]\w*)=({NUMBER})(?:\.\.({NUMBER})(?:\(sigma {NUMBER}\))?)?")
MORE = re.compile(r"\s+and \d+ more$")
LOG_VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
ROW = re.compile(r"^row (\w+), (met|missed)(?: on the (\w+))?: (.*)$")


class CrossingError(Exception):
    """A run that gives no usable figure."""


# ----------------------------------------------------------------------------
# parsing
# ----------------------------------------------------------------------------

def spice_value(text):
    try:
        return trimrun.spice_number(text)
    except trimrun.BenchError as problem:
        raise CrossingError(str(problem)) from None


def check_conditions(conditions, at, where):
    """Every parameter given to --at must stand in the printed conditions with the same value."""
    printed = dict(word.split("=", 1) for word in conditions.split() if "=" in word)
    for name, value in at.items():
        if name not in printed:
            raise CrossingError(f"{where}: no {name} in the conditions {conditions!r}")
        if not math.isclose(spice_value(printed[name]), spice_value(value), rel_tol=1e-9):
            raise CrossingError(f"{where}: ran at {name}={printed[name]}, not {value}")


def parse_figures(text, bench, corner, at=None, mismatch=False):
    """Conditions and figures of the line that signoff sim printed for bench at corner.

    Each figure is a (least, greatest) pair, equal for a single run. A run
    with samples also prints the nominal line when a row without samples
    uses the bench, so mismatch picks the line of the samples or the other.
    Returns the conditions, the figures and whether signoff cut the line
    short."""
    header = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}((?: [^:]+)?): (.*)$")
    lines = [match for match in map(header.match, text.splitlines())
             if match and ("mismatch" in match.group(1).split()) == mismatch]
    if len(lines) != 1:
        raise CrossingError(f"{bench} {corner}: {len(lines)} figure lines, not one")
    conditions, body = lines[0].group(1).strip(), lines[0].group(2).strip()
    check_conditions(conditions, at or {}, f"{bench} {corner}")
    body, cut = MORE.subn("", body)
    figures = {}
    for item in body.split(", "):
        match = ITEM.fullmatch(item.strip())
        if not match:
            raise CrossingError(f"{bench} {corner}: unreadable figure {item.strip()!r}")
        name, least, greatest = match.group(1), float(match.group(2)), match.group(3)
        greatest = least if greatest is None else float(greatest)
        if greatest < least:
            raise CrossingError(f"{bench} {corner}: {name} range {least}..{greatest} runs backwards")
        figures[name] = (least, greatest)
    return conditions, figures, bool(cut)


def parse_rows(text):
    """The rows that signoff judged in one run, as (row, verdict, netlist, detail).

    signoff names the netlist only where a schematic stood in; a row that
    names none ran on the configured netlists."""
    rows = []
    for match in map(ROW.match, text.splitlines()):
        if match:
            row, verdict, netlist, detail = match.groups()
            rows.append((row, verdict, netlist or "configured", detail))
    return rows


def netlists(text):
    """Which blocks ran as schematics and which as layouts.

    signoff names the schematics only, so a block that it leaves out ran from
    its extracted layout, and it names none when every block did."""
    for line in text.splitlines():
        if re.match(r"Not a sign-off\. Configured netlists;", line):
            return "schematic none; layout " + ", ".join(CELLS)
        match = re.match(r"Not a sign-off\. Schematic of ([^;]*);", line)
        if match:
            named = [name.strip() for name in match.group(1).split(",")]
            drawn = [cell for cell in CELLS if cell not in named]
            schematic = [cell for cell in CELLS if cell in named]
            return "schematic " + (", ".join(schematic) or "none") + "; layout " + (", ".join(drawn) or "none")
    raise CrossingError("signoff did not name its netlists")


def log_figures(folder):
    """Figures that the bench's own logs hold, as (least, greatest) over every run in folder."""
    figures = {}
    for base, _, files in os.walk(folder):
        if "run.log" not in files:
            continue
        with open(os.path.join(base, "run.log")) as handle:
            for line in handle:
                match = LOG_VALUE.match(line)
                if not match:
                    continue
                name, value = match.group(1), float(match.group(2))
                least, greatest = figures.get(name, (value, value))
                figures[name] = (min(least, value), max(greatest, value))
    return figures


def failed(returncode, rows):
    """signoff sim also exits 1 when a row is missed, which is a result and not a failed run."""
    return returncode != 0 and not any(verdict == "missed" for _, verdict, _, _ in rows)


def worst(values, worse):
    """The worse end of a set of values; worse is "high" or "low"."""
    values = list(values)
    if not values:
        raise CrossingError("no value to judge")
    if worse == "high":
        return max(values)
    if worse == "low":
        return min(values)
    raise CrossingError(f"no direction {worse!r}")


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

def invocation(bench, corner, samples, at, schematic):
    """Run folder and signoff sim command of one entry of RUNS."""
    folder = os.path.join(OUTPUT, f"{bench}_{corner}_samples{samples}"
                          + "".join(f"_{name}_{value}" for name, value in at.items()))
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples),
               "-j", str(CORES), "--out", folder] + (["--schematic"] if schematic else [])
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]
    return folder, command


def run(bench, corner, samples, at, schematic):
    folder, command = invocation(bench, corner, samples, at, schematic)
    done = subprocess.run(command, capture_output=True, text=True)
    with open(folder + ".log", "w") as handle:
        handle.write(done.stdout + done.stderr)
    rows = parse_rows(done.stdout)
    if failed(done.returncode, rows):
        raise CrossingError(f"{bench} {corner}: signoff sim exit {done.returncode}")
    conditions, figures, cut = parse_figures(done.stdout, bench, corner, at, mismatch=samples > 0)

    # A long line is cut short by signoff, so the rest comes from the run logs.
    if cut:
        for name, pair in log_figures(os.path.join(folder, "spec", bench)).items():
            figures.setdefault(name, pair)
    missing = [name for name, _ in REPORT[bench] if name not in figures]
    if missing:
        raise CrossingError(f"{bench} {corner}: no figure {', '.join(missing)}")
    return {"bench": bench, "corner": corner, "samples": samples, "conditions": conditions,
            "figures": figures, "rows": rows, "netlists": netlists(done.stdout)}


def shown(pair):
    least, greatest = pair
    if least == greatest:
        return f"{least:.5g}"
    return f"{least:.5g} to {greatest:.5g}"


def summary(results, failures, schematic):
    lines = ["Crossings, signoff sim " + CONFIG + (" --schematic" if schematic else ""), ""]
    lines.append(f"{'bench':<9}{'corner':<10}{'samples':>8}  {'conditions':<22}{'figure':<18}{'value':<24}{'worst':>10}")
    for result in results:
        for name, worse in REPORT[result["bench"]]:
            pair = result["figures"][name]
            end = f"{worst(pair, worse):.5g}" if worse else ""
            lines.append(f"{result['bench']:<9}{result['corner']:<10}{result['samples']:>8}  "
                         f"{result['conditions'] or 'corner':<22}{name:<18}{shown(pair):<24}{end:>10}")

    lines += ["", "Rows judged by signoff"]
    for result in results:
        for row, verdict, netlist, detail in result["rows"]:
            lines.append(f"{result['bench']:<9}{result['corner']:<10}{row:<21}{verdict:<8}{netlist:<11}{detail}")
    missed = [(result["corner"], row) for result in results for row, verdict, _, _ in result["rows"] if verdict == "missed"]
    lines += ["", "Missed rows: " + (", ".join(f"{row} at {corner}" for corner, row in missed) if missed else "none")]

    lines += ["", "Netlists"]
    for result in results:
        lines.append(f"{result['bench']:<9}{result['corner']:<10}{result['netlists']}")
    if failures:
        lines += ["", "Failed runs"] + failures
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics where there is a layout")
    schematic = parser.parse_args().schematic
    os.makedirs(OUTPUT, exist_ok=True)
    results, failures = [], []
    for bench, corner, samples, at in RUNS:
        given = " ".join(f"{name}={value}" for name, value in at.items())
        print(f"crossings: {bench} at {corner}, {samples} samples" + (f", {given}" if given else ""), flush=True)
        try:
            results.append(run(bench, corner, samples, at, schematic))
        except (CrossingError, OSError) as problem:
            failures.append(f"{problem} ({given})" if given else str(problem))
            print(f"error: {problem}", file=sys.stderr)

    text = summary(results, failures, schematic)
    with open(os.path.join(OUTPUT, "summary.txt"), "w") as handle:
        handle.write(text)
    print(text, end="")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
