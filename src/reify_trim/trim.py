"""Two-pass trim bench of tsense_afe: the deck writer and the reader of its printout."""

import math
import os
import re
import tomllib

from reify_trim import reading

CELL = "tsense_afe"
BITS = 6
GENERATOR = "src/reify_trim/trim.py"

SWEEP_LOW_C = -40
SWEEP_HIGH_C = 125
SWEEP_STEP_C = 15
SAME_SAMPLE_LIMIT_UV = 10.0
# the block draws under 10 uA; a solution past this is the false one described in the deck
SUPPLY_LIMIT_UA = 100.0

# gminfactor of every analysis, and the schedules an analysis past the supply limit is solved
# again with, in turn. A sweep of one tt sample still landed on the false solution at 2 and
# cleared at 5, 4 and 1.5.
GMIN_FACTOR = 3
RETRY_GMIN = (2, 5, 1.5)

# figure prefix of each trim method; CI's bench carries the output trim alone
PREFIXES = {"output": "", "vbe": "vt_"}

FIXED = ("code", "err_hi_c", "err_lo_c", "vbe_untrimmed_v", "step_v", "vbe_trim_op1_v", "vbe_trim_op2_v",
         "same_sample_uv", "alpha", "a_k", "b_c", "trim_temp_c", "code_below", "vbe_below_v", "vbe_above_v",
         "dvbe_below_v", "dvbe_above_v")
# the output trim's pick, held to the readings at the two codes around the trim temperature
PICK = ("reading_below_c", "reading_above_c")
PER_TEMPERATURE = ("err_at_{}_c", "vbe_at_{}_v", "dvbe_at_{}_v")


class TrimError(ValueError):
    pass


# temperatures and figure names

def grid():
    """The .dc temp points."""
    points = [float(temp) for temp in range(SWEEP_LOW_C, SWEEP_HIGH_C + 1, SWEEP_STEP_C)]
    if points[-1] != SWEEP_HIGH_C:
        raise TrimError(f"a {SWEEP_STEP_C} C step does not reach {SWEEP_HIGH_C} C from {SWEEP_LOW_C} C")
    return points


def temperatures(trim_temp_c):
    """The sweep grid, with the trim temperature added when it falls between two points."""
    if not SWEEP_LOW_C <= trim_temp_c <= SWEEP_HIGH_C:
        raise TrimError(f"trim temperature {trim_temp_c:g} C is outside {SWEEP_LOW_C} to {SWEEP_HIGH_C} C")
    points = grid()
    if float(trim_temp_c) in points:
        return points
    return sorted(points + [float(trim_temp_c)])


def tag(temp_c):
    """-40 gives m40, 65 gives 65, 62.5 gives 62p5."""
    text = f"{abs(temp_c):g}".replace(".", "p")
    return ("m" if temp_c < 0 else "") + text


def untag(text):
    found = re.fullmatch(r"(m?)(\d+)(?:p(\d+))?", text)
    if found is None:
        raise TrimError(f"'{text}' is not a temperature tag")
    value = float(found.group(2) + ("." + found.group(3) if found.group(3) else ""))
    return -value if found.group(1) else value


def figure_names_fixed(method="output"):
    return list(FIXED) + (list(PICK) if method == "output" else [])


def figure_names(temps_c, method="output"):
    return figure_names_fixed(method) + [pattern.format(tag(temp)) for temp in temps_c for pattern in PER_TEMPERATURE]


# the design file

def constants(design, path="<design>"):
    """Reading constants and the trim target from a loaded design file."""
    table = design.get("reading")
    if not isinstance(table, dict):
        raise TrimError(f"{path}: table [reading] is missing; run reify-trim reading first")
    values = {}
    for key in ("alpha", "a_k", "b_c", "trim_temp_c", "target_v"):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"{path}: reading.{key} is {value!r}, not a finite number")
        values[key] = float(value)
    code = table.get("code")
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** BITS:
        raise TrimError(f"{path}: reading.code is {code!r}, not a code from 0 to {2 ** BITS - 1}")
    values["code"] = code
    bits = design.get("trim", {}).get("bits", BITS)
    if bits != BITS:
        raise TrimError(f"{path}: trim.bits is {bits!r}, but {CELL} has {BITS} trim inputs")
    if values["alpha"] <= 0 or values["target_v"] <= 0:
        raise TrimError(f"{path}: reading.alpha and reading.target_v must be positive")
    return values


def read_design(path):
    """The whole design file, or TrimError naming it when it cannot be read."""
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise TrimError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TrimError(f"{path}: not readable as TOML ({error})") from None


def load(path):
    return constants(read_design(path), path)


# the deck

def _number(value):
    return repr(float(value))


def _bit_driver(bit):
    # Half a code is added before floor, so a sweep value a rounding error under a whole
    # number still selects that code.
    low, high = 2 ** bit, 2 ** (bit + 1)
    return (f"btrim{bit} TRIM{bit} 0 v = {{vdd}} * (floor((v(trim_code) + 0.5) / {low}) "
            f"- 2 * floor((v(trim_code) + 0.5) / {high}))")


def _fail(message):
    # ngspice's echo drops commas
    return ["  echo Error: " + message, "  quit 1"]


def _supply_guard(current, where, indent=""):
    """Lines that fail the run when `current` (an ngspice expression) passes the supply limit."""
    lines = [f"if {current} > {SUPPLY_LIMIT_UA:g}e-6",
             *_fail(f"{where} drew more than {SUPPLY_LIMIT_UA:g} uA, a false solution"),
             "end"]
    return [indent + line for line in lines]


def _solve(analysis, current, where, indent=""):
    """The analysis, redone with each gmin schedule of RETRY_GMIN while its supply current is past
    the limit, and then the supply guard that fails the run."""
    lines = [analysis]
    for factor in RETRY_GMIN:
        lines += [f"if {current} > {SUPPLY_LIMIT_UA:g}e-6",
                  f"  echo Note: {where} drew more than {SUPPLY_LIMIT_UA:g} uA and is solved again with "
                  f"gminfactor={factor:g}",
                  f"  option gminfactor={factor:g}",
                  f"  {analysis}",
                  f"  option gminfactor={GMIN_FACTOR:g}",
                  "end"]
    lines += _supply_guard(current, where)
    return [indent + line for line in lines]


def _reading(values, vbe, dvbe):
    """ngspice expression of the reading in C from expressions of VBE and dVBE."""
    alpha = _number(values["alpha"])
    return (f"{_number(values['a_k'])} * {alpha} * ({dvbe}) / (({vbe}) + {alpha} * ({dvbe})) "
            f"+ ({_number(values['b_c'])})")


def _search(values, method):
    """The untrimmed pass at the trim temperature, which leaves the chosen code in the vector
    code of the plot named by $codes.

    The output trim aims the reading at the trim temperature with dVBE from the same op, and
    the VBE trim aims VBE at the fixed target. The reading falls and VBE rises as the code
    rises, so a binary search of six ops finds the two codes around the aim either way; the
    closer one is chosen, the lower one on a tie."""
    trim_c = values["trim_temp_c"]
    codes = 2 ** BITS
    if method == "output":
        aim = f"{trim_c:g}"
        # a reading above the trim temperature asks for more current, so the code rises
        compare = f"if {_reading(values, 'v(vbe)', 'v(vph) - v(vpl)')} > {aim}"
    else:
        aim = _number(values["target_v"])
        compare = f"if v(vbe) < {aim}"
    lines = [f"set temp = {trim_c:g}",
             "set low = 0",
             f"set high = {codes - 1}",
             "while $high - $low > 1",
             "  let middle = floor(($low + $high) / 2)",
             '  set middle = "$&middle"',
             "  alter vcode dc = $middle",
             *_solve("op", "abs(i(vdd))", "an op of the code search", indent="  "),
             f"  if abs(v(sim_temp) - {trim_c:g}) > 1e-6",
             *("  " + line for line in _fail(f"the code search did not run at {trim_c:g} C")),
             "  end",
             "  " + compare,
             "    set low = $middle",
             "  else",
             "    set high = $middle",
             "  end",
             "end"]
    for side, code in (("below", "$low"), ("above", "$high")):
        lines += [f"alter vcode dc = {code}",
                  *_solve("op", "abs(i(vdd))", f"the op at the code {side} the aim"),
                  f"set {side} = $curplot"]
    lines += [f"alter vcode dc = {values['code']}",
              *_solve("op", "abs(i(vdd))", "the op at the nominal code"),
              "set nominal = $curplot"]
    for side in ("below", "above"):
        lines += [f"let vbe_{side}_v = {{${side}}}.v(vbe)",
                  f"let dvbe_{side}_v = {{${side}}}.v(vph) - {{${side}}}.v(vpl)"]
    lines += ["let code_below = $low", "let code = $low"]
    if method == "output":
        lines += [f"let reading_below_c = {_reading(values, 'vbe_below_v', 'dvbe_below_v')}",
                  f"let reading_above_c = {_reading(values, 'vbe_above_v', 'dvbe_above_v')}",
                  f"if abs(reading_above_c - {aim}) < abs(reading_below_c - {aim})"]
    else:
        lines += [f"if abs(vbe_above_v - {aim}) < abs(vbe_below_v - {aim})"]
    lines += ["  let code = $high",
              "end",
              "let step_v = vbe_above_v - vbe_below_v",
              "let vbe_untrimmed_v = {$nominal}.v(vbe)",
              "set codes = $curplot"]
    return lines


def _passes(values, method, prefix):
    """Both passes of one trim method, ending with its figures in the current plot."""
    trim_c = values["trim_temp_c"]
    swept = grid()
    temps = temperatures(trim_c)
    label = {"output": "output trim", "vbe": "VBE trim"}[method]
    lines = [f"* {label}: untrimmed pass at the trim temperature",
             *_search(values, method),
             "",
             f"* {label}: chosen code, op before leaving the first pass",
             "alter vcode dc = code",
             *_solve("op", "abs(i(vdd))", "the first pass"),
             "set first = $curplot",
             "",
             f"* {label}: trimmed pass, temperature sweep, then op at the trim temperature",
             "* ngspice logs a temperature sweep at the temperature set before it, and signoff takes",
             f"* a run logged at {trim_c:g} C alone for a deck that overrides the corner, so the sweep starts",
             "* from its own first point.",
             f"set temp = {SWEEP_LOW_C}",
             *_solve(f"dc temp {SWEEP_LOW_C} {SWEEP_HIGH_C} {SWEEP_STEP_C}", "vecmax(abs(i(vdd)))",
                     "a point of the temperature sweep"),
             "set sweep = $curplot",
             f"if length(v(vbe)) <> {len(swept)}",
             *_fail(f"the temperature sweep gave a length other than {len(swept)}"),
             "end",
             f"let planned = vector({len(swept)}) * {SWEEP_STEP_C} + ({SWEEP_LOW_C})",
             "if vecmax(abs(v(sim_temp) - planned)) > 1e-6",
             *_fail(f"the temperature sweep did not run from {SWEEP_LOW_C} to {SWEEP_HIGH_C} C in "
                    f"{SWEEP_STEP_C} C steps"),
             "end",
             f"set temp = {trim_c:g}",
             *_solve("op", "abs(i(vdd))", "the trimmed op"),
             f"if abs(v(sim_temp) - {trim_c:g}) > 1e-6",
             *_fail(f"the trimmed op did not run at {trim_c:g} C"),
             "end",
             "",
             f"* {label}: figures",
             f"let {prefix}trim_temp_c = {trim_c:g}",
             f"let {prefix}alpha = {_number(values['alpha'])}",
             f"let {prefix}a_k = {_number(values['a_k'])}",
             f"let {prefix}b_c = {_number(values['b_c'])}"]
    for name in ("code", "code_below", "vbe_untrimmed_v", "step_v", "vbe_below_v", "vbe_above_v", "dvbe_below_v",
                 "dvbe_above_v") + (("reading_below_c", "reading_above_c") if method == "output" else ()):
        lines.append(f"let {prefix}{name} = {{$codes}}.{name}")
    lines += [f"let {prefix}vbe_trim_op1_v = {{$first}}.v(vbe)",
              f"let {prefix}vbe_trim_op2_v = v(vbe)",
              f"let {prefix}same_sample_uv = ({prefix}vbe_trim_op2_v - {prefix}vbe_trim_op1_v) * 1e6"]
    for index, temp in enumerate(swept):
        lines += [f"let {prefix}vbe_at_{tag(temp)}_v = {{$sweep}}.v(vbe)[{index}]",
                  f"let {prefix}dvbe_at_{tag(temp)}_v = {{$sweep}}.v(vph)[{index}] - {{$sweep}}.v(vpl)[{index}]"]
    if trim_c not in swept:
        lines += [f"let {prefix}vbe_at_{tag(trim_c)}_v = v(vbe)",
                  f"let {prefix}dvbe_at_{tag(trim_c)}_v = v(vph) - v(vpl)"]
    lines.append(f"let {prefix}errors = vector({len(temps)})")
    for index, temp in enumerate(temps):
        name = tag(temp)
        lines += [f"let {prefix}err_at_{name}_c = "
                  f"{_reading(values, f'{prefix}vbe_at_{name}_v', f'{prefix}dvbe_at_{name}_v')} - ({temp:g})",
                  f"let {prefix}errors[{index}] = {prefix}err_at_{name}_c"]
    lines += [f"let {prefix}err_hi_c = vecmax({prefix}errors)",
              f"let {prefix}err_lo_c = vecmin({prefix}errors)",
              "",
              f"* {label}: the passes must have seen the same mismatch sample",
              f"if abs({prefix}same_sample_uv) > {SAME_SAMPLE_LIMIT_UV:g}",
              f"  print {prefix}vbe_trim_op1_v {prefix}vbe_trim_op2_v {prefix}same_sample_uv",
              *_fail(f"VBE at the trim temperature moved by more than {SAME_SAMPLE_LIMIT_UV:g} uV "
                     f"between the passes of the {label} so they did not see the same sample"),
              "end"]
    return lines


def _prints(values, method, prefix):
    temps = temperatures(values["trim_temp_c"])
    names = [prefix + name for name in figure_names_fixed(method)]
    lines = ["print " + " ".join(names[start:start + 8]) for start in range(0, len(names), 8)]
    for temp in temps:
        lines.append("print " + " ".join(prefix + pattern.format(tag(temp)) for pattern in PER_TEMPERATURE))
    return lines


def deck(values, design_path, command, methods=("output",)):
    """The two-pass trim deck. CI's bench carries the output trim alone; the study deck
    carries the output trim and the VBE trim on the same sample, the latter under PREFIXES."""
    if not methods or any(method not in PREFIXES for method in methods) or len(set(methods)) != len(methods):
        raise TrimError(f"trim methods {methods!r} must be some of {', '.join(PREFIXES)}, each once")
    ports = ["VDD", "VSS", "VBE", "VPH", "VPL"] + [f"TRIM{bit}" for bit in range(BITS)]
    title = "two-pass trim" if methods == ("output",) else "two-pass trim study, " + " and ".join(
        {"output": "output trim", "vbe": "VBE trim"}[method] for method in methods)

    lines = [f"* {title} of {CELL}",
             f"* Written by `reify-trim` ({GENERATOR}) from {design_path}; do not edit.",
             f"* Command: {command}",
             "",
             "* supply",
             "vdd VDD 0 {vdd}",
             "vss VSS 0 0",
             "",
             "* trim code as a voltage, one driver per bit",
             f"vcode trim_code 0 {values['code']}",
             *(_bit_driver(bit) for bit in range(BITS)),
             "",
             f"xdut {' '.join(ports)} {CELL}",
             "",
             "* simulation temperature, to check where each analysis ran",
             "btemp sim_temp 0 v = temper",
             "",
             ".control",
             "* Under signoff's hsa mode nearly every op and sweep point of the block falls back to",
             "* gmin stepping from scratch, and a plain Newton op from nothing can overflow the kit's",
             "* resistor expressions under mismatch, so the ops go straight to gmin stepping",
             "* (noopiter). Gmin steps of three and 1e14 ohm from every node to ground (rshunt, which",
             "* moved VBE by 0.1 uV and dVBE by 0.06 uV at -40 C) make the runs faster.",
             "* A few Monte Carlo samples still land an op or a sweep point on a false solution, which",
             "* is not a state of the circuit: node A of the bias loop sits near -100 kV, where the",
             "* voltage factor of the kit's res_xhigh_po body crosses zero (near 139 V a segment), and",
             f"* the supply draws mA. Such an analysis is solved again with another gmin schedule, and a",
             f"* run whose analysis still draws more than {SUPPLY_LIMIT_UA:g} uA fails with its sample named.",
             f"option noopiter gminfactor={GMIN_FACTOR:g} itl1=500 itl2=500 rshunt=1e14",
             ""]
    for method in methods:
        lines += _passes(values, method, PREFIXES[method]) + _prints(values, method, PREFIXES[method]) + [""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def command_line(design_path, study=False):
    """The command named in the deck's header; the folder written to does not enter it, so a
    deck written under build/ equals the committed one."""
    return f"reify-trim trim --design {design_path}" + (" --study" if study else "")


def write(design_path, out, command=None, study=False):
    methods = ("output", "vbe") if study else ("output",)
    text = deck(load(design_path), design_path, command or command_line(design_path, study), methods)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as stream:
        stream.write(text)
    return text


# the printout

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
_SWEPT = re.compile(r"(err_at|vbe_at|dvbe_at)_(\w+?)_(c|v)")
_KIND = {"err_at": "c", "vbe_at": "v", "dvbe_at": "v"}
_FLOAT = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
# printed readings are recomputed from their VBE and dVBE to this, in C
READING_TOLERANCE_C = 1e-6


def _value(name, text):
    if not _FLOAT.fullmatch(text):
        raise TrimError(f"figure {name} is printed as '{text}', not a number")
    return float(text)


def _whole_code(printed, name, highest):
    code = printed[name]
    if code != round(code) or not 0 <= code <= highest:
        raise TrimError(f"{name} {code:g} is not a trim code from 0 to {highest}")
    printed[name] = int(round(code))


def read(text, method="output"):
    """Every figure of one method of one run, or TrimError when one is missing, repeated or not a
    number. The VBE trim's figures carry the prefix vt_ in the study deck.

    We recompute each error from its VBE and dVBE, and err_hi_c and err_lo_c from the errors,
    and hold every one to what the deck printed."""
    if method not in PREFIXES:
        raise TrimError(f"trim method '{method}' is not one of {', '.join(PREFIXES)}")
    prefix = PREFIXES[method]
    fixed = figure_names_fixed(method)
    printed = {}
    temps = set()
    for line in text.splitlines():
        found = _LINE.match(line)
        if found is None:
            continue
        name, value = found.groups()
        if not name.startswith(prefix) or any(name.startswith(other) for other in PREFIXES.values()
                                              if len(other) > len(prefix)):
            continue
        name = name[len(prefix):]
        swept = _SWEPT.fullmatch(name)
        if name not in fixed and (swept is None or _KIND[swept.group(1)] != swept.group(3)):
            continue
        if name in printed:
            raise TrimError(f"figure {prefix}{name} is printed more than once")
        printed[name] = _value(prefix + name, value)
        if swept is not None:
            temp = untag(swept.group(2))
            if tag(temp) != swept.group(2):
                raise TrimError(f"figure {prefix}{name} names {temp:g} C as '{swept.group(2)}', not '{tag(temp)}'")
            temps.add(temp)

    missing = [prefix + name for name in fixed if name not in printed]
    if missing:
        raise TrimError(f"figure {', '.join(missing)} is missing from the printout")
    temps = sorted(temps)
    missing = [prefix + name for name in figure_names(temps, method) if name not in printed]
    if missing:
        raise TrimError(f"figure {', '.join(missing)} is missing from the printout")
    if not temps or temps[0] != SWEEP_LOW_C or temps[-1] != SWEEP_HIGH_C:
        raise TrimError(f"the sweep must run from {SWEEP_LOW_C} to {SWEEP_HIGH_C} C, the printout has "
                        f"{', '.join(f'{temp:g}' for temp in temps) or 'no temperature'}")
    widest = max(high - low for low, high in zip(temps, temps[1:]))
    if widest > SWEEP_STEP_C:
        raise TrimError(f"the sweep has a step of {widest:g} C, more than {SWEEP_STEP_C} C")
    if printed["trim_temp_c"] not in temps:
        raise TrimError(f"the sweep does not hold the trim temperature {printed['trim_temp_c']:g} C")

    highest = 2 ** BITS - 1
    _whole_code(printed, "code", highest)
    _whole_code(printed, "code_below", highest - 1)

    for temp in temps:
        name = tag(temp)
        again = reading.reading(printed[f"vbe_at_{name}_v"], printed[f"dvbe_at_{name}_v"], printed["alpha"],
                                printed["a_k"], printed["b_c"]) - temp
        if not math.isclose(again, printed[f"err_at_{name}_c"], abs_tol=READING_TOLERANCE_C):
            raise TrimError(f"{prefix}err_at_{name}_c is {printed[f'err_at_{name}_c']:.7g} C, but its VBE and "
                            f"dVBE give {again:.7g} C")
    errors = [printed[f"err_at_{tag(temp)}_c"] for temp in temps]
    for name, worst in (("err_hi_c", max(errors)), ("err_lo_c", min(errors))):
        if not math.isclose(printed[name], worst, rel_tol=1e-8, abs_tol=1e-9):
            raise TrimError(f"{prefix}{name} is printed as {printed[name]:.7g} C, but the sweep gives {worst:.7g} C")
    moved = (printed["vbe_trim_op2_v"] - printed["vbe_trim_op1_v"]) * 1e6
    if not math.isclose(printed["same_sample_uv"], moved, abs_tol=1e-3):
        raise TrimError(f"{prefix}same_sample_uv is printed as {printed['same_sample_uv']:.7g} uV, but the two VBE "
                        f"values differ by {moved:.7g} uV")
    if method == "output":
        for side in ("below", "above"):
            again = reading.reading(printed[f"vbe_{side}_v"], printed[f"dvbe_{side}_v"], printed["alpha"],
                                    printed["a_k"], printed["b_c"])
            if not math.isclose(again, printed[f"reading_{side}_c"], abs_tol=READING_TOLERANCE_C):
                raise TrimError(f"reading_{side}_c is {printed[f'reading_{side}_c']:.7g} C, but its VBE and dVBE "
                                f"give {again:.7g} C")
    return printed


def sweep_temperatures(figures):
    return sorted(untag(_SWEPT.fullmatch(name).group(2)) for name in figures if name.startswith("err_at_"))


def pick(below, above, aim):
    """0 for the lower of two neighbouring codes, 1 for the upper: the one whose figure lies
    closer to the aim, the lower one on a tie."""
    for name, value in (("below", below), ("above", above), ("aim", aim)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"the code pick needs finite numbers, and {name} is {value!r}")
    return 1 if abs(above - aim) < abs(below - aim) else 0


def check_pick(figures):
    """The output trim's code is the one of the two around the trim temperature whose reading
    lies closer to it, so the reading at the chosen code is off by at most half a step. Where
    both readings lie on one side of the trim temperature the search has run into an end of
    the range, and the chosen code must be that end code."""
    aim = figures["trim_temp_c"]
    below, above = figures["reading_below_c"], figures["reading_above_c"]
    low = figures["code_below"]
    chosen = figures["code"] - low
    if chosen not in (0, 1):
        raise TrimError(f"code {figures['code']} is not one of the two codes {low} and {low + 1} around the "
                        f"trim temperature")
    if not below > above:
        raise TrimError(f"the reading rises from {below:.7g} C at code {low} to {above:.7g} C at code {low + 1}, "
                        f"where a higher code must read lower")
    if pick(below, above, aim) != chosen:
        raise TrimError(f"code {figures['code']} reads {(below, above)[chosen]:.7g} C, but code "
                        f"{low + 1 - chosen} reads {(below, above)[1 - chosen]:.7g} C, closer to the trim "
                        f"temperature {aim:g} C")
    error = (below, above)[chosen] - aim
    half_step = (below - above) / 2
    if below >= aim >= above:
        if abs(error) > half_step * (1 + 1e-9):
            raise TrimError(f"the reading at code {figures['code']} is {error:+.7g} C off the trim temperature, "
                            f"more than half the {2 * half_step:.7g} C step")
    elif not (aim > below and low == 0 and chosen == 0) and not (aim < above and low == 2 ** BITS - 2 and chosen == 1):
        raise TrimError(f"readings {below:.7g} and {above:.7g} C at codes {low} and {low + 1} do not bracket the "
                        f"trim temperature {aim:g} C, and code {figures['code']} is not the end of the range")
    return figures


def check(figures, method="output"):
    """The passes saw the same sample when their VBE at the trim temperature agrees within 10 uV,
    and the output trim picked the code whose reading lies closest to the trim temperature."""
    moved = figures["same_sample_uv"]
    if not abs(moved) <= SAME_SAMPLE_LIMIT_UV:
        raise TrimError(f"VBE at the trim temperature moved by {moved:.4g} uV between the passes (limit "
                        f"{SAME_SAMPLE_LIMIT_UV:g} uV), so they did not see the same sample")
    if method == "output":
        check_pick(figures)
    return figures


def main(argv=None):
    """Post script of the trim bench: python3 -m reify_trim.trim RUN_LOG [METHOD ...]."""
    import sys

    args = sys.argv[1:] if argv is None else argv
    if not args:
        print("usage: python3 -m reify_trim.trim RUN_LOG [METHOD ...]", file=sys.stderr)
        return 2
    path, methods = args[0], args[1:] or ["output"]
    try:
        with open(path, errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        print(f"trim check: cannot read the run's log {path}: {error.strerror}", file=sys.stderr)
        return 1
    for method in methods:
        try:
            figures = check(read(text, method), method)
        except TrimError as error:
            print(f"trim check: {error} in {path}", file=sys.stderr)
            return 1
        print(f"trim check: {method} trim code {figures['code']}, err_hi_c {figures['err_hi_c']:.4f} C, err_lo_c "
              f"{figures['err_lo_c']:.4f} C, passes {figures['same_sample_uv']:+.3f} uV apart")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
