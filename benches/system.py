#!/usr/bin/env python3
# ============================================================================
# system.py : whole circuit trimmed by its logic, one sample
# ============================================================================
import argparse
import os

import trimrun

STOP_US = trimrun.edge_us(trimrun.DONE_EDGE + 6)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--start", choices=sorted(trimrun.LOGIC_LIBRARIES), default="reset")
    start = parser.parse_args().start
    env = trimrun.environment()
    root = os.getcwd()
    folder = env["SIGNOFF_DIR"]
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    target = trimrun.read_target(root)

    # reference at DC
    reference = trimrun.run_ngspice(folder, "reference", trimrun.reference_deck(env, root, vdd, temp))
    outputs = trimrun.need(reference, *[f"vref_code{code}" for code in range(trimrun.CODES)])
    offset_mv, = trimrun.need(reference, "trip_offset_mv")
    overdrive_mv = [1000 * (target - output) - offset_mv for output in outputs]
    expected = trimrun.reference_codes(overdrive_mv)

    # trim by the logic, same sample as the reference
    run = trimrun.run_ngspice(folder, "trim", trimrun.trim_deck(env, root, vdd, temp, STOP_US, start))
    code, vref_reset, vref_end = trimrun.trim_result(run, vdd)
    trimrun.same_sample(vref_reset, outputs[trimrun.CENTRE_CODE])
    vref_buf_end = trimrun.buffered_end(run, vref_end)

    smallest = min(abs(overdrive_mv[trial]) for trial in trimrun.visited(code))
    print(f"code = {code}")
    print(f"range = {code >> trimrun.RANGE_BIT}")
    print(f"code_expected = {min(expected)}")
    print(f"trim_failure = {int(trimrun.is_trim_failure(code))}")
    print(f"code_error = {trimrun.code_error(code, expected)}")
    print(f"overdrive_min_mv = {smallest:.4f}")
    print(f"offset_mv = {offset_mv:.4f}")
    print(f"vref_untrimmed_v = {outputs[trimrun.CENTRE_CODE]:.6f}")
    print(f"vref_end_v = {vref_end:.6f}")
    print(f"error_pct = {trimrun.error_pct(vref_end, target):.4f}")
    print(f"vref_buf_end_v = {vref_buf_end:.6f}")
    print(f"buf_offset_mv = {1000 * (vref_buf_end - vref_end):.4f}")
    print(f"buf_error_pct = {trimrun.error_pct(vref_buf_end, target):.4f}")


if __name__ == "__main__":
    trimrun.main_guard(main)
