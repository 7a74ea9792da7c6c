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


def write_samples(tmp_path, corner, samples):
    for index, (output, offset, buffer) in enumerate(samples):
        folder = tmp_path / "spec" / "system" / f"{corner}_temp_27_sample_{index + 1}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"code = 20\noffset_mv = {offset}\nvref_untrimmed_v = {output}\n"
                                            f"buf_offset_mv = {buffer}\n")


def draw_line(index, code, before, after, buffered=None):
    buffered = after if buffered is None else buffered
    return (f"draw {index} code {code} shift_mv 0.1000 offset_mv -0.2000 untrimmed_v {before} trimmed_v {after}"
            f" buffer_mv {1000 * (buffered - after):.4f} buffered_v {buffered}")


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_global_sigma_of_the_threshold_difference():
    assert trim_yield.GLOBAL_SIGMA_MV == pytest.approx(10.17, abs=0.01)


def test_spreads_in_mv(tmp_path):
    # outputs 1 mV apart in turn, offsets about a mean of 2 mV, buffer offsets about a mean of -0.3 mV
    outputs = [0.447, 0.448, 0.447, 0.448, 0.447, 0.448, 0.447, 0.448, 0.447, 0.448]
    offsets = [1.0, 2.0, 3.0, 1.0, 2.0, 3.0, 1.0, 2.0, 3.0, 2.0]
    buffers = [-0.8, 0.2, -0.8, 0.2, -0.8, 0.2, -0.8, 0.2, -0.8, 0.2]
    write_samples(tmp_path, "tt", zip(outputs, offsets, buffers))
    mismatch, offset, buffer_mean, buffer_sigma, samples = trim_yield.sample_spreads(str(tmp_path), "tt")
    assert samples == 10
    assert mismatch == pytest.approx(0.52705, rel=1e-3)
    assert offset == pytest.approx(0.8165, rel=1e-3)
    assert buffer_mean == pytest.approx(-0.3, abs=1e-12)
    assert buffer_sigma == pytest.approx(0.52705, rel=1e-3)


def test_summary_counts_failures_and_yield():
    draws = [(20, 0.447, 0.447, 0.447), (0, 0.420, 0.437, 0.437), (63, 0.480, 0.460, 0.460),
             (35, 0.460, 0.4470 * 1.03, 0.4470 * 1.03)]
    result = trim_yield.summary(draws, 0.447)
    assert result["trim_failures"] == 2
    assert result["yield_pct"] == pytest.approx(25.0)
    assert result["buffered_yield_pct"] == pytest.approx(25.0)
    assert result["trimmed_max_pct"] == pytest.approx(3.0)
    assert result["untrimmed_max_pct"] == pytest.approx(33 / 0.447 / 10, rel=1e-6)
    assert result["untrimmed_mean_pct"] == pytest.approx((0 - 27 + 33 + 13) / 4 / 4.47, rel=1e-6)


def test_buffer_offset_moves_the_buffered_yield_only():
    # trimmed 1.5 % high; 3 mV more (0.67 %) takes a draw out, 3 mV less keeps it in
    high = 0.447 * 1.015
    draws = [(20, 0.447, high, high + 3e-3), (21, 0.447, high, high - 3e-3), (22, 0.447, high, high + 3e-3),
             (23, 0.447, 0.447 * 1.025, 0.447 * 1.025 - 3e-3)]
    result = trim_yield.summary(draws, 0.447)
    assert result["yield_pct"] == pytest.approx(75.0)
    assert result["buffered_yield_pct"] == pytest.approx(50.0)
    assert result["buffered_max_pct"] == pytest.approx(1.5 + 300 / 447, rel=1e-6)
    assert result["trimmed_max_pct"] == pytest.approx(2.5, rel=1e-6)


def test_summary_worst_in_both_orders():
    draws = [(30, 0.447, 0.4479, 0.4462), (31, 0.447, 0.4461, 0.4475)]
    forward = trim_yield.summary(draws, 0.447)
    backward = trim_yield.summary(list(reversed(draws)), 0.447)
    assert forward["trimmed_max_pct"] == backward["trimmed_max_pct"] == pytest.approx(0.9 / 447 * 100)
    assert forward["buffered_max_pct"] == backward["buffered_max_pct"] == pytest.approx(0.8 / 447 * 100)


def test_parse_draws_reads_each_field():
    lines = [draw_line(0, 12, 0.440, 0.4468, 0.4471), "other output", draw_line(1, 40, 0.455, 0.4472)]
    assert trim_yield.parse_draws(lines, 2) == [(12, 0.440, 0.4468, 0.4471), (40, 0.455, 0.4472, 0.4472)]


# ----------------------------------------------------------------------------
# missing or garbled input
# ----------------------------------------------------------------------------

def test_too_few_samples_fail(tmp_path):
    write_samples(tmp_path, "tt", [(0.447, 1.0, 0.2)] * 3)
    with pytest.raises(trimrun.BenchError):
        trim_yield.sample_spreads(str(tmp_path), "tt")
    with pytest.raises(trimrun.BenchError):
        trim_yield.sample_spreads(str(tmp_path), "ff_hot")


def test_sample_without_untrimmed_output_fails(tmp_path):
    write_samples(tmp_path, "tt", [(0.447, 1.0, 0.2)] * 10)
    (tmp_path / "spec" / "system" / "tt_temp_27_sample_4" / "command.log").write_text("offset_mv = 1.0\nbuf_offset_mv = 0.2\n")
    with pytest.raises(trimrun.BenchError):
        trim_yield.sample_spreads(str(tmp_path), "tt")


@pytest.mark.parametrize("line", ["", "buf_offset_mv = failed\n"])
def test_sample_without_buffer_offset_fails(tmp_path, line):
    write_samples(tmp_path, "tt", [(0.447, 1.0, 0.2)] * 10)
    (tmp_path / "spec" / "system" / "tt_temp_27_sample_7" / "command.log").write_text(
        "offset_mv = 1.0\nvref_untrimmed_v = 0.447\n" + line)
    with pytest.raises(trimrun.BenchError, match="sample_7"):
        trim_yield.sample_spreads(str(tmp_path), "tt")


def test_short_or_garbled_record_fails():
    with pytest.raises(trimrun.BenchError):
        trim_yield.parse_draws([draw_line(0, 12, 0.44, 0.4468)], 2)
    with pytest.raises(trimrun.BenchError):
        trim_yield.parse_draws(["draw 0 code 12 shift_mv x"], 1)
    with pytest.raises(trimrun.BenchError):
        trim_yield.parse_draws([draw_line(0, 12, 0.44, 0.4468).split(" buffer_mv")[0]], 1)
    with pytest.raises(trimrun.BenchError):
        trim_yield.parse_draws([draw_line(1, 12, 0.44, 0.4468)], 1)
    with pytest.raises(trimrun.BenchError):
        trim_yield.parse_draws([draw_line(0, 64, 0.44, 0.4468)], 1)
    with pytest.raises(trimrun.BenchError):
        trim_yield.summary([], 0.447)


def test_record_run_in_icarus(tmp_path):
    draws = trim_yield.run_record(str(tmp_path), ROOT, 0, (5, 6), 0.447, (3.0, 1.4, 0.0), (0.0, 0.0), draws=20)
    assert len(draws) == 20
    assert all(0 <= code < 64 for code, *_ in draws)
    assert all(buffered == trimmed for _, _, trimmed, buffered in draws)


def test_record_adds_the_buffer_offset_after_the_trim(tmp_path):
    # 15 mV (3.4 %) above every trimmed output takes every draw out of the buffered yield
    plain = trim_yield.run_record(str(tmp_path), ROOT, 0, (5, 6), 0.447, (3.0, 1.4, 0.0), (0.0, 0.0), draws=20)
    moved = trim_yield.run_record(str(tmp_path), ROOT, 0, (5, 6), 0.447, (3.0, 1.4, 0.0), (15.0, 0.0), draws=20)
    assert [draw[:3] for draw in moved] == [draw[:3] for draw in plain]
    assert [buffered - trimmed for _, _, trimmed, buffered in moved] == pytest.approx([15e-3] * 20, abs=2e-6)
    result = trim_yield.summary(moved, 0.447)
    assert result["yield_pct"] == pytest.approx(100.0)
    assert result["buffered_yield_pct"] == pytest.approx(0.0)


def test_buffer_spread_keeps_the_unbuffered_draws(tmp_path):
    plain = trim_yield.run_record(str(tmp_path), ROOT, 0, (5, 6), 0.447, (3.0, 1.4, 0.0), (0.0, 0.0), draws=200)
    spread = trim_yield.run_record(str(tmp_path), ROOT, 0, (5, 6), 0.447, (3.0, 1.4, 0.0), (-0.5, 1.2), draws=200)
    assert [draw[:3] for draw in spread] == [draw[:3] for draw in plain]
    offsets_mv = [1000 * (buffered - trimmed) for _, _, trimmed, buffered in spread]
    assert sum(offsets_mv) / 200 == pytest.approx(-0.5, abs=0.3)
    assert max(offsets_mv) - min(offsets_mv) > 4.0
