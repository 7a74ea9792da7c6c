#!/usr/bin/env python3
# ============================================================================
# plot_curves.py : datasheet curves from the signoff bench runs
# ============================================================================
"""Draws the datasheet's main curves from the runs that `make plots` leaves
in build/plots: the mission bench (temperature and supply), the model bench
at 27 C and 1.6 V (output against code), the startup bench, and the output
buffer's loop gain and load step at tt."""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import model  # noqa: E402
import trimrun  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
CODES = 128
RANGE_CODES = 64
CODE_VDD = 1.6
CODE_TEMP = 27.0
RAMP_US = 10.0
STARTUP_WAVE = "startup_wave.txt"
STARTUP_COLUMNS = ("time", "v(vref)", "bias_branch_na")
LOOP_WAVE = "loop_wave.txt"
LOOP_COLUMNS = ("frequency", "freq", "loop_db", "loop_deg")
STEP_WAVE = "step_wave.txt"
STEP_COLUMNS = ("time", "v(vref_buf)", "v(vref)")
BUFFER_CORNER = "tt"
LOADS = ("2p", "50p")
LOOP_START_HZ = 0.1
STEP_EDGES_US = (100.0, 1100.0)
FIGURE_INCHES = (4.5, 3.0)
LOOP_INCHES = (4.5, 4.0)
DPI = 100
RUN_NOTE = "extracted macro, no mismatch"


class PlotError(Exception):
    """A run that cannot give a complete curve."""


# ----------------------------------------------------------------------------
# Run folders and logs
# ----------------------------------------------------------------------------

def run_folder(runs, bench, corner, conditions=()):
    """The one run folder of a corner whose conditions hold the given (name, value) pairs.

    signoff appends each condition to the corner's name as _name_value, so
    tt_cload_50p_iload_0.0 is the run at tt with cload 50p and iload 0."""
    parent = os.path.join(runs, "spec", bench)
    if not os.path.isdir(parent):
        raise PlotError(f"no runs of bench {bench} in {runs}")
    found = [name for name in sorted(os.listdir(parent))
             if (name == corner or name.startswith(corner + "_")) and holds(name[len(corner):], conditions)]
    if len(found) != 1:
        wanted = "".join(f" {name}={value}" for name, value in conditions)
        raise PlotError(f"{len(found)} run folders of bench {bench} at {corner}{wanted} in {parent}, not one")
    return os.path.join(parent, found[0])


def holds(suffix, conditions):
    """Whether a folder suffix such as _cload_50p_iload_0.0 sets each name to its value."""
    for name, value in conditions:
        match = re.search(rf"_{re.escape(name)}_([^_]+)(?=_|$)", suffix)
        if not match or not math.isclose(spice_number(match.group(1)), spice_number(value), rel_tol=1e-9):
            return False
    return True


def read_text(path):
    if not os.path.isfile(path):
        raise PlotError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


def read_values(path):
    """The name = number pairs that a log holds."""
    try:
        return trimrun.parse_values(read_text(path).splitlines())
    except trimrun.BenchError as problem:
        raise PlotError(f"{path}: {problem}")


def series(values, prefix, count):
    """prefix0 to prefix<count - 1>, with no further point."""
    missing = [index for index in range(count) if f"{prefix}{index}" not in values]
    if missing:
        raise PlotError(f"no {prefix}{missing[0]} ({len(missing)} of {count} points missing)")
    if f"{prefix}{count}" in values:
        raise PlotError(f"{prefix}{count} printed beyond the {count} points of the sweep")
    return [values[f"{prefix}{index}"] for index in range(count)]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def spice_number(text):
    try:
        return trimrun.spice_number(text)
    except trimrun.BenchError as problem:
        raise PlotError(str(problem)) from None


def sweep_temperature(deck, variable):
    """The temperature last set before the deck's dc sweep of variable."""
    sweep = re.search(rf"^\s*dc\s+{re.escape(variable)}\s", deck, re.MULTILINE | re.IGNORECASE)
    if not sweep:
        raise PlotError(f"no dc sweep of {variable} in the deck")
    settings = re.findall(r"^\s*option\s+temp\s*=\s*(\S+)\s*$", deck[:sweep.start()], re.MULTILINE | re.IGNORECASE)
    if not settings:
        raise PlotError(f"no temperature set before the dc sweep of {variable}")
    return spice_number(settings[-1])


def deck_conditions(deck):
    """Supply and temperature that signoff wrote into a plain deck."""
    supplies = set(re.findall(r"^\s*\.param\s+vdd\s*=\s*(\S+)", deck, re.MULTILINE | re.IGNORECASE))
    temperatures = set(re.findall(r"^\s*\.temp\s+(\S+)", deck, re.MULTILINE | re.IGNORECASE))
    if len(supplies) != 1 or len(temperatures) != 1:
        raise PlotError("the deck sets no single supply and temperature")
    return spice_number(supplies.pop()), spice_number(temperatures.pop())


def transient_stop(deck, command=".tran"):
    """Stop time of the deck's one transient, a .tran card or a tran command in .control."""
    found = re.findall(rf"^\s*{re.escape(command)}\s+(\S+)\s+(\S+)", deck, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise PlotError(f"{len(found)} {command} lines in the deck, not one")
    return spice_number(found[0][1])


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def model_deck_points(vdd, temp):
    """(code, vdd, temp) of each vref_point of a model bench run at that supply and temperature."""
    return list(dict.fromkeys(model.fit_points() + model.comparison_points(vdd, temp)))


def code_curve(points, values, vdd, temp):
    """Output at each code, at the given supply and temperature; the log must hold exactly the listed points."""
    outputs = series(values, "vref_point", len(points))
    curve = {code: output for (code, point_vdd, point_temp), output in zip(points, outputs)
             if math.isclose(point_vdd, vdd) and math.isclose(point_temp, temp)}
    missing = [code for code in range(CODES) if code not in curve]
    if missing:
        raise PlotError(f"{len(missing)} codes not simulated at {vdd} V and {temp} C, the first {missing[0]}")
    return [curve[code] for code in range(CODES)]


def read_columns(path, names):
    """Columns of a wrdata file whose header is exactly names, every value finite."""
    lines = read_text(path).splitlines()
    if not lines or tuple(lines[0].split()) != tuple(names):
        raise PlotError(f"{path}: header is not {' '.join(names)}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}: unreadable line {number}")
        for column, value in zip(columns, row):
            column.append(value)
    return columns


def rising(values):
    return len(values) >= 2 and all(later > earlier for earlier, later in zip(values, values[1:]))


def read_wave(path, stop_s, names=STARTUP_COLUMNS):
    """Time in us and the other columns of a transient run, which must reach stop_s."""
    columns = read_columns(path, names)
    time = columns[0]
    if not rising(time) or time[0] != 0:
        raise PlotError(f"{path}: time does not rise from 0")
    if not math.isclose(time[-1], stop_s, rel_tol=1e-6):
        raise PlotError(f"{path}: run ends at {time[-1]:g} s, not {stop_s:g} s")
    return [[1e6 * value for value in time]] + columns[1:]


def read_loop(path):
    """Frequency in Hz, loop gain in dB and loop phase in degrees of a buf_loop run."""
    scale, freq, gain_db, phase_deg = read_columns(path, LOOP_COLUMNS)
    if not rising(freq) or freq[0] <= 0:
        raise PlotError(f"{path}: frequency does not rise from above 0")
    if not all(math.isclose(first, second, rel_tol=1e-9) for first, second in zip(scale, freq)):
        raise PlotError(f"{path}: columns frequency and freq disagree")
    return freq, gain_db, phase_deg


def need_figures(path, *names):
    """The bench's printed figures, which also show that it ran to its end."""
    try:
        return trimrun.need(read_values(path), *names)
    except trimrun.BenchError as problem:
        raise PlotError(f"{path}: {problem}")


def mission_curves(runs, corner):
    folder = run_folder(runs, "mission", corner)
    code, _ = need_figures(os.path.join(folder, "command.log"), "code", "tc_ppm")
    deck = read_text(os.path.join(folder, "mission.sp"))
    values = read_values(os.path.join(folder, "mission.log"))
    temperatures = trimrun.TEMPERATURES
    supplies = trimrun.SUPPLIES
    return {
        "code": int(code),
        "temperatures": temperatures,
        "over_temperature": series(values, "temp_out", len(temperatures)),
        "supplies": supplies,
        "supply_temperature": sweep_temperature(deck, "vdd"),
        "over_supply": series(values, "line_out", len(supplies)),
    }


def code_outputs(runs, corner):
    folder = run_folder(runs, "model", corner)
    need_figures(os.path.join(folder, "command.log"), "error_mv")
    points = model_deck_points(CODE_VDD, CODE_TEMP)
    return code_curve(points, read_values(os.path.join(folder, "model.log")), CODE_VDD, CODE_TEMP)


def startup_curves(runs, corner):
    folder = run_folder(runs, "startup", corner)
    need_figures(os.path.join(folder, "run.log"), "vref_v", "bias_na", "startup_na")
    deck = read_text(os.path.join(folder, "run.sp"))
    vdd, temp = deck_conditions(deck)
    time_us, vref, bias_na = read_wave(os.path.join(folder, STARTUP_WAVE), transient_stop(deck))
    return {"vdd": vdd, "temp": temp, "time_us": time_us, "vref": vref, "bias_na": bias_na}


def loop_curves(runs, cload):
    """Loop gain and the printed margins of the buffer at no load."""
    folder = run_folder(runs, "buf_loop", BUFFER_CORNER, (("cload", cload), ("iload", "0")))
    ugf_hz, pm_deg, gm_db = need_figures(os.path.join(folder, "run.log"), "ugf_hz", "pm_deg", "gm_db")
    freq, gain_db, phase_deg = read_loop(os.path.join(folder, LOOP_WAVE))
    return {"cload": cload, "ugf_hz": ugf_hz, "pm_deg": pm_deg, "gm_db": gm_db,
            "freq": freq, "gain_db": gain_db, "phase_deg": phase_deg}


def step_curves(runs, cload):
    """VREF_BUF and VREF through the load step, with the printed settling time."""
    folder = run_folder(runs, "buf_step", BUFFER_CORNER, (("cload", cload),))
    settle_us, reg_mv = need_figures(os.path.join(folder, "run.log"), "settle_us", "reg_mv")
    deck = read_text(os.path.join(folder, "run.sp"))
    time_us, vref_buf, vref = read_wave(os.path.join(folder, STEP_WAVE), transient_stop(deck, "tran"), STEP_COLUMNS)
    return {"cload": cload, "settle_us": settle_us, "reg_mv": reg_mv,
            "time_us": time_us, "vref_buf": vref_buf, "vref": vref}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def millivolts(volts):
    return [1e3 * value for value in volts]


def picofarads(cload):
    return f"{spice_number(cload) * 1e12:g} pF"


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def finish(plt, figure, axes, title, path):
    axes.set_title(title, fontsize=8)
    for each in figure.axes:
        each.grid(True, alpha=0.3)
        each.tick_params(labelsize=7)
        each.xaxis.label.set_size(8)
        each.yaxis.label.set_size(8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw(doc, mission, codes, startup, target_v):
    plt = pyplot()

    def line_figure(curves, xlabel, title, name, target=None):
        figure, axes = plt.subplots(figsize=FIGURE_INCHES)
        for x, volts, label, size in curves:
            axes.plot(x, millivolts(volts), marker=".", markersize=size, label=label)
        if target is not None:
            axes.axhline(1e3 * target, color="grey", linestyle="--", linewidth=0.8, label="target")
        axes.set_xlabel(xlabel)
        axes.set_ylabel("VREF (mV)")
        axes.legend(fontsize=7)
        finish(plt, figure, axes, f"{title}\n{RUN_NOTE}", os.path.join(doc, name))

    line_figure([(mission[corner]["temperatures"], mission[corner]["over_temperature"],
                  f"{corner}, code {mission[corner]['code']}", 4) for corner in CORNERS],
                "Temperature (C)", "mission bench, trimmed at 27 C and 1.6 V, swept at 1.6 V", "vref_temperature.png")
    line_figure([(range(RANGE_CODES), codes[corner][RANGE_CODES * band:RANGE_CODES * (band + 1)],
                  f"{corner}, range {band}", 2) for corner in CORNERS for band in (0, 1)],
                "Trim code in each range", "model bench, every code at 27 C and 1.6 V", "vref_code.png",
                target=target_v)
    line_figure([(mission[corner]["supplies"], mission[corner]["over_supply"],
                  f"{corner}, {mission[corner]['supply_temperature']:g} C, code {mission[corner]['code']}", 4)
                 for corner in CORNERS],
                "Supply (V)", "mission bench, trimmed at 27 C and 1.6 V", "vref_supply.png")

    # start-up
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_INCHES)
    for corner in CORNERS:
        run = startup[corner]
        label = f"{corner}, {run['vdd']:g} V, {run['temp']:g} C"
        upper.plot(run["time_us"][1:], millivolts(run["vref"][1:]), linewidth=1, label=label)
        lower.plot(run["time_us"][1:], run["bias_na"][1:], linewidth=1)
    for axes in (upper, lower):
        axes.axvline(RAMP_US, color="grey", linestyle=":", linewidth=0.8)
    lower.set_xscale("log")
    lower.set_xlim(1, max(startup[corner]["time_us"][-1] for corner in CORNERS))
    lower.set_xlabel("Time from the start of the supply ramp (us)")
    upper.set_ylabel("VREF (mV)")
    lower.set_ylabel("Bias (nA)")
    upper.legend(fontsize=6)
    finish(plt, figure, upper, f"startup bench, 10 us ramp (dotted end) into 2 pF\n{RUN_NOTE}",
           os.path.join(doc, "startup.png"))


def draw_buffer(doc, loop, step):
    plt = pyplot()

    # loop gain
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=LOOP_INCHES)
    for cload in LOADS:
        run = loop[cload]
        shown = [index for index, freq in enumerate(run["freq"]) if freq >= LOOP_START_HZ]
        freq = [run["freq"][index] for index in shown]
        label = (f"{picofarads(cload)}, UGF {run['ugf_hz'] / 1e3:.3g} kHz, "
                 f"PM {run['pm_deg']:.1f} deg, GM {run['gm_db']:.1f} dB")
        line, = upper.plot(freq, [run["gain_db"][index] for index in shown], linewidth=1, label=label)
        lower.plot(freq, [run["phase_deg"][index] for index in shown], linewidth=1, color=line.get_color())
        for axes in (upper, lower):
            axes.axvline(run["ugf_hz"], color=line.get_color(), linestyle=":", linewidth=0.8)
    upper.axhline(0, color="grey", linewidth=0.8)
    lower.axhline(-180, color="grey", linestyle="--", linewidth=0.8)
    lower.set_xscale("log")
    lower.set_xlim(LOOP_START_HZ, max(loop[cload]["freq"][-1] for cload in LOADS))
    lower.set_xlabel("Frequency (Hz)")
    upper.set_ylabel("Loop gain (dB)")
    lower.set_ylabel("Loop phase (deg)")
    upper.legend(fontsize=6)
    finish(plt, figure, upper, f"buf_loop bench at {BUFFER_CORNER}, no load, UGF dotted\n{RUN_NOTE}",
           os.path.join(doc, "buf_loop.png"))

    # load step
    figure, axes = plt.subplots(figsize=FIGURE_INCHES)
    for cload in LOADS:
        run = step[cload]
        line, = axes.plot(run["time_us"], millivolts(run["vref_buf"]), linewidth=1,
                          label=f"VREF_BUF, {picofarads(cload)}, settles in {run['settle_us']:.0f} us")
        axes.plot(run["time_us"], millivolts(run["vref"]), color=line.get_color(), linestyle="--",
                  linewidth=0.8, label=f"VREF, {picofarads(cload)}")
    for edge in STEP_EDGES_US:
        axes.axvline(edge, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (mV)")
    axes.legend(fontsize=6)
    title = f"buf_step bench at {BUFFER_CORNER}, 1 uA sourced from 100 us to 1.1 ms (dotted)"
    finish(plt, figure, axes, f"{title}\n{RUN_NOTE}", os.path.join(doc, "buf_step.png"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder that `make plots` ran signoff sim into")
    parser.add_argument("--doc", default="doc")
    options = parser.parse_args()

    # every curve read before any figure is drawn
    try:
        mission = {corner: mission_curves(os.path.join(options.runs, "corners"), corner) for corner in CORNERS}
        startup = {corner: startup_curves(os.path.join(options.runs, "corners"), corner) for corner in CORNERS}
        codes = {corner: code_outputs(os.path.join(options.runs, "codes"), corner) for corner in CORNERS}
        loop = {cload: loop_curves(os.path.join(options.runs, "buf_loop"), cload) for cload in LOADS}
        step = {cload: step_curves(os.path.join(options.runs, "buf_step"), cload) for cload in LOADS}
        target_v = trimrun.read_target()
    except (PlotError, trimrun.BenchError, OSError) as problem:
        print(f"plot_curves: {problem}", file=sys.stderr)
        sys.exit(1)

    draw(options.doc, mission, codes, startup, target_v)
    draw_buffer(options.doc, loop, step)


if __name__ == "__main__":
    main()
