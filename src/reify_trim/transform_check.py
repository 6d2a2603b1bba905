"""The budget's output-trim transform of a dVBE gain error, against a second simulation: the
nominal tsense_afe with its ratio r moved by half a per cent, trimmed and read at -40 C."""

import concurrent.futures
import math
import os
import re

from reify_trim import budget, reading, reading_sim, trim

CELL = "tsense_afe"
RATIO_STEP = 0.005
TOLERANCE = 0.10
CHECK_C = -40
TIMEOUT_S = 600
FIGURES = ("reading_below_c", "reading_above_c", "vbe_lo_v", "dvbe_lo_v", "vbe_hi_v", "dvbe_hi_v",
           "il_check_a", "ih_check_a", "il_trim_a", "ih_trim_a")
_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_FLOAT = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class TransformError(ValueError):
    pass


# the netlists

def measured(netlist, step=0.0):
    """The netlist with a 0 V source in series with the I_P unit and with one r unit of the PTAT
    branch, and with the I_P unit's width divided by 1 + step, which raises r by step."""
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines) if line.lower().startswith(".subckt tsense_ptat ")), None)
    if start is None:
        raise TransformError("the netlist has no tsense_ptat subcircuit")
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    units = {}
    for index in range(start, end):
        found = re.match(r"^(XMU(\d+)C) (VPL|VPH) ", lines[index])
        if found:
            units.setdefault(found.group(3), []).append((index, found.group(2)))
    if len(units.get("VPL", [])) != 1 or not units.get("VPH"):
        raise TransformError("tsense_ptat must hold one cascode on VPL and at least one on VPH")
    (low_line, low_unit), (high_line, _) = units["VPL"][0], units["VPH"][0]
    lines[low_line] = lines[low_line].replace(" VPL ", " VPL_MEAS ", 1)
    lines[high_line] = lines[high_line].replace(" VPH ", " VPH_MEAS ", 1)
    scaled = 0
    for index in range(start, end):
        if re.match(rf"^XMU{low_unit}_[\d_]+ ", lines[index]):
            width = re.search(r" W=([\d.]+) ", lines[index])
            if width is None:
                raise TransformError(f"the I_P unit's device '{lines[index].split()[0]}' has no W")
            lines[index] = lines[index].replace(width.group(0), f" W={float(width.group(1)) / (1 + step):.9g} ", 1)
            scaled += 1
    if not scaled:
        raise TransformError(f"the I_P unit XMU{low_unit} has no devices to scale")
    lines.insert(end, "vmeash VPH_MEAS VPH 0")
    lines.insert(end, "vmeasl VPL_MEAS VPL 0")
    return "\n".join(lines) + "\n"


def trim_deck(title, header, netlist_path, values, printed=(), at_low=()):
    """The output trim of the nominal circuit at the trim temperature, then a temperature sweep
    at each of the two codes around it. printed follows the trim search, at_low the low code's
    sweep."""
    ports = ["VDD", "0", "VBE", "VPH", "VPL"] + [f"TRIM{bit}" for bit in range(trim.BITS)]
    lines = [f"* {title}",
             header.rstrip("\n"),
             f".include {os.path.abspath(netlist_path)}",
             "vdd VDD 0 1.8",
             f"vcode trim_code 0 {values['code']}",
             *(trim._bit_driver(bit).replace("{vdd}", "1.8") for bit in range(trim.BITS)),
             f"xdut {' '.join(ports)} {CELL}",
             "btemp sim_temp 0 v = temper",
             ".control",
             f"option noopiter gminfactor={trim.GMIN_FACTOR:g} itl1=500 itl2=500 rshunt=1e14",
             *trim._search(values, "output"),
             *printed]
    index = trim.grid().index(CHECK_C)
    for side, code in (("lo", "$low"), ("hi", "$high")):
        lines += [f"alter vcode dc = {code}",
                  f"set temp = {trim.SWEEP_LOW_C}",
                  *trim._solve(f"dc temp {trim.SWEEP_LOW_C} {trim.SWEEP_HIGH_C} {trim.SWEEP_STEP_C}",
                               "vecmax(abs(i(vdd)))", "a point of the temperature sweep"),
                  f"let vbe_{side}_v = v(vbe)[{index}]",
                  f"let dvbe_{side}_v = v(vph)[{index}] - v(vpl)[{index}]"]
        if side == "lo":
            lines += [line.format(index=index) for line in at_low]
        lines.append(f"print vbe_{side}_v dvbe_{side}_v")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(kit, values, netlist_path):
    """The trim deck at tt with the PTAT unit currents read at the trim and at CHECK_C."""
    return trim_deck(f"output-trim transform check of {CELL}, tt, no mismatch",
                     kit.spice_header("tt", mismatch=False), netlist_path, values,
                     printed=["let il_trim_a = {$below}.i(v.xdut.xptat.vmeasl)",
                              "let ih_trim_a = {$below}.i(v.xdut.xptat.vmeash)",
                              "print reading_below_c reading_above_c il_trim_a ih_trim_a"],
                     at_low=["let il_check_a = i(v.xdut.xptat.vmeasl)[{index}]",
                             "let ih_check_a = i(v.xdut.xptat.vmeash)[{index}]",
                             "print il_check_a ih_check_a"])


# the printout and the comparison

def read(text, figures=FIGURES, error=TransformError):
    """Every figure of one run, or error when one is missing, repeated or not a number."""
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if match is None or match.group(1).lower() not in figures:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if name in found:
            raise error(f"figure {name} is printed more than once")
        if not _FLOAT.fullmatch(value):
            raise error(f"figure {name} is printed as '{value}', not a number")
        found[name] = float(value)
    missing = [name for name in figures if name not in found]
    if missing:
        raise error(f"figure {', '.join(missing)} is missing from the printout")
    return found


def trimmed_error(figures, values):
    """The error at CHECK_C of a trim that lands exactly on the trim temperature, between the
    two codes around it, so the LSB does not enter the comparison."""
    below, above = figures["reading_below_c"], figures["reading_above_c"]
    aim = values["trim_temp_c"]
    if not below > aim >= above:
        raise TransformError(f"readings {below:.7g} and {above:.7g} C do not bracket the trim temperature {aim:g} C")
    share = (below - aim) / (below - above)
    errors = [reading.reading(figures[f"vbe_{side}_v"], figures[f"dvbe_{side}_v"], values["alpha"], values["a_k"],
                              values["b_c"]) - CHECK_C for side in ("lo", "hi")]
    return (1 - share) * errors[0] + share * errors[1]


def ratio_moved(nominal, moved, where):
    """Relative change of the r unit's current over the I_P unit's between the two circuits."""
    ratios = []
    for figures in (nominal, moved):
        low, high = figures[f"il_{where}_a"], figures[f"ih_{where}_a"]
        if not low or not math.isfinite(high / low):
            raise TransformError(f"the I_P unit carries {low:g} A at the {where} point")
        ratios.append(high / low)
    return ratios[1] / ratios[0] - 1


def fit_of(design):
    """The design's nominal reading in the form budget.output_factor reads."""
    table = design.get("reading")
    try:
        return {"alpha": table["alpha"], "a": table["a_k"], "temp_c": list(table["temp_c"]),
                "vbe_v": list(table["vbe_v"]), "dvbe_v": list(table["dvbe_v"])}
    except (KeyError, TypeError):
        raise TransformError("the design file's [reading] has no nominal table: run reify-trim reading") from None


def predicted(fit, trim_temp_c, moved_check, moved_trim):
    """The budget's reading error at CHECK_C for a ratio moved by moved_check there and
    moved_trim at the trim temperature, after the output trim."""

    def error(temp_c, moved_by):
        _, sense = budget._sensitivities(fit, temp_c)
        return sense * budget.thermal_voltage(temp_c + budget.ZERO_CELSIUS) * math.log1p(moved_by)

    return budget.after_trim(error(CHECK_C, moved_check), error(trim_temp_c, moved_trim),
                             budget.output_factor(fit, CHECK_C, trim_temp_c), "output")


def compare(simulated, predicted_c, tolerance=TOLERANCE):
    """Empty when the simulated shift lies within tolerance of the prediction, same sign."""
    for name, value in (("simulated", simulated), ("predicted", predicted_c)):
        if not math.isfinite(value) or value == 0:
            return [f"the {name} error is {value!r}, so the two cannot be compared"]
    ratio = simulated / predicted_c
    if not abs(ratio - 1) <= tolerance:
        return [f"the simulated error shift at {CHECK_C} C is {simulated:+.5f} C against {predicted_c:+.5f} C "
                f"from the budget's transform, a ratio of {ratio:.4f}, outside 1 +- {tolerance:g}"]
    return []


def check(kit, design_path, netlists, folder="build/transform_check"):
    """(summary, problems) of the two simulations against the transform."""
    try:
        design = trim.read_design(design_path)
        values = trim.constants(design, design_path)
    except trim.TrimError as error:
        raise TransformError(str(error)) from None
    source = os.path.join(netlists, f"{CELL}.spice")
    try:
        with open(source) as stream:
            netlist = stream.read()
    except OSError:
        raise TransformError(f"no netlist at {source}: run make first") from None

    decks = {}
    for name, step in (("nominal", 0.0), ("moved", RATIO_STEP)):
        where = os.path.join(folder, name)
        os.makedirs(where, exist_ok=True)
        path = os.path.join(where, f"{CELL}.spice")
        with open(path, "w") as stream:
            stream.write(measured(netlist, step))
        decks[name] = (deck(kit, values, path), os.path.join(where, "run"))
    # the two circuits at once, one ngspice process each
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
        futures = {name: pool.submit(reading_sim.run, kit, text, where, TIMEOUT_S)
                   for name, (text, where) in decks.items()}
        try:
            figures = {name: read(future.result()) for name, future in futures.items()}
        except reading_sim.SimulationFailed as error:
            raise TransformError(str(error)) from None

    simulated = trimmed_error(figures["moved"], values) - trimmed_error(figures["nominal"], values)
    moved_check = ratio_moved(figures["nominal"], figures["moved"], "check")
    moved_trim = ratio_moved(figures["nominal"], figures["moved"], "trim")
    fit = fit_of(design)
    expected = predicted(fit, values["trim_temp_c"], moved_check, moved_trim)
    untrimmed = budget._sensitivities(fit, CHECK_C)[1] * budget.thermal_voltage(CHECK_C + budget.ZERO_CELSIUS) \
        * math.log1p(moved_check)
    summary = (f"r moved by {moved_check * 100:.4f} % at {CHECK_C} C and {moved_trim * 100:.4f} % at "
               f"{values['trim_temp_c']:g} C: the trimmed error at {CHECK_C} C moves by {simulated:+.5f} C, "
               f"the budget's transform gives {expected:+.5f} C (ratio {simulated / expected:.4f}), and the same "
               f"error before the trim is {untrimmed:+.5f} C")
    return summary, compare(simulated, expected)
