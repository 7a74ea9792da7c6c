#!/usr/bin/env python3
# ============================================================================
# mission.py : trim at 27 C and 1.6 V, then mission-mode sweeps
# ============================================================================
import os

import trimrun

TRIM_VDD = 1.6
TRIM_TEMP = 27
STOP_US = trimrun.edge_us(trimrun.DONE_EDGE + 2)


def main():
    env = trimrun.environment()
    root = os.getcwd()
    folder = env["SIGNOFF_DIR"]
    temp = float(env["SIGNOFF_TEMP"])

    # trim by the logic
    run = trimrun.run_ngspice(folder, "trim", trimrun.trim_deck(env, root, TRIM_VDD, TRIM_TEMP, STOP_US))
    code, vref_reset, _ = trimrun.trim_result(run, TRIM_VDD)

    # mission mode at that code
    sweep = trimrun.run_ngspice(folder, "mission", trimrun.mission_deck(env, root, code, TRIM_VDD, temp))
    centre, trimmed = trimrun.need(sweep, "vref_centre", "vref_trimmed")
    trimrun.same_sample(vref_reset, centre)
    over_temp = trimrun.need(sweep, *[f"temp_out{point}" for point in range(len(trimrun.TEMPERATURES))])
    over_supply = trimrun.need(sweep, *[f"line_out{point}" for point in range(len(trimrun.SUPPLIES))])
    nominal = over_supply[trimrun.SUPPLIES.index(TRIM_VDD)]
    buf_over_temp = trimrun.need(sweep, *[f"temp_buf_out{point}" for point in range(len(trimrun.TEMPERATURES))])
    buf_over_supply = trimrun.need(sweep, *[f"line_buf_out{point}" for point in range(len(trimrun.SUPPLIES))])
    buf_nominal = buf_over_supply[trimrun.SUPPLIES.index(TRIM_VDD)]

    print(f"code = {code}")
    print(f"vref_trimmed_v = {trimmed:.6f}")
    print(f"tc_ppm = {trimrun.box_tempco_ppm(trimrun.TEMPERATURES, over_temp):.3f}")
    print(f"ls_pct_per_v = {trimrun.line_pct_per_v(trimrun.SUPPLIES, over_supply, nominal):.4f}")
    print(f"buf_tc_ppm = {trimrun.box_tempco_ppm(trimrun.TEMPERATURES, buf_over_temp):.3f}")
    print(f"buf_ls_pct_per_v = {trimrun.line_pct_per_v(trimrun.SUPPLIES, buf_over_supply, buf_nominal):.4f}")


if __name__ == "__main__":
    trimrun.main_guard(main)
