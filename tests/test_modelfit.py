# ============================================================================
# test_modelfit.py : model fit, model run and comparison
# ============================================================================
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
import modelfit  # noqa: E402
import trimrun  # noqa: E402


def equation(code, vdd, temp, v0, m, e, a1, a2, s):
    return (v0 + m * modelfit.code_term(code, e, temp) + a1 * (temp - 27) + a2 * (temp - 27) ** 2
            + s * (vdd - 1.6))


def values(*pairs):
    return {name: value for name, value in pairs}


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_code_term_by_hand():
    # 17 units at code 0 against 37 at code 20, UT = 25.865 mV at 27 C
    assert modelfit.code_term(0, 0.0, 27.0) == pytest.approx(-0.0201153, abs=2e-7)
    assert modelfit.code_term(63, 0.0, 27.0) == pytest.approx(0.0201153 * math.log(81 / 37) / math.log(37 / 17), rel=1e-5)
    assert modelfit.units(20) == 37 and modelfit.units(63) == 81 and modelfit.units(32) == 50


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
    outputs = [equation(20, 1.6, t, 0.4355, 1, 0, -15.5e-6, 380e-9, 0) for t in order]
    v0, a1, a2 = modelfit.fit_temperature(list(map(float, order)), outputs)
    assert v0 == pytest.approx(0.4355, abs=1e-12)
    assert a1 == pytest.approx(-15.5e-6, rel=1e-6)
    assert a2 == pytest.approx(380e-9, rel=1e-6)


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
    parameters = {"V0": 0.4466, "M": 0.916, "E": 0.003, "A1": -1.6e-6, "A2": 335e-9, "S": 1.57e-3,
                  "VOS": 0.25e-3, "ROUT": 120.0}
    points = [(20, 1.6, 27.0, 0.0), (0, 1.6, 27.0, 1e-6), (63, 1.8, 70.0, 0.5e-6), (5, 1.4, 0.0, 0.0), (37, 1.7, 45.0, 2e-6)]
    vref, vref_buf = model.run_model(str(tmp_path), ROOT, parameters, points)
    expected = [equation(code, vdd, temp, 0.4466, 0.916, 0.003, -1.6e-6, 335e-9, 1.57e-3) for code, vdd, temp, _ in points]
    assert vref == pytest.approx(expected, abs=2e-9)
    assert vref_buf == pytest.approx([value + 0.25e-3 - 120.0 * load for value, (*_, load) in zip(expected, points)], abs=2e-9)


def test_model_in_icarus_by_hand(tmp_path):
    # code 0 at 27 C and 1.6 V with e = 0 and m = 1 lies 20.115 mV below V0
    parameters = {"V0": 0.447, "M": 1.0, "E": 0.0, "A1": 0.0, "A2": 0.0, "S": 0.0, "VOS": 0.3e-3, "ROUT": 200.0}
    vref, vref_buf = model.run_model(str(tmp_path), ROOT, parameters, [(0, 1.6, 27.0, 0.0), (20, 1.6, 27.0, 1e-6)])
    assert vref[0] == pytest.approx(0.447 - 0.0201153, abs=2e-7)
    assert vref_buf[0] == pytest.approx(0.447 - 0.0201153 + 0.3e-3, abs=2e-7)
    # 1 uA through 200 ohm takes 0.2 mV off the 0.3 mV offset
    assert vref_buf[1] == pytest.approx(0.4471, abs=1e-9)


def test_model_run_fails_on_garbled_points(tmp_path):
    with pytest.raises(trimrun.BenchError):
        model.run_model(str(tmp_path), ROOT, {"V0": 0.447}, [(64, 1.6, 27.0, 0.0)])
    with pytest.raises(trimrun.BenchError):
        model.run_model(str(tmp_path), ROOT, {"V0": 0.447}, [("x", 1.6, 27.0, 0.0)])
    with pytest.raises(trimrun.BenchError):
        model.run_model(str(tmp_path), ROOT, {"V0": 0.447}, [(20, 1.6, 27.0, "load")])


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
    assert "alter vb2 dc = 1.4" in text and "alter vb4 dc = 1.4" in text and "alter vb0 dc = 0" in text


def test_operating_points_must_converge_directly():
    model.direct(values(("fallback_point0", 0.0), ("fallback_point1", 0.0)), 2)
    with pytest.raises(trimrun.BenchError):
        model.direct(values(("fallback_point0", 0.0), ("fallback_point1", 1.0)), 2)
    with pytest.raises(trimrun.BenchError):
        model.direct(values(("fallback_point0", 0.0)), 2)
