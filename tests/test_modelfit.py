# ============================================================================
# test_modelfit.py : model fit, model run and comparison
# ============================================================================
import math
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
import modelfit  # noqa: E402
import trimrun  # noqa: E402


def equation(code, vdd, temp, v0, m, e, a1, a2, s, mr=1.17, km=0.0, km1=0.0, kr=0.0):
    selected, native = code >> 6, code & 63
    code_slope = m * (1 + (km1 if selected else km) * (temp - 27))
    range_slope = mr * (1 + kr * (temp - 27))
    return (v0 + code_slope * modelfit.code_term(native, e, temp) + range_slope * modelfit.range_term(temp) * selected
            + a1 * (temp - 27) + a2 * (temp - 27) ** 2 + s * (vdd - 1.6))


# a corner of known temperature slopes, in 1/C
SLOPES = {"km": -450e-6, "km1": -250e-6, "kr": -560e-6}
SLOPE_CODES = modelfit.CODE_FIT_CODES + (57,)


def slope_points(selected, temperatures=(0.0, 70.0), share=0.0, **slopes):
    """Outputs of the corner of known slopes keyed by (code, temperature), and its centre outputs."""
    slopes = dict(SLOPES, **slopes)
    outputs = {(selected << 6 | code, t): equation(selected << 6 | code, 1.6, t, 0.4493, 0.92, share, -5e-6, 306e-9, 0,
                                                   mr=1.17, **slopes)
               for code in SLOPE_CODES for t in temperatures}
    centres = {t: equation(57, 1.6, t, 0.4493, 0.92, share, -5e-6, 306e-9, 0) for t in temperatures}
    return outputs, centres


def values(*pairs):
    return {name: value for name, value in pairs}


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_centre_code_is_that_of_the_model_the_logic_and_the_benches():
    with open(os.path.join(ROOT, "model", "maavr_model.sv")) as handle:
        model_centre = re.search(r"CENTRE_CODE\s*=\s*6'd(\d+)", handle.read())
    with open(os.path.join(ROOT, "rtl", "maavr_trim.sv")) as handle:
        reset_code = re.search(r"CENTRE_CODE\s*=\s*7'd(\d+)", handle.read())
    assert model_centre and reset_code
    assert modelfit.CENTRE_CODE == int(model_centre.group(1)) == int(reset_code.group(1)) == trimrun.CENTRE_CODE == 57


def test_code_term_by_hand():
    # 17 units at code 0 against 75 at code 57, UT = 25.865 mV at 27 C
    assert modelfit.code_term(0, 0.0, 27.0) == pytest.approx(-0.0383907, abs=2e-7)
    assert modelfit.code_term(63, 0.0, 27.0) == pytest.approx(0.0019906, abs=2e-7)
    assert modelfit.code_term(57, 0.004, 27.0) == 0.0
    assert modelfit.units(57) == 75 and modelfit.units(63) == 81 and modelfit.units(32) == 50


def test_range_term_by_hand():
    # 48 fingers against 18, UT = 25.865 mV at 27 C and 23.538 mV at 0 C
    assert modelfit.range_term(27.0) == pytest.approx(0.0253691, abs=2e-7)
    assert modelfit.range_term(0.0) == pytest.approx(0.0230870, abs=2e-7)
    assert modelfit.range_term(70.0) == pytest.approx(modelfit.range_term(27.0) * 343.15 / 300.15, rel=1e-12)


def test_split_code():
    assert modelfit.split_code(50) == (0, 50)
    assert modelfit.split_code(64) == (1, 0)
    assert modelfit.split_code(127) == (1, 63)
    assert modelfit.split_code(63) == (0, 63)


@pytest.mark.parametrize("share", [0.0, 0.004])
def test_range_fit_recovers_its_slope(share):
    codes = [64 | code for code in modelfit.CODE_FIT_CODES + (57,)]
    outputs = {code: equation(code, 1.6, 27, 0.4336, 0.92, share, 0, 0, 0, mr=1.17) for code in codes}
    assert modelfit.fit_range_slope(outputs, 0.4336, 0.92, share) == pytest.approx(1.17, rel=1e-9)


def test_range_fit_by_hand():
    # range 1 at code 57 lies 1.17 * 25.369 mV = 29.682 mV above V0
    outputs = {64 | 57: 0.4336 + 0.029682, 64 | 0: 0.4336 - 0.0383907 + 0.029682, 64 | 63: 0.4336 + 0.0019906 + 0.029682}
    assert modelfit.fit_range_slope(outputs, 0.4336, 1.0, 0.0) == pytest.approx(1.17, abs=2e-4)


def test_range_fit_takes_its_rise_against_the_range_0_fit():
    # a range-0 slope of 0.9 read as 1.0 leaves code 0's rise 3.8 mV off
    codes = [64 | code for code in (0, 57, 63)]
    outputs = {code: equation(code, 1.6, 27, 0.4336, 0.9, 0, 0, 0, 0, mr=1.17) for code in codes}
    assert modelfit.fit_range_slope(outputs, 0.4336, 0.9, 0.0) == pytest.approx(1.17, rel=1e-9)
    assert modelfit.fit_range_slope(outputs, 0.4336, 1.0, 0.0) != pytest.approx(1.17, abs=0.01)


def test_range_fit_rejects_a_falling_or_doubled_range():
    codes = [64 | code for code in (0, 16, 57, 63)]
    for wrong in (-1.17, 2.34):
        outputs = {code: equation(code, 1.6, 27, 0.4336, 0.92, 0, 0, 0, 0, mr=wrong) for code in codes}
        with pytest.raises(modelfit.FitError):
            modelfit.fit_range_slope(outputs, 0.4336, 0.92, 0.0)


def test_code_fit_recovers_slope_and_share():
    outputs = {code: equation(code, 1.6, 27, 0.447, 0.92, 0.004, 0, 0, 0) for code in modelfit.CODE_FIT_CODES}
    slope, share = modelfit.fit_code_term(outputs, 0.447)
    assert slope == pytest.approx(0.92, rel=1e-4)
    assert share == pytest.approx(0.004, abs=2e-5)


def test_code_fit_with_no_off_current():
    outputs = {code: equation(code, 1.6, 27, 0.44, 1.0, 0.0, 0, 0, 0) for code in modelfit.CODE_FIT_CODES}
    slope, share = modelfit.fit_code_term(outputs, 0.44)
    assert slope == pytest.approx(1.0, rel=1e-4)
    assert share < 1e-6


def test_code_fit_rejects_falling_output():
    outputs = {code: equation(code, 1.6, 27, 0.447, -0.92, 0.0, 0, 0, 0) for code in modelfit.CODE_FIT_CODES}
    with pytest.raises(modelfit.FitError):
        modelfit.fit_code_term(outputs, 0.447)


@pytest.mark.parametrize("order", [(0, 27, 70), (70, 0, 27), (27, 70, 0)])
def test_temperature_fit_in_any_order(order):
    outputs = [equation(57, 1.6, t, 0.4355, 1, 0, -15.5e-6, 380e-9, 0) for t in order]
    v0, a1, a2 = modelfit.fit_temperature(list(map(float, order)), outputs)
    assert v0 == pytest.approx(0.4355, abs=1e-12)
    assert a1 == pytest.approx(-15.5e-6, rel=1e-6)
    assert a2 == pytest.approx(380e-9, rel=1e-6)


@pytest.mark.parametrize("share", [0.0, 0.004])
def test_code_temperature_fit_recovers_its_slope(share):
    outputs, centres = slope_points(0, share=share)
    assert modelfit.fit_code_temperature(outputs, centres, 0.92, share) == pytest.approx(-450e-6, rel=1e-9)


def test_code_temperature_fit_by_hand():
    # code 0 at 70 C: m = 1 at 27 C less 500 ppm/C over 43 C is 0.9785, on UT*ln(17/75) = -43.891 mV
    rises = {(0, 70.0): 0.9785 * -0.0438906, (4, 70.0): 0.9785 * modelfit.code_term(4, 0.0, 70.0),
             (0, 0.0): 1.0135 * modelfit.code_term(0, 0.0, 0.0)}
    outputs = {key: 0.45 + rise for key, rise in rises.items()}
    assert modelfit.fit_code_temperature(outputs, {0.0: 0.45, 70.0: 0.45}, 1.0, 0.0) == pytest.approx(-500e-6, abs=0.5e-6)


def test_code_temperature_fit_keeps_the_sign_and_size():
    for known in (450e-6, -900e-6, -225e-6):
        outputs, centres = slope_points(0, km=known)
        assert modelfit.fit_code_temperature(outputs, centres, 0.92, 0.0) == pytest.approx(known, rel=1e-9)


def test_code_temperature_fit_at_one_temperature_or_in_any_order():
    outputs, centres = slope_points(0, temperatures=(70.0,))
    assert modelfit.fit_code_temperature(outputs, centres, 0.92, 0.0) == pytest.approx(-450e-6, rel=1e-9)
    outputs, centres = slope_points(0)
    reversed_outputs = dict(reversed(list(outputs.items())))
    assert modelfit.fit_code_temperature(reversed_outputs, centres, 0.92, 0.0) == pytest.approx(-450e-6, rel=1e-9)


@pytest.mark.parametrize("share", [0.0, 0.004])
def test_range_temperature_fit_recovers_both_slopes(share):
    outputs, centres = slope_points(1, share=share)
    km1, kr = modelfit.fit_range_temperature(outputs, centres, 0.92, share, 1.17)
    assert km1 == pytest.approx(-250e-6, rel=1e-9)
    assert kr == pytest.approx(-560e-6, rel=1e-9)


def test_range_temperature_fit_keeps_the_two_slopes_apart():
    # the code-term and range-term slopes swapped come back swapped
    outputs, centres = slope_points(1, km1=-560e-6, kr=-250e-6)
    assert modelfit.fit_range_temperature(outputs, centres, 0.92, 0.0, 1.17) == (
        pytest.approx(-560e-6, rel=1e-9), pytest.approx(-250e-6, rel=1e-9))
    outputs, centres = slope_points(1, km1=500e-6, kr=-1120e-6)
    assert modelfit.fit_range_temperature(outputs, centres, 0.92, 0.0, 1.17) == (
        pytest.approx(500e-6, rel=1e-9), pytest.approx(-1120e-6, rel=1e-9))


def test_range_temperature_fit_by_hand():
    # range 1 at code 57 and 70 C: mr = 1 less 600 ppm/C over 43 C is 0.9742, on UT*ln(48/18) = 29.003 mV
    outputs = {(121, 70.0): 0.45 + 0.9742 * 0.0290035, (121, 0.0): 0.45 + 1.0162 * modelfit.range_term(0.0),
               (64, 70.0): 0.45 + 0.9742 * 0.0290035 + modelfit.code_term(0, 0.0, 70.0)}
    km1, kr = modelfit.fit_range_temperature(outputs, {0.0: 0.45, 70.0: 0.45}, 1.0, 0.0, 1.0)
    assert kr == pytest.approx(-600e-6, abs=0.5e-6)
    assert km1 == pytest.approx(0.0, abs=0.5e-6)


def test_supply_fit_sign():
    assert modelfit.fit_supply([1.4, 1.8], [0.4470, 0.4476]) == pytest.approx(1.5e-3)
    assert modelfit.fit_supply([1.8, 1.4], [0.4476, 0.4470]) == pytest.approx(1.5e-3)
    assert modelfit.fit_supply([1.4, 1.8], [0.4476, 0.4470]) == pytest.approx(-1.5e-3)


def test_buffer_fit_by_hand():
    # 0.3 mV of offset, and 150 ohm take 0.15 mV off at 1 uA
    vos, rout = modelfit.fit_buffer([0.0, 1e-6], [0.447, 0.447], [0.4473, 0.44715])
    assert vos == pytest.approx(0.3e-3, abs=1e-12)
    assert rout == pytest.approx(150.0, rel=1e-6)


def test_buffer_fit_in_either_order_and_away_from_no_load():
    vos, rout = modelfit.fit_buffer([1e-6, 0.0], [0.4469, 0.447], [0.44705, 0.4473])
    assert (vos, rout) == (pytest.approx(0.3e-3, abs=1e-12), pytest.approx(150.0, rel=1e-6))
    vos, rout = modelfit.fit_buffer([0.5e-6, 1e-6], [0.447, 0.447], [0.447 - 0.2e-3 - 100e-6, 0.447 - 0.2e-3 - 200e-6])
    assert (vos, rout) == (pytest.approx(-0.2e-3, abs=1e-12), pytest.approx(200.0, rel=1e-6))


def test_buffer_fit_keeps_the_sign_of_a_rising_output():
    vos, rout = modelfit.fit_buffer([0.0, 1e-6], [0.447, 0.447], [0.4468, 0.44685])
    assert vos == pytest.approx(-0.2e-3, abs=1e-12)
    assert rout == pytest.approx(-50.0, rel=1e-6)


def test_tempco_difference_by_hand_and_in_both_orders():
    # 10 uV/C and 12 uV/C over 0 C to 70 C about 0.4 V are 25 ppm/C and 30 ppm/C
    temperatures = [float(t) for t in range(0, 71, 5)]
    line = {slope: [0.4 + slope * (t - 35) for t in temperatures] for slope in (10e-6, 12e-6, 11e-6, 4e-6)}
    model = {0: line[10e-6], 127: line[11e-6]}
    transistors = {0: line[12e-6], 127: line[11e-6]}
    assert modelfit.largest_tempco_difference_ppm(temperatures, model, transistors) == (pytest.approx(5.0), 0)
    assert modelfit.largest_tempco_difference_ppm(temperatures, transistors, model) == (pytest.approx(5.0), 0)
    model = {0: line[10e-6], 64: line[12e-6], 127: line[11e-6]}
    transistors = {0: line[11e-6], 64: line[4e-6], 127: line[11e-6]}
    assert modelfit.largest_tempco_difference_ppm(temperatures, model, transistors) == (pytest.approx(20.0), 64)
    reordered = (dict(reversed(list(model.items()))), dict(reversed(list(transistors.items()))))
    assert modelfit.largest_tempco_difference_ppm(temperatures, *reordered) == (pytest.approx(20.0), 64)


def test_largest_difference_in_both_orders():
    assert modelfit.largest_difference_mv([0.4, 0.5, 0.6], [0.401, 0.497, 0.6]) == pytest.approx(3.0)
    assert modelfit.largest_difference_mv([0.6, 0.5, 0.4], [0.6, 0.497, 0.401]) == pytest.approx(3.0)
    assert modelfit.largest_difference_mv([0.45], [0.4505]) == pytest.approx(0.5)


# ----------------------------------------------------------------------------
# missing or garbled input
# ----------------------------------------------------------------------------

def test_code_fit_needs_codes():
    with pytest.raises(modelfit.FitError):
        modelfit.fit_code_term({0: 0.427, 20: 0.447}, 0.447)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_code_term({0: 0.427, 1: float("nan"), 2: 0.43, 63: 0.46}, 0.447)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_code_term({0: 0.427, 1: 0.428, 64: 0.46}, 0.447)


def test_range_fit_needs_range_1_codes():
    good = {64: 0.427, 114: 0.463, 127: 0.468}
    assert 0.5 < modelfit.fit_range_slope(good, 0.4336, 0.92, 0.0) < 2.0
    with pytest.raises(modelfit.FitError):
        modelfit.fit_range_slope({64: 0.427, 114: 0.463}, 0.4336, 0.92, 0.0)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_range_slope({64: 0.427, 50: 0.463, 127: 0.468}, 0.4336, 0.92, 0.0)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_range_slope({64: 0.427, 114: float("nan"), 127: 0.468}, 0.4336, 0.92, 0.0)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_range_slope({64: 0.427, 114: 0.463, 128: 0.468}, 0.4336, 0.92, 0.0)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_range_slope(good, 0.4336, float("inf"), 0.0)


def test_temperature_fit_needs_three_temperatures_with_27():
    with pytest.raises(modelfit.FitError):
        modelfit.fit_temperature([0.0, 70.0], [0.44, 0.45])
    with pytest.raises(modelfit.FitError):
        modelfit.fit_temperature([0.0, 35.0, 70.0], [0.44, 0.445, 0.45])
    with pytest.raises(modelfit.FitError):
        modelfit.fit_temperature([0.0, 27.0, 27.0], [0.44, 0.445, 0.445])


def test_supply_fit_needs_two_supplies():
    with pytest.raises(modelfit.FitError):
        modelfit.fit_supply([1.6, 1.6], [0.447, 0.447])
    with pytest.raises(modelfit.FitError):
        modelfit.fit_supply([1.4], [0.447])


def test_buffer_fit_needs_two_loads_and_a_running_buffer():
    with pytest.raises(modelfit.FitError):
        modelfit.fit_buffer([0.0], [0.447], [0.4473])
    with pytest.raises(modelfit.FitError):
        modelfit.fit_buffer([1e-6, 1e-6], [0.447, 0.447], [0.4473, 0.4472])
    with pytest.raises(modelfit.FitError):
        modelfit.fit_buffer([0.0, 1e-6], [0.447, float("nan")], [0.4473, 0.4472])
    with pytest.raises(modelfit.FitError):
        modelfit.fit_buffer([0.0, 1e-6], [0.447, 0.447], [0.0, 0.0])


def test_code_temperature_fit_fails_on_garbled_points():
    outputs, centres = slope_points(0)
    for wrong in ({**outputs, (0, 27.0): 0.41}, {**outputs, (64, 70.0): 0.42}, {**outputs, (0, 70.0): float("nan")},
                  {**outputs, (0, 35.0): 0.41}, {**outputs, (128, 70.0): 0.41}, {**outputs, 5: 0.41},
                  {(0, 70.0): outputs[(0, 70.0)], (4, 70.0): outputs[(4, 70.0)]}):
        with pytest.raises(modelfit.FitError):
            modelfit.fit_code_temperature(wrong, centres, 0.92, 0.0)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_code_temperature(outputs, {0.0: centres[0.0]}, 0.92, 0.0)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_code_temperature({(57, t): centres[t] for t in (0.0, 70.0)} | {(57, 10.0): 0.4}, centres | {10.0: 0.4}, 0.92, 0.0)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_code_temperature(outputs, centres, float("inf"), 0.0)


def test_temperature_fits_reject_slopes_beyond_their_bound():
    outputs, centres = slope_points(0, km=-4e-3)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_code_temperature(outputs, centres, 0.92, 0.0)
    outputs, centres = slope_points(1, kr=4e-3)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_range_temperature(outputs, centres, 0.92, 0.0, 1.17)


def test_range_temperature_fit_fails_on_garbled_points():
    outputs, centres = slope_points(1)
    for wrong in ({**outputs, (121, 27.0): 0.47}, {**outputs, (57, 70.0): 0.45}, {**outputs, (121, 70.0): float("inf")},
                  {**outputs, (121, 35.0): 0.47}, {**outputs, ("121", 70.0): 0.47},
                  {(121, 70.0): outputs[(121, 70.0)], (64, 70.0): outputs[(64, 70.0)]}):
        with pytest.raises(modelfit.FitError):
            modelfit.fit_range_temperature(wrong, centres, 0.92, 0.0, 1.17)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_range_temperature(outputs, {70.0: centres[70.0]}, 0.92, 0.0, 1.17)
    with pytest.raises(modelfit.FitError):
        modelfit.fit_range_temperature(outputs, centres, 0.92, 0.0, float("nan"))


def test_range_temperature_fit_needs_more_than_one_native_code():
    # one native code cannot tell the code term's slope from the range term's
    outputs = {(64, t): equation(64, 1.6, t, 0.4493, 0.92, 0, 0, 0, 0, km1=-250e-6, kr=-560e-6) for t in (0.0, 10.0, 70.0)}
    centres = {t: equation(57, 1.6, t, 0.4493, 0.92, 0, 0, 0, 0) for t in (0.0, 10.0, 70.0)}
    with pytest.raises(modelfit.FitError):
        modelfit.fit_range_temperature(outputs, centres, 0.92, 0.0, 1.17)


def test_tempco_difference_fails_on_garbled_input():
    temperatures = [0.0, 35.0, 70.0]
    good = {0: [0.40, 0.401, 0.402]}
    assert modelfit.largest_tempco_difference_ppm(temperatures, good, good) == (0.0, 0)
    for model, transistors in (({}, {}), (good, {1: [0.40, 0.401, 0.402]}), (good, {0: [0.40, 0.401]}),
                               (good, {0: [0.40, float("nan"), 0.402]}), (good, {0: [0.0, 0.0, 0.0]})):
        with pytest.raises(modelfit.FitError):
            modelfit.largest_tempco_difference_ppm(temperatures, model, transistors)


def test_comparison_needs_equal_lists():
    with pytest.raises(modelfit.FitError):
        modelfit.largest_difference_mv([0.4, 0.5], [0.4])
    with pytest.raises(modelfit.FitError):
        modelfit.largest_difference_mv([], [])
    with pytest.raises(modelfit.FitError):
        modelfit.largest_difference_mv([0.4, float("inf")], [0.4, 0.5])


# ----------------------------------------------------------------------------
# model in Icarus
# ----------------------------------------------------------------------------

def test_model_in_icarus_follows_its_equation(tmp_path):
    parameters = {"V0": 0.4336, "M": 0.916, "MR": 1.17, "E": 0.003, "A1": -1.6e-6, "A2": 335e-9, "S": 1.57e-3,
                  "VOS": 0.25e-3, "ROUT": 120.0}
    points = [(57, 1.6, 27.0, 0.0), (0, 1.6, 27.0, 1e-6), (63, 1.8, 70.0, 0.5e-6), (5, 1.4, 0.0, 0.0),
              (64, 1.6, 27.0, 0.0), (114, 1.4, 0.0, 0.0), (127, 1.8, 70.0, 1e-6), (64 | 37, 1.7, 45.0, 2e-6)]
    vref, vref_buf = model.run_model(str(tmp_path), ROOT, parameters, points)
    expected = [equation(code, vdd, temp, 0.4336, 0.916, 0.003, -1.6e-6, 335e-9, 1.57e-3, mr=1.17)
                for code, vdd, temp, _ in points]
    assert vref == pytest.approx(expected, abs=2e-9)
    assert vref_buf == pytest.approx([value + 0.25e-3 - 120.0 * load for value, (*_, load) in zip(expected, points)], abs=2e-9)


def test_model_in_icarus_by_hand(tmp_path):
    # code 0 at 27 C and 1.6 V with e = 0 and m = 1 lies 38.391 mV below V0
    parameters = {"V0": 0.447, "M": 1.0, "MR": 1.0, "E": 0.0, "A1": 0.0, "A2": 0.0, "S": 0.0, "VOS": 0.3e-3,
                  "ROUT": 200.0}
    points = [(0, 1.6, 27.0, 0.0), (57, 1.6, 27.0, 1e-6), (121, 1.6, 27.0, 0.0), (64, 1.6, 27.0, 0.0)]
    vref, vref_buf = model.run_model(str(tmp_path), ROOT, parameters, points)
    assert vref[0] == pytest.approx(0.447 - 0.0383907, abs=2e-7)
    assert vref_buf[0] == pytest.approx(0.447 - 0.0383907 + 0.3e-3, abs=2e-7)
    # 1 uA through 200 ohm takes 0.2 mV off the 0.3 mV offset
    assert vref_buf[1] == pytest.approx(0.4471, abs=1e-9)
    # range 1 lies UT*ln(48/18) = 25.369 mV above range 0 with mr = 1
    assert vref[2] == pytest.approx(0.447 + 0.0253691, abs=2e-7)
    assert vref[3] == pytest.approx(0.447 - 0.0383907 + 0.0253691, abs=2e-7)


def test_model_range_term_follows_its_own_slope(tmp_path):
    base = {"V0": 0.447, "M": 1.0, "E": 0.0, "A1": 0.0, "A2": 0.0, "S": 0.0, "VOS": 0.0, "ROUT": 0.0}
    points = [(57, 1.6, 27.0, 0.0), (121, 1.6, 27.0, 0.0), (121, 1.6, 70.0, 0.0)]
    single, _ = model.run_model(str(tmp_path), ROOT, dict(base, MR=1.0), points)
    double, _ = model.run_model(str(tmp_path), ROOT, dict(base, MR=2.0), points)
    assert single[0] == double[0] == pytest.approx(0.447, abs=1e-9)
    assert double[1] - double[0] == pytest.approx(2 * (single[1] - single[0]), rel=1e-6)
    assert single[2] - 0.447 == pytest.approx(0.0253691 * 343.15 / 300.15, rel=1e-5)


def test_model_in_icarus_follows_its_temperature_slopes(tmp_path):
    parameters = {"V0": 0.4493, "M": 0.92, "MR": 1.17, "KM": -450e-6, "KM1": -250e-6, "KR": -560e-6, "E": 0.002,
                  "A1": -5e-6, "A2": 306e-9, "S": 1.5e-3, "VOS": 0.0, "ROUT": 0.0}
    points = [(0, 1.6, 0.0, 0.0), (0, 1.6, 70.0, 0.0), (9, 1.4, 0.0, 0.0), (57, 1.8, 70.0, 0.0), (64, 1.6, 70.0, 0.0),
              (121, 1.6, 0.0, 0.0), (127, 1.8, 70.0, 0.0), (64 | 30, 1.6, 27.0, 0.0)]
    vref, _ = model.run_model(str(tmp_path), ROOT, parameters, points)
    expected = [equation(code, vdd, temp, 0.4493, 0.92, 0.002, -5e-6, 306e-9, 1.5e-3, mr=1.17, km=-450e-6, km1=-250e-6,
                         kr=-560e-6) for code, vdd, temp, _ in points]
    assert vref == pytest.approx(expected, abs=2e-9)


def test_model_temperature_slopes_by_hand(tmp_path):
    # at 70 C, -500 ppm/C takes 2.15 % off each slope: 0.9785 * -43.891 mV at code 0, 0.9785 * 29.003 mV at range 1
    base = {"V0": 0.45, "M": 1.0, "MR": 1.0, "E": 0.0, "A1": 0.0, "A2": 0.0, "S": 0.0, "VOS": 0.0, "ROUT": 0.0}
    points = [(0, 1.6, 70.0, 0.0), (121, 1.6, 70.0, 0.0), (64, 1.6, 70.0, 0.0), (0, 1.6, 27.0, 0.0)]
    vref, _ = model.run_model(str(tmp_path), ROOT, dict(base, KM=-500e-6, KM1=0.0, KR=-500e-6), points)
    assert vref[0] == pytest.approx(0.45 - 0.9785 * 0.0438906, abs=2e-7)
    assert vref[1] == pytest.approx(0.45 + 0.9785 * 0.0290035, abs=2e-7)
    assert vref[2] == pytest.approx(0.45 - 0.0438906 + 0.9785 * 0.0290035, abs=2e-7)
    assert vref[3] == pytest.approx(0.45 - 0.0383907, abs=2e-7)
    # KM1 holds range 1 only
    vref, _ = model.run_model(str(tmp_path), ROOT, dict(base, KM1=-500e-6), points)
    assert vref[0] == pytest.approx(0.45 - 0.0438906, abs=2e-7)
    assert vref[2] == pytest.approx(0.45 - 0.9785 * 0.0438906 + 0.0290035, abs=2e-7)


def test_model_defaults_leave_the_slopes_at_ut_alone(tmp_path):
    base = {"V0": 0.45, "M": 0.92, "MR": 1.17, "E": 0.0, "A1": 0.0, "A2": 0.0, "S": 0.0, "VOS": 0.0, "ROUT": 0.0}
    points = [(0, 1.6, 70.0, 0.0), (127, 1.6, 0.0, 0.0), (64, 1.6, 70.0, 0.0)]
    unset, _ = model.run_model(str(tmp_path), ROOT, base, points)
    zero, _ = model.run_model(str(tmp_path), ROOT, dict(base, KM=0.0, KM1=0.0, KR=0.0), points)
    assert unset == zero == pytest.approx([equation(code, 1.6, temp, 0.45, 0.92, 0.0, 0, 0, 0) for code, _, temp, _ in points],
                                          abs=2e-9)


def test_model_run_fails_on_garbled_points(tmp_path):
    with pytest.raises(trimrun.BenchError):
        model.run_model(str(tmp_path), ROOT, {"V0": 0.447}, [(128, 1.6, 27.0, 0.0)])
    with pytest.raises(trimrun.BenchError):
        model.run_model(str(tmp_path), ROOT, {"V0": 0.447}, [(-1, 1.6, 27.0, 0.0)])
    with pytest.raises(trimrun.BenchError):
        model.run_model(str(tmp_path), ROOT, {"V0": 0.447}, [("x", 1.6, 27.0, 0.0)])
    with pytest.raises(trimrun.BenchError):
        model.run_model(str(tmp_path), ROOT, {"V0": 0.447}, [(57, 1.6, 27.0, "load")])


# ----------------------------------------------------------------------------
# decks and operating points
# ----------------------------------------------------------------------------

def test_buffer_points_fit_at_two_loads_and_check_elsewhere():
    assert model.buffer_fit_points() == [(1.6, 27.0, 0.0), (1.6, 27.0, 1e-6)]
    checks = model.buffer_check_points(1.4, 0.0)
    assert checks == [(1.4, 0.0, 0.5e-6), (1.4, 0.0, 0.0), (1.4, 70.0, 0.0)]
    assert not set(checks) & set(model.buffer_fit_points())


def test_buffer_deck_sources_the_load_from_vref_buf():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    text = model.buffer_deck(env, ROOT, [(1.6, 27.0, 0.0), (1.4, 0.0, 1e-6)])
    assert "\niload vref_buf 0 0 " in text
    assert "\nrbuf_en buf_en vdd 1k " in text
    assert text.index("alter iload dc = 0.0") < text.index("alter iload dc = 1e-06")
    # code 57 is 0111001
    for bit, level in enumerate(("1.4", "0", "0", "1.4", "1.4", "1.4", "0")):
        assert f"alter vb{bit} dc = {level}\n" in text
    assert "code5 code6 cmp_en" in text


def test_fit_points_hold_both_ranges():
    points = model.fit_points()
    at_fit = {code for code, vdd, temp in points if (vdd, temp) == (1.6, 27.0)}
    assert set(modelfit.CODE_FIT_CODES) | {57} <= at_fit
    assert {64 | code for code in modelfit.CODE_FIT_CODES} | {121} <= at_fit
    assert {0, 63} <= at_fit and min(code for code in at_fit if code < 64) == 0
    for temp in (0.0, 70.0):
        assert {code for code, vdd, t in points if (vdd, t) == (1.6, temp)} == at_fit
    assert model.SLOPE_TEMPERATURES == (0.0, 70.0)
    assert all(code == 57 for code, vdd, temp in points if vdd != 1.6)


def test_code_points_cover_every_code_of_both_ranges_at_three_conditions():
    points = model.code_points(1.4, 0.0)
    assert points[:128] == [(code, 1.4, 0.0) for code in range(128)]
    assert points[128:] == [(code, 1.6, t) for t in (0.0, 70.0) for code in range(128)]
    assert len(model.code_points(1.6, 27.0)) == 3 * 128
    # a corner at 1.6 V and 70 C holds its own condition once
    assert model.code_points(1.6, 70.0) == [(code, 1.6, t) for t in (70.0, 0.0) for code in range(128)]


def test_comparison_points_join_codes_sweeps_and_tempcos_in_order():
    points = model.comparison_points(1.8, 70.0)
    assert points == model.code_points(1.8, 70.0) + model.sweep_points(1.8, 70.0) + model.tempco_points()


def test_sweep_points_hold_the_centre_code():
    points = model.sweep_points(1.8, 70.0)
    assert all(code == 57 for code, _, _ in points)
    assert points == [(57, 1.6, t) for t in model.SWEEP_TEMPERATURES] + [(57, v, 70.0) for v in model.SWEEP_SUPPLIES]


def test_tempco_points_span_both_ranges_over_the_mission_temperatures():
    points = model.tempco_points()
    assert model.TEMPCO_TEMPERATURES == tuple(float(t) for t in range(0, 71, 5))
    assert {code >> 6 for code in model.TEMPCO_CODES} == {0, 1}
    assert {0, 63, 64, 127} <= set(model.TEMPCO_CODES)
    assert len(points) == len(model.TEMPCO_CODES) * 15 and all(vdd == 1.6 for _, vdd, _ in points)


def test_deck_sets_every_code_line():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    text = model.deck(env, ROOT, [(0, 1.6, 27.0), (114, 1.4, 0.0)])
    assert "code5 code6 cmp_en" in text
    second = text[text.index("echo vref_point0"):]
    # code 114 is 1110010
    for bit, level in enumerate(("0", "1.4", "0", "0", "1.4", "1.4", "1.4")):
        assert f"alter vb{bit} dc = {level}\n" in second


def test_operating_points_must_converge_directly():
    model.direct(values(("fallback_point0", 0.0), ("fallback_point1", 0.0)), 2)
    with pytest.raises(trimrun.BenchError):
        model.direct(values(("fallback_point0", 0.0), ("fallback_point1", 1.0)), 2)
    with pytest.raises(trimrun.BenchError):
        model.direct(values(("fallback_point0", 0.0)), 2)
