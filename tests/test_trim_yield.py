# ============================================================================
# test_trim_yield.py : spreads, draw records and yield of the long record
# ============================================================================
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_params  # noqa: E402
import modelfit  # noqa: E402
import trim_yield  # noqa: E402
import trimrun  # noqa: E402

Draw = trim_yield.Draw
FLAT = {"V0": 0.4336, "M": 0.0, "MR": 0.0, "KM": 0.0, "KM1": 0.0, "KR": 0.0, "E": 0.0, "A1": 0.0, "A2": 0.0}
UT_SLOPE = modelfit.BOLTZMANN / modelfit.CHARGE


def write_samples(tmp_path, corner, samples, temp="27"):
    for index, (output, offset, buffer) in enumerate(samples):
        folder = tmp_path / "spec" / "system" / f"{corner}_temp_{temp}_sample_{index + 1}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"code = 57\noffset_mv = {offset}\nvref_untrimmed_v = {output}\n"
                                            f"buf_offset_mv = {buffer}\n")


def draw_line(index, code, before, after, buffered=None, shift_mv=0.1, selected=None, native=None):
    buffered = after if buffered is None else buffered
    selected = code >> 6 if selected is None else selected
    native = code & 63 if native is None else native
    return (f"draw {index} code {code} range {selected} native {native} shift_mv {shift_mv:.4f} offset_mv -0.2000"
            f" untrimmed_v {before} trimmed_v {after} buffer_mv {1000 * (buffered - after):.4f} buffered_v {buffered}")


def skewed_fits(sf_shift=0.026, fs_shift=-0.026):
    """tt with no temperature terms, sf and fs with A1 of their own and the given untrimmed offsets."""
    return {"tt": dict(FLAT), "ss_cold": dict(FLAT, A1=-5e-6), "ff_hot": dict(FLAT, A1=5e-6),
            "sf": dict(FLAT, V0=0.4336 + sf_shift, A1=20e-6, M=0.1, MR=0.2, A2=100e-9, KM=-800e-6, KM1=500e-6, KR=-1100e-6),
            "fs": dict(FLAT, V0=0.4336 + fs_shift, A1=-30e-6, M=-0.2, MR=-0.1, A2=-50e-9, KM=-300e-6, KM1=60e-6, KR=-350e-6)}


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


def test_spreads_from_samples_named_by_an_at_option(tmp_path):
    write_samples(tmp_path, "sf", [(0.447 + index * 1e-3, 1.0, 0.2) for index in range(10)], temp="27.0")
    mismatch, _, _, _, samples = trim_yield.sample_spreads(str(tmp_path), "sf")
    assert samples == 10
    assert mismatch == pytest.approx(3.02765, rel=1e-5)
    write_samples(tmp_path, "fs", [(0.447, 1.0, 0.2)] * 10, temp="70")
    with pytest.raises(trimrun.BenchError):
        trim_yield.sample_spreads(str(tmp_path), "fs")


def test_trim_failure_is_only_the_ends_of_the_union():
    # range 1 at code 0 and range 0 at code 63 are ordinary results near the overlap
    draws = [Draw(64, 0.0, 0.447, 0.4465, 0.4465), Draw(0, 0.0, 0.420, 0.4465, 0.4465),
             Draw(127, 0.0, 0.480, 0.4465, 0.4465), Draw(63, 0.0, 0.447, 0.4465, 0.4465)]
    result = trim_yield.summary(draws, 0.447)
    assert result["trim_failures"] == 2
    assert result["yield_pct"] == pytest.approx(50.0)
    assert result["buffered_yield_pct"] == pytest.approx(50.0)
    assert result["yield_shortfall"] == {"trim failure": 2}
    for code, passes in ((64, True), (0, False), (127, False), (63, True)):
        alone = trim_yield.summary([Draw(code, 0.0, 0.447, 0.4465, 0.4465)], 0.447)
        assert alone["yield_pct"] == (100.0 if passes else 0.0), code


def test_summary_counts_failures_and_yield():
    draws = [Draw(57, 0.0, 0.447, 0.447, 0.447), Draw(0, 0.0, 0.420, 0.437, 0.437),
             Draw(127, 0.0, 0.480, 0.460, 0.460), Draw(99, 0.0, 0.460, 0.4470 * 1.03, 0.4470 * 1.03)]
    result = trim_yield.summary(draws, 0.447)
    assert result["trim_failures"] == 2
    assert result["yield_pct"] == pytest.approx(25.0)
    assert result["buffered_yield_pct"] == pytest.approx(25.0)
    assert result["trimmed_max_pct"] == pytest.approx(3.0)
    assert result["untrimmed_max_pct"] == pytest.approx(33 / 0.447 / 10, rel=1e-6)
    assert result["untrimmed_mean_pct"] == pytest.approx((0 - 27 + 33 + 13) / 4 / 4.47, rel=1e-6)
    assert result["yield_shortfall"] == {"trim failure": 2, "error": 3}
    assert "tempco_yield_pct" not in result


def test_buffer_offset_moves_the_buffered_yield_only():
    # trimmed 1.5 % high; 3 mV more (0.67 %) takes a draw out, 3 mV less keeps it in
    high = 0.447 * 1.015
    draws = [Draw(20, 0.0, 0.447, high, high + 3e-3), Draw(21, 0.0, 0.447, high, high - 3e-3),
             Draw(22, 0.0, 0.447, high, high + 3e-3), Draw(23, 0.0, 0.447, 0.447 * 1.025, 0.447 * 1.025 - 3e-3)]
    result = trim_yield.summary(draws, 0.447)
    assert result["yield_pct"] == pytest.approx(75.0)
    assert result["buffered_yield_pct"] == pytest.approx(50.0)
    assert result["buffered_max_pct"] == pytest.approx(1.5 + 300 / 447, rel=1e-6)
    assert result["trimmed_max_pct"] == pytest.approx(2.5, rel=1e-6)
    assert result["buffered_yield_shortfall"] == {"buffered error": 2}


def test_summary_worst_in_both_orders():
    draws = [Draw(30, 0.0, 0.447, 0.4479, 0.4462), Draw(95, 0.0, 0.447, 0.4461, 0.4475)]
    forward = trim_yield.summary(draws, 0.447, skewed_fits())
    backward = trim_yield.summary(list(reversed(draws)), 0.447, skewed_fits())
    assert forward["trimmed_max_pct"] == backward["trimmed_max_pct"] == pytest.approx(0.9 / 447 * 100)
    assert forward["buffered_max_pct"] == backward["buffered_max_pct"] == pytest.approx(0.8 / 447 * 100)
    assert forward["tempco_max_ppm"] == backward["tempco_max_ppm"]


def test_tempco_of_a_straight_line():
    # 10 uV/C over 0 C to 70 C on a mean of 0.447 V + 80 uV
    assert trim_yield.tempco_ppm(dict(FLAT, A1=10e-6), 50, 0.447) == pytest.approx(1e-5 / 0.44708 * 1e6, rel=1e-9)
    assert trim_yield.tempco_ppm(dict(FLAT, A1=-10e-6), 50, 0.447) == pytest.approx(1e-5 / 0.44692 * 1e6, rel=1e-9)


def test_tempco_of_the_bowl():
    # 335 nV/C^2 about 27 C: highest at 70 C, lowest at 25 C on the 5 C grid
    outputs = [0.447 + 335e-9 * (temp - 27) ** 2 for temp in range(0, 71, 5)]
    expected = 335e-9 * (43 ** 2 - 2 ** 2) / (sum(outputs) / len(outputs) * 70) * 1e6
    assert trim_yield.tempco_ppm(dict(FLAT, A2=335e-9), 50, 0.447) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("code, ratio", [(0, 17 / 75), (57, 1.0), (121, 48 / 18), (64, 17 / 75 * 48 / 18),
                                         (127, 81 / 75 * 48 / 18), (63, 81 / 75)])
def test_tempco_of_the_code_and_range_terms(code, ratio):
    # each term is PTAT: UT*ln(ratio) rises by k/q*ln(ratio) for each kelvin
    slope = UT_SLOPE * math.log(ratio)
    expected = abs(slope) / (0.447 + slope * 8) * 1e6
    assert trim_yield.tempco_ppm(dict(FLAT, M=1.0, MR=1.0), code, 0.447) == pytest.approx(expected, rel=1e-9, abs=1e-9)


def test_tempco_takes_the_range_slope_on_its_own():
    # M of 0.9 and MR of 1.2 at range 1, code 0
    slope = UT_SLOPE * (0.9 * math.log(17 / 75) + 1.2 * math.log(48 / 18))
    expected = abs(slope) / (0.446 + slope * 8) * 1e6
    assert trim_yield.tempco_ppm(dict(FLAT, M=0.9, MR=1.2), 64, 0.446) == pytest.approx(expected, rel=1e-9)
    assert trim_yield.tempco_ppm(dict(FLAT, M=0.9, MR=1.2), 0, 0.446) == pytest.approx(
        UT_SLOPE * 0.9 * math.log(75 / 17) / (0.446 - UT_SLOPE * 0.9 * math.log(75 / 17) * 8) * 1e6, rel=1e-9)


def test_tempco_follows_the_temperature_slopes():
    # M = 1 with KM = -500 ppm/C at code 0: the code term runs from 1.0135*UT(0)*ln(17/75) to 0.9785*UT(70)*ln(17/75)
    parameters = dict(FLAT, M=1.0, MR=1.0, KM=-500e-6)
    outputs = [0.447 + modelfit.slope_at(1.0, -500e-6, t) * modelfit.code_term(0, 0.0, t) - modelfit.code_term(0, 0.0, 27.0)
               for t in range(0, 71, 5)]
    expected = (max(outputs) - min(outputs)) / (sum(outputs) / len(outputs) * 70) * 1e6
    assert trim_yield.tempco_ppm(parameters, 0, 0.447) == pytest.approx(expected, rel=1e-9)
    assert trim_yield.temperature_excursion(parameters, 0, 70.0) == pytest.approx(0.9785 * -0.0438906 + 0.0383907, abs=2e-7)
    # range 1 takes KM1 for its code term and KR for its range term, never KM
    assert trim_yield.temperature_excursion(parameters, 64, 70.0) == pytest.approx(
        -0.0438906 + 0.0383907 + 0.0290035 - 0.0253691, abs=2e-7)
    ranged = dict(FLAT, M=1.0, MR=1.0, KM1=-500e-6, KR=1000e-6)
    assert trim_yield.temperature_excursion(ranged, 64, 70.0) == pytest.approx(
        0.9785 * -0.0438906 + 0.0383907 + 1.043 * 0.0290035 - 0.0253691, abs=2e-7)
    assert trim_yield.temperature_excursion(ranged, 0, 70.0) == pytest.approx(-0.0438906 + 0.0383907, abs=2e-7)


def test_excursion_is_zero_at_27_c():
    fits = skewed_fits()
    for code in (0, 50, 64, 127):
        assert trim_yield.temperature_excursion(fits["sf"], code, 27.0) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("shift, a1", [(0.013, 10e-6), (0.026, 20e-6), (0.052, 40e-6), (-0.013, -15e-6), (-0.026, -30e-6),
                                       (0.0, 0.0)])
def test_interpolation_towards_the_skew_corner_on_the_side_of_the_shift(shift, a1):
    fits = skewed_fits()
    moved = trim_yield.shifted_slopes(fits, "tt", shift)
    assert moved["A1"] == pytest.approx(a1, rel=1e-9, abs=1e-15)
    skew = fits["sf"] if shift > 0 else fits["fs"]
    weight = shift / (skew["V0"] - 0.4336) if shift else 0.0
    for key in ("M", "MR", "A2", "KM", "KM1", "KR"):
        assert moved[key] == pytest.approx(weight * skew[key], rel=1e-9, abs=1e-15)
    assert moved["V0"] == fits["tt"]["V0"] and moved["E"] == fits["tt"]["E"]


def test_interpolation_follows_the_sign_of_each_skew_offset():
    # with sf below tt and fs above it, a shift up takes the fs slopes
    fits = skewed_fits(sf_shift=-0.020, fs_shift=0.030)
    assert trim_yield.shifted_slopes(fits, "tt", 0.015)["A1"] == pytest.approx(-15e-6, rel=1e-9)
    assert trim_yield.shifted_slopes(fits, "tt", -0.010)["A1"] == pytest.approx(10e-6, rel=1e-9)


def test_interpolation_about_another_corner_adds_the_same_move():
    fits = skewed_fits()
    assert trim_yield.shifted_slopes(fits, "ss_cold", 0.013)["A1"] == pytest.approx(-5e-6 + 10e-6, rel=1e-9)
    assert trim_yield.shifted_slopes(fits, "ff_hot", -0.026)["A1"] == pytest.approx(5e-6 - 30e-6, rel=1e-9)
    assert trim_yield.shifted_slopes(fits, "ss_cold", 0.0)["A1"] == -5e-6


def test_tempco_yields_under_both_slope_models():
    # sf's 100 uV/C reaches about 224 ppm/C at sf's own offset, 43 ppm/C at a fifth of it
    fits = skewed_fits()
    fits["sf"] = dict(FLAT, V0=0.4336 + 0.026, A1=100e-6)
    fits["fs"] = dict(FLAT, V0=0.4336 - 0.026, A1=-100e-6)
    draws = [Draw(57, 0.026, 0.473, 0.447, 0.447), Draw(57, 0.005, 0.452, 0.447, 0.447),
             Draw(57, -0.026, 0.421, 0.447, 0.447), Draw(0, 0.040, 0.487, 0.470, 0.470)]
    result = trim_yield.summary(draws, 0.447, fits, "tt")
    assert result["yield_pct"] == pytest.approx(75.0)
    assert result["shift_tempco_yield_pct"] == pytest.approx(75.0)
    assert result["tempco_yield_pct"] == pytest.approx(25.0)
    assert result["tempco_yield_shortfall"] == {"trim failure": 1, "error": 1, "tempco": 3}
    assert result["shift_tempco_max_ppm"] == pytest.approx(0.0, abs=1e-9)
    assert result["tempco_max_ppm"] == pytest.approx(1e-4 / (0.447 - 8e-4) * 1e6, rel=1e-9)


def test_tempco_under_pure_shifts_keeps_the_corner_fit():
    fits = skewed_fits()
    draws = [Draw(57, 0.026, 0.47, 0.447, 0.447), Draw(57, -0.026, 0.42, 0.447, 0.447)]
    result = trim_yield.summary(draws, 0.447, fits, "ff_hot")
    assert result["shift_tempco_max_ppm"] == pytest.approx(5e-6 / (0.447 + 40e-6) * 1e6, rel=1e-9)


def test_parse_draws_reads_each_field():
    lines = [draw_line(0, 12, 0.440, 0.4468, 0.4471, shift_mv=-6.5), "other output",
             draw_line(1, 64 | 40, 0.455, 0.4472, shift_mv=12.25)]
    assert trim_yield.parse_draws(lines, 2) == [Draw(12, -0.0065, 0.440, 0.4468, 0.4471),
                                                Draw(104, 0.01225, 0.455, 0.4472, 0.4472)]


def test_corner_fits_read_what_model_params_writes(tmp_path):
    found = {corner: {"V0": 0.43 + index / 100, "M": 0.92, "MR": 1.1 + index / 10, "KM": -400e-6 - 100e-6 * index,
                      "KM1": 150e-6 * index, "KR": -500e-6, "E": 0.0, "A1": -1.5e-6 * index,
                      "A2": 335e-9, "S": 1.5e-3, "VOS": 0.2e-3, "ROUT": 8.0}
             for index, corner in enumerate(model_params.CORNERS)}
    fits = trim_yield.corner_fits(model_params.header(found).splitlines())
    assert set(fits) == set(trim_yield.CORNERS)
    for corner in trim_yield.CORNERS:
        assert fits[corner] == pytest.approx(found[corner], rel=1e-8)


def test_report_names_the_limits_that_a_short_yield_misses():
    draws = [Draw(0, 0.0, 0.420, 0.437, 0.437)] + [Draw(57, 0.0, 0.447, 0.447, 0.447)] * 99
    result = trim_yield.summary(draws, 0.447, skewed_fits(), "tt")
    text = trim_yield.report(0.447, 100, [("tt_global", 20, 0.65, 1.3, 0.26, 0.98, 10.18, result)])
    assert "pure shifts" in text and "interpolates M, MR, KM, KM1, KR, A1 and A2" in text
    assert "tt_global  yield_pct 99.00 % (on the trim) under 99.7 %, failing draws miss: trim failure 1, error 1" in text
    assert text.count("failing draws miss") == 4
    clean = trim_yield.summary([Draw(57, 0.0, 0.447, 0.447, 0.447)] * 10, 0.447, skewed_fits(), "tt")
    assert "failing draws miss" not in trim_yield.report(0.447, 10, [("tt", 20, 0.65, 1.3, 0.26, 0.98, 0.0, clean)])


# ----------------------------------------------------------------------------
# missing or garbled input
# ----------------------------------------------------------------------------

def test_too_few_samples_fail(tmp_path):
    write_samples(tmp_path, "tt", [(0.447, 1.0, 0.2)] * 3)
    with pytest.raises(trimrun.BenchError):
        trim_yield.sample_spreads(str(tmp_path), "tt")
    with pytest.raises(trimrun.BenchError):
        trim_yield.sample_spreads(str(tmp_path), "sf")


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


@pytest.mark.parametrize("line", [
    "draw 0 code 12 shift_mv x",
    draw_line(0, 12, 0.44, 0.4468).split(" buffer_mv")[0],
    draw_line(0, 12, 0.44, 0.4468).replace(" range 0 native 12", ""),
    draw_line(1, 12, 0.44, 0.4468),
    draw_line(0, 128, 0.44, 0.4468, selected=2, native=0),
    draw_line(0, 76, 0.44, 0.4468, selected=0),
    draw_line(0, 76, 0.44, 0.4468, native=76),
    draw_line(0, 12, 0.44, 0.4468).replace("trimmed_v 0.4468", "trimmed_v 0.44.68"),
    draw_line(0, 12, 0.44, 0.4468).replace("shift_mv 0.1000", "shift_mv nan"),
])
def test_garbled_draw_line_fails(line):
    with pytest.raises(trimrun.BenchError):
        trim_yield.parse_draws([line], 1)


def test_short_record_or_no_draws_fail():
    with pytest.raises(trimrun.BenchError):
        trim_yield.parse_draws([draw_line(0, 12, 0.44, 0.4468)], 2)
    with pytest.raises(trimrun.BenchError):
        trim_yield.summary([], 0.447)


def test_interpolation_needs_skew_corners_on_both_sides():
    with pytest.raises(trimrun.BenchError):
        trim_yield.shifted_slopes(skewed_fits(sf_shift=0.026, fs_shift=0.010), "tt", 0.005)
    with pytest.raises(trimrun.BenchError):
        trim_yield.shifted_slopes(skewed_fits(sf_shift=0.026, fs_shift=0.0), "tt", -0.005)


def test_tempco_needs_a_7_bit_code():
    with pytest.raises(modelfit.FitError):
        trim_yield.tempco_ppm(dict(FLAT), 128, 0.447)


CORNER_LINES = [
    "`define MAAVR_MODEL_TT       .V0(0.4336), .M(0.92), .MR(1.17), .KM(-4.4e-04), .KM1(-2.5e-04), .KR(-5.6e-04), .E(0), .A1(-1.5e-06), .A2(3.35e-07), .S(0.0016)",
    "`define MAAVR_MODEL_SS_COLD  .V0(0.4223), .M(0.92), .MR(1.18), .KM(-3.7e-04), .KM1(-2.1e-04), .KR(-4.7e-04), .E(0), .A1(-1.5e-05), .A2(3.8e-07), .S(0.0016)",
    "`define MAAVR_MODEL_FF_HOT   .V0(0.4453), .M(0.92), .MR(1.16), .KM(-5.3e-04), .KM1(-2.7e-04), .KR(-6.7e-04), .E(0), .A1(1.0e-05), .A2(3.1e-07), .S(0.0016)",
    "`define MAAVR_MODEL_SF       .V0(0.4596), .M(0.92), .MR(1.17), .KM(-4.4e-04), .KM1(-2.5e-04), .KR(-5.6e-04), .E(0), .A1(4.0e-06), .A2(3.3e-07), .S(0.0016)",
    "`define MAAVR_MODEL_FS       .V0(0.4076), .M(0.92), .MR(1.17), .KM(-4.4e-04), .KM1(-2.5e-04), .KR(-5.6e-04), .E(0), .A1(-7.0e-06), .A2(3.4e-07), .S(0.0016)",
]


def test_corner_fits_by_hand():
    fits = trim_yield.corner_fits(["// generated"] + CORNER_LINES)
    assert fits["sf"]["V0"] == 0.4596 and fits["fs"]["A1"] == -7e-6 and fits["ss_cold"]["MR"] == 1.18
    assert fits["ss_cold"]["KM"] == -3.7e-4 and fits["ff_hot"]["KM1"] == -2.7e-4 and fits["tt"]["KR"] == -5.6e-4


@pytest.mark.parametrize("lines", [
    CORNER_LINES[:4],
    [CORNER_LINES[0].replace(".MR(1.17), ", "")] + CORNER_LINES[1:],
    [CORNER_LINES[0].replace(".KM1(-2.5e-04), ", "")] + CORNER_LINES[1:],
    [CORNER_LINES[0].replace(".KR(-5.6e-04)", ".KR()")] + CORNER_LINES[1:],
    [CORNER_LINES[0].replace(".A1(-1.5e-06)", ".A1(-1.5e-06 V)")] + CORNER_LINES[1:],
    [CORNER_LINES[0].replace(".A1(-1.5e-06)", ".A1(nan)")] + CORNER_LINES[1:],
    [CORNER_LINES[0].replace(".E(0)", "E(0)")] + CORNER_LINES[1:],
    CORNER_LINES + [CORNER_LINES[3]],
])
def test_missing_or_garbled_corner_fit_fails(lines):
    with pytest.raises(trimrun.BenchError):
        trim_yield.corner_fits(lines)


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(trimrun.BenchError):
        trim_yield.read_corner_fits(str(tmp_path))


# ----------------------------------------------------------------------------
# record in Icarus
# ----------------------------------------------------------------------------

def test_record_run_in_icarus(tmp_path):
    draws = trim_yield.run_record(str(tmp_path), ROOT, 0, (5, 6), 0.447, (3.0, 1.4, 0.0), (0.0, 0.0), draws=20)
    assert len(draws) == 20
    assert all(0 <= draw.code < 128 for draw in draws)
    assert all(draw.buffered == draw.trimmed for draw in draws)
    assert all(abs(draw.trimmed - 0.447) < 0.02 * 0.447 for draw in draws)


@pytest.mark.parametrize("corner", range(5))
def test_record_runs_at_every_corner(tmp_path, corner):
    draws = trim_yield.run_record(str(tmp_path), ROOT, corner, (5, 6), 0.447, (0.65, 1.3, 0.0), (0.0, 0.0), draws=5)
    assert len(draws) == 5


def test_record_takes_the_range_of_the_target(tmp_path):
    # at tt range 0 alone reaches 0.425 V and range 1 alone 0.470 V
    draws = trim_yield.run_record(str(tmp_path), ROOT, 0, (5, 6), 0.425, (0.1, 0.1, 0.0), (0.0, 0.0), draws=5)
    shifted = trim_yield.run_record(str(tmp_path), ROOT, 0, (5, 6), 0.470, (0.1, 0.1, 0.0), (0.0, 0.0), draws=5)
    assert all(draw.code & 64 == 0 for draw in draws)
    assert all(draw.code & 64 for draw in shifted)


def test_record_adds_the_buffer_offset_after_the_trim(tmp_path):
    # 15 mV (3.4 %) above every trimmed output takes every draw out of the buffered yield
    plain = trim_yield.run_record(str(tmp_path), ROOT, 0, (5, 6), 0.447, (3.0, 1.4, 0.0), (0.0, 0.0), draws=20)
    moved = trim_yield.run_record(str(tmp_path), ROOT, 0, (5, 6), 0.447, (3.0, 1.4, 0.0), (15.0, 0.0), draws=20)
    assert [draw[:4] for draw in moved] == [draw[:4] for draw in plain]
    assert [draw.buffered - draw.trimmed for draw in moved] == pytest.approx([15e-3] * 20, abs=2e-6)
    result = trim_yield.summary(moved, 0.447)
    assert result["yield_pct"] == pytest.approx(100.0)
    assert result["buffered_yield_pct"] == pytest.approx(0.0)


def test_buffer_spread_keeps_the_unbuffered_draws(tmp_path):
    plain = trim_yield.run_record(str(tmp_path), ROOT, 0, (5, 6), 0.447, (3.0, 1.4, 0.0), (0.0, 0.0), draws=200)
    spread = trim_yield.run_record(str(tmp_path), ROOT, 0, (5, 6), 0.447, (3.0, 1.4, 0.0), (-0.5, 1.2), draws=200)
    assert [draw[:4] for draw in spread] == [draw[:4] for draw in plain]
    offsets_mv = [1000 * (draw.buffered - draw.trimmed) for draw in spread]
    assert sum(offsets_mv) / 200 == pytest.approx(-0.5, abs=0.3)
    assert max(offsets_mv) - min(offsets_mv) > 4.0
