# ============================================================================
# test_trim_yield.py : spreads, draw records and yield of the long record
# ============================================================================
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import trim_yield  # noqa: E402
import trimrun  # noqa: E402


def write_samples(tmp_path, corner, pairs):
    for index, (output, offset) in enumerate(pairs):
        folder = tmp_path / "spec" / "system" / f"{corner}_temp_27_sample_{index + 1}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"code = 20\noffset_mv = {offset}\nvref_untrimmed_v = {output}\n")


def draw_line(index, code, before, after):
    return f"draw {index} code {code} shift_mv 0.1000 offset_mv -0.2000 untrimmed_v {before} trimmed_v {after}"


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_global_sigma_of_the_threshold_difference():
    assert trim_yield.GLOBAL_SIGMA_MV == pytest.approx(10.17, abs=0.01)


def test_spreads_in_mv(tmp_path):
    # outputs 1 mV apart in turn, offsets about a mean of 2 mV
    outputs = [0.447, 0.448, 0.447, 0.448, 0.447, 0.448, 0.447, 0.448, 0.447, 0.448]
    offsets = [1.0, 2.0, 3.0, 1.0, 2.0, 3.0, 1.0, 2.0, 3.0, 2.0]
    write_samples(tmp_path, "tt", zip(outputs, offsets))
    mismatch, offset, samples = trim_yield.sample_spreads(str(tmp_path), "tt")
    assert samples == 10
    assert mismatch == pytest.approx(0.52705, rel=1e-3)
    assert offset == pytest.approx(0.8165, rel=1e-3)


def test_summary_counts_failures_and_yield():
    draws = [(20, 0.447, 0.447), (0, 0.420, 0.437), (63, 0.480, 0.460), (35, 0.460, 0.4470 * 1.03)]
    result = trim_yield.summary(draws, 0.447)
    assert result["trim_failures"] == 2
    assert result["yield_pct"] == pytest.approx(25.0)
    assert result["trimmed_max_pct"] == pytest.approx(3.0)
    assert result["untrimmed_max_pct"] == pytest.approx(33 / 0.447 / 10, rel=1e-6)
    assert result["untrimmed_mean_pct"] == pytest.approx((0 - 27 + 33 + 13) / 4 / 4.47, rel=1e-6)


def test_summary_worst_in_both_orders():
    draws = [(30, 0.447, 0.4479), (31, 0.447, 0.4461)]
    forward = trim_yield.summary(draws, 0.447)
    backward = trim_yield.summary(list(reversed(draws)), 0.447)
    assert forward["trimmed_max_pct"] == backward["trimmed_max_pct"] == pytest.approx(0.9 / 447 * 100)


def test_parse_draws_reads_each_field():
    lines = [draw_line(0, 12, 0.440, 0.4468), "other output", draw_line(1, 40, 0.455, 0.4472)]
    assert trim_yield.parse_draws(lines, 2) == [(12, 0.440, 0.4468), (40, 0.455, 0.4472)]


# ----------------------------------------------------------------------------
# missing or garbled input
# ----------------------------------------------------------------------------

def test_too_few_samples_fail(tmp_path):
    write_samples(tmp_path, "tt", [(0.447, 1.0)] * 3)
    with pytest.raises(trimrun.BenchError):
        trim_yield.sample_spreads(str(tmp_path), "tt")
    with pytest.raises(trimrun.BenchError):
        trim_yield.sample_spreads(str(tmp_path), "ff_hot")


def test_sample_without_untrimmed_output_fails(tmp_path):
    write_samples(tmp_path, "tt", [(0.447, 1.0)] * 10)
    (tmp_path / "spec" / "system" / "tt_temp_27_sample_4" / "command.log").write_text("offset_mv = 1.0\n")
    with pytest.raises(trimrun.BenchError):
        trim_yield.sample_spreads(str(tmp_path), "tt")


def test_short_or_garbled_record_fails():
    with pytest.raises(trimrun.BenchError):
        trim_yield.parse_draws([draw_line(0, 12, 0.44, 0.4468)], 2)
    with pytest.raises(trimrun.BenchError):
        trim_yield.parse_draws(["draw 0 code 12 shift_mv x"], 1)
    with pytest.raises(trimrun.BenchError):
        trim_yield.parse_draws([draw_line(1, 12, 0.44, 0.4468)], 1)
    with pytest.raises(trimrun.BenchError):
        trim_yield.parse_draws([draw_line(0, 64, 0.44, 0.4468)], 1)
    with pytest.raises(trimrun.BenchError):
        trim_yield.summary([], 0.447)


def test_record_run_in_icarus(tmp_path):
    draws = trim_yield.run_record(str(tmp_path), ROOT, 0, 5, 0.447, (3.0, 1.4, 0.0), draws=20)
    assert len(draws) == 20
    assert all(0 <= code < 64 for code, _, _ in draws)
