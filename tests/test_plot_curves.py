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
