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

FIXED = ("code", "err_hi_c", "err_lo_c", "vbe_untrimmed_v", "step_v", "vbe_trim_op1_v", "vbe_trim_op2_v",
         "same_sample_uv", "alpha", "a_k", "b_c")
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


def figure_names(temps_c):
    return list(FIXED) + [pattern.format(tag(temp)) for temp in temps_c for pattern in PER_TEMPERATURE]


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


def load(path):
    try:
        with open(path, "rb") as stream:
            design = tomllib.load(stream)
    except OSError as error:
        raise TrimError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TrimError(f"{path}: not readable as TOML ({error})") from None
    return constants(design, path)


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


def deck(values, design_path, command):
    trim_c = values["trim_temp_c"]
    temps = temperatures(trim_c)
    swept = grid()
    codes = 2 ** BITS
    ports = ["VDD", "VSS", "VBE", "VPH", "VPL"] + [f"TRIM{bit}" for bit in range(BITS)]

    lines = [f"* two-pass trim of {CELL}",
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
             "* (noopiter). About 4 of 90 Monte Carlo runs still settle at one op or point on a false",
             "* solution, with node A of the bias loop near -100 kV where the resistor body grows",
             "* without bound and the supply drawing mA. Gmin steps of three (gminfactor) and 1e14 ohm",
             "* from every node to ground (rshunt, which moved VBE by 0.1 uV and dVBE by 0.06 uV at",
             "* -40 C) changed which samples did, not how many, and made the runs faster. A run with",
             f"* such a point drawing more than {SUPPLY_LIMIT_UA:g} uA fails rather than report it.",
             "option noopiter gminfactor=3 itl1=500 itl2=500 rshunt=1e14",
             "",
             "* Untrimmed pass at the trim temperature. VBE rises with the code, so a binary search",
             "* of six ops finds the two codes around the target; the closer one is chosen. Under",
             "* signoff's hsa mode every point of a code sweep by .dc fell back to gmin stepping, 64",
             "* times a run, where these ops take ten.",
             f"set temp = {trim_c:g}",
             f"set target = {_number(values['target_v'])}",
             "set low = 0",
             f"set high = {codes - 1}",
             "while $high - $low > 1",
             "  let middle = floor(($low + $high) / 2)",
             '  set middle = "$&middle"',
             "  alter vcode dc = $middle",
             "  op",
             f"  if abs(v(sim_temp) - {trim_c:g}) > 1e-6",
             *("  " + line for line in _fail(f"the code search did not run at {trim_c:g} C")),
             "  end",
             *_supply_guard("abs(i(vdd))", "the code search", indent="  "),
             "  if v(vbe) < $target",
             "    set low = $middle",
             "  else",
             "    set high = $middle",
             "  end",
             "end",
             "alter vcode dc = $low",
             "op",
             "set below = $curplot",
             "alter vcode dc = $high",
             "op",
             "set above = $curplot",
             f"alter vcode dc = {values['code']}",
             "op",
             "set nominal = $curplot",
             "let vbe_above = {$above}.v(vbe)",
             "let vbe_below = {$below}.v(vbe)",
             "let step_v = vbe_above - vbe_below",
             "let code = $low",
             "if abs(vbe_above - $target) < abs(vbe_below - $target)",
             "  let code = $high",
             "end",
             "let vbe_untrimmed_v = {$nominal}.v(vbe)",
             'set codes = $curplot',
             "",
             "* chosen code, op before leaving the first pass",
             "alter vcode dc = code",
             "op",
             "set first = $curplot",
             *_supply_guard("abs(i(vdd))", "the first pass"),
             "",
             "* trimmed pass: temperature sweep, then op at the trim temperature",
             "* ngspice logs a temperature sweep at the temperature set before it, and signoff takes",
             f"* a run logged at {trim_c:g} C alone for a deck that overrides the corner, so the sweep starts",
             "* from its own first point.",
             f"set temp = {SWEEP_LOW_C}",
             f"dc temp {SWEEP_LOW_C} {SWEEP_HIGH_C} {SWEEP_STEP_C}",
             "set sweep = $curplot",
             *_supply_guard("vecmax(abs(i(vdd)))", "a point of the temperature sweep"),
             f"if length(v(vbe)) <> {len(swept)}",
             *_fail(f"the temperature sweep gave a length other than {len(swept)}"),
             "end",
             f"let planned = vector({len(swept)}) * {SWEEP_STEP_C} + ({SWEEP_LOW_C})",
             "if vecmax(abs(v(sim_temp) - planned)) > 1e-6",
             *_fail(f"the temperature sweep did not run from {SWEEP_LOW_C} to {SWEEP_HIGH_C} C in "
                    f"{SWEEP_STEP_C} C steps"),
             "end",
             f"set temp = {trim_c:g}",
             "op",
             f"if abs(v(sim_temp) - {trim_c:g}) > 1e-6",
             *_fail(f"the trimmed op did not run at {trim_c:g} C"),
             "end",
             *_supply_guard("abs(i(vdd))", "the trimmed op"),
             "",
             "* figures",
             f"let alpha = {_number(values['alpha'])}",
             f"let a_k = {_number(values['a_k'])}",
             f"let b_c = {_number(values['b_c'])}",
             "let code = {$codes}.code",
             "let vbe_untrimmed_v = {$codes}.vbe_untrimmed_v",
             "let step_v = {$codes}.step_v",
             "let vbe_trim_op1_v = {$first}.v(vbe)",
             "let vbe_trim_op2_v = v(vbe)",
             "let same_sample_uv = (vbe_trim_op2_v - vbe_trim_op1_v) * 1e6"]

    for index, temp in enumerate(swept):
        name = tag(temp)
        lines += [f"let vbe_at_{name}_v = {{$sweep}}.v(vbe)[{index}]",
                  f"let dvbe_at_{name}_v = {{$sweep}}.v(vph)[{index}] - {{$sweep}}.v(vpl)[{index}]"]
    if trim_c not in swept:
        name = tag(trim_c)
        lines += [f"let vbe_at_{name}_v = v(vbe)", f"let dvbe_at_{name}_v = v(vph) - v(vpl)"]

    lines.append(f"let errors = vector({len(temps)})")
    for index, temp in enumerate(temps):
        name = tag(temp)
        lines += [f"let mu = alpha * dvbe_at_{name}_v / (vbe_at_{name}_v + alpha * dvbe_at_{name}_v)",
                  f"let err_at_{name}_c = a_k * mu + b_c - ({temp:g})",
                  f"let errors[{index}] = err_at_{name}_c"]
    lines += ["let err_hi_c = vecmax(errors)",
              "let err_lo_c = vecmin(errors)",
              "",
              "* the passes must have seen the same mismatch sample",
              f"if abs(same_sample_uv) > {SAME_SAMPLE_LIMIT_UV:g}",
              "  print vbe_trim_op1_v vbe_trim_op2_v same_sample_uv",
              *_fail(f"VBE at the trim temperature moved by more than {SAME_SAMPLE_LIMIT_UV:g} uV "
                     "between the passes so they did not see the same sample"),
              "end",
              "",
              "print " + " ".join(FIXED)]
    for temp in temps:
        lines.append("print " + " ".join(pattern.format(tag(temp)) for pattern in PER_TEMPERATURE))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def command_line(design_path):
    """The command named in the deck's header; the folder written to does not enter it, so a
    deck written under build/ equals the committed one."""
    return f"reify-trim trim --design {design_path}"


def write(design_path, out, command=None):
    text = deck(load(design_path), design_path, command or command_line(design_path))
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as stream:
        stream.write(text)
    return text


# the printout

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
_SWEPT = re.compile(r"(err_at|vbe_at|dvbe_at)_(\w+?)_(c|v)")
_KIND = {"err_at": "c", "vbe_at": "v", "dvbe_at": "v"}
_FLOAT = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def _value(name, text):
    if not _FLOAT.fullmatch(text):
        raise TrimError(f"figure {name} is printed as '{text}', not a number")
    return float(text)


def read(text):
    """Every figure of one run, or TrimError when one is missing, repeated or not a number.

    We recompute each error from its VBE and dVBE, and err_hi_c and err_lo_c from the errors,
    and hold every one to what the deck printed."""
    printed = {}
    temps = set()
    for line in text.splitlines():
        found = _LINE.match(line)
        if found is None:
            continue
        name, value = found.groups()
        swept = _SWEPT.fullmatch(name)
        if name not in FIXED and (swept is None or _KIND[swept.group(1)] != swept.group(3)):
            continue
        if name in printed:
            raise TrimError(f"figure {name} is printed more than once")
        printed[name] = _value(name, value)
        if swept is not None:
            temp = untag(swept.group(2))
            if tag(temp) != swept.group(2):
                raise TrimError(f"figure {name} names {temp:g} C as '{swept.group(2)}', not '{tag(temp)}'")
            temps.add(temp)

    missing = [name for name in FIXED if name not in printed]
    if missing:
        raise TrimError(f"figure {', '.join(missing)} is missing from the printout")
    temps = sorted(temps)
    missing = [name for name in figure_names(temps) if name not in printed]
    if missing:
        raise TrimError(f"figure {', '.join(missing)} is missing from the printout")
    if not temps or temps[0] != SWEEP_LOW_C or temps[-1] != SWEEP_HIGH_C:
        raise TrimError(f"the sweep must run from {SWEEP_LOW_C} to {SWEEP_HIGH_C} C, the printout has "
                        f"{', '.join(f'{temp:g}' for temp in temps) or 'no temperature'}")
    widest = max(high - low for low, high in zip(temps, temps[1:]))
    if widest > SWEEP_STEP_C:
        raise TrimError(f"the sweep has a step of {widest:g} C, more than {SWEEP_STEP_C} C")

    code = printed["code"]
    if code != round(code) or not 0 <= code < 2 ** BITS:
        raise TrimError(f"code {code:g} is not a trim code from 0 to {2 ** BITS - 1}")
    printed["code"] = int(round(code))

    for temp in temps:
        name = tag(temp)
        again = reading.reading(printed[f"vbe_at_{name}_v"], printed[f"dvbe_at_{name}_v"], printed["alpha"],
                                printed["a_k"], printed["b_c"]) - temp
        if not math.isclose(again, printed[f"err_at_{name}_c"], abs_tol=1e-6):
            raise TrimError(f"err_at_{name}_c is {printed[f'err_at_{name}_c']:.7g} C, but its VBE and dVBE "
                            f"give {again:.7g} C")
    errors = [printed[f"err_at_{tag(temp)}_c"] for temp in temps]
    for name, worst in (("err_hi_c", max(errors)), ("err_lo_c", min(errors))):
        if not math.isclose(printed[name], worst, rel_tol=1e-8, abs_tol=1e-9):
            raise TrimError(f"{name} is printed as {printed[name]:.7g} C, but the sweep gives {worst:.7g} C")
    moved = (printed["vbe_trim_op2_v"] - printed["vbe_trim_op1_v"]) * 1e6
    if not math.isclose(printed["same_sample_uv"], moved, abs_tol=1e-3):
        raise TrimError(f"same_sample_uv is printed as {printed['same_sample_uv']:.7g} uV, but the two VBE "
                        f"values differ by {moved:.7g} uV")
    return printed


def sweep_temperatures(figures):
    return sorted(untag(_SWEPT.fullmatch(name).group(2)) for name in figures if name.startswith("err_at_"))


def check(figures):
    """The passes saw the same sample when their VBE at the trim temperature agrees within 10 uV."""
    moved = figures["same_sample_uv"]
    if not abs(moved) <= SAME_SAMPLE_LIMIT_UV:
        raise TrimError(f"VBE at the trim temperature moved by {moved:.4g} uV between the passes (limit "
                        f"{SAME_SAMPLE_LIMIT_UV:g} uV), so they did not see the same sample")
    return figures
