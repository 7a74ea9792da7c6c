# ============================================================================
# test_trimrun.py : measurements of the system and mission benches
# ============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import trimrun  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ramp(slope_mv=0.6, offset=0.43):
    return [offset + slope_mv * 1e-3 * code for code in range(trimrun.CODES)]


# search reference

def test_search_lands_on_boundary():
    for boundary in (0, 1, 20, 31, 32, 63, 64, 65, 100, 127):
        assert trimrun.search(lambda trial: trial <= boundary) == boundary


def test_search_decides_the_range_first():
    # range 1 at code 0 kept, then range 1 searched
    assert trimrun.search(lambda trial: trial in (64, 96, 80)) == 96
    # range 1 at code 0 rejected: range 0, whatever range 1's codes would say
    assert trimrun.search(lambda trial: trial < 64 and trial <= 40) == 40


def test_reference_code_from_overdrive():
    outputs = ramp()
    target = outputs[37] + 0.3e-3
    overdrive = [1000 * (target - output) for output in outputs]
    assert trimrun.reference_codes(overdrive) == {37}


def overlapping(target_mv):
    """Overdrives of two overlapping ranges, 0.6 mV steps, range 1 starting 30 mV above range 0."""
    outputs = [0.6 * code for code in range(64)] + [30 + 0.6 * code for code in range(64)]
    return [target_mv - output for output in outputs]


def test_reference_code_in_each_range():
    assert trimrun.reference_codes(overlapping(30 + 0.6 * 20 + 0.3)) == {64 + 20}
    assert trimrun.reference_codes(overlapping(0.6 * 20 + 0.3)) == {20}
    # inside the overlap, above range 1 at code 0: range 1
    assert trimrun.reference_codes(overlapping(30 + 0.6 * 2 + 0.3)) == {66}


def test_reference_code_sign():
    # target below every output: every decision clears its bit, range 0 at code 0
    overdrive = [-5.0] * trimrun.CODES
    assert trimrun.reference_codes(overdrive) == {0}
    overdrive = [5.0] * trimrun.CODES
    assert trimrun.reference_codes(overdrive) == {127}


def test_reference_code_unsure_decision_goes_both_ways():
    outputs = ramp()
    target = outputs[96] + 0.05e-3
    overdrive = [1000 * (target - output) for output in outputs]
    assert trimrun.reference_codes(overdrive) == {95, 96}


def test_reference_code_unsure_range_goes_both_ways():
    # target within the resolution of range 1 at code 0, and of range 0 at code 50
    found = trimrun.reference_codes(overlapping(30 + 0.05))
    assert found == {49, 50, 64}


def test_reference_code_rejects_short_list():
    with pytest.raises(trimrun.BenchError):
        trimrun.reference_codes([1.0] * 64)


def test_code_error_takes_nearest_reference():
    assert trimrun.code_error(33, {31, 32}) == 1
    assert trimrun.code_error(30, {31, 32}) == 1
    assert trimrun.code_error(32, {31, 32}) == 0
    with pytest.raises(trimrun.BenchError):
        trimrun.code_error(3, set())


def test_code_error_counts_a_wrong_range_as_a_whole_range():
    assert trimrun.code_error(63, {64}) == 64
    assert trimrun.code_error(64, {63}) == 64
    assert trimrun.code_error(63, {63, 64}) == 0


def test_trim_failures_are_the_ends_of_the_union():
    assert trimrun.is_trim_failure(0)
    assert trimrun.is_trim_failure(127)
    assert not trimrun.is_trim_failure(63)
    assert not trimrun.is_trim_failure(64)
    with pytest.raises(trimrun.BenchError):
        trimrun.is_trim_failure(128)


def test_visited_trials():
    assert trimrun.visited(0) == [64, 32, 16, 8, 4, 2, 1]
    assert trimrun.visited(127) == [64, 96, 112, 120, 124, 126, 127]
    assert trimrun.visited(37) == [64, 32, 48, 40, 36, 38, 37]
    assert trimrun.visited(64 + 37) == [64, 96, 112, 104, 100, 102, 101]
    with pytest.raises(trimrun.BenchError):
        trimrun.visited(128)


# code lines and samples

def test_bits_to_code_lsb_first():
    assert trimrun.bits_to_code([1.6, 0, 1.6, 0, 0, 1.6, 0], 1.6) == 37
    assert trimrun.bits_to_code([0, 0, 0, 0, 0, 1.8, 0], 1.8) == 32
    assert trimrun.bits_to_code([0, 0, 0, 0, 0, 0, 1.8], 1.8) == 64


def test_bits_to_code_rejects_mid_rail_and_wrong_count():
    with pytest.raises(trimrun.BenchError):
        trimrun.bits_to_code([1.6, 0.8, 0, 0, 0, 0, 0], 1.6)
    with pytest.raises(trimrun.BenchError):
        trimrun.bits_to_code([1.6] * 6, 1.6)


def test_sample_at_the_start_of_the_rise():
    # edge 3 is at 70 us and its rise starts 50 ns before
    assert trimrun.sample_us(3) == pytest.approx(69.95)
    assert trimrun.sample_us(3) < trimrun.edge_us(3)
    assert trimrun.sample_us(4) - trimrun.sample_us(3) == pytest.approx(trimrun.CLOCK_PERIOD_US)


def test_unknown_samples():
    assert trimrun.unknown_samples([0.0, 1.6, 0.8, 0.05], 1.6) == [2]
    assert trimrun.unknown_samples([0.0, 1.6], 1.6) == []


# mission figures

def test_box_tempco_known_answer():
    temperatures = [0, 35, 70]
    outputs = [0.450, 0.4507, 0.450]
    # 0.7 mV over 70 C at about 0.4502 V is 22.2 ppm/C
    assert trimrun.box_tempco_ppm(temperatures, outputs) == pytest.approx(22.2, abs=0.1)
    assert trimrun.box_tempco_ppm(temperatures, list(reversed(outputs))) == pytest.approx(22.2, abs=0.1)


def test_box_tempco_rejects_bad_sweeps():
    with pytest.raises(trimrun.BenchError):
        trimrun.box_tempco_ppm([27], [0.45])
    with pytest.raises(trimrun.BenchError):
        trimrun.box_tempco_ppm([0, 70], [0.45])
    with pytest.raises(trimrun.BenchError):
        trimrun.box_tempco_ppm([27, 27], [0.45, 0.46])


def test_line_known_answer_both_orders():
    supplies = [1.4, 1.6, 1.8]
    outputs = [0.449, 0.450, 0.452]
    # 3 mV over 0.4 V at 0.45 V is 1.667 %/V
    assert trimrun.line_pct_per_v(supplies, outputs, 0.450) == pytest.approx(1.6667, abs=1e-3)
    assert trimrun.line_pct_per_v(list(reversed(supplies)), list(reversed(outputs)), 0.450) == pytest.approx(1.6667, abs=1e-3)


def test_line_rejects_bad_sweeps():
    with pytest.raises(trimrun.BenchError):
        trimrun.line_pct_per_v([1.6, 1.6], [0.45, 0.46], 0.45)
    with pytest.raises(trimrun.BenchError):
        trimrun.line_pct_per_v([1.4, 1.8], [0.45, 0.46], 0)


def test_error_pct_known_answer():
    assert trimrun.error_pct(0.459, 0.450) == pytest.approx(2.0)
    assert trimrun.error_pct(0.441, 0.450) == pytest.approx(2.0)
    with pytest.raises(trimrun.BenchError):
        trimrun.error_pct(0.45, 0)


# logs

def test_parse_values_reads_meas_and_echo():
    with open(os.path.join(CASES, "trim_log.txt")) as handle:
        values = trimrun.parse_values(handle.read().splitlines())
    assert values["cmp_sample0"] == pytest.approx(1.6)
    assert values["vref_end"] == pytest.approx(0.44912)
    assert values["trip_offset_mv"] == pytest.approx(-0.31)


def test_parse_values_rejects_repeated_name():
    with pytest.raises(trimrun.BenchError):
        trimrun.parse_values(["vref_end = 0.45", "vref_end = 0.46"])


def test_need_reports_missing():
    with pytest.raises(trimrun.BenchError):
        trimrun.need({"a": 1.0}, "a", "b")


def test_garbled_log_gives_no_value():
    with open(os.path.join(CASES, "trim_log_garbled.txt")) as handle:
        values = trimrun.parse_values(handle.read().splitlines())
    with pytest.raises(trimrun.BenchError):
        trimrun.need(values, "vref_end")


def test_environment_missing_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(trimrun.BenchError):
        trimrun.environment()


def test_read_target_missing_fails(tmp_path):
    with pytest.raises(OSError):
        trimrun.read_target(str(tmp_path))
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "target.inc").write_text("* no value here\n")
    with pytest.raises(trimrun.BenchError):
        trimrun.read_target(str(tmp_path))


def test_logic_include_names_the_chosen_build(tmp_path):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "maavr_logic.inc").write_text('.model logic_trim d_cosim simulation="$ROOT/build/logic/maavr_trim_cosim.so"\n')
    for start, library in trimrun.LOGIC_LIBRARIES.items():
        with pytest.raises(trimrun.BenchError):
            trimrun.logic_include(str(root), str(tmp_path), start)
        (root / library).parent.mkdir(parents=True, exist_ok=True)
        (root / library).write_text("")
        path = trimrun.logic_include(str(root), str(tmp_path), start)
        assert f'simulation="{root / library}"' in open(path).read()
    with pytest.raises(trimrun.BenchError):
        trimrun.logic_include(str(root), str(tmp_path), "nostart")


def test_logic_include_without_library_path_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "maavr_logic.inc").write_text("* no model here\n")
    library = tmp_path / trimrun.LOGIC_LIBRARIES["reset"]
    library.parent.mkdir(parents=True)
    library.write_text("")
    with pytest.raises(trimrun.BenchError):
        trimrun.logic_include(str(tmp_path), str(tmp_path))


# trim runs

def finished_run(**changes):
    values = {f"cmp_sample{index}": (1.6 if index % 2 else 0.0) for index in range(trimrun.BITS)}
    values.update({"done_end": 1.6, "cmp_en_end": 0.0, "vref_reset": 0.4488, "vref_end": 0.4491})
    values.update({f"code{bit}_end": 1.6 * (101 >> bit & 1) for bit in range(trimrun.BITS)})
    values.update(changes)
    return values


def test_trim_result_reads_code_and_outputs():
    assert trimrun.trim_result(finished_run(), 1.6) == (101, 0.4488, 0.4491)


def test_trim_result_rejects_unfinished_or_unknown():
    with pytest.raises(trimrun.BenchError):
        trimrun.trim_result(finished_run(done_end=0.0), 1.6)
    with pytest.raises(trimrun.BenchError):
        trimrun.trim_result(finished_run(cmp_en_end=1.6), 1.6)
    with pytest.raises(trimrun.BenchError):
        trimrun.trim_result(finished_run(cmp_sample3=0.8), 1.6)
    values = finished_run()
    del values["vref_end"]
    with pytest.raises(trimrun.BenchError):
        trimrun.trim_result(values, 1.6)


def test_same_sample_both_orders():
    trimrun.same_sample(0.4490, 0.4493)
    trimrun.same_sample(0.4493, 0.4490)
    with pytest.raises(trimrun.BenchError):
        trimrun.same_sample(0.4490, 0.4500)
    with pytest.raises(trimrun.BenchError):
        trimrun.same_sample(0.4500, 0.4490)


def test_buffered_end_reads_the_buffer_both_sides():
    assert trimrun.buffered_end({"vref_buf_end": 0.4494}, 0.4491) == 0.4494
    assert trimrun.buffered_end({"vref_buf_end": 0.4488}, 0.4491) == 0.4488


def test_buffered_end_rejects_a_dead_or_missing_buffer():
    with pytest.raises(trimrun.BenchError):
        trimrun.buffered_end({"vref_buf_end": 0.0}, 0.4491)
    with pytest.raises(trimrun.BenchError):
        trimrun.buffered_end({"vref_buf_end": 0.4791}, 0.4491)
    with pytest.raises(trimrun.BenchError):
        trimrun.buffered_end({}, 0.4491)


def test_decisions_follow_the_held_trials():
    start = trimrun.START_EDGE
    assert trimrun.RANGE_HOLD == 3
    assert trimrun.DECISION_EDGES == [start + 4, start + 8, start + 10, start + 12, start + 14, start + 16, start + 18]
    assert trimrun.DONE_EDGE == start + 18
