#!/usr/bin/env python3
# ============================================================================
# system.py : whole circuit trimmed by its logic, one sample
# ============================================================================
import argparse
import os

import trimrun

STOP_US = trimrun.edge_us(trimrun.START_EDGE + 18)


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

    # trim by the logic
    run = trimrun.run_ngspice(folder, "trim", trimrun.trim_deck(env, root, vdd, temp, STOP_US, start))
    samples = trimrun.need(run, *[f"cmp_sample{index}" for index in range(trimrun.BITS)])
    unknown = trimrun.unknown_samples(samples, vdd)
    if unknown:
        raise trimrun.BenchError(f"cmp_out unknown at sampling edges {unknown}")
    done, cmp_en = trimrun.need(run, "done_end", "cmp_en_end")
    if done < 0.7 * vdd or cmp_en > 0.3 * vdd:
        raise trimrun.BenchError(f"search did not finish: done {done:.2f} V, cmp_en {cmp_en:.2f} V")
    code = trimrun.bits_to_code(trimrun.need(run, *[f"code{bit}_end" for bit in range(trimrun.BITS)]), vdd)
    vref_end, vref_reset = trimrun.need(run, "vref_end", "vref_reset")

    # same sample in both decks
    if abs(vref_reset - outputs[20]) > 0.5e-3:
        raise trimrun.BenchError(f"reset output {vref_reset:.5f} V differs from the reference {outputs[20]:.5f} V at code 20")

    smallest = min(abs(overdrive_mv[trial]) for trial in trimrun.visited(code))
    print(f"code = {code}")
    print(f"code_expected = {min(expected)}")
    print(f"code_error = {trimrun.code_error(code, expected)}")
    print(f"overdrive_min_mv = {smallest:.4f}")
    print(f"offset_mv = {offset_mv:.4f}")
    print(f"vref_end_v = {vref_end:.6f}")
    print(f"error_pct = {trimrun.error_pct(vref_end, target):.4f}")


if __name__ == "__main__":
    trimrun.main_guard(main)
