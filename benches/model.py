#!/usr/bin/env python3
# ============================================================================
# model.py : model fit at the corner, and agreement with transistors
# ============================================================================
import os
import subprocess

import modelfit
import trimrun

CODES = range(trimrun.CODES)
FIT_TEMPERATURES = (0.0, 27.0, 70.0)
SLOPE_TEMPERATURES = tuple(t for t in FIT_TEMPERATURES if t != modelfit.FIT_TEMP)
CODE_CHECK_TEMPERATURES = (0.0, 70.0)
FIT_SUPPLIES = (1.4, 1.8)
SWEEP_TEMPERATURES = tuple(float(t) for t in range(0, 71, 10))
SWEEP_SUPPLIES = (1.4, 1.5, 1.6, 1.7, 1.8)
CENTRE = modelfit.CENTRE_CODE
BUFFER_LOADS = (0.0, 1e-6)
BUFFER_CHECK_LOAD = 0.5e-6
BUFFER_CHECK_TEMPERATURES = (0.0, 70.0)
TEMPCO_CODES = (0, 4, 9, 16, 32, 57, 63, 64, 80, 87, 93, 99, 110, 127)
TEMPCO_TEMPERATURES = tuple(float(temp) for temp in trimrun.TEMPERATURES)

# An operating point takes the dc value of 0, while ngspice's transient
# fallback takes the waveform, so a point that reads 1 here came from it.
SENTINEL = "vfallback fallback 0 dc 0 pwl(0 1 1 1)"


def range_fit_codes():
    """The code fit's codes and the centre code, in range 1."""
    return tuple(modelfit.RANGE_CODE | code for code in modelfit.CODE_FIT_CODES + (CENTRE,))


def fit_points():
    codes = modelfit.CODE_FIT_CODES + (CENTRE,) + range_fit_codes()
    points = [(code, modelfit.FIT_VDD, modelfit.FIT_TEMP) for code in codes]
    points += [(CENTRE, modelfit.FIT_VDD, temp) for temp in FIT_TEMPERATURES]
    points += [(CENTRE, vdd, modelfit.FIT_TEMP) for vdd in FIT_SUPPLIES]
    points += [(code, modelfit.FIT_VDD, temp) for temp in SLOPE_TEMPERATURES for code in codes]
    return points


def code_points(vdd, temp):
    """Every code of both ranges at the corner's own supply and temperature, then at 1.6 V at 0 C and 70 C."""
    conditions = dict.fromkeys([(vdd, temp)] + [(modelfit.FIT_VDD, t) for t in CODE_CHECK_TEMPERATURES])
    return [(code, v, t) for v, t in conditions for code in CODES]


def sweep_points(vdd, temp):
    """The centre code over the temperature sweep at 1.6 V and over the supply sweep at the corner's own temperature."""
    points = [(CENTRE, modelfit.FIT_VDD, t) for t in SWEEP_TEMPERATURES]
    return points + [(CENTRE, v, temp) for v in SWEEP_SUPPLIES]


def tempco_points():
    """The tempco codes over the mission bench's temperatures at 1.6 V."""
    return [(code, modelfit.FIT_VDD, t) for code in TEMPCO_CODES for t in TEMPCO_TEMPERATURES]


def comparison_points(vdd, temp):
    """Every point that the model is compared on: the code points, the sweeps, then the tempco points."""
    return code_points(vdd, temp) + sweep_points(vdd, temp) + tempco_points()


def buffer_fit_points():
    """The centre code at the fit supply and temperature, at each fit load."""
    return [(modelfit.FIT_VDD, modelfit.FIT_TEMP, load) for load in BUFFER_LOADS]


def buffer_check_points(vdd, temp):
    """Half the fit load at the corner's own supply and temperature, then no load at both ends of the temperature range."""
    return [(vdd, temp, BUFFER_CHECK_LOAD)] + [(vdd, t, 0.0) for t in BUFFER_CHECK_TEMPERATURES]


def direct(values, count):
    """A bench error unless every operating point converged without the transient fallback."""
    sentinels = trimrun.need(values, *[f"fallback_point{index}" for index in range(count)])
    fell_back = [index for index, value in enumerate(sentinels) if value > 0.5]
    if fell_back:
        raise trimrun.BenchError(f"operating points {fell_back} came from ngspice's transient fallback")


def deck(env, root, points):
    """Operating points of the whole macro, comparator off, one for each distinct point."""
    steps = []
    for index, (code, vdd, temp) in enumerate(points):
        steps.append(f"alter vdd dc = {vdd}")
        steps += [f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(trimrun.BITS)]
        steps += [f"option temp = {temp}", "op", "let value = v(vref)", f"echo vref_point{index} = $&value",
                  "let value = v(fallback)", f"echo fallback_point{index} = $&value", "destroy"]
    return f"""* model: block simulations for the real-number model
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {root}/spice/maavr_top.spice

xtop  vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en vref_buf maavr_top
rbuf_en buf_en 0 1k          $ buffer off
cl    vref 0 2p
vdd   vdd 0 {modelfit.FIT_VDD}
{trimrun.code_sources(0, modelfit.FIT_VDD)}
ren   cmp_en 0 1k
rvt   vtrim 0 10meg
{SENTINEL}

.control
let value = 0
{chr(10).join(steps)}
.endc
.end
"""


def buffer_deck(env, root, points):
    """Operating points of the macro with BUF_EN high at the centre code, one for each supply, temperature and load."""
    steps = []
    for index, (vdd, temp, load) in enumerate(points):
        steps.append(f"alter vdd dc = {vdd}")
        steps += [f"alter vb{bit} dc = {vdd if CENTRE >> bit & 1 else 0}" for bit in range(trimrun.BITS)]
        steps += [f"alter iload dc = {load}", f"option temp = {temp}", "op",
                  f"let buf_vref_point{index} = v(vref)", f"let buf_out_point{index} = v(vref_buf)",
                  f"let fallback_point{index} = v(fallback)",
                  f"print buf_vref_point{index} buf_out_point{index} fallback_point{index}", "destroy"]
    return f"""* model buffer: VREF_BUF at the centre code under a DC load
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {root}/spice/maavr_top.spice

xtop  vdd 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en vref_buf maavr_top
rbuf_en buf_en vdd 1k        $ buffer on
cl    vref 0 2p
cl_buf vref_buf 0 2p
iload vref_buf 0 0           $ sourced by vref_buf
vdd   vdd 0 {modelfit.FIT_VDD}
{trimrun.code_sources(CENTRE, modelfit.FIT_VDD)}
ren   cmp_en 0 1k
rvt   vtrim 0 10meg
{SENTINEL}

* Values are printed in full rather than echoed, because 1 uA moves
* VREF_BUF by only a few tenths of a millivolt.
.control
{chr(10).join(steps)}
.endc
.end
"""


def run_model(folder, root, parameters, points):
    """VREF and VREF_BUF of the model in Icarus at each point of code, supply, temperature and load."""
    path = os.path.join(folder, "model_points.txt")
    with open(path, "w") as handle:
        handle.writelines(f"{code} {vdd} {temp} {load}\n" for code, vdd, temp, load in points)
    image = os.path.join(folder, "model_points.vvp")
    overrides = [f"-Pmodel_points.{name}={value!r}" for name, value in parameters.items()]
    sources = [os.path.join(root, "model", "maavr_model.sv"), os.path.join(root, "benches", "model_points.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", *overrides, "-o", image, *sources], check=True, cwd=folder)
    done = subprocess.run(["vvp", "-n", image, f"+points={path}"], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise trimrun.BenchError(f"model run failed: {(done.stdout + done.stderr).strip()[-300:]}")
    values = trimrun.parse_values(done.stdout.splitlines())
    vref = trimrun.need(values, *[f"model_point{index}" for index in range(len(points))])
    return vref, trimrun.need(values, *[f"model_buf_point{index}" for index in range(len(points))])


def main():
    env = trimrun.environment()
    root = os.getcwd()
    folder = env["SIGNOFF_DIR"]
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])

    # block simulations
    wanted = fit_points() + comparison_points(vdd, temp)
    distinct = list(dict.fromkeys(wanted))
    run = trimrun.run_ngspice(folder, "model", deck(env, root, distinct))
    direct(run, len(distinct))
    simulated = dict(zip(distinct, trimrun.need(run, *[f"vref_point{index}" for index in range(len(distinct))])))

    # buffer at the centre code
    wanted = buffer_fit_points() + buffer_check_points(vdd, temp)
    distinct = list(dict.fromkeys(wanted))
    run = trimrun.run_ngspice(folder, "model_buffer", buffer_deck(env, root, distinct))
    direct(run, len(distinct))
    buffered = {point: trimrun.need(run, f"buf_vref_point{index}", f"buf_out_point{index}")
                for index, point in enumerate(distinct)}

    # fit
    at_fit = {code: simulated[(code, modelfit.FIT_VDD, modelfit.FIT_TEMP)] for code in modelfit.CODE_FIT_CODES}
    centre = simulated[(CENTRE, modelfit.FIT_VDD, modelfit.FIT_TEMP)]
    slope, share = modelfit.fit_code_term(at_fit, centre)
    range_slope = modelfit.fit_range_slope(
        {code: simulated[(code, modelfit.FIT_VDD, modelfit.FIT_TEMP)] for code in range_fit_codes()}, centre, slope, share)
    v0, a1, a2 = modelfit.fit_temperature(
        list(FIT_TEMPERATURES), [simulated[(CENTRE, modelfit.FIT_VDD, t)] for t in FIT_TEMPERATURES])
    centres = {t: simulated[(CENTRE, modelfit.FIT_VDD, t)] for t in SLOPE_TEMPERATURES}
    code_temperature_slope = modelfit.fit_code_temperature(
        {(code, t): simulated[(code, modelfit.FIT_VDD, t)] for code in modelfit.CODE_FIT_CODES for t in SLOPE_TEMPERATURES},
        centres, slope, share)
    range_code_temperature_slope, range_temperature_slope = modelfit.fit_range_temperature(
        {(code, t): simulated[(code, modelfit.FIT_VDD, t)] for code in range_fit_codes() for t in SLOPE_TEMPERATURES},
        centres, slope, share, range_slope)
    supply_slope = modelfit.fit_supply(
        list(FIT_SUPPLIES), [simulated[(CENTRE, v, modelfit.FIT_TEMP)] for v in FIT_SUPPLIES])
    vos, rout = modelfit.fit_buffer(
        list(BUFFER_LOADS), *zip(*[buffered[point] for point in buffer_fit_points()]))
    parameters = {"V0": v0, "M": slope, "MR": range_slope, "KM": code_temperature_slope, "KM1": range_code_temperature_slope,
                  "KR": range_temperature_slope, "E": share, "A1": a1, "A2": a2, "S": supply_slope, "VOS": vos, "ROUT": rout}

    # model against transistors
    codes, sweeps = code_points(vdd, temp), sweep_points(vdd, temp)
    points = comparison_points(vdd, temp)
    checks = buffer_check_points(vdd, temp)
    model, model_buffered = run_model(folder, root, parameters,
                                      [point + (0.0,) for point in points] + [(CENTRE,) + point for point in checks])
    by_point = dict(zip(points, model))
    error = modelfit.largest_difference_mv([by_point[point] for point in codes], [simulated[point] for point in codes])
    sweep_error = modelfit.largest_difference_mv([by_point[point] for point in sweeps], [simulated[point] for point in sweeps])
    buffer_error = modelfit.largest_difference_mv(model_buffered[len(points):], [buffered[point][1] for point in checks])
    tempco_error, tempco_code = modelfit.largest_tempco_difference_ppm(
        TEMPCO_TEMPERATURES,
        {code: [by_point[(code, modelfit.FIT_VDD, t)] for t in TEMPCO_TEMPERATURES] for code in TEMPCO_CODES},
        {code: [simulated[(code, modelfit.FIT_VDD, t)] for t in TEMPCO_TEMPERATURES] for code in TEMPCO_CODES})

    print(f"model_v0_v = {v0:.6f}")
    print(f"model_m = {slope:.5f}")
    print(f"model_mr = {range_slope:.5f}")
    print(f"model_km_ppm_per_c = {code_temperature_slope * 1e6:.3f}")
    print(f"model_km1_ppm_per_c = {range_code_temperature_slope * 1e6:.3f}")
    print(f"model_kr_ppm_per_c = {range_temperature_slope * 1e6:.3f}")
    print(f"model_e = {share:.6e}")
    print(f"model_a1_uv_per_c = {a1 * 1e6:.4f}")
    print(f"model_a2_nv_per_c2 = {a2 * 1e9:.4f}")
    print(f"model_s_mv_per_v = {supply_slope * 1e3:.4f}")
    print(f"buf_vos_mv = {vos * 1e3:.4f}")
    print(f"buf_rout_ohm = {rout:.2f}")
    print(f"error_mv = {error:.4f}")
    print(f"sweep_error_mv = {sweep_error:.4f}")
    print(f"buf_error_mv = {buffer_error:.4f}")
    print(f"tempco_error_ppm = {tempco_error:.2f}")
    print(f"tempco_error_code = {tempco_code}")


def guarded():
    try:
        main()
    except modelfit.FitError as problem:
        raise trimrun.BenchError(str(problem))


if __name__ == "__main__":
    trimrun.main_guard(guarded)
