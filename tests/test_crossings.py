# ============================================================================
# test_crossings.py : parsing of the crossing runs
# ============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import crossings  # noqa: E402

DAC_SAMPLES = """\
dac sf temp=27 mismatch: step_max_mv=1.3185..1.469(sigma 0.0433), step_min_mv=0.23352..0.29524(sigma 0.0173), cover_mv=-8.2742..-6.1131(sigma 0.664)
row trim_range, missed on the schematic: -8.27418 mV (at least 0) at sf temp=27 sample 14; 20 values from -8.2742 to -6.1131, 20 outside
Not a sign-off. Schematic of maavr_bias, maavr_core, maavr_cmp, maavr_buf; runs in build/crossings/dac_sf_samples20/spec
"""

LOOP_LINES = """\
buf_loop ss_low cload=50p iload=0.0: vref_v=0.43817, dc_gain_db=80.1, unity_crossings=1, ugf_hz=3580, pm_deg=62.862, gm_db=73.011
row buf_phase_margin, met on the schematic: 62.8618 deg (at least 45) at ss_low cload=50p iload=0.0
"""


# figure lines

def test_single_run_known_answer():
    text = "startup ss_low: vref_v=0.44036, settle_us=59.25, startup_na=0.0014\n"
    conditions, figures, cut = crossings.parse_figures(text, "startup", "ss_low")
    assert conditions == ""
    assert figures["settle_us"] == (59.25, 59.25)
    assert figures["startup_na"] == (0.0014, 0.0014)
    assert not cut


def test_sample_ranges_known_answer():
    conditions, figures, cut = crossings.parse_figures(DAC_SAMPLES, "dac", "sf", mismatch=True)
    assert conditions == "temp=27 mismatch"
    assert figures["step_max_mv"] == (1.3185, 1.469)
    assert figures["cover_mv"] == (-8.2742, -6.1131)


def test_samples_and_nominal_lines_read_apart():
    nominal = "dac sf temp=27: step_max_mv=1.3666, step_min_mv=0.29257, cover_mv=8.4521\n"
    for text in (DAC_SAMPLES + nominal, nominal + DAC_SAMPLES):
        _, figures, _ = crossings.parse_figures(text, "dac", "sf", mismatch=True)
        assert figures["step_max_mv"] == (1.3185, 1.469)
        conditions, figures, _ = crossings.parse_figures(text, "dac", "sf")
        assert conditions == "temp=27"
        assert figures["cover_mv"] == (8.4521, 8.4521)
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(nominal, "dac", "sf", mismatch=True)
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(DAC_SAMPLES, "dac", "sf")


def test_cut_line_is_flagged():
    text = "cmp ff_high: offset_mv=0.4688, tail_margin_mv=916.6, vref_bottom=0.45788 and 16 more\n"
    _, figures, cut = crossings.parse_figures(text, "cmp", "ff_high")
    assert cut
    assert figures["vref_bottom"] == (0.45788, 0.45788)


def test_other_corner_is_not_read():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(DAC_SAMPLES, "dac", "fs", mismatch=True)


def test_missing_line_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("Not a sign-off. Schematic of maavr_core; runs in x\n", "dac", "sf")


def test_garbled_lines_fail():
    for text in ("dac sf: ngspice: Error: RHS \"v(a)\" invalid; see run.log\n",
                 "dac sf: step_max_mv=1.3.6, cover_mv=2\n",
                 "dac sf: step_max_mv=nan\n",
                 "dac sf: cover_mv=-6.1..-8.2\n"):
        with pytest.raises(crossings.CrossingError):
            crossings.parse_figures(text, "dac", "sf")


def test_line_with_at_conditions():
    conditions, figures, cut = crossings.parse_figures(LOOP_LINES, "buf_loop", "ss_low", crossings.LOOP_50P)
    assert conditions == "cload=50p iload=0.0"
    assert figures["pm_deg"] == (62.862, 62.862)
    assert figures["gm_db"] == (73.011, 73.011)
    assert figures["ugf_hz"] == (3580.0, 3580.0)
    assert not cut
    _, figures, _ = crossings.parse_figures(LOOP_LINES, "buf_loop", "ss_low", {"cload": "5e-11"})
    assert figures["pm_deg"] == (62.862, 62.862)


def test_conditions_other_than_asked_fail():
    for at in (crossings.LOOP_2P, {"cload": "50p", "iload": "1u"}, {"cload": "50p", "temp": "27"}, {"cload": "50x"}):
        with pytest.raises(crossings.CrossingError):
            crossings.parse_figures(LOOP_LINES, "buf_loop", "ss_low", at)


def test_two_loads_on_one_corner_fail():
    both = LOOP_LINES + LOOP_LINES.replace("cload=50p", "cload=2p").replace("62.862", "97.759")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(both, "buf_loop", "ss_low", crossings.LOOP_50P)


def test_spice_values():
    assert crossings.spice_value("50p") == pytest.approx(50e-12)
    assert crossings.spice_value("1u") == pytest.approx(1e-6)
    assert crossings.spice_value("2meg") == pytest.approx(2e6)
    assert crossings.spice_value("0.0") == 0.0
    for text in ("", "p", "1.2.3", "5e"):
        with pytest.raises(crossings.CrossingError):
            crossings.spice_value(text)


def test_repeated_line_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("dac sf: cover_mv=1\ndac sf: cover_mv=2\n", "dac", "sf")


# rows and netlists

def test_rows_and_netlists():
    rows = crossings.parse_rows(DAC_SAMPLES)
    assert rows == [("trim_range", "missed", "schematic",
                     "-8.27418 mV (at least 0) at sf temp=27 sample 14; 20 values from -8.2742 to -6.1131, 20 outside")]
    assert crossings.netlists(DAC_SAMPLES) == "schematic maavr_bias, maavr_core, maavr_cmp, maavr_buf; layout none"
    drawn = "Not a sign-off. Schematic of maavr_bias, maavr_cmp, maavr_buf; runs in build/crossings/dac_fs_samples0/spec\n"
    assert crossings.netlists(drawn) == "schematic maavr_bias, maavr_cmp, maavr_buf; layout maavr_core"
    every = "Not a sign-off. Configured netlists; runs in build/crossings/dac_fs_samples0/spec\n"
    assert crossings.netlists(every) == "schematic none; layout maavr_bias, maavr_core, maavr_cmp, maavr_buf"
    with pytest.raises(crossings.CrossingError):
        crossings.netlists("dac sf: cover_mv=1\n")


def test_rows_that_name_no_netlist():
    text = ("row startup_device, met: 0.759 nA (at most 1) at ff_high\n"
            "row trim_range, missed: -8.27 mV (at least 0) at sf temp=27 sample 14\n")
    assert crossings.parse_rows(text) == [
        ("startup_device", "met", "configured", "0.759 nA (at most 1) at ff_high"),
        ("trim_range", "missed", "configured", "-8.27 mV (at least 0) at sf temp=27 sample 14")]
    assert not crossings.failed(1, crossings.parse_rows(text))


def test_missed_row_is_not_a_failed_run():
    rows = crossings.parse_rows(DAC_SAMPLES)
    assert not crossings.failed(1, rows)
    assert not crossings.failed(0, [])
    assert crossings.failed(1, [])
    assert crossings.failed(2, [("trim_step", "met", "schematic", "1.4 mV")])


def test_log_figures_span_every_run(tmp_path):
    for sample, value in (("1", "0.52"), ("2", "0.31")):
        folder = tmp_path / f"sf_sample_{sample}"
        folder.mkdir()
        (folder / "run.log").write_text(f"resolve_us = {value}\ncoarse = 4.4e-01 at= 1\n")
    figures = crossings.log_figures(str(tmp_path))
    assert figures == {"resolve_us": (0.31, 0.52)}


# worst

def test_worst_both_orders():
    assert crossings.worst([1.2, 3.4], "high") == 3.4
    assert crossings.worst([3.4, 1.2], "high") == 3.4
    assert crossings.worst([1.2, 3.4], "low") == 1.2
    assert crossings.worst([3.4, 1.2], "low") == 1.2
    assert crossings.worst((-8.27, -6.11), "low") == -8.27


def test_worst_needs_values_and_direction():
    with pytest.raises(crossings.CrossingError):
        crossings.worst([], "high")
    with pytest.raises(crossings.CrossingError):
        crossings.worst([1.0], "up")


# runs

def test_invocation_passes_at_conditions():
    folder, command = crossings.invocation("buf_loop", "ss_low", 0, crossings.LOOP_50P, False)
    assert folder == "build/crossings/buf_loop_ss_low_samples0_cload_50p_iload_0"
    assert command[-4:] == ["--at", "cload=50p", "--at", "iload=0"]
    assert command[command.index("--corner") + 1] == "ss_low"
    folder, command = crossings.invocation("dac", "sf", 20, {}, True)
    assert folder == "build/crossings/dac_sf_samples20"
    assert "--at" not in command and "--schematic" in command


def test_runs_have_own_folders_and_report():
    folders = [crossings.invocation(*entry, False)[0] for entry in crossings.RUNS]
    assert len(set(folders)) == len(folders)
    assert all(bench in crossings.REPORT for bench, _, _, _ in crossings.RUNS)
    loops = {(corner, at["cload"]) for bench, corner, _, at in crossings.RUNS if bench == "buf_loop"}
    assert loops == {(corner, cload) for corner in ("ss_low", "ff_high", "sf_mid", "fs_mid") for cload in ("2p", "50p")}


def test_summary_of_a_buffer_run():
    result = {"bench": "buf_loop", "corner": "ss_low", "samples": 0, "conditions": "cload=50p iload=0.0",
              "figures": {"pm_deg": (62.862, 62.862), "gm_db": (73.011, 73.011), "ugf_hz": (3580.0, 3580.0)},
              "rows": crossings.parse_rows(LOOP_LINES), "netlists": "schematic maavr_bias; layout maavr_core"}
    text = crossings.summary([result], [], False)
    assert "cload=50p iload=0.0" in text
    assert [line.split()[-1] for line in text.splitlines() if " pm_deg " in line] == ["62.862"]
    assert "buf_phase_margin     met" in text
    assert "Missed rows: none" in text
