"""The budget's trimmed nominal error at the corners of the rows, against the nominal tsense_afe simulated there."""

import concurrent.futures
import math
import os

from reify_trim import budget, characterise, reading_sim, sizing, transform_check, trim

CELL = "tsense_afe"
CORNERS = ("tt", "ss_cold", "ff_hot")
# the corner the comparison is held to; the others are printed for the record
JUDGED = "ss_cold"
TOLERANCE = 0.20
CHECK_C = transform_check.CHECK_C
TIMEOUT_S = 600
FIGURES = ("reading_below_c", "reading_above_c", "vbe_lo_v", "dvbe_lo_v", "vbe_hi_v", "dvbe_hi_v")


class CornerError(ValueError):
    pass


# the inputs

def corners(limits, path="<limits>"):
    """{name: (process, res, cap)} of CORNERS from the [[corner]] tables of the limits file."""
    tables = limits.get("corner")
    if not isinstance(tables, list):
        raise CornerError(f"{path}: no [[corner]] tables")
    found = {}
    for table in tables:
        if isinstance(table, dict) and table.get("name") in CORNERS:
            settings = (table.get("process"), table.get("res", "nom"), table.get("cap", "nom"))
            if not all(isinstance(value, str) for value in settings):
                raise CornerError(f"{path}: corner {table['name']} has process, res and cap {settings!r}, "
                                  f"not three names")
            if table["name"] in found:
                raise CornerError(f"{path}: corner {table['name']} is defined twice")
            found[table["name"]] = settings
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise CornerError(f"{path}: corner {', '.join(missing)} is not defined")
    return found


def fit_of(design):
    """The design's nominal reading, with its curvature, in the form budget.nominal_errors reads.

    We take the design's own [reading] rather than the kit facts' nominal table, because the
    simulated reading uses exactly its alpha, A and B, and its curvature is that of the netlist."""
    table = design.get("reading")
    if not isinstance(table, dict):
        raise CornerError("the design file has no [reading] table: run reify-trim reading")
    series = {}
    for key in ("temp_c", "vbe_v", "dvbe_v", "error_c"):
        values = table.get(key)
        if not isinstance(values, list) or not all(_finite(value) for value in values):
            raise CornerError(f"the design file's reading.{key} is not a list of finite numbers")
        series[key] = list(values)
    if len({len(values) for values in series.values()}) != 1:
        raise CornerError("the design file's reading.temp_c, vbe_v, dvbe_v and error_c differ in length")
    if not all(_finite(table.get(key)) for key in ("alpha", "a_k")):
        raise CornerError("the design file's reading.alpha and reading.a_k must be finite numbers")
    return {"alpha": table["alpha"], "a": table["a_k"], "temp_c": series["temp_c"], "vbe_v": series["vbe_v"],
            "dvbe_v": series["dvbe_v"], "errors_c": series["error_c"]}


def budget_view(design):
    """(budget.Design, note) of the design file. The prediction reads ptat_units and
    trim_method alone, so a file that budget_design refuses for another key still serves,
    and the note says so."""
    try:
        view, _ = sizing.budget_design(design)
        return view, ""
    except (sizing.SizingError, KeyError, TypeError) as error:
        reason = str(error) if isinstance(error, sizing.SizingError) else f"the design file has no {error}"
    table = design.get("budget")
    table = table if isinstance(table, dict) else {}
    units, method = table.get("ptat_units"), table.get("trim_method")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise CornerError(f"{reason}, and budget.ptat_units is {units!r}, not a whole number of 1 or more")
    if method not in budget.TRIM_METHODS:
        raise CornerError(f"{reason}, and budget.trim_method is {method!r}, not one of "
                          f"{', '.join(budget.TRIM_METHODS)}")
    note = f"budget view from ptat_units and trim_method ({reason})"
    return budget.Design(ptat_units=units, trim_method=method), note


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# the deck

def deck(kit, values, netlist_path, corner, settings):
    """The output trim of the nominal circuit at one corner and the trim temperature, then a
    temperature sweep at each of the two codes around it."""
    process, res, cap = settings
    try:
        header = kit.spice_header(process, res, cap, mismatch=False)
    except (ValueError, RuntimeError, OSError) as error:
        raise CornerError(f"corner {corner}: {error}") from None
    return transform_check.trim_deck(
        f"corner-shift check of {CELL}, {corner} ({process}, res {res}, cap {cap}), no mismatch",
        header, netlist_path, values, printed=["print reading_below_c reading_above_c"])


# the printout and the comparison

def read(text):
    """Every figure of one run, or CornerError when one is missing, repeated or not a number."""
    return transform_check.read(text, FIGURES, CornerError)


def trimmed_error(figures, values):
    """The error at CHECK_C of a trim exactly between the two codes around the trim temperature."""
    try:
        return transform_check.trimmed_error(figures, values)
    except transform_check.TransformError as error:
        raise CornerError(str(error)) from None


def compare(simulated, predicted, tolerance=TOLERANCE):
    """Empty when the simulated error lies within tolerance of the prediction, same sign."""
    for name, value in (("simulated", simulated), ("predicted", predicted)):
        if not math.isfinite(value) or value == 0:
            return [f"the {name} error at {JUDGED} is {value!r}, so the two cannot be compared"]
    ratio = simulated / predicted
    if not abs(ratio - 1) <= tolerance:
        return [f"the simulated trimmed error at {JUDGED} and {CHECK_C} C is {simulated:+.4f} C against "
                f"{predicted:+.4f} C from the budget, a ratio of {ratio:.3f}, outside 1 +- {tolerance:g}"]
    return []


def check(kit, design_path, netlists, facts_path, limits_path, folder="build/corner_check"):
    """(summary, problems) of the nominal circuit at the corners against the budget."""
    try:
        design = trim.read_design(design_path)
        values = trim.constants(design, design_path)
        limits = trim.read_design(limits_path)
    except trim.TrimError as error:
        raise CornerError(str(error)) from None
    settings = corners(limits, limits_path)
    fit = fit_of(design)
    view, note = budget_view(design)
    source = os.path.join(netlists, f"{CELL}.spice")
    if not os.path.isfile(source):
        raise CornerError(f"no netlist at {source}: run make first")
    try:
        facts = characterise.load(facts_path)
    except ValueError as error:
        raise CornerError(str(error)) from None
    try:
        expected = {corner: errors[CHECK_C] for corner, errors in
                    budget.nominal_errors(facts, view, fit, values["trim_temp_c"], [CHECK_C]).items()}
    except budget.BudgetError as error:
        raise CornerError(f"the budget's prediction: {error}") from None
    missing = [corner for corner in CORNERS if corner not in expected]
    if missing:
        raise CornerError(f"the budget gives no nominal error at {', '.join(missing)}")

    decks = {corner: (deck(kit, values, source, corner, settings[corner]), os.path.join(folder, corner))
             for corner in CORNERS}
    # the three corners at once, one ngspice process each
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {corner: pool.submit(reading_sim.run, kit, text, where, TIMEOUT_S)
                   for corner, (text, where) in decks.items()}
        try:
            outputs = {corner: future.result() for corner, future in futures.items()}
        except reading_sim.SimulationFailed as error:
            raise CornerError(str(error)) from None
    simulated = {}
    for corner in CORNERS:
        try:
            simulated[corner] = trimmed_error(read(outputs[corner]), values)
        except CornerError as error:
            raise CornerError(f"corner {corner}: {error}") from None

    problems = compare(simulated[JUDGED], expected[JUDGED])
    ratio = simulated[JUDGED] / expected[JUDGED] if expected[JUDGED] else math.nan
    summary = (f"trimmed nominal error at {CHECK_C} C after the output trim at {values['trim_temp_c']:g} C, "
               f"simulated against the budget: "
               + ", ".join(f"{corner} {simulated[corner]:+.4f} against {expected[corner]:+.4f} C" for corner in CORNERS)
               + f"; ratio at {JUDGED} {ratio:.3f}" + (f"; {note}" if note else ""))
    return summary, problems
