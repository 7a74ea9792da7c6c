# ============================================================================
# modelfit.py : model parameters from block simulations, and comparison
# ============================================================================
"""Fit of the real-number model in model/maavr_model.sv.

    VREF = V0 + m(T)*UT*ln(Weff(n)/Weff(c)) + mr(T)*UT*ln(48/18)*r
         + a1*(T-27) + a2*(T-27)^2 + s*(VDD-1.6)
    m(T) = m*(1 + km*(T-27)) in range 0, m*(1 + km1*(T-27)) in range 1
    mr(T) = mr*(1 + kr*(T-27))
    Weff(n) = W(n) + e*(Wall - W(n))
    VREF_BUF = VREF + Vos - Rout*Iload

n is the native code (code[5:0]), r the range bit (code[6]) and c the centre
code, range 0 at code 57, which the reset also holds. The unit
counts and M2's finger counts (48 in all, 18 on in range 1) are the drawn ones
and are never fitted. Iload is the current that VREF_BUF sources. Each
function has its own tests in tests/test_modelfit.py."""

import math

import trimrun

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
BASE_UNITS = 17
SEGMENT_UNITS = (1, 2, 4, 8, 16, 33)
ALL_UNITS = BASE_UNITS + sum(SEGMENT_UNITS)
CENTRE_CODE = trimrun.CENTRE_CODE
RANGE_BIT = trimrun.RANGE_BIT
RANGE_CODE = 1 << RANGE_BIT
RANGE_FINGERS = 48
RANGE_FINGERS_ON = 18
FIT_TEMP = 27.0
FIT_VDD = 1.6
CODE_FIT_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
OFF_SHARE_MAX = 0.05
TEMPERATURE_SLOPE_MAX = 3e-3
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
    """UT*ln(Weff(code)/Weff(c)) of a native code, the code term before its slope m."""
    return thermal_voltage(temp_c) * math.log(effective_units(code, off_share) / effective_units(CENTRE_CODE, off_share))


def range_term(temp_c):
    """UT*ln(48/18), the move of range 1 before its slope mr."""
    return thermal_voltage(temp_c) * math.log(RANGE_FINGERS / RANGE_FINGERS_ON)


def slope_at(slope, temperature_slope, temp_c):
    """A slope at 27 C moved by its temperature slope (1/C) to temp_c."""
    return slope * (1 + temperature_slope * (temp_c - FIT_TEMP))


def split_code(code):
    """Range bit and native code of a 7-bit code."""
    if not isinstance(code, int) or not 0 <= code < 2 * RANGE_CODE:
        raise FitError(f"code {code!r} outside 0 to {2 * RANGE_CODE - 1}")
    return code >> RANGE_BIT, code & (RANGE_CODE - 1)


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


def fit_range_slope(outputs, v0, slope, share):
    """Slope mr of the range term from range-1 outputs at 27 C and 1.6 V, keyed by 7-bit code.

    Each output is taken against the range-0 fit (V0, m and e) at its native
    code, and mr is the least-squares slope of what is left on UT*ln(48/18)."""
    if len(outputs) < 3:
        raise FitError(f"{len(outputs)} range-1 codes, at least 3 needed")
    finite(list(outputs.values()) + [v0, slope, share], "range-1 outputs and range-0 fit")
    rises = []
    for code, output in outputs.items():
        selected, native = split_code(code)
        if selected != 1:
            raise FitError(f"code {code} is in range 0, not range 1")
        rises.append(output - v0 - slope * code_term(native, share, FIT_TEMP))
    range_slope = sum(rises) / len(rises) / range_term(FIT_TEMP)
    if not 0.5 < range_slope < 2.0:
        raise FitError(f"range-term slope {range_slope:.3f} is no diode's")
    return range_slope


def away_from_fit(outputs, centres, selected, what):
    """Native code, temperature and output of each point keyed by (7-bit code, temperature) in the selected range, none at 27 C."""
    finite(list(outputs.values()) + list(centres.values()), what)
    points = []
    for key, output in outputs.items():
        if not isinstance(key, tuple) or len(key) != 2:
            raise FitError(f"{what}: point {key!r} is not a code and a temperature")
        code, temp = key
        finite([temp], what)
        bit, native = split_code(code)
        if bit != selected:
            raise FitError(f"{what}: code {code} is not in range {selected}")
        if temp == FIT_TEMP:
            raise FitError(f"{what}: a point at 27 C carries no temperature slope")
        if temp not in centres:
            raise FitError(f"{what}: no centre-code output at {temp} C")
        points.append((native, temp, output))
    if len(points) < 3:
        raise FitError(f"{what}: {len(points)} points, at least 3 needed")
    return points


def bounded_slope(value, what):
    if not abs(value) < TEMPERATURE_SLOPE_MAX:
        raise FitError(f"{what} {value * 1e6:.0f} ppm/C is beyond {TEMPERATURE_SLOPE_MAX * 1e6:.0f} ppm/C")
    return value


def fit_code_temperature(outputs, centres, slope, share):
    """Temperature slope km (1/C) of the code term in range 0, at 1.6 V.

    outputs are range-0 outputs away from 27 C keyed by (code, temperature),
    and centres the centre code's output at each of those temperatures, keyed
    by temperature. Each rise over the centre is taken against m*UT*ln(...)
    at its own temperature, and km is the least-squares slope of what is left
    on m*UT*ln(...)*(T-27)."""
    finite([slope, share], "range-0 fit")
    points = away_from_fit(outputs, centres, 0, "code temperature points")
    terms = [(slope * code_term(native, share, temp), temp, output - centres[temp]) for native, temp, output in points]
    weight = sum((term * (temp - FIT_TEMP)) ** 2 for term, temp, _ in terms)
    if weight <= 0:
        raise FitError("code temperature points hold no code away from the centre")
    fitted = sum((rise - term) * term * (temp - FIT_TEMP) for term, temp, rise in terms) / weight
    return bounded_slope(fitted, "code-term temperature slope")


def fit_range_temperature(outputs, centres, slope, share, range_slope):
    """Temperature slopes km1 of the code term in range 1 and kr of the range term (1/C), at 1.6 V.

    outputs are range-1 outputs away from 27 C keyed by (7-bit code,
    temperature), and centres the range-0 centre code's output at each of
    those temperatures. What each output holds above the centre, less
    m*UT*ln(...) and mr*UT*ln(48/18) at its temperature, is fitted by least
    squares on m*UT*ln(...)*(T-27) for km1 and mr*UT*ln(48/18)*(T-27) for kr."""
    finite([slope, share, range_slope], "range fit")
    points = away_from_fit(outputs, centres, 1, "range temperature points")
    rows = []
    for native, temp, output in points:
        code_part, range_part = slope * code_term(native, share, temp), range_slope * range_term(temp)
        step = temp - FIT_TEMP
        rows.append((code_part * step, range_part * step, output - centres[temp] - code_part - range_part))

    # normal equations of the two slopes
    code_code = sum(x * x for x, _, _ in rows)
    range_range = sum(y * y for _, y, _ in rows)
    code_range = sum(x * y for x, y, _ in rows)
    determinant = code_code * range_range - code_range ** 2
    if not determinant > 1e-9 * code_code * range_range:
        raise FitError("range temperature points cannot tell the code term from the range term")
    code_rest = sum(x * rest for x, _, rest in rows)
    range_rest = sum(y * rest for _, y, rest in rows)
    code_slope = (code_rest * range_range - range_rest * code_range) / determinant
    range_temperature_slope = (range_rest * code_code - code_rest * code_range) / determinant
    return (bounded_slope(code_slope, "range-1 code-term temperature slope"),
            bounded_slope(range_temperature_slope, "range-term temperature slope"))


def fit_temperature(temperatures, outputs):
    """V0, a1 and a2 from the centre code at 27 C and two other temperatures, all at 1.6 V."""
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
    """Supply slope s from the centre code at two supplies, 27 C."""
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


def largest_tempco_difference_ppm(temperatures, model, transistors):
    """Largest |box tempco of the model - box tempco of the transistors| in ppm/C, and its code.

    model and transistors map each code to its outputs at the temperatures."""
    if not model or sorted(model) != sorted(transistors):
        raise FitError(f"model codes {sorted(model)} against simulated codes {sorted(transistors)}")
    worst = None
    for code in model:
        finite(list(model[code]) + list(transistors[code]), f"tempco points of code {code}")
        try:
            difference = (trimrun.box_tempco_ppm(list(temperatures), list(model[code]))
                          - trimrun.box_tempco_ppm(list(temperatures), list(transistors[code])))
        except trimrun.BenchError as problem:
            raise FitError(f"code {code}: {problem}")
        if worst is None or abs(difference) > abs(worst[0]):
            worst = (difference, code)
    return abs(worst[0]), worst[1]
