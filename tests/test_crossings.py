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
Not a sign-off. Schematic of maavr_bias, maavr_core, maavr_cmp; runs in build/crossings/dac_sf_samples20/spec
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
    conditions, figures, cut = crossings.parse_figures(DAC_SAMPLES, "dac", "sf")
    assert conditions == "temp=27 mismatch"
    assert figures["step_max_mv"] == (1.3185, 1.469)
    assert figures["cover_mv"] == (-8.2742, -6.1131)


def test_cut_line_is_flagged():
    text = "cmp ff_high: offset_mv=0.4688, tail_margin_mv=916.6, vref_bottom=0.45788 and 16 more\n"
    _, figures, cut = crossings.parse_figures(text, "cmp", "ff_high")
    assert cut
    assert figures["vref_bottom"] == (0.45788, 0.45788)


def test_other_corner_is_not_read():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures(DAC_SAMPLES, "dac", "fs")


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


def test_repeated_line_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("dac sf: cover_mv=1\ndac sf: cover_mv=2\n", "dac", "sf")


# rows and netlists

def test_rows_and_netlists():
    rows = crossings.parse_rows(DAC_SAMPLES)
    assert rows == [("trim_range", "missed", "schematic",
                     "-8.27418 mV (at least 0) at sf temp=27 sample 14; 20 values from -8.2742 to -6.1131, 20 outside")]
    assert crossings.netlists(DAC_SAMPLES) == "schematic maavr_bias, maavr_core, maavr_cmp; layout none"
    drawn = "Not a sign-off. Schematic of maavr_bias, maavr_cmp; runs in build/crossings/dac_fs_samples0/spec\n"
    assert crossings.netlists(drawn) == "schematic maavr_bias, maavr_cmp; layout maavr_core"
    with pytest.raises(crossings.CrossingError):
        crossings.netlists("dac sf: cover_mv=1\n")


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
