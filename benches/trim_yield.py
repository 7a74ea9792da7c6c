#!/usr/bin/env python3
# ============================================================================
# trim_yield.py : long record of trim error and yield on the model
# ============================================================================
"""Seeded draws of the real-number model, trimmed by maavr_trim in Icarus.

Each draw moves the model's output by a mismatch shift and gives the
comparator an offset, with the spreads that the system bench measured over
its samples at that corner. The record at tt is run again with the kit's
global threshold spread added. A trim failure is range 0 at code 0 or range 1
at code 63 only, and a draw passes the trim when it is no trim failure and its
trimmed VREF lies within 2 % of the target.

The buffered output of a draw is its trimmed VREF plus an offset of the
buffer, drawn from the mean and sigma of buf_offset_mv over the same samples.
That mean holds the buffer's systematic offset, so the model's own Vos is
left out. The trim itself sees VREF only and is the same in both yields.

The trim sees pure threshold shifts: the corner's model at 27 C and 1.6 V
plus the draw's shift. The tempco after trim is the box method over 0 C to
70 C in steps of 5 C at 1.6 V, on the trimmed VREF moved by the model's
temperature terms (A1, A2, and UT through M and MR with their temperature
slopes KM, KM1 and KR) at the draw's range and code. It is judged under two
slope models:

- interpolated: the draw's M, MR, KM, KM1, KR, A1 and A2 are the record
  corner's fit moved by w times (skew fit - tt fit), where the skew corner is
  the one of sf and fs whose untrimmed output at 27 C lies on the side of tt
  that the draw's shift takes the output to, and w is the shift over that
  corner's untrimmed offset (V0 of the skew fit less V0 of tt). w is linear
  in the shift and not clipped, so a shift beyond a skew corner's offset
  extrapolates its slope.
  At tt the draw's terms run from the tt fit at no shift to the skew fit at
  the skew corner's own offset.
- pure shift: every draw keeps the record corner's own fit, so its tempco is
  that of the corner's model at its code plus a constant shift.

Every yield is judged against 99.7 %, and one that falls short is printed with
the count of its failing draws that miss each limit."""

import argparse
import collections
import glob
import math
import os
import re
import statistics
import subprocess
import sys

import modelfit
import trimrun

CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
SKEW_CORNERS = ("sf", "fs")
DRAWS = 10000
SEEDS = {"tt": 101, "ss_cold": 102, "ff_hot": 103, "tt_global": 104, "sf": 105, "fs": 106}
BUFFER_SEEDS = {"tt": 201, "ss_cold": 202, "ff_hot": 203, "tt_global": 204, "sf": 205, "fs": 206}
ERROR_LIMIT_PCT = 2.0
TEMPCO_LIMIT_PPM = 180.0
YIELD_TARGET_PCT = 99.7
TEMPCO_TEMPERATURES = tuple(float(temp) for temp in trimrun.TEMPERATURES)
MIN_SAMPLES = 10
CORNER_FILE = os.path.join("model", "maavr_corners.svh")
FIT_KEYS = ("V0", "M", "MR", "KM", "KM1", "KR", "E", "A1", "A2")
SLOPE_KEYS = ("M", "MR", "KM", "KM1", "KR", "A1", "A2")

# global threshold sigmas listed in the kit's statistics block, in mV
NFET_VTH_SIGMA_MV = 6.0
NATIVE_VTH_SIGMA_MV = 6.0 * 1.37
GLOBAL_SIGMA_MV = math.hypot(NFET_VTH_SIGMA_MV, NATIVE_VTH_SIGMA_MV)

DRAW_LINE = re.compile(r"^draw (\d+) code (\d+) range (\d+) native (\d+) shift_mv (\S+) offset_mv (\S+)"
                       r" untrimmed_v (\S+) trimmed_v (\S+) buffer_mv (\S+) buffered_v (\S+)$")
DEFINE_LINE = re.compile(r"^`define\s+MAAVR_MODEL_(\w+)\s+(.*)$")
PARAMETER = re.compile(r"^\.(\w+)\(([^()]*)\)$")

Draw = collections.namedtuple("Draw", "code shift untrimmed trimmed buffered")


# ----------------------------------------------------------------------------
# spreads from the system bench
# ----------------------------------------------------------------------------

def sample_spreads(runs, corner):
    """Over one corner's samples, in mV: sigmas of the untrimmed output and the comparator offset, then mean and sigma of the buffer offset."""
    # a temperature given with --at names the folder 27.0, a row's at names it 27
    logs = sorted(path for temp in ("27", "27.0") for path in
                  glob.glob(os.path.join(runs, "spec", "system", f"{corner}_temp_{temp}_sample_*", "command.log")))
    if len(logs) < MIN_SAMPLES:
        raise trimrun.BenchError(f"{len(logs)} system samples at {corner}, at least {MIN_SAMPLES} needed")
    untrimmed, offsets, buffers = [], [], []
    for path in logs:
        with open(path) as handle:
            values = trimrun.parse_values(handle.read().splitlines())
        try:
            output, offset, buffer = trimrun.need(values, "vref_untrimmed_v", "offset_mv", "buf_offset_mv")
        except trimrun.BenchError as problem:
            raise trimrun.BenchError(f"{path}: {problem}")
        untrimmed.append(1000 * output)
        offsets.append(offset)
        buffers.append(buffer)
    return (statistics.stdev(untrimmed), statistics.stdev(offsets), statistics.fmean(buffers), statistics.stdev(buffers),
            len(logs))


# ----------------------------------------------------------------------------
# corner fits
# ----------------------------------------------------------------------------

def corner_fits(lines):
    """The model parameters of each corner from the lines of model/maavr_corners.svh; a corner or parameter missing is an error."""
    fits = {}
    for line in lines:
        match = DEFINE_LINE.match(line.strip())
        if not match:
            continue
        corner = match.group(1).lower()
        if corner in fits:
            raise trimrun.BenchError(f"corner {corner} defined twice")
        parameters = {}
        for field in match.group(2).split(","):
            found = PARAMETER.match(field.strip())
            if not found:
                raise trimrun.BenchError(f"unreadable parameter {field.strip()!r} of corner {corner}")
            try:
                value = float(found.group(2))
            except ValueError:
                raise trimrun.BenchError(f"unreadable value {found.group(2)!r} of corner {corner}")
            if not math.isfinite(value):
                raise trimrun.BenchError(f"{found.group(1)} of corner {corner} is {value}")
            parameters[found.group(1)] = value
        missing = [key for key in FIT_KEYS if key not in parameters]
        if missing:
            raise trimrun.BenchError(f"corner {corner} gives no " + ", ".join(missing))
        fits[corner] = parameters
    missing = [corner for corner in CORNERS if corner not in fits]
    if missing:
        raise trimrun.BenchError("no model fit at " + ", ".join(missing))
    return fits


def read_corner_fits(root):
    path = os.path.join(root, CORNER_FILE)
    if not os.path.isfile(path):
        raise trimrun.BenchError(f"no corner fits at {path}")
    with open(path) as handle:
        return corner_fits(handle.read().splitlines())


# ----------------------------------------------------------------------------
# tempco after trim
# ----------------------------------------------------------------------------

def temperature_excursion(parameters, code, temp_c):
    """The model's output at temp_c less its output at 27 C, at one 7-bit code and 1.6 V."""
    selected, native = modelfit.split_code(code)
    fit_temp = modelfit.FIT_TEMP
    step = temp_c - fit_temp
    code_slope = modelfit.slope_at(parameters["M"], parameters["KM1" if selected else "KM"], temp_c)
    range_slope = modelfit.slope_at(parameters["MR"], parameters["KR"], temp_c)
    return (code_slope * modelfit.code_term(native, parameters["E"], temp_c)
            - parameters["M"] * modelfit.code_term(native, parameters["E"], fit_temp)
            + (range_slope * modelfit.range_term(temp_c) - parameters["MR"] * modelfit.range_term(fit_temp)) * selected
            + parameters["A1"] * step + parameters["A2"] * step ** 2)


def tempco_ppm(parameters, code, trimmed):
    """Box-method tempco of a trimmed output over the mission bench's temperatures at 1.6 V."""
    outputs = [trimmed + temperature_excursion(parameters, code, temp) for temp in TEMPCO_TEMPERATURES]
    return trimrun.box_tempco_ppm(list(TEMPCO_TEMPERATURES), outputs)


def skew_offsets(fits):
    """Untrimmed offset at 27 C of each skew corner against tt, keyed by the sign of the shift that it stands for."""
    offsets = {corner: fits[corner]["V0"] - fits["tt"]["V0"] for corner in SKEW_CORNERS}
    sides = {math.copysign(1.0, offset): corner for corner, offset in offsets.items() if offset != 0}
    if len(sides) != 2:
        raise trimrun.BenchError("sf and fs must lie on opposite sides of tt at 27 C, not "
                                 + ", ".join(f"{corner} {1000 * offset:+.2f} mV" for corner, offset in offsets.items()))
    return {side: (corner, offsets[corner]) for side, corner in sides.items()}


def shifted_slopes(fits, corner, shift):
    """The record corner's fit with its slopes (SLOPE_KEYS) moved towards the skew corner on the side of the shift (V)."""
    parameters = dict(fits[corner])
    if shift == 0:
        return parameters
    skew, offset = skew_offsets(fits)[math.copysign(1.0, shift)]
    weight = shift / offset
    for key in SLOPE_KEYS:
        parameters[key] = fits[corner][key] + weight * (fits[skew][key] - fits["tt"][key])
    return parameters


# ----------------------------------------------------------------------------
# draws
# ----------------------------------------------------------------------------

def parse_draws(lines, expected):
    """Code, shift, untrimmed, trimmed and buffered output of each draw, in order; a short or garbled record is an error."""
    draws = []
    for line in lines:
        if not line.startswith("draw "):
            continue
        match = DRAW_LINE.match(line.strip())
        if not match:
            raise trimrun.BenchError(f"unreadable draw line {line.strip()!r}")
        index, code, selected, native = (int(match.group(group)) for group in range(1, 5))
        if index != len(draws) or not 0 <= code < trimrun.CODES:
            raise trimrun.BenchError(f"draw line out of order or out of range: {line.strip()!r}")
        if selected != code >> modelfit.RANGE_BIT or native != code & (modelfit.RANGE_CODE - 1):
            raise trimrun.BenchError(f"range and native code disagree with the code: {line.strip()!r}")
        try:
            shift, untrimmed, trimmed, buffered = (float(match.group(group)) for group in (5, 7, 8, 10))
        except ValueError:
            raise trimrun.BenchError(f"unreadable draw line {line.strip()!r}")
        if not all(math.isfinite(value) for value in (shift, untrimmed, trimmed, buffered)):
            raise trimrun.BenchError(f"draw line holds a value that is not finite: {line.strip()!r}")
        draws.append(Draw(code, shift / 1000, untrimmed, trimmed, buffered))
    if len(draws) != expected:
        raise trimrun.BenchError(f"{len(draws)} draws, not {expected}")
    return draws


def shortfall(failing):
    """Counts of failing draws that miss each limit, by name, for the draws given as sets of missed limits."""
    counts = collections.Counter(limit for missed in failing for limit in missed)
    return {limit: counts[limit] for limit in ("trim failure", "error", "buffered error", "tempco") if counts[limit]}


def summary(draws, target, fits=None, corner="tt"):
    """Untrimmed, trimmed and buffered error, trim failures and the yields of one record.

    Without fits the tempco is not judged and only the yields on the trim are given."""
    if not draws or target <= 0:
        raise trimrun.BenchError("no draws or no target")
    untrimmed = [(draw.untrimmed - target) / target * 100 for draw in draws]
    failures = [trimrun.is_trim_failure(draw.code) for draw in draws]
    errors = [trimrun.error_pct(draw.trimmed, target) for draw in draws]
    buffered = [trimrun.error_pct(draw.buffered, target) for draw in draws]
    accepted = [index for index, failure in enumerate(failures) if not failure]

    def missed(index, error, label):
        return ({"trim failure"} if failures[index] else set()) | ({label} if error[index] > ERROR_LIMIT_PCT else set())

    judged = {"yield_pct": [missed(index, errors, "error") for index in range(len(draws))],
              "buffered_yield_pct": [missed(index, buffered, "buffered error") for index in range(len(draws))]}
    result = {
        "draws": len(draws),
        "untrimmed_mean_pct": statistics.fmean(untrimmed),
        "untrimmed_sigma_pct": statistics.pstdev(untrimmed),
        "untrimmed_max_pct": max(abs(error) for error in untrimmed),
        "trim_failures": sum(failures),
        "trimmed_max_pct": max(errors[index] for index in accepted) if accepted else float("nan"),
        "trimmed_mean_pct": statistics.fmean(errors[index] for index in accepted) if accepted else float("nan"),
        "buffered_max_pct": max(buffered[index] for index in accepted) if accepted else float("nan"),
    }
    if fits is not None:
        tempcos = {"tempco_yield_pct": [tempco_ppm(shifted_slopes(fits, corner, draw.shift), draw.code, draw.trimmed)
                                        for draw in draws],
                   "shift_tempco_yield_pct": [tempco_ppm(fits[corner], draw.code, draw.trimmed) for draw in draws]}
        for name, values in tempcos.items():
            judged[name] = [missed(index, errors, "error") | ({"tempco"} if value > TEMPCO_LIMIT_PPM else set())
                            for index, value in enumerate(values)]
            result[name.replace("yield_pct", "max_ppm")] = (max(values[index] for index in accepted)
                                                           if accepted else float("nan"))
    for name, limits in judged.items():
        result[name] = 100 * sum(not missed_limits for missed_limits in limits) / len(draws)
        result[name.replace("_pct", "_shortfall")] = shortfall([limit for limit in limits if limit])
    return result


def run_record(folder, root, corner_index, seeds, target, sigmas_mv, buffer_mv, draws=DRAWS):
    """Draws of one record: seeds of the draws and of the buffer, sigmas of mismatch, offset and global shift, and the buffer's mean and sigma."""
    image = os.path.join(folder, "maavr_yield_tb.vvp")
    sources = [os.path.join(root, name) for name in
               ("rtl/maavr_trim.sv", "model/maavr_model.sv", "benches/maavr_corner_models.sv", "benches/maavr_yield_tb.sv")]
    # Icarus takes an undefined macro as empty and warns only, which would
    # leave a corner at the model's default parameters, so any warning stops.
    built = subprocess.run(["iverilog", "-g2012", "-I", os.path.join(root, "model"), "-o", image, *sources],
                           capture_output=True, text=True)
    if built.returncode != 0 or built.stdout.strip() or built.stderr.strip():
        raise trimrun.BenchError(f"yield bench build failed: {(built.stdout + built.stderr).strip()[-300:]}")
    mismatch, offset, global_sigma = (value / 1000 for value in sigmas_mv)
    buffer_mean, buffer_sigma = (value / 1000 for value in buffer_mv)
    seed, buffer_seed = seeds
    arguments = [f"+draws={draws}", f"+seed={seed}", f"+corner={corner_index}", f"+target={target}",
                 f"+sigma_mismatch={mismatch}", f"+sigma_offset={offset}", f"+sigma_global={global_sigma}",
                 f"+buffer_seed={buffer_seed}", f"+buffer_mean={buffer_mean}", f"+sigma_buffer={buffer_sigma}"]
    done = subprocess.run(["vvp", "-n", image, *arguments], capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise trimrun.BenchError(f"yield run failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return parse_draws(done.stdout.splitlines(), draws)


# ----------------------------------------------------------------------------
# record
# ----------------------------------------------------------------------------

YIELDS = (("yield_pct", "on the trim"), ("buffered_yield_pct", "on the trim, buffered"),
          ("tempco_yield_pct", "with the tempco, interpolated slopes"),
          ("shift_tempco_yield_pct", "with the tempco, pure shifts"))


def report(target, draws, rows):
    lines = [f"target {target} V, {draws} draws for each record, error limit {ERROR_LIMIT_PCT} %,"
             f" tempco limit {TEMPCO_LIMIT_PPM:.0f} ppm/C, yield target {YIELD_TARGET_PCT} %",
             "A trim failure is range 0 at code 0 or range 1 at code 63. The trim sees pure threshold shifts.",
             "Tempco after trim: box method, 0 C to 70 C in steps of 5 C at 1.6 V, from the model's temperature terms",
             "at the draw's range and code. tempco_yield_pct interpolates M, MR, KM, KM1, KR, A1 and A2 from the tt fit",
             "towards the sf or fs fit on the side of the draw's shift, linearly with the skew corner's untrimmed offset",
             "at 27 C as the unit; shift_tempco_yield_pct keeps the record corner's own fit (pure shifts).",
             "record     samples  mismatch_mv  offset_mv  buffer_mean_mv  buffer_sigma_mv  global_mv"
             "  untrimmed_mean_pct  untrimmed_sigma_pct  untrimmed_max_pct  trim_failures  trimmed_max_pct"
             "  trimmed_mean_pct  buffered_max_pct  tempco_max_ppm  shift_tempco_max_ppm  yield_pct"
             "  buffered_yield_pct  tempco_yield_pct  shift_tempco_yield_pct"]
    for name, samples, mismatch, offset, buffer_mean, buffer_sigma, global_sigma, result in rows:
        lines.append(f"{name:<10} {samples:>7}  {mismatch:>11.3f}  {offset:>9.3f}  {buffer_mean:>14.3f}  {buffer_sigma:>15.3f}"
                     f"  {global_sigma:>9.2f}  {result['untrimmed_mean_pct']:>18.3f}  {result['untrimmed_sigma_pct']:>19.3f}"
                     f"  {result['untrimmed_max_pct']:>17.3f}  {result['trim_failures']:>13}  {result['trimmed_max_pct']:>15.3f}"
                     f"  {result['trimmed_mean_pct']:>16.3f}  {result['buffered_max_pct']:>16.3f}"
                     f"  {result['tempco_max_ppm']:>14.1f}  {result['shift_tempco_max_ppm']:>20.1f}  {result['yield_pct']:>9.2f}"
                     f"  {result['buffered_yield_pct']:>18.2f}  {result['tempco_yield_pct']:>16.2f}"
                     f"  {result['shift_tempco_yield_pct']:>22.2f}")
    short = []
    for name, *_, result in rows:
        for key, about in YIELDS:
            if result[key] < YIELD_TARGET_PCT:
                counts = ", ".join(f"{limit} {count}" for limit, count in result[key.replace("_pct", "_shortfall")].items())
                short.append(f"{name:<10} {key} {result[key]:.2f} % ({about}) under {YIELD_TARGET_PCT} %,"
                             f" failing draws miss: {counts}")
    if short:
        lines.append("Yields under target (a failing draw may miss more than one limit):")
        lines += short
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder of a signoff sim run of the system bench with samples")
    parser.add_argument("folder", help="folder for the record")
    parser.add_argument("--draws", type=int, default=DRAWS, help="draws for each record")
    options = parser.parse_args()
    if options.draws < 1:
        raise trimrun.BenchError(f"{options.draws} draws")
    root = os.getcwd()
    os.makedirs(options.folder, exist_ok=True)
    target = trimrun.read_target(root)
    fits = read_corner_fits(root)

    rows = []
    for index, corner in enumerate(CORNERS):
        mismatch, offset, buffer_mean, buffer_sigma, samples = sample_spreads(options.runs, corner)
        records = [(corner, 0.0)] + ([("tt_global", GLOBAL_SIGMA_MV)] if corner == "tt" else [])
        for name, global_sigma in records:
            draws = run_record(options.folder, root, index, (SEEDS[name], BUFFER_SEEDS[name]), target,
                               (mismatch, offset, global_sigma), (buffer_mean, buffer_sigma), options.draws)
            rows.append((name, samples, mismatch, offset, buffer_mean, buffer_sigma, global_sigma,
                         summary(draws, target, fits, corner)))

    text = report(target, options.draws, rows)
    with open(os.path.join(options.folder, "summary.txt"), "w") as handle:
        handle.write(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    trimrun.main_guard(main)
