"""Error budget: the equations of "Integrated temperature sensor bipolar core" and the SKY130 allocation."""

import copy
import math
from dataclasses import dataclass

from reify_trim import characterise
from reify_trim.reading import FitError, fit

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = characterise.ZERO_CELSIUS


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


def decibels(gain):
    return 20 * math.log10(gain)


# sensitivities, section 2.3.1

def s_vbe(kelvin, vref):
    """eq. 2.15, d(reading)/d(VBE)"""
    return -kelvin / vref


def s_dvbe(kelvin, vref, alpha, a):
    """eq. 2.16, d(reading)/d(dVBE)"""
    return alpha * (a - kelvin) / vref


def s_alpha(kelvin, alpha, a):
    """eq. 2.17, d(reading)/d(alpha)"""
    return kelvin / alpha * (1 - kelvin / a)


def s_vbe_exact(vbe, dvbe, alpha, a):
    """eq. 2.15 before mu = T/A is put in, -A*alpha*dVBE / VREF^2"""
    return -a * alpha * dvbe / (vbe + alpha * dvbe) ** 2


def s_dvbe_exact(vbe, dvbe, alpha, a):
    """eq. 2.16 before mu = T/A is put in, A*alpha*VBE / VREF^2"""
    return a * alpha * vbe / (vbe + alpha * dvbe) ** 2


# opamp offset and gain, section 3.2.4

def vbe_error_bound(error, kelvin, vref):
    """eq. 3.18, largest VBE error for a reading error"""
    return error / abs(s_vbe(kelvin, vref))


def dvbe_error_bound(error, kelvin, vref, alpha, a):
    """eq. 3.19, largest dVBE error for a reading error"""
    return error / s_dvbe(kelvin, vref, alpha, a)


def gain_bound(output_voltage, input_error):
    """eqs. 3.20 and 3.21, least open-loop gain that keeps output/gain under the input error"""
    return output_voltage / input_error


# current ratio, section 3.2.5

def dvbe_ratio_error(kelvin, ratio_error, ratio):
    """eq. 3.23, dVBE error of a ratio error ratio_error on the ratio r"""
    return thermal_voltage(kelvin) * ratio_error / ratio


def ratio_reading_error(kelvin, vref, alpha, a, relative_ratio_error):
    """eq. 3.24, reading error of a relative ratio error delta(r)"""
    return s_dvbe(kelvin, vref, alpha, a) * thermal_voltage(kelvin) * relative_ratio_error


def ratio_bound(error, kelvin, vref, alpha, a):
    """eq. 3.25, largest relative ratio error delta(r) for a reading error"""
    return error * vref / (thermal_voltage(kelvin) * alpha * (a - kelvin))


# gain factor alpha, section 3.2.6

def alpha_error_bound(error, kelvin, alpha, a):
    """eq. 3.27, largest absolute error of alpha"""
    return error / s_alpha(kelvin, alpha, a)


def alpha_relative_bound(error, kelvin, a):
    """eq. 3.28, largest relative error of alpha"""
    return error / (kelvin * (1 - kelvin / a))


# trim steps, section 4.2.5

def vbe_step_bound(error, kelvin, vref):
    """eq. 4.3, the VBE step may be twice the VBE error, since trimming lands within half a step"""
    return 2 * error * vref / kelvin


def current_step_bound(bias_current, vbe_step, kelvin):
    """eq. 4.4, the I_sense step that moves VBE by vbe_step"""
    return bias_current * math.expm1(vbe_step / thermal_voltage(kelvin))


def step_count(current_range, current_step):
    """eq. 4.5"""
    return current_range / current_step


# the thesis's own examples, from its own inputs

THESIS_VREF = 1.2
THESIS_ALPHA = 10
THESIS_A = 600
THESIS_ERROR = 0.1


def thesis_results():
    """Each printed result of the thesis recomputed from the thesis's inputs, keyed by equation."""
    vbe_error = vbe_error_bound(THESIS_ERROR, 400, THESIS_VREF)
    dvbe_error = dvbe_error_bound(THESIS_ERROR, 220, THESIS_VREF, THESIS_ALPHA, THESIS_A)
    ctat_gain = gain_bound(0.8 + 0.8, vbe_error)
    ptat_gain = gain_bound(0.08 + 0.8, dvbe_error)

    results = {
        "3.18": {"vbe_error_uv": vbe_error * 1e6},
        "3.19": {"dvbe_error_uv": dvbe_error * 1e6},
        "3.20": {"gain": ctat_gain, "gain_db": decibels(ctat_gain)},
        "3.21": {"gain": ptat_gain, "gain_db": decibels(ptat_gain)},
        "3.25": {"ratio_error_pct": 100 * ratio_bound(THESIS_ERROR, 300, THESIS_VREF, THESIS_ALPHA, THESIS_A)},
        "3.28": {"alpha_error_pct": 100 * alpha_relative_bound(THESIS_ERROR, 300, THESIS_A)},
    }

    # section 4.2.5: room-temperature trim, 300 nA bias, 216 nA to divide
    steps = {}
    for error, key in ((0.01, "steps_10mk"), (0.1, "steps_100mk")):
        vbe_step = vbe_step_bound(error, 300, THESIS_VREF)
        steps[key] = step_count(216e-9, current_step_bound(300e-9, vbe_step, 300))
    results["4.5"] = steps
    return results


# Recomputed values that differ from the printed ones at the printed precision. They are
# reported as they are and never adjusted.
THESIS_DIFFERENCES = {
    ("3.21", "gain"): "0.88 V over the 31.58 uV of eq. 3.19 gives 27,867, and over the rounded "
                      "32 uV 27,500; the printed 29,333 is 0.88 V over 30 uV",
    ("3.28", "alpha_error_pct"): "1/1500 is 0.0667 %, which the thesis prints cut to 0.066 %",
}


# SKY130 allocation

TEMPERATURES_C = characterise.TEMPERATURES

TERMS = ("pnp", "ratio", "residual", "loop", "leakage")
TERM_NAMES = {
    "pnp": "dVBE from PNP mismatch",
    "ratio": "dVBE from r mismatch",
    "residual": "VBE residual at the trim temperature",
    "loop": "bias-loop offset",
    "leakage": "leakage (allowance)",
    "random": "random total",
    "curvature": "curvature (nominal fit only)",
    "tc1": "spread of the resistor tc1",
    "beta": "beta shift of the PTAT pair at a corner",
    "total": "total",
}

# 3-sigma reading errors in C; each term's figure is its largest over temperature
ALLOCATIONS = {
    # The row holds the total. Random takes 0.70 C: at -40 C, where the total peaks, the sized
    # beta shift, curvature and tc1 spread come to about 0.3 C, so 0.70 C keeps the sum at 1.0 C,
    # and the beta share caps the shift (the budget document, the beta term).
    "binding": {"limit": 1.5, "pnp": 0.35, "ratio": 0.53, "residual": 0.15, "loop": 0.1,
                "leakage": 0.05, "random": 0.70, "curvature": 0.15, "tc1": 0.15, "beta": 0.25, "total": 1.0},
    # Our own split for +-0.6 C: random at most 0.45 C beside 0.15 C of curvature, with
    # the PNP and r terms taking what the three fixed terms leave.
    "stretch": {"limit": 0.6, "pnp": 0.25, "ratio": 0.32, "residual": 0.15, "loop": 0.1,
                "leakage": 0.05, "random": 0.45, "curvature": 0.15, "tc1": 0.15, "beta": 0.25, "total": 0.6},
}

DNL_STEP_SIGMA_MAX = 0.13  # LSB, for the 31-to-32 step
OPAMP_GAIN_ROW_DB = 80
# a unit's sigma is taken as characterised while the design's LSB stays within these
# ratios of the characterised current
UNIT_CURRENT_RATIOS = (0.8, 1.25)
TRIM_CANDIDATES_C = range(-40, 126, 5)
TRIM_METHODS = ("output", "vbe")
# systematic terms, added linearly to the random total
SYSTEMATIC = ("curvature", "tc1", "beta")
# the corners of the rows besides tt, as the kit facts name their beta shifts
SHIFT_CORNERS = ("ss_cold", "ff_hot")
SHOWN = TERMS + ("random",) + SYSTEMATIC + ("total",)


class BudgetError(ValueError):
    pass


@dataclass
class Design:
    """The sizes the budget is evaluated at. The defaults are the starting values of the
    front-end architecture, which the sizing step replaces."""

    ibias_300k: float = 200e-9
    m: int = 4
    r: int = 8
    ip_300k: float = 200e-9
    ptat_units: int = 12
    ratio_source: str = "r_unit"
    # gate area of each r unit source over the characterised one, at the same current density
    ratio_area_factor: float = 1.0
    # copies of ratio_source in parallel in each r unit, each at the characterised current
    ratio_units: int = 2
    trim_unit: str = "trim_8_20"
    # gate area of the trim unit over the characterised one, at the same length and current
    trim_area_factor: float = 1.0
    # I_0 and LSB of a built DAC over I_bias; None takes the plan's
    i0_of_ibias: float | None = None
    lsb_of_ibias: float | None = None
    trim_bits: int = 6
    spare_codes: int = 2
    trim_temp_c: float | None = None  # None lets the budget choose
    offset_sigma_v: float | None = None  # None takes the characterised input pair
    # At the starting values the sinks and loads are not sized, so their offset referred to
    # the input is taken as equal to the pair's; a sized design gives offset_sigma_v.
    offset_load_factor: float = math.sqrt(2)
    vdd: float = 1.8
    # "output" picks the code whose reading is closest to the trim temperature, "vbe" the code
    # whose VBE is closest to the nominal VBE there
    trim_method: str = "output"
    # the TC of res_xhigh_po that the sign-off models drop (kit module RES_TC), and the spread
    # of tc1 over the res corners; zero leaves the TC out of the trim range
    res_tc1: float = 0.0
    res_tc2: float = 0.0
    res_tc1_spread: float = 0.0


def _lookup(facts, path):
    value = facts
    try:
        for part in path.split("."):
            value = value[part]
    except (KeyError, TypeError, IndexError):
        raise BudgetError(f"kit facts have no {path}") from None
    return value


def _number(value, path):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise BudgetError(f"kit facts {path} holds {value!r}, not a finite number")
    return value


def _value(facts, path):
    return _number(_lookup(facts, path), path)


def _per_temperature(facts, path, values=None):
    """{temperature: value} of a per-temperature list of the kit facts, found at path unless given."""
    temps = _lookup(facts, "run.temperatures_c")
    if not isinstance(temps, list) or any(t not in temps for t in TEMPERATURES_C):
        raise BudgetError(f"kit facts run.temperatures_c is {temps!r}, not {list(TEMPERATURES_C)}")
    if values is None:
        values = _lookup(facts, path)
    if not isinstance(values, list) or len(values) != len(temps):
        raise BudgetError(f"kit facts {path} is {values!r}, not one value for each of {len(temps)} temperatures")
    return {t: _number(value, f"{path} at {t} C") for t, value in zip(temps, values)}


def worst(values):
    """The key of the largest value, the first on a tie; a value that is not finite fails."""
    try:
        key, _ = characterise.worst(values)
    except ValueError as error:
        raise BudgetError(str(error)) from None
    return key


def _check_design(facts, design):
    """The design must sit at the conditions the facts were measured at."""
    for path, wanted in (("nominal.r", design.r), ("pnp_pair.r", design.r),
                         ("nominal.ibias_300k_a", design.ibias_300k),
                         ("nominal.ip_300k_a", design.ip_300k), ("pnp_pair.ip_300k_a", design.ip_300k)):
        measured = _value(facts, path)
        if not math.isclose(measured, wanted, rel_tol=1e-6):
            raise BudgetError(f"the design has {wanted:g} where the kit facts {path} were measured at "
                              f"{measured:g}: characterise again")
    current = _per_temperature(facts, f"pfet_source.{design.ratio_source}.current_a")[27] * design.ratio_units
    wanted = design.ip_300k * (27 + ZERO_CELSIUS) / 300
    if not math.isclose(current, wanted, rel_tol=0.01):
        raise BudgetError(f"pfet_source.{design.ratio_source} was measured at {current:.4g} A at 27 C, and "
                          f"the design runs it at {wanted:.4g} A: characterise again")
    for name in ("ratio_area_factor", "trim_area_factor"):
        if not getattr(design, name) > 0:
            raise BudgetError(f"{name.replace('_', ' ')} {getattr(design, name)!r} is not positive")
    if design.trim_method not in TRIM_METHODS:
        raise BudgetError(f"trim method '{design.trim_method}' is not one of {', '.join(TRIM_METHODS)}")
    if not isinstance(design.ratio_units, int) or design.ratio_units < 1:
        raise BudgetError(f"an r unit needs a whole number of sources of at least 1, not {design.ratio_units!r}")
    if design.ptat_units < 1 or design.m < 2 or design.r < 1:
        raise BudgetError(f"a design needs at least one PNP a side, m of 2 or more and r of 1 or more, "
                          f"not {design.ptat_units}, {design.m} and {design.r}")


def nominal(facts):
    """The nominal VBE and dVBE against temperature, and the reading fitted to them."""
    temps = _lookup(facts, "nominal.temp_c")
    vbe = _lookup(facts, "nominal.vbe_v")
    dvbe = _lookup(facts, "nominal.dvbe_v")
    if not all(isinstance(series, list) for series in (temps, vbe, dvbe)) or not len(temps) == len(vbe) == len(dvbe):
        raise BudgetError("kit facts nominal table has lists of unequal length")
    for name, series in (("temp_c", temps), ("vbe_v", vbe), ("dvbe_v", dvbe)):
        for value in series:
            _number(value, f"nominal.{name}")
    if temps != sorted(temps) or min(temps) > min(TEMPERATURES_C) or max(temps) < max(TEMPERATURES_C):
        raise BudgetError(f"kit facts nominal table must rise from {min(TEMPERATURES_C)} to "
                          f"{max(TEMPERATURES_C)} C or beyond")
    # the sizing evaluates thousands of designs on one table, so each table is fitted once
    key = (tuple(temps), tuple(vbe), tuple(dvbe))
    if key not in _FITTED:
        try:
            fitted = fit(temps, vbe, dvbe)
        except FitError as error:
            raise BudgetError(f"kit facts nominal table: {error}") from None
        fitted.update(temp_c=list(temps), vbe_v=list(vbe), dvbe_v=list(dvbe))
        _FITTED[key] = fitted
    return copy.deepcopy(_FITTED[key])


_FITTED = {}


def _at(series, temps, temp_c):
    """series at temp_c, linear between the nominal table's points."""
    if temp_c in temps:
        return series[temps.index(temp_c)]
    for index in range(1, len(temps)):
        if temps[index - 1] < temp_c < temps[index]:
            share = (temp_c - temps[index - 1]) / (temps[index] - temps[index - 1])
            return series[index - 1] + share * (series[index] - series[index - 1])
    raise BudgetError(f"{temp_c} C lies outside the nominal table")


def pnp_pair_sigma(facts, units, temp_c):
    """sigma of dVBE for units + units PNPs, from the one-unit pair's Monte Carlo figure."""
    if units < 1:
        raise BudgetError(f"a PNP pair needs at least one unit a side, got {units}")
    counts = _lookup(facts, "pnp_pair.units")
    if not isinstance(counts, list) or 1 not in counts:
        raise BudgetError("kit facts pnp_pair has no one-unit figure")
    sigma = _lookup(facts, "pnp_pair.sigma_v")
    if not isinstance(sigma, list) or len(sigma) != len(counts):
        raise BudgetError("kit facts pnp_pair.sigma_v needs one list for each unit count")
    one = _per_temperature(facts, "pnp_pair.sigma_v of one unit", sigma[counts.index(1)])
    return one[temp_c] / math.sqrt(units)


def ratio_sigma(unit_sigma, ratio):
    """sigma of delta(r) where r unit sources feed one side and one feeds the other."""
    return unit_sigma * math.sqrt(1 + 1 / ratio)


def dnl_step_sigma(facts, design):
    """sigma of the 31-to-32 step in LSB, from the unit's sigma at ss and -40 C."""
    unit = _value(facts, f"pfet_source.{design.trim_unit}.sigma_pct_ss_m40") / 100
    return math.sqrt(2 ** design.trim_bits - 1) * unit / math.sqrt(design.trim_area_factor)


def offset_sigmas(facts, design):
    """Loop offset sigma at each temperature: the design's figure, or the characterised input
    pair times the design's factor for the sinks and loads."""
    if design.offset_sigma_v is not None:
        return {temp_c: design.offset_sigma_v for temp_c in TEMPERATURES_C}
    pair = _per_temperature(facts, "lvt_pair.sigma_vos_v")
    return {temp_c: design.offset_load_factor * pair[temp_c] for temp_c in TEMPERATURES_C}


def _between(values, temp_c):
    """{temperature: value} at temp_c, linear between the characterised temperatures."""
    temps = sorted(values)
    return _at([values[t] for t in temps], temps, temp_c)


def interpolation_weights(temp_c):
    """Weights over TEMPERATURES_C that give a sample's value at temp_c, linear between them."""
    temps = list(TEMPERATURES_C)
    weights = [0.0] * len(temps)
    if temp_c in temps:
        weights[temps.index(temp_c)] = 1.0
        return weights
    for index in range(1, len(temps)):
        if temps[index - 1] < temp_c < temps[index]:
            share = (temp_c - temps[index - 1]) / (temps[index] - temps[index - 1])
            weights[index - 1], weights[index] = 1 - share, share
            return weights
    raise BudgetError(f"{temp_c} C lies outside the characterised {temps[0]} to {temps[-1]} C")


def _sensitivities(fit_, temp_c):
    vbe = _at(fit_["vbe_v"], fit_["temp_c"], temp_c)
    dvbe = _at(fit_["dvbe_v"], fit_["temp_c"], temp_c)
    return s_vbe_exact(vbe, dvbe, fit_["alpha"], fit_["a"]), s_dvbe_exact(vbe, dvbe, fit_["alpha"], fit_["a"])


def output_factor(fit_, temp_c, trim_temp_c):
    """Reading change at temp_c for each degree the trim removes at the trim temperature.

    A trim moves I_sense by a factor, so VBE by a PTAT amount, and the reading at each
    temperature by S_VBE times that amount."""
    s_here, _ = _sensitivities(fit_, temp_c)
    s_trim, _ = _sensitivities(fit_, trim_temp_c)
    return s_here * (temp_c + ZERO_CELSIUS) / (s_trim * (trim_temp_c + ZERO_CELSIUS))


def after_trim(error_c, error_at_trim_c, factor, method):
    """A reading error after the trim: the output trim takes off the PTAT correction that zeroes
    the reading at the trim temperature, and the VBE trim leaves an error of dVBE whole."""
    if method == "output":
        return error_c - factor * error_at_trim_c
    if method == "vbe":
        return error_c
    raise BudgetError(f"trim method '{method}' is not one of {', '.join(TRIM_METHODS)}")


def _pnp_correlation(facts):
    """Correlation of the one-unit pair's dVBE between the characterised temperatures, at tt."""
    counts = _lookup(facts, "pnp_pair.units")
    matrix = _lookup(facts, "pnp_pair.correlation_tt")
    if not isinstance(counts, list) or 1 not in counts or not isinstance(matrix, list) or len(matrix) != len(counts):
        raise BudgetError("kit facts pnp_pair.correlation_tt needs one matrix for each unit count, with one unit")
    rows = matrix[counts.index(1)]
    size = len(TEMPERATURES_C)
    if not isinstance(rows, list) or len(rows) != size or any(not isinstance(row, list) or len(row) != size
                                                               for row in rows):
        raise BudgetError(f"kit facts pnp_pair.correlation_tt is not {size} by {size}")
    return [[_number(value, "pnp_pair.correlation_tt") for value in row] for row in rows]


def pnp_after_trim(facts, design, fit_, temp_c, trim_temp_c):
    """sigma of the reading error from PNP mismatch in dVBE after the trim, in C.

    One draw scales IS and XTI together and another reaches the collector current through
    BF, so the pair's dVBE error is not PTAT and only partly the same at the trim temperature.
    The characterised correlation between temperatures carries that."""
    temps = list(TEMPERATURES_C)
    sigma = [pnp_pair_sigma(facts, design.ptat_units, t) for t in temps]
    correlation = _pnp_correlation(facts)
    weights = [0.0] * len(temps)
    weights[temps.index(temp_c)] = _sensitivities(fit_, temp_c)[1]
    if design.trim_method == "output":
        factor = output_factor(fit_, temp_c, trim_temp_c) * _sensitivities(fit_, trim_temp_c)[1]
        for index, share in enumerate(interpolation_weights(trim_temp_c)):
            weights[index] -= factor * share
    variance = sum(weights[i] * weights[j] * correlation[i][j] * sigma[i] * sigma[j]
                   for i in range(len(temps)) for j in range(len(temps)))
    return math.sqrt(max(variance, 0.0))


def ratio_after_trim(facts, design, fit_, temp_c, trim_temp_c):
    """sigma of the reading error from the ratio r after the trim, in C. A source's mismatch is
    one draw whose sigma changes with temperature, so it is taken as the same at every one."""
    unit = _per_temperature(facts, f"pfet_source.{design.ratio_source}.sigma_pct")

    def error(t):
        sigma = ratio_sigma(_between(unit, t) / 100 / math.sqrt(design.ratio_area_factor * design.ratio_units),
                            design.r)
        return _sensitivities(fit_, t)[1] * thermal_voltage(t + ZERO_CELSIUS) * sigma

    return abs(after_trim(error(temp_c), error(trim_temp_c), output_factor(fit_, temp_c, trim_temp_c),
                          design.trim_method))


def _shift(facts, design, key, temp_c):
    """One corner's systematic dVBE shift of the PTAT pair against nominal, in V, linear in the log
    of the unit count between the characterised pairs."""
    counts = _lookup(facts, "pnp_beta.units")
    temps = _lookup(facts, "pnp_beta.temp_c")
    units = design.ptat_units
    if not isinstance(counts, list) or not counts or counts != sorted(counts) or not counts[0] <= units <= counts[-1]:
        raise BudgetError(f"kit facts pnp_beta hold pairs of {counts!r} units a side, which do not reach "
                          f"{units}: characterise again")
    upper = next(index for index, count in enumerate(counts) if count >= units)
    lower = upper if counts[upper] == units else upper - 1
    share = 0.0 if lower == upper else math.log(units / counts[lower]) / math.log(counts[upper] / counts[lower])
    series = _lookup(facts, f"pnp_beta.{key}")
    if not isinstance(series, list) or len(series) != len(counts) or not isinstance(temps, list) \
            or any(not isinstance(row, list) or len(row) != len(temps) for row in series):
        raise BudgetError(f"kit facts pnp_beta.{key} needs one value for each unit count and temperature")
    ends = [_at([_number(value, f"pnp_beta.{key}") for value in series[index]], temps, temp_c)
            for index in (lower, upper)]
    return ends[0] + share * (ends[1] - ends[0])


def beta_shift(facts, design, temp_c):
    """(high, low) systematic dVBE shift of the PTAT pair at the res corners against nominal, in V."""
    return tuple(_shift(facts, design, key, temp_c) for key in ("shift_high_v", "shift_low_v"))


def corner_shift(facts, design, fit_, corner, temp_c, trim_temp_c):
    """Reading error in C that the beta shift of the PTAT pair leaves at a corner of the rows
    after the trim, with the sign it reads. The shift is not PTAT, so the output trim takes
    off only its PTAT correction, and the VBE trim none of it."""
    _, s_here = _sensitivities(fit_, temp_c)
    _, s_trim = _sensitivities(fit_, trim_temp_c)
    key = f"shift_{corner}_v"
    return after_trim(s_here * _shift(facts, design, key, temp_c),
                      s_trim * _shift(facts, design, key, trim_temp_c),
                      output_factor(fit_, temp_c, trim_temp_c), design.trim_method)


def nominal_errors(facts, design, fit_, trim_temp_c, temps):
    """The trimmed nominal reading error in C at each corner of the rows and each of temps: the
    fit's curvature after the trim, and at ss_cold and ff_hot the beta shift added to it."""
    errors = {}
    for corner in ("tt",) + SHIFT_CORNERS:
        errors[corner] = {}
        for temp_c in temps:
            curvature = after_trim(_at(fit_["errors_c"], fit_["temp_c"], temp_c),
                                   _at(fit_["errors_c"], fit_["temp_c"], trim_temp_c),
                                   output_factor(fit_, temp_c, trim_temp_c), design.trim_method)
            shift = 0.0 if corner == "tt" else corner_shift(facts, design, fit_, corner, temp_c, trim_temp_c)
            errors[corner][temp_c] = curvature + shift
    return errors


def output_trim_share(facts, design, fit_, trim_temp_c):
    """How far the output trim moves I_sense to absorb dVBE errors at the trim temperature, as
    (high, low) factors on the needed range.

    Holding the reading at the trim temperature holds VBE/dVBE, so VBE moves by VBE/dVBE times
    the dVBE error, about nine times. The random part is the 3-sigma PNP and r mismatch, the
    systematic part the beta shift of the PTAT pair at each res corner."""
    if design.trim_method != "output":
        return 1.0, 1.0, {"random_v": 0.0, "beta_high_v": 0.0, "beta_low_v": 0.0, "gain": 0.0}
    kelvin = trim_temp_c + ZERO_CELSIUS
    vt = thermal_voltage(kelvin)
    vbe = _at(fit_["vbe_v"], fit_["temp_c"], trim_temp_c)
    dvbe = _at(fit_["dvbe_v"], fit_["temp_c"], trim_temp_c)
    gain = vbe / dvbe
    unit = _per_temperature(facts, f"pfet_source.{design.ratio_source}.sigma_pct")
    ratio = vt * ratio_sigma(_between(unit, trim_temp_c) / 100
                             / math.sqrt(design.ratio_area_factor * design.ratio_units), design.r)
    pnp = _between({t: pnp_pair_sigma(facts, design.ptat_units, t) for t in TEMPERATURES_C}, trim_temp_c)
    random_v = 3 * math.hypot(ratio, pnp)
    high_shift, low_shift = beta_shift(facts, design, trim_temp_c)
    up = random_v + max(0.0, high_shift, low_shift)
    down = random_v - min(0.0, high_shift, low_shift)
    return (math.exp(gain * up / vt), math.exp(-gain * down / vt),
            {"random_v": random_v, "beta_high_v": high_shift, "beta_low_v": low_shift, "gain": gain})


def tc_share(design, trim_temp_c):
    """(high, low) factors on the needed range from the resistor TC that sign-off's models drop.

    On silicon R_bias at the trim temperature is R(27 C) times 1 + tc1 dT + tc2 dT^2, so
    I_bias there is higher by the inverse and the trim needs that much less I_sense over
    I_bias. The spread of tc1 over the res corners widens it both ways."""
    delta = trim_temp_c - 27
    factors = [1 + tc1 * delta + design.res_tc2 * delta ** 2
               for tc1 in (design.res_tc1 - design.res_tc1_spread, design.res_tc1 + design.res_tc1_spread)]
    if min(factors) <= 0:
        raise BudgetError(f"tc1 {design.res_tc1:g} and tc2 {design.res_tc2:g} leave no resistance at {trim_temp_c} C")
    return max(1.0, *factors), min(1.0, *factors)


def tc1_after_trim(design, fit_, temp_c, trim_temp_c):
    """Reading error left by a tc1 that is off by its spread, after either trim, in C.

    The trim takes off R_bias's error at the trim temperature, so I_sense moves by
    R(T_trim)/R(T) against the nominal TC, and VBE by VT times its log."""
    if not design.res_tc1_spread:
        return 0.0

    def ratio(tc1, t):
        return 1 + tc1 * (t - 27) + design.res_tc2 * (t - 27) ** 2

    shifted = design.res_tc1 + design.res_tc1_spread
    moved = math.log(ratio(shifted, trim_temp_c) / ratio(shifted, temp_c)) \
        - math.log(ratio(design.res_tc1, trim_temp_c) / ratio(design.res_tc1, temp_c))
    sense, _ = _sensitivities(fit_, temp_c)
    return abs(sense * thermal_voltage(temp_c + ZERO_CELSIUS) * moved)


def trim_plan(facts, design, offset_sigma, trim_temp_c=27, fit_=None):
    """Trim range, LSB and codes from independent worst cases of R_bias and IS, 3-sigma
    mismatch, the output trim's share for dVBE errors, the resistor TC and spare codes."""
    vt27 = thermal_voltage(27 + ZERO_CELSIUS)
    fit_ = fit_ or nominal(facts)

    # either corner may be the high one; the worst case takes each extreme
    spreads = (_value(facts, "res.spread_high_pct") / 100, _value(facts, "res.spread_low_pct") / 100)
    shifts = (_value(facts, "pnp_res_corner.high_v"), _value(facts, "pnp_res_corner.low_v"))
    if min(spreads) <= -1:
        raise BudgetError(f"a res spread of {min(spreads):+.0%} leaves no resistor")

    # untrimmed VBE mismatch at 27 C: the sensing PNP, the copy of I_bias against the bias
    # core, and the loop offset
    unit_vbe = pnp_pair_sigma(facts, 1, 27) / math.sqrt(2)
    copy = math.sqrt(2) * _per_temperature(facts, "pfet_source.mirror_2_8.sigma_pct")[27] / 100
    current = math.hypot(offset_sigma / (vt27 * math.log(design.m)), copy)
    mismatch = math.hypot(unit_vbe, vt27 * current)
    output_high, output_low, output = output_trim_share(facts, design, fit_, trim_temp_c)
    tc_high, tc_low = tc_share(design, trim_temp_c)

    # I_sense over I_bias at the two worst cases
    high = math.exp(-min(shifts) / vt27) * (1 + max(spreads)) * math.exp(3 * mismatch / vt27) * output_high * tc_high
    low = math.exp(-max(shifts) / vt27) * (1 + min(spreads)) * math.exp(-3 * mismatch / vt27) * output_low * tc_low
    codes = 2 ** design.trim_bits - 1
    usable = codes - 2 * design.spare_codes
    if usable <= 0:
        raise BudgetError(f"{design.trim_bits} trim bits leave no codes beside {design.spare_codes} spare at each end")
    lsb = (high - low) / usable
    floor = low - design.spare_codes * lsb
    if floor <= 0:
        raise BudgetError(f"the trim range needs I_0 of {floor:.2f} I_bias, which is not positive")

    # a built DAC has its own I_0 and LSB, which must still leave the spare codes at both ends
    if design.lsb_of_ibias is not None:
        if design.i0_of_ibias is None or not design.lsb_of_ibias > 0 or not design.i0_of_ibias > 0:
            raise BudgetError(f"a built trim needs a positive I_0 and LSB, not {design.i0_of_ibias!r} and "
                              f"{design.lsb_of_ibias!r}")
        lsb, floor = design.lsb_of_ibias, design.i0_of_ibias
    spare_low = (low - floor) / lsb
    spare_high = codes - (high - floor) / lsb
    return {"need_low": low, "need_high": high, "lsb": lsb, "i0": floor, "top": floor + codes * lsb,
            "codes": codes, "usable": usable, "nominal_code": round((1 - floor) / lsb),
            "spare_low": spare_low, "spare_high": spare_high,
            "mismatch_v": mismatch, "shifts_v": shifts, "spreads": spreads, "trim_temp_c": trim_temp_c,
            "output": dict(output, high=output_high, low=output_low), "tc": {"high": tc_high, "low": tc_low}}


def _terms(facts, design, fit_, trim_temp_c, offset_sigma, plan, allocation, dnl_sigma):
    """Every 3-sigma term, in C, at each temperature, for one trim temperature."""
    alpha, a = fit_["alpha"], fit_["a"]
    trim_kelvin = trim_temp_c + ZERO_CELSIUS

    # half the local step, widened by the 3-sigma DNL of the 31-to-32 step, where the step is
    # largest: at the least I_sense that a trimmed part uses
    step_v = thermal_voltage(trim_kelvin) * math.log1p(plan["lsb"] / plan["need_low"])
    trim_error = 0.5 * (1 + 3 * dnl_sigma) * step_v

    table = {}
    for temp_c in TEMPERATURES_C:
        kelvin = temp_c + ZERO_CELSIUS
        vbe = _at(fit_["vbe_v"], fit_["temp_c"], temp_c)
        dvbe = _at(fit_["dvbe_v"], fit_["temp_c"], temp_c)
        # The fitted B is not -273.15 C, so mu = T/A is a few per cent off; the exact forms
        # of eqs. 2.15 and 2.16 are used.
        sense_vbe = abs(s_vbe_exact(vbe, dvbe, alpha, a))
        sense_dvbe = s_dvbe_exact(vbe, dvbe, alpha, a)
        vt = thermal_voltage(kelvin)
        terms = {
            "pnp": 3 * pnp_after_trim(facts, design, fit_, temp_c, trim_temp_c),
            "ratio": 3 * ratio_after_trim(facts, design, fit_, temp_c, trim_temp_c),
            "residual": sense_vbe * trim_error * kelvin / trim_kelvin,
            "loop": 3 * sense_vbe * offset_sigma[temp_c] * abs(1 - kelvin / trim_kelvin) / math.log(design.m),
            "leakage": allocation["leakage"] if temp_c == max(TEMPERATURES_C) else 0.0,
        }
        terms["random"] = math.sqrt(sum(terms[name] ** 2 for name in TERMS))
        terms["curvature"] = abs(after_trim(_at(fit_["errors_c"], fit_["temp_c"], temp_c),
                                            _at(fit_["errors_c"], fit_["temp_c"], trim_temp_c),
                                            output_factor(fit_, temp_c, trim_temp_c), design.trim_method))
        terms["tc1"] = tc1_after_trim(design, fit_, temp_c, trim_temp_c)
        terms["beta"] = max(abs(corner_shift(facts, design, fit_, corner, temp_c, trim_temp_c))
                            for corner in SHIFT_CORNERS)
        terms["total"] = terms["random"] + sum(terms[name] for name in SYSTEMATIC)
        terms.update(vref=vbe + alpha * dvbe, s_vbe=sense_vbe, s_dvbe=sense_dvbe)
        table[temp_c] = terms
    return table


def evaluate(facts, design=None, row="binding", allocation=None):
    """The budget of one design against one row's allocation, or against the given one."""
    design = design or Design()
    if row not in ALLOCATIONS:
        raise BudgetError(f"no allocation for row '{row}': the rows are {', '.join(ALLOCATIONS)}")
    allocation = allocation or ALLOCATIONS[row]
    _check_design(facts, design)
    fit_ = nominal(facts)
    offset = offset_sigmas(facts, design)
    dnl_sigma = dnl_step_sigma(facts, design)

    # the trim temperature of the least worst total, unless the design fixes it
    candidates = TRIM_CANDIDATES_C if design.trim_temp_c is None else [design.trim_temp_c]
    totals = {}
    tables = {}
    plans = {}
    for trim_temp_c in candidates:
        plans[trim_temp_c] = trim_plan(facts, design, offset[27], trim_temp_c, fit_)
        tables[trim_temp_c] = _terms(facts, design, fit_, trim_temp_c, offset, plans[trim_temp_c], allocation,
                                     dnl_sigma)
        totals[trim_temp_c] = -max(tables[trim_temp_c][t]["total"] for t in TEMPERATURES_C)
    trim_temp_c = worst(totals)
    table = tables[trim_temp_c]
    plan = plans[trim_temp_c]

    result = {"row": row, "design": design, "fit": fit_, "trim_temp_c": trim_temp_c, "plan": plan,
              "table": table, "allocation": allocation, "offset_sigma_v": offset, "dnl_step_sigma": dnl_sigma,
              "worst_totals": {t: -total for t, total in totals.items()}}
    result["steps"] = step_need(design, trim_temp_c, plan, allocation, table, dnl_sigma)
    result["gain"] = gain_need(facts, design, trim_temp_c, allocation, table)
    result["unit_current"] = unit_current(facts, design, plan)
    result["flags"] = flags(result)
    result["total_over"] = max(table[t]["total"] for t in TEMPERATURES_C) > allocation["total"]
    return result


def step_need(design, trim_temp_c, plan, allocation, table, dnl_sigma):
    """Eqs. 4.3 to 4.5 with our values: the residual allocation met at every temperature."""
    trim_kelvin = trim_temp_c + ZERO_CELSIUS

    # eq. 4.3: twice the VBE error at the trim temperature that, grown as T/T_trim, meets
    # the allocation where the reading is most sensitive
    growth = max(table[t]["s_vbe"] * (t + ZERO_CELSIUS) / trim_kelvin for t in TEMPERATURES_C)
    vbe_step = 2 * allocation["residual"] / growth

    # eq. 4.4 at the least I_sense of the range, where a current step moves VBE most
    bias = design.ibias_300k * trim_kelvin / 300
    current_step = current_step_bound(plan["need_low"] * bias, vbe_step, trim_kelvin)
    needed = step_count((plan["need_high"] - plan["need_low"]) * bias, current_step)
    return {"vbe_step_v": vbe_step, "current_step_a": current_step, "steps": needed,
            "steps_with_dnl": needed * (1 + 3 * dnl_sigma), "usable": plan["usable"]}


def gain_need(facts, design, trim_temp_c, allocation, table):
    """Eq. 3.21's method on our loop: the largest gate-line voltage over the loop input error
    that, beside the offset in quadrature, fills the loop's allocation at its worst temperature.
    Also the gain for an even split of that allocation between offset and gain."""
    trim_kelvin = trim_temp_c + ZERO_CELSIUS
    vsg = _lookup(facts, "pfet_vsg.vsg_v")
    if not isinstance(vsg, list) or not vsg or not all(isinstance(row, list) and row for row in vsg):
        raise BudgetError("kit facts pfet_vsg.vsg_v must be one list of VSG for each corner")
    output = design.vdd - min(_number(value, "pfet_vsg.vsg_v") for row in vsg for value in row)

    room, even = {}, {}
    for temp_c in TEMPERATURES_C:
        spread = abs(1 - (temp_c + ZERO_CELSIUS) / trim_kelvin)
        if spread == 0:
            continue
        scale = math.log(design.m) / (table[temp_c]["s_vbe"] * spread)
        left = allocation["loop"] ** 2 - table[temp_c]["loop"] ** 2
        room[temp_c] = math.sqrt(left) * scale if left > 0 else 0.0
        even[temp_c] = allocation["loop"] / math.sqrt(2) * scale
    if not room:
        raise BudgetError("no temperature away from the trim temperature to set the loop gain by")
    temp_c = worst({t: -value for t, value in room.items()})
    even_temp_c = worst({t: -value for t, value in even.items()})
    gain_db = decibels(gain_bound(output, room[temp_c])) if room[temp_c] > 0 else math.inf
    return {"input_error_v": room[temp_c], "temp_c": temp_c, "output_v": output, "gain_db": gain_db,
            "even_gain_db": decibels(gain_bound(output, even[even_temp_c])), "even_temp_c": even_temp_c,
            "row_db": OPAMP_GAIN_ROW_DB}


def unit_current(facts, design, plan):
    """The design's LSB current at ss and -40 C with R_bias high, against the current the
    trim unit was characterised at."""
    spread = max(_value(facts, "res.spread_high_pct"), _value(facts, "res.spread_low_pct")) / 100
    bias = design.ibias_300k * (min(TEMPERATURES_C) + ZERO_CELSIUS) / 300 / (1 + spread)
    measured = _per_temperature(facts, f"pfet_source.{design.trim_unit}.current_a")[min(TEMPERATURES_C)]
    return {"design_a": plan["lsb"] * bias, "measured_a": measured}


def flags(result):
    """Every figure over its allocation or limit, as sentences."""
    allocation = result["allocation"]
    found = []
    for name in SHOWN:
        values = {t: result["table"][t][name] for t in TEMPERATURES_C}
        temp_c = worst(values)
        if values[temp_c] > allocation[name]:
            found.append(f"{TERM_NAMES[name]} is {values[temp_c]:.3f} C at {temp_c} C, over its "
                         f"{allocation[name]:.2f} C")
    if result["dnl_step_sigma"] > DNL_STEP_SIGMA_MAX:
        found.append(f"31-to-32 step sigma is {result['dnl_step_sigma']:.3f} LSB, over {DNL_STEP_SIGMA_MAX} LSB")
    plan = result["plan"]
    for end in ("low", "high"):
        if plan[f"spare_{end}"] < result["design"].spare_codes - 1e-9:
            found.append(f"the trim leaves {plan[f'spare_{end}']:.2f} spare codes at its {end} end, "
                         f"fewer than {result['design'].spare_codes}")
    steps = result["steps"]
    if steps["steps_with_dnl"] > steps["usable"]:
        found.append(f"{steps['steps_with_dnl']:.1f} trim steps are needed with DNL, and "
                     f"{steps['usable']} codes are usable")
    gain = result["gain"]
    if math.isinf(gain["gain_db"]):
        found.append(f"the loop offset alone fills the loop allocation at {gain['temp_c']} C, so no "
                     f"opamp gain is enough")
    elif gain["gain_db"] > gain["row_db"]:
        found.append(f"the loop needs {gain['gain_db']:.1f} dB of opamp gain, more than the "
                     f"{gain['row_db']} dB row")
    unit = result["unit_current"]
    ratio = unit["design_a"] / unit["measured_a"]
    low, high = UNIT_CURRENT_RATIOS
    if not low <= ratio <= high:
        found.append(f"the trim unit was characterised at {unit['measured_a'] * 1e9:.2f} nA, and the "
                     f"design's LSB at ss and -40 C is {unit['design_a'] * 1e9:.2f} nA")
    return found


def stretch_need(result):
    """The r term that would bring the total to the row's limit with every other term kept,
    and the r-array area that takes, as a multiple of today's."""
    allocation = result["allocation"]
    factors, needs = {}, {}
    for temp_c in TEMPERATURES_C:
        terms = result["table"][temp_c]
        room = allocation["total"] - sum(terms.get(name, 0.0) for name in SYSTEMATIC)
        others = sum(terms[name] ** 2 for name in TERMS if name != "ratio")
        needs[temp_c] = math.sqrt(room ** 2 - others) if room > 0 and room ** 2 > others else 0.0
        factors[temp_c] = (terms["ratio"] / needs[temp_c]) ** 2 if needs[temp_c] else math.inf
    if any(math.isinf(factor) for factor in factors.values()):
        temp_c = next(t for t, factor in factors.items() if math.isinf(factor))
    else:
        temp_c = worst(factors)
    return {"temp_c": temp_c, "ratio_term": needs[temp_c], "area_factor": factors[temp_c]}


def report(result):
    """The budget as text: a table of terms at -40, 27 and 125 C and the trim, DNL and gain lines."""
    design, fit_, allocation = result["design"], result["fit"], result["allocation"]
    lines = [f"Budget for the {result['row']} row (+-{allocation['limit']} C at 3 sigma): 3-sigma reading "
             f"errors in C, total at most {allocation['total']} C",
             f"design: I_bias {design.ibias_300k * 1e9:.0f} nA at 300 K, m {design.m}, r {design.r}, "
             f"I_P {design.ip_300k * 1e9:.0f} nA, {design.ptat_units} + {design.ptat_units} PNPs, "
             f"r unit {design.ratio_units} x {design.ratio_source} at {design.ratio_area_factor:.3f} of its area, "
             f"trim unit "
             f"{design.trim_unit} at {design.trim_area_factor:.3f} of its area",
             f"reading: alpha {fit_['alpha']:.3f}, A {fit_['a']:.1f} K, B {fit_['b']:.2f} C, nominal residual "
             f"{fit_['residual_c']:.3f} C; trimmed at {result['trim_temp_c']} C"
             + (" (the least worst total)" if design.trim_temp_c is None else ""),
             ""]
    lines.append(f"{'term':<40}" + "".join(f"{t:>8} C" for t in TEMPERATURES_C) + f"{'allocation':>12}")
    for name in SHOWN:
        values = [result["table"][t][name] for t in TEMPERATURES_C]
        mark = "  over" if max(values) > allocation[name] else ""
        lines.append(f"{TERM_NAMES[name]:<40}" + "".join(f"{v:10.3f}" for v in values)
                     + f"{allocation[name]:12.2f}{mark}")
    for key, label, scale in (("s_vbe", "|S_VBE| (eq. 2.15), K/V", 1), ("s_dvbe", "S_dVBE (eq. 2.16), K/V", 1),
                              ("vref", "VREF, mV", 1e3)):
        lines.append(f"{label:<40}" + "".join(f"{result['table'][t][key] * scale:10.0f}" for t in TEMPERATURES_C))
    lines.append(f"{'loop offset sigma, mV':<40}"
                 + "".join(f"{result['offset_sigma_v'][t] * 1e3:10.3f}" for t in TEMPERATURES_C))
    loop = {t: result["table"][t]["loop"] for t in TEMPERATURES_C}
    temp_c = worst(loop)
    if loop[temp_c] > 0:
        scale = allocation["loop"] / loop[temp_c]
        lines.append(f"{'loop offset sigma for the allocation, mV':<40}"
                     + "".join(f"{result['offset_sigma_v'][t] * scale * 1e3:10.3f}" for t in TEMPERATURES_C)
                     + f"   (input-referred area x{1 / scale ** 2:.2f})")

    plan, steps, gain, unit = result["plan"], result["steps"], result["gain"], result["unit_current"]
    spreads, shifts = plan["spreads"], plan["shifts_v"]
    needed = "none is enough" if math.isinf(gain["gain_db"]) else f"{gain['gain_db']:.1f} dB needed"
    lines += ["",
              f"DNL: 31-to-32 step sigma {result['dnl_step_sigma']:.3f} LSB (at most {DNL_STEP_SIGMA_MAX} LSB), "
              f"unit at {unit['measured_a'] * 1e9:.2f} nA where the design's LSB at ss and -40 C is "
              f"{unit['design_a'] * 1e9:.2f} nA",
              f"trim range: I_sense {plan['need_low']:.3f} to {plan['need_high']:.3f} I_bias needed "
              f"(res {max(spreads):+.1%} and {min(spreads):+.1%}, IS as VBE {max(shifts) * 1e3:+.1f} and "
              f"{min(shifts) * 1e3:+.1f} mV, 3 sigma mismatch {3 * plan['mismatch_v'] * 1e3:.2f} mV), "
              f"taken independently",
              f"trim codes: I_0 {plan['i0']:.3f} I_bias, LSB {plan['lsb'] * 100:.3f} % of I_bias, "
              f"{plan['i0']:.3f} to {plan['top']:.3f} over {plan['codes']} codes, nominal code {plan['nominal_code']}",
              f"trim steps (eqs. 4.3 to 4.5): VBE step {steps['vbe_step_v'] * 1e3:.3f} mV, I_sense step "
              f"{steps['current_step_a'] * 1e9:.2f} nA, {steps['steps']:.1f} steps needed, "
              f"{steps['steps_with_dnl']:.1f} with 3-sigma DNL, {steps['usable']} codes usable",
              f"loop opamp gain (eq. 3.21's method, gate line up to {gain['output_v']:.2f} V): {needed} beside "
              f"this offset at {gain['temp_c']} C; {gain['even_gain_db']:.1f} dB with offset and gain sharing "
              f"the allocation evenly; the row asks {gain['row_db']} dB"]
    if result["row"] != "binding":
        need = stretch_need(result)
        if math.isinf(need["area_factor"]):
            lines.append(f"r term for this row's total: none, since the other terms exceed the total at "
                         f"{need['temp_c']} C")
        else:
            lines.append(f"r term for this row's total: {need['ratio_term']:.3f} C at {need['temp_c']} C, "
                         f"{need['area_factor']:.2f} times today's r-array area")
    lines.append("")
    if result["flags"]:
        lines.append("flagged:")
        lines += [f"  {flag}" for flag in result["flags"]]
    else:
        lines.append("flagged: none")
    return "\n".join(lines)


def thesis_report():
    lines = ["Thesis results recomputed from the thesis's inputs", ""]
    for equation, values in thesis_results().items():
        for key, value in values.items():
            note = THESIS_DIFFERENCES.get((equation, key))
            lines.append(f"eq. {equation:<5} {key:<18} {value:14.6g}" + (f"   differs: {note}" if note else ""))
    return "\n".join(lines)
