#!/usr/bin/env python3
# ============================================================================
# model.py : model fit at the corner, and agreement with transistors
# ============================================================================
import os
import subprocess

import modelfit
import trimrun

CODES = range(64)
FIT_TEMPERATURES = (0.0, 27.0, 70.0)
FIT_SUPPLIES = (1.4, 1.8)
SWEEP_TEMPERATURES = tuple(float(t) for t in range(0, 71, 10))
SWEEP_SUPPLIES = (1.4, 1.5, 1.6, 1.7, 1.8)
CENTRE = modelfit.CENTRE_CODE


def fit_points():
    points = [(code, modelfit.FIT_VDD, modelfit.FIT_TEMP) for code in modelfit.CODE_FIT_CODES + (CENTRE,)]
    points += [(CENTRE, modelfit.FIT_VDD, temp) for temp in FIT_TEMPERATURES]
    points += [(CENTRE, vdd, modelfit.FIT_TEMP) for vdd in FIT_SUPPLIES]
    return points


def comparison_points(vdd, temp):
    """All codes at the corner's own supply and temperature, then code 20 over both sweeps."""
    points = [(code, vdd, temp) for code in CODES]
    points += [(CENTRE, modelfit.FIT_VDD, t) for t in SWEEP_TEMPERATURES]
    points += [(CENTRE, v, temp) for v in SWEEP_SUPPLIES]
    return points


def deck(env, root, points):
    """Operating points of the whole macro, comparator off, one for each distinct point."""
    steps = []
    for index, (code, vdd, temp) in enumerate(points):
        steps.append(f"alter vdd dc = {vdd}")
        steps += [f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(trimrun.BITS)]
        steps += [f"option temp = {temp}", "op", "let value = v(vref)", f"echo vref_point{index} = $&value", "destroy"]
    return f"""* model: block simulations for the real-number model
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {root}/spice/maavr_top.spice

xtop  vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 cmp_en cmp_out buf_en vref_buf maavr_top
rbuf_en buf_en 0 1k          $ buffer off
cl    vref 0 2p
vdd   vdd 0 {modelfit.FIT_VDD}
{trimrun.code_sources(0, modelfit.FIT_VDD)}
ren   cmp_en 0 1k
rvt   vtrim 0 10meg

.control
let value = 0
{chr(10).join(steps)}
.endc
.end
"""


def run_model(folder, root, parameters, points):
    """The model in Icarus at each point, with the fitted parameters."""
    path = os.path.join(folder, "model_points.txt")
    with open(path, "w") as handle:
        handle.writelines(f"{code} {vdd} {temp}\n" for code, vdd, temp in points)
    image = os.path.join(folder, "model_points.vvp")
    overrides = [f"-Pmodel_points.{name}={value!r}" for name, value in parameters.items()]
    sources = [os.path.join(root, "model", "maavr_model.sv"), os.path.join(root, "benches", "model_points.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", *overrides, "-o", image, *sources], check=True, cwd=folder)
    done = subprocess.run(["vvp", "-n", image, f"+points={path}"], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise trimrun.BenchError(f"model run failed: {(done.stdout + done.stderr).strip()[-300:]}")
    values = trimrun.parse_values(done.stdout.splitlines())
    return trimrun.need(values, *[f"model_point{index}" for index in range(len(points))])


def main():
    env = trimrun.environment()
    root = os.getcwd()
    folder = env["SIGNOFF_DIR"]
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])

    # block simulations
    wanted = fit_points() + comparison_points(vdd, temp)
    distinct = list(dict.fromkeys(wanted))
    run = trimrun.run_ngspice(folder, "model", deck(env, root, distinct))
    simulated = dict(zip(distinct, trimrun.need(run, *[f"vref_point{index}" for index in range(len(distinct))])))

    # fit
    at_fit = {code: simulated[(code, modelfit.FIT_VDD, modelfit.FIT_TEMP)] for code in modelfit.CODE_FIT_CODES}
    centre = simulated[(CENTRE, modelfit.FIT_VDD, modelfit.FIT_TEMP)]
    slope, share = modelfit.fit_code_term(at_fit, centre)
    v0, a1, a2 = modelfit.fit_temperature(
        list(FIT_TEMPERATURES), [simulated[(CENTRE, modelfit.FIT_VDD, t)] for t in FIT_TEMPERATURES])
    supply_slope = modelfit.fit_supply(
        list(FIT_SUPPLIES), [simulated[(CENTRE, v, modelfit.FIT_TEMP)] for v in FIT_SUPPLIES])
    parameters = {"V0": v0, "M": slope, "E": share, "A1": a1, "A2": a2, "S": supply_slope}

    # model against transistors
    points = comparison_points(vdd, temp)
    model = run_model(folder, root, parameters, points)
    transistors = [simulated[point] for point in points]
    codes = len(CODES)
    error = modelfit.largest_difference_mv(model[:codes], transistors[:codes])
    sweep_error = modelfit.largest_difference_mv(model[codes:], transistors[codes:])

    print(f"model_v0_v = {v0:.6f}")
    print(f"model_m = {slope:.5f}")
    print(f"model_e = {share:.6e}")
    print(f"model_a1_uv_per_c = {a1 * 1e6:.4f}")
    print(f"model_a2_nv_per_c2 = {a2 * 1e9:.4f}")
    print(f"model_s_mv_per_v = {supply_slope * 1e3:.4f}")
    print(f"error_mv = {error:.4f}")
    print(f"sweep_error_mv = {sweep_error:.4f}")


def guarded():
    try:
        main()
    except modelfit.FitError as problem:
        raise trimrun.BenchError(str(problem))


if __name__ == "__main__":
    trimrun.main_guard(guarded)
