# ============================================================================
# test_plot_curves.py : bench logs and decks read back for the plots
# ============================================================================
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import plot_curves  # noqa: E402
from plot_curves import PlotError  # noqa: E402

MISSION_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vref_centre = 0.446725
temp_out0 = 0.447013
temp_out1 = 0.446919
temp_out2 = 0.446845
line_out0 = 0.446392
line_out1 = 0.446479
"""

MISSION_DECK = """option temp=27
dc temp 0 10 5
destroy
option temp=0.0
dc vdd 1.4 1.45 0.05
"""

WAVE = """ time              v(vref)           bias_branch_na
 0.0000000000e+00  3.9759102831e-18  1.9467422832e-21
 1.0000000000e-03  4.4114000000e-01  9.5730000000e+01
 2.0000000000e-03  4.4672440546e-01  9.5720253117e+01
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def test_mission_log_read_back_exactly(tmp_path):
    values = plot_curves.read_values(write(tmp_path, "mission.log", MISSION_LOG))
    assert plot_curves.series(values, "temp_out", 3) == [0.447013, 0.446919, 0.446845]
    assert plot_curves.series(values, "line_out", 2) == [0.446392, 0.446479]


def test_short_or_long_sweep_fails(tmp_path):
    values = plot_curves.read_values(write(tmp_path, "mission.log", MISSION_LOG))
    with pytest.raises(PlotError):
        plot_curves.series(values, "temp_out", 4)
    with pytest.raises(PlotError):
        plot_curves.series(values, "temp_out", 2)


def test_missing_log_fails(tmp_path):
    with pytest.raises(PlotError):
        plot_curves.read_values(str(tmp_path / "mission.log"))


def test_garbled_log_fails(tmp_path):
    garbled = MISSION_LOG.replace("temp_out1 = 0.446919", "temp_out1 = 0.44.6919")
    with pytest.raises(PlotError):
        plot_curves.read_values(write(tmp_path, "mission.log", garbled))


def test_point_printed_twice_fails(tmp_path):
    with pytest.raises(PlotError):
        plot_curves.read_values(write(tmp_path, "mission.log", MISSION_LOG + "temp_out2 = 0.5\n"))


def test_unreadable_point_is_missing(tmp_path):
    values = plot_curves.read_values(write(tmp_path, "mission.log", MISSION_LOG.replace("0.446845", "nan")))
    with pytest.raises(PlotError):
        plot_curves.series(values, "temp_out", 3)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_spice_numbers():
    assert plot_curves.spice_number("2m") == pytest.approx(2e-3)
    assert plot_curves.spice_number("0.5u") == pytest.approx(0.5e-6)
    assert plot_curves.spice_number("27.0") == 27.0
    with pytest.raises(PlotError):
        plot_curves.spice_number("1.6.0")


def test_mission_supply_temperature():
    assert plot_curves.sweep_temperature(MISSION_DECK, "vdd") == 0.0
    with pytest.raises(PlotError):
        plot_curves.sweep_temperature("dc vdd 1.4 1.8 0.05\n", "vdd")


def test_code_curve_from_the_model_bench_points():
    points = plot_curves.model_deck_points(1.6, 27.0)
    outputs = {f"vref_point{index}": 0.4 + code * 1e-3 + (vdd - 1.6) + temp * 1e-6
               for index, (code, vdd, temp) in enumerate(points)}
    curve = plot_curves.code_curve(points, outputs, 1.6, 27.0)
    assert curve[0] == pytest.approx(0.4 + 27e-6)
    assert curve[63] == pytest.approx(0.4 + 63e-3 + 27e-6)


def test_code_curve_needs_every_point_and_no_more():
    points = plot_curves.model_deck_points(1.6, 27.0)
    outputs = {f"vref_point{index}": 0.45 for index in range(len(points))}
    with pytest.raises(PlotError):
        plot_curves.code_curve(points, {**outputs, f"vref_point{len(points)}": 0.45}, 1.6, 27.0)
    del outputs["vref_point3"]
    with pytest.raises(PlotError):
        plot_curves.code_curve(points, outputs, 1.6, 27.0)
    with pytest.raises(PlotError):
        plot_curves.code_curve([(code, 1.6, 27.0) for code in range(63)],
                               {f"vref_point{code}": 0.45 for code in range(63)}, 1.6, 27.0)


def test_startup_deck_conditions():
    deck = ".temp 70\n.param vdd=1.8\n.tran 0.5u 2m\n.param vdd=1.8\n"
    assert plot_curves.deck_conditions(deck) == (1.8, 70.0)
    assert plot_curves.transient_stop(deck) == pytest.approx(2e-3)


# ----------------------------------------------------------------------------
# Start-up waveform
# ----------------------------------------------------------------------------

def test_wave_read_back_exactly(tmp_path):
    time_us, vref, bias_na = plot_curves.read_wave(write(tmp_path, "wave.txt", WAVE), 2e-3)
    assert time_us == [0.0, 1000.0, 2000.0]
    assert vref[2] == 0.44672440546
    assert bias_na[1] == 95.73


def test_cut_short_wave_fails(tmp_path):
    short = "\n".join(WAVE.splitlines()[:3]) + "\n"
    with pytest.raises(PlotError):
        plot_curves.read_wave(write(tmp_path, "wave.txt", short), 2e-3)


def test_garbled_wave_fails(tmp_path):
    for garbled in (WAVE.replace("4.4114000000e-01", "4.41x4e-01"), WAVE.replace("9.5730000000e+01", "nan"),
                    WAVE.replace("bias_branch_na", "i(vdd)"), ""):
        with pytest.raises(PlotError):
            plot_curves.read_wave(write(tmp_path, "wave.txt", garbled), 2e-3)


def test_missing_run_folder_fails(tmp_path):
    (tmp_path / "spec" / "mission" / "tt_vdd_1.6").mkdir(parents=True)
    assert plot_curves.run_folder(str(tmp_path), "mission", "tt").endswith("tt_vdd_1.6")
    with pytest.raises(PlotError):
        plot_curves.run_folder(str(tmp_path), "mission", "ss_cold")


# ----------------------------------------------------------------------------
# Buffer loop gain and load step
# ----------------------------------------------------------------------------

LOOP_WAVE = """ frequency         freq              loop_db           loop_deg
 1.0000000000e-03  1.0000000000e-03  8.0686591126e+01 -1.4396883503e-01
 1.0000000000e+03  1.0000000000e+03  1.2500000000e+01 -9.5000000000e+01
 1.0000000000e+08  1.0000000000e+08 -1.1775103304e+02 -3.5039424499e+02
"""

STEP_WAVE = """ time              v(vref_buf)       v(vref)
 0.0000000000e+00  4.4699123614e-01  4.4672468325e-01
 1.0000000000e-06  3.4300000000e-01  4.4130000000e-01
 2.0000000000e-06  4.4699124290e-01  4.4672469036e-01
"""


def loop_run(runs, folder, pm_deg, gain_scale):
    path = runs / "spec" / "buf_loop" / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(f"dc_gain_db = 80.7\nugf_hz = {pm_deg * 50}\npm_deg = {pm_deg}\ngm_db = 60\n")
    (path / "loop_wave.txt").write_text(LOOP_WAVE.replace("1.2500000000e+01", f"{12.5 * gain_scale:.10e}"))


def step_run(runs, folder, settle_us, dip_v):
    path = runs / "spec" / "buf_step" / folder
    path.mkdir(parents=True)
    (path / "run.log").write_text(f"reg_mv = 0.0085\nsettle_us = {settle_us}\n")
    (path / "run.sp").write_text(".param cload=2p\n.control\ntran 1u 2u\n.endc\n")
    (path / "step_wave.txt").write_text(STEP_WAVE.replace("3.4300000000e-01", f"{dip_v:.10e}"))


def test_loop_wave_read_back_exactly(tmp_path):
    freq, gain_db, phase_deg = plot_curves.read_loop(write(tmp_path, "loop_wave.txt", LOOP_WAVE))
    assert freq == [1e-3, 1e3, 1e8]
    assert gain_db == [80.686591126, 12.5, -117.75103304]
    assert phase_deg[1] == -95.0


def test_garbled_loop_wave_fails(tmp_path):
    dropped = "\n".join(" ".join(line.split()[:3]) for line in LOOP_WAVE.splitlines()) + "\n"
    for garbled in (dropped,
                    LOOP_WAVE.replace("1.2500000000e+01", "1.25x0e+01"),
                    LOOP_WAVE.replace("-9.5000000000e+01", "nan"),
                    LOOP_WAVE.replace("loop_deg", "loop_phase"),
                    LOOP_WAVE.replace(" 1.0000000000e+03  1.0000000000e+03", " 1.0000000000e+03  2.0000000000e+03"),
                    LOOP_WAVE.replace("1.0000000000e+08  1.0000000000e+08", "1.0000000000e-04  1.0000000000e-04"),
                    LOOP_WAVE.splitlines()[0] + "\n",
                    ""):
        with pytest.raises(PlotError):
            plot_curves.read_loop(write(tmp_path, "loop_wave.txt", garbled))


def test_step_wave_read_back_in_us(tmp_path):
    time_us, vref_buf, vref = plot_curves.read_wave(write(tmp_path, "step_wave.txt", STEP_WAVE), 2e-6,
                                                    plot_curves.STEP_COLUMNS)
    assert time_us == [0.0, 1.0, 2.0]
    assert vref_buf[1] == 0.343
    assert vref[1] == 0.4413


def test_garbled_step_wave_fails(tmp_path):
    dropped = "\n".join(" ".join(line.split()[:2]) for line in STEP_WAVE.splitlines()) + "\n"
    for garbled in (dropped, STEP_WAVE.replace("3.4300000000e-01", "3.43.0e-01"),
                    STEP_WAVE.replace("v(vref_buf)       v(vref)", "v(vref)       v(vref_buf)")):
        with pytest.raises(PlotError):
            plot_curves.read_wave(write(tmp_path, "step_wave.txt", garbled), 2e-6, plot_curves.STEP_COLUMNS)
    with pytest.raises(PlotError):
        plot_curves.read_wave(write(tmp_path, "step_wave.txt", STEP_WAVE), 2.1e-3, plot_curves.STEP_COLUMNS)


def test_control_tran_stop():
    deck = ".tran 0.5u 2m\n.control\n* tran 1u 5m in a comment\ntran 1u 2.1m\n.endc\n"
    assert plot_curves.transient_stop(deck) == pytest.approx(2e-3)
    assert plot_curves.transient_stop(deck, "tran") == pytest.approx(2.1e-3)
    with pytest.raises(PlotError):
        plot_curves.transient_stop(".control\ntran 1u 2m\ntran 1u 3m\n.endc\n", "tran")


def test_run_folder_by_conditions(tmp_path):
    for name in ("tt_cload_2p_iload_0.0", "tt_cload_50p_iload_0.0", "tt_cload_50p_iload_1u",
                 "ss_cold_cload_50p_iload_0.0"):
        (tmp_path / "spec" / "buf_loop" / name).mkdir(parents=True)
    found = plot_curves.run_folder(str(tmp_path), "buf_loop", "tt", (("cload", "50p"), ("iload", "0")))
    assert found.endswith("tt_cload_50p_iload_0.0")
    found = plot_curves.run_folder(str(tmp_path), "buf_loop", "tt", (("cload", "50e-12"), ("iload", "1e-6")))
    assert found.endswith("tt_cload_50p_iload_1u")
    assert plot_curves.run_folder(str(tmp_path), "buf_loop", "tt", (("cload", "2p"),)).endswith("tt_cload_2p_iload_0.0")
    for conditions in ((("cload", "50p"),), (("cload", "5p"), ("iload", "0")), (("cap", "50p"),)):
        with pytest.raises(PlotError):
            plot_curves.run_folder(str(tmp_path), "buf_loop", "tt", conditions)


def test_loop_curves_keep_their_load(tmp_path):
    loop_run(tmp_path, "tt_cload_2p_iload_0.0", 97.8, 1.0)
    loop_run(tmp_path, "tt_cload_50p_iload_0.0", 62.9, 2.0)
    small, large = (plot_curves.loop_curves(str(tmp_path), cload) for cload in ("2p", "50p"))
    assert (small["pm_deg"], small["ugf_hz"], small["gain_db"][1]) == (97.8, 4890.0, 12.5)
    assert (large["pm_deg"], large["ugf_hz"], large["gain_db"][1]) == (62.9, 3145.0, 25.0)
    assert large["gm_db"] == 60.0
    assert large["freq"] == [1e-3, 1e3, 1e8]
    assert large["phase_deg"][2] == -350.39424499
    assert plot_curves.picofarads(large["cload"]) == "50 pF"


def test_loop_curves_need_run_and_margins(tmp_path):
    with pytest.raises(PlotError):
        plot_curves.loop_curves(str(tmp_path), "50p")
    loop_run(tmp_path, "tt_cload_50p_iload_0.0", 62.9, 1.0)
    log = tmp_path / "spec" / "buf_loop" / "tt_cload_50p_iload_0.0" / "run.log"
    log.write_text(log.read_text().replace("pm_deg = 62.9\n", "no margins: the loop gain never crosses 0 dB\n"))
    with pytest.raises(PlotError):
        plot_curves.loop_curves(str(tmp_path), "50p")
    (tmp_path / "spec" / "buf_loop" / "tt_cload_50p_iload_0.0" / "loop_wave.txt").unlink()
    log.write_text("ugf_hz = 3580\npm_deg = 62.9\ngm_db = 73\n")
    with pytest.raises(PlotError):
        plot_curves.loop_curves(str(tmp_path), "50p")


def test_step_curves_keep_their_load(tmp_path):
    step_run(tmp_path, "tt_cload_2p", 227.0, 0.343)
    step_run(tmp_path, "tt_cload_50p", 325.0, 0.362)
    small, large = (plot_curves.step_curves(str(tmp_path), cload) for cload in ("2p", "50p"))
    assert (small["settle_us"], small["vref_buf"][1]) == (227.0, 0.343)
    assert (large["settle_us"], large["vref_buf"][1]) == (325.0, 0.362)
    assert large["time_us"] == [0.0, 1.0, 2.0]
    assert large["vref"][1] == 0.4413
    assert large["reg_mv"] == 0.0085


def test_step_curves_need_run_and_settling(tmp_path):
    with pytest.raises(PlotError):
        plot_curves.step_curves(str(tmp_path), "50p")
    step_run(tmp_path, "tt_cload_50p", 325.0, 0.362)
    (tmp_path / "spec" / "buf_step" / "tt_cload_50p" / "run.log").write_text("reg_mv = 0.0085\n")
    with pytest.raises(PlotError):
        plot_curves.step_curves(str(tmp_path), "50p")
