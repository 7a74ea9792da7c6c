#!/usr/bin/env python3
# ============================================================================
# trim_yield.py : long record of trim error and yield on the model
# ============================================================================
"""Seeded draws of the real-number model, trimmed by maavr_trim in Icarus.

Each draw moves the model's output by a mismatch shift and gives the
comparator an offset, with the spreads that the system bench measured over
its samples at that corner. The record at tt is run again with the kit's
global threshold spread added.

The buffered output of a draw is its trimmed VREF plus an offset of the
buffer, drawn from the mean and sigma of buf_offset_mv over the same samples.
That mean holds the buffer's systematic offset, so the model's own Vos is
left out. The trim itself sees VREF only and is the same in both yields."""

import argparse
import glob
import math
import os
import re
import statistics
import subprocess
import sys

import trimrun

CORNERS = ("tt", "ss_cold", "ff_hot")
DRAWS = 10000
SEEDS = {"tt": 101, "ss_cold": 102, "ff_hot": 103, "tt_global": 104}
BUFFER_SEEDS = {"tt": 201, "ss_cold": 202, "ff_hot": 203, "tt_global": 204}
ERROR_LIMIT_PCT = 2.0
MIN_SAMPLES = 10

# global threshold sigmas listed in the kit's statistics block, in mV
NFET_VTH_SIGMA_MV = 6.0
NATIVE_VTH_SIGMA_MV = 6.0 * 1.37
GLOBAL_SIGMA_MV = math.hypot(NFET_VTH_SIGMA_MV, NATIVE_VTH_SIGMA_MV)

DRAW_LINE = re.compile(r"^draw (\d+) code (\d+) shift_mv (\S+) offset_mv (\S+) untrimmed_v (\S+) trimmed_v (\S+)"
                       r" buffer_mv (\S+) buffered_v (\S+)$")


# ----------------------------------------------------------------------------
# spreads from the system bench
# ----------------------------------------------------------------------------

def sample_spreads(runs, corner):
    """Over one corner's samples, in mV: sigmas of the untrimmed output and the comparator offset, then mean and sigma of the buffer offset."""
    logs = sorted(glob.glob(os.path.join(runs, "spec", "system", f"{corner}_temp_27_sample_*", "command.log")))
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
# draws
# ----------------------------------------------------------------------------

def parse_draws(lines, expected):
    """Code, untrimmed, trimmed and buffered output of each draw, in order; a short or garbled record is an error."""
    draws = []
    for line in lines:
        if not line.startswith("draw "):
            continue
        match = DRAW_LINE.match(line.strip())
        if not match:
            raise trimrun.BenchError(f"unreadable draw line {line.strip()!r}")
        index, code = int(match.group(1)), int(match.group(2))
        if index != len(draws) or not 0 <= code < 64:
            raise trimrun.BenchError(f"draw line out of order or out of range: {line.strip()!r}")
        draws.append((code, float(match.group(5)), float(match.group(6)), float(match.group(8))))
    if len(draws) != expected:
        raise trimrun.BenchError(f"{len(draws)} draws, not {expected}")
    return draws


def summary(draws, target):
    """Untrimmed, trimmed and buffered error, trim failures (code 0 or 63) and both yields within the error limit."""
    if not draws or target <= 0:
        raise trimrun.BenchError("no draws or no target")
    untrimmed = [(before - target) / target * 100 for _, before, _, _ in draws]
    accepted = [draw for draw in draws if 0 < draw[0] < 63]
    trimmed = [abs(after - target) / target * 100 for _, _, after, _ in accepted]
    buffered = [abs(output - target) / target * 100 for _, _, _, output in accepted]
    return {
        "draws": len(draws),
        "untrimmed_mean_pct": statistics.fmean(untrimmed),
        "untrimmed_sigma_pct": statistics.pstdev(untrimmed),
        "untrimmed_max_pct": max(abs(error) for error in untrimmed),
        "trim_failures": len(draws) - len(accepted),
        "trimmed_max_pct": max(trimmed) if trimmed else float("nan"),
        "trimmed_mean_pct": statistics.fmean(trimmed) if trimmed else float("nan"),
        "buffered_max_pct": max(buffered) if buffered else float("nan"),
        "yield_pct": 100 * sum(error <= ERROR_LIMIT_PCT for error in trimmed) / len(draws),
        "buffered_yield_pct": 100 * sum(error <= ERROR_LIMIT_PCT for error in buffered) / len(draws),
    }


def run_record(folder, root, corner_index, seeds, target, sigmas_mv, buffer_mv, draws=DRAWS):
    """Draws of one record: seeds of the draws and of the buffer, sigmas of mismatch, offset and global shift, and the buffer's mean and sigma."""
    image = os.path.join(folder, "maavr_yield_tb.vvp")
    sources = [os.path.join(root, name) for name in
               ("rtl/maavr_trim.sv", "model/maavr_model.sv", "benches/maavr_corner_models.sv", "benches/maavr_yield_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-I", os.path.join(root, "model"), "-o", image, *sources], check=True)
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder of a signoff sim run of the system bench with samples")
    parser.add_argument("folder", help="folder for the record")
    options = parser.parse_args()
    root = os.getcwd()
    os.makedirs(options.folder, exist_ok=True)
    target = trimrun.read_target(root)

    rows = []
    for index, corner in enumerate(CORNERS):
        mismatch, offset, buffer_mean, buffer_sigma, samples = sample_spreads(options.runs, corner)
        records = [(corner, 0.0)] + ([("tt_global", GLOBAL_SIGMA_MV)] if corner == "tt" else [])
        for name, global_sigma in records:
            draws = run_record(options.folder, root, index, (SEEDS[name], BUFFER_SEEDS[name]), target,
                               (mismatch, offset, global_sigma), (buffer_mean, buffer_sigma))
            rows.append((name, samples, mismatch, offset, buffer_mean, buffer_sigma, global_sigma, summary(draws, target)))

    lines = [f"target {target} V, {DRAWS} draws for each record, error limit {ERROR_LIMIT_PCT} %",
             "record     samples  mismatch_mv  offset_mv  buffer_mean_mv  buffer_sigma_mv  global_mv"
             "  untrimmed_mean_pct  untrimmed_sigma_pct  untrimmed_max_pct  trim_failures  trimmed_max_pct"
             "  trimmed_mean_pct  buffered_max_pct  yield_pct  buffered_yield_pct"]
    for name, samples, mismatch, offset, buffer_mean, buffer_sigma, global_sigma, result in rows:
        lines.append(f"{name:<10} {samples:>7}  {mismatch:>11.3f}  {offset:>9.3f}  {buffer_mean:>14.3f}  {buffer_sigma:>15.3f}"
                     f"  {global_sigma:>9.2f}  {result['untrimmed_mean_pct']:>18.3f}  {result['untrimmed_sigma_pct']:>19.3f}"
                     f"  {result['untrimmed_max_pct']:>17.3f}  {result['trim_failures']:>13}  {result['trimmed_max_pct']:>15.3f}"
                     f"  {result['trimmed_mean_pct']:>16.3f}  {result['buffered_max_pct']:>16.3f}  {result['yield_pct']:>9.2f}"
                     f"  {result['buffered_yield_pct']:>18.2f}")
    text = "\n".join(lines) + "\n"
    with open(os.path.join(options.folder, "summary.txt"), "w") as handle:
        handle.write(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    trimrun.main_guard(main)
