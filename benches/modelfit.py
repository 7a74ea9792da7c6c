# ============================================================================
# modelfit.py : model parameters from block simulations, and comparison
# ============================================================================
"""Fit of the real-number model in model/maavr_model.sv.

    VREF = V0 + m*UT*ln(Weff(code)/Weff(20)) + a1*(T-27) + a2*(T-27)^2 + s*(VDD-1.6)
    Weff(code) = W(code) + e*(Wall - W(code))
    VREF_BUF = VREF + Vos - Rout*Iload

The unit counts are the drawn ones and are never fitted. Iload is the current
that VREF_BUF sources. Each function has its own tests in
tests/test_modelfit.py."""

import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
BASE_UNITS = 17
SEGMENT_UNITS = (1, 2, 4, 8, 16, 33)
ALL_UNITS = BASE_UNITS + sum(SEGMENT_UNITS)
CENTRE_CODE = 20
FIT_TEMP = 27.0
FIT_VDD = 1.6
CODE_FIT_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
OFF_SHARE_MAX = 0.05
GOLDEN_STEPS = 60
BUFFER_LIMIT_V = 20e-3


class FitError(Exception):
    """Block simulations that cannot give a model."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def units(code):
    if not 0 <= code < 64:
        raise FitError(f"code {code} outside 0 to 63")
    return BASE_UNITS + sum(count for bit, count in enumerate(SEGMENT_UNITS) if code >> bit & 1)


def effective_units(code, off_share):
    return units(code) + off_share * (ALL_UNITS - units(code))


def code_term(code, off_share, temp_c):
    """UT*ln(Weff(code)/Weff(20)), the code term before its slope m."""
    return thermal_voltage(temp_c) * math.log(effective_units(code, off_share) / effective_units(CENTRE_CODE, off_share))


def finite(values, what):
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FitError(f"{what} holds {value!r}")


# ----------------------------------------------------------------------------
# fit
# ----------------------------------------------------------------------------

def slope_for_share(outputs, centre, off_share):
    """Least-squares slope m at one off-unit share, and its squared residual."""
    terms = [code_term(code, off_share, FIT_TEMP) for code in outputs]
    rises = [outputs[code] - centre for code in outputs]
    slope = sum(t * r for t, r in zip(terms, rises)) / sum(t * t for t in terms)
    residual = sum((r - slope * t) ** 2 for t, r in zip(terms, rises))
    return slope, residual


def fit_code_term(outputs, centre):
    """Slope m and off-unit share e from outputs at 27 C and 1.6 V, keyed by code.

    e is searched by golden section on [0, OFF_SHARE_MAX], with m solved by
    least squares at each e."""
    codes = [code for code in outputs if code != CENTRE_CODE]
    if len(codes) < 3:
        raise FitError(f"{len(codes)} codes besides the centre code, at least 3 needed")
    finite([centre] + [outputs[code] for code in codes], "code outputs")
    points = {code: outputs[code] for code in codes}
    for code in codes:
        units(code)

    ratio = (math.sqrt(5) - 1) / 2
    lower, upper = 0.0, OFF_SHARE_MAX
    left, right = upper - ratio * (upper - lower), lower + ratio * (upper - lower)
    left_residual = slope_for_share(points, centre, left)[1]
    right_residual = slope_for_share(points, centre, right)[1]
    for _ in range(GOLDEN_STEPS):
        if left_residual <= right_residual:
            upper, right, right_residual = right, left, left_residual
            left = upper - ratio * (upper - lower)
            left_residual = slope_for_share(points, centre, left)[1]
        else:
            lower, left, left_residual = left, right, right_residual
            right = lower + ratio * (upper - lower)
            right_residual = slope_for_share(points, centre, right)[1]
    share = (lower + upper) / 2
    if slope_for_share(points, centre, 0.0)[1] <= slope_for_share(points, centre, share)[1]:
        share = 0.0
    slope = slope_for_share(points, centre, share)[0]
    if not 0.5 < slope < 2.0:
        raise FitError(f"code-term slope {slope:.3f} is no follower's")
    return slope, share


def fit_temperature(temperatures, outputs):
    """V0, a1 and a2 from code 20 at 27 C and two other temperatures, all at 1.6 V."""
    if len(temperatures) != 3 or len(outputs) != 3:
        raise FitError("the temperature fit takes exactly three points")
    finite(list(temperatures) + list(outputs), "temperature points")
    if FIT_TEMP not in temperatures:
        raise FitError("the temperature fit needs the point at 27 C")
    if len(set(temperatures)) != 3:
        raise FitError("the temperature fit needs three different temperatures")
    v0 = outputs[temperatures.index(FIT_TEMP)]
    (t1, y1), (t2, y2) = [(t - FIT_TEMP, y - v0) for t, y in zip(temperatures, outputs) if t != FIT_TEMP]
    a2 = (y1 / t1 - y2 / t2) / (t1 - t2)
    a1 = y1 / t1 - a2 * t1
    return v0, a1, a2


def fit_supply(supplies, outputs):
    """Supply slope s from code 20 at two supplies, 27 C."""
    if len(supplies) != 2 or len(outputs) != 2:
        raise FitError("the supply fit takes exactly two points")
    finite(list(supplies) + list(outputs), "supply points")
    if supplies[0] == supplies[1]:
        raise FitError("the supply fit needs two different supplies")
    return (outputs[1] - outputs[0]) / (supplies[1] - supplies[0])


def fit_buffer(loads, vref, vref_buf):
    """Buffer offset Vos in V and output resistance Rout in ohm from VREF and VREF_BUF at two sourced loads in A."""
    if not len(loads) == len(vref) == len(vref_buf) == 2:
        raise FitError("the buffer fit takes exactly two loads")
    finite(list(loads) + list(vref) + list(vref_buf), "buffer points")
    if loads[0] == loads[1]:
        raise FitError("the buffer fit needs two different loads")
    offsets = [out - ref for ref, out in zip(vref, vref_buf)]
    worst = max(offsets, key=abs)
    if abs(worst) > BUFFER_LIMIT_V:
        raise FitError(f"VREF_BUF is {1000 * worst:.1f} mV from VREF, so the buffer is not running")
    rout = (offsets[0] - offsets[1]) / (loads[1] - loads[0])
    return offsets[0] + rout * loads[0], rout


# ----------------------------------------------------------------------------
# comparison
# ----------------------------------------------------------------------------

def largest_difference_mv(model, transistors):
    """Largest |model - transistors| in mV over points given in the same order."""
    if not model or len(model) != len(transistors):
        raise FitError(f"{len(model)} model points against {len(transistors)} simulated")
    finite(list(model) + list(transistors), "compared points")
    return 1000 * max(abs(m - t) for m, t in zip(model, transistors))
