"""Reading constants from a nominal simulation of the tsense_afe schematic netlist."""

import dataclasses
import math
import os
import re
import shutil
import subprocess

from reify_trim import characterise
from reify_trim.reading import FitError, fit

CELL = "tsense_afe"
SWEEP_C = (-40, 125, 5)
SUPPLY_V = 1.8
# the two inputs of the bias loop's opamp, within 15 uV of each other in regulation
REGULATION = ("v(xdut.xbias.a)", "v(xdut.xbias.b)")
REGULATION_LIMIT_V = 1e-3
PROBES = ("v(vbe)", "v(vph)", "v(vpl)", "v(sim_temp)", "i(vdd)", *REGULATION)
# the block draws under 10 uA; an op past this found the resistor model's false solution
SUPPLY_LIMIT_A = 100e-6
# Largest second derivative over temperature, in V/K^2, of VBE and dVBE on a smooth curve. The
# nominal fit shows 1.6 and 0.03.
CURVATURE_LIMIT = {"vbe": 5e-6, "dvbe": 0.2e-6}
# one run takes about 20 s on sign-off's models and 60 s on the TC-aware ones
TIMEOUT_S = 600

# Every op of the block ends in gmin stepping, because Newton fails on it even from a
# neighbouring solution, and the stepping lands in whichever DC state it reaches. On the
# TC-aware models the default device gmin lands in the bias loop's high-current state at 10,
# 25 and 30 C of the 5 C grid at the nominal code, or falls back to a transient op that is not
# settled, while 1e-11 and 2e-11 S reach the regulating state almost everywhere. So each point
# is tried in turn with the attempts below, and a pair of raised gmin values is extrapolated
# linearly to the default. Where the default op also regulates, the first pair agreed with it
# within 0.3 uV in VBE and 0.2 uV in dVBE. With the 8/8 opamp cascodes the op at 55 C fell to a
# transient op at 2e-11 and 3e-11 S alone, so a pair between them comes before the default.
DEFAULT_GMIN = 1e-12
ATTEMPTS = {"signoff": ((DEFAULT_GMIN,), (1e-11, 2e-11), (2e-11, 3e-11)),
            "tc_aware": ((1e-11, 2e-11), (2e-11, 3e-11), (1.5e-11, 2.5e-11), (DEFAULT_GMIN,))}


class SimulationFailed(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    temp_c: float
    code: int


def code_sources(code, bits):
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"trim code {code} is outside 0 to {2 ** bits - 1}")
    return [f"vtrim{bit} TRIM{bit} 0 {SUPPLY_V if code >> bit & 1 else 0:g}" for bit in range(bits)]


def circuit(kit, netlist, bits, models, extra=()):
    """Models, the block, its supply and trim inputs at code 0, and a probe of the temperature."""
    ports = ["VDD", "0", "VBE", "VPH", "VPL"] + [f"TRIM{bit}" for bit in range(bits)]
    return [kit.models_header(models),
            f".include {os.path.abspath(netlist)}",
            f"vdd VDD 0 {SUPPLY_V:g}",
            *code_sources(0, bits),
            f"xdut {' '.join(ports)} {CELL}",
            "btemp sim_temp 0 v = temper",
            *extra,
            # a hint near the operating point, which keeps the first solution clear of a
            # singular step in gmin stepping
            ".nodeset v(xdut.vgp)=0.68 v(xdut.vcp)=0.4"]


def _tag(gmin):
    return f"{gmin:g}"


def point_lines(index, point, attempt, bits, probes=PROBES):
    """Control lines of one point, each op framed by 'begin point <index> gmin=<gmin>' and
    'point <index> gmin=<gmin>' so its notes and figures can be told apart."""
    lines = [f"set temp = {point.temp_c:g}"]
    lines += [line.replace(f"vtrim{bit} TRIM{bit} 0", f"alter vtrim{bit} dc =")
              for bit, line in enumerate(code_sources(point.code, bits))]
    for gmin in attempt:
        mark = f"point {index} gmin={_tag(gmin)}"
        lines += [f"option gmin={_tag(gmin)}", f"echo begin {mark}", "op", f"echo {mark}", "print " + " ".join(probes)]
    return lines + [f"option gmin={_tag(DEFAULT_GMIN)}"]


def deck(kit, netlist, bits, models, jobs, title, extra=(), probes=PROBES):
    """A deck of (index, point, attempt) jobs."""
    lines = [f"* {title}, {models} models", *circuit(kit, netlist, bits, models, extra), ".control"]
    for index, point, attempt in jobs:
        lines += point_lines(index, point, attempt, bits, probes)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# the printout

_BEGIN = re.compile(r"^begin point (\d+) gmin=(\S+)\s*$", re.M)
_FIGURE = re.compile(r"^\s*([vi]\([\w.#]+\)) = (\S+)\s*$", re.M)
_FAILED_OP = re.compile(r"Transient op|DC solution failed|could not be simulated")


def ops(text):
    """{(index, gmin tag): text of that op} from the ordered output of a deck."""
    found = {}
    marks = list(_BEGIN.finditer(text))
    for number, mark in enumerate(marks):
        end = marks[number + 1].start() if number + 1 < len(marks) else len(text)
        key = (int(mark.group(1)), mark.group(2))
        if key in found:
            raise SimulationFailed(f"op {key[0]} at gmin {key[1]} is printed more than once")
        found[key] = text[mark.end():end]
    return found


def op_values(text, point, probes=PROBES):
    """The probes of one op, or SimulationFailed naming why the op does not count."""
    failed = [line.strip() for line in text.splitlines() if _FAILED_OP.search(line) or characterise._ERROR.search(line)]
    if failed:
        raise SimulationFailed(f"the op failed ({failed[0]})")
    printed = {name.lower(): value for name, value in _FIGURE.findall(text)}
    values = {}
    for probe in probes:
        if probe not in printed:
            raise SimulationFailed(f"{probe} is missing")
        try:
            values[probe] = float(printed[probe])
        except ValueError:
            raise SimulationFailed(f"{probe} is printed as '{printed[probe]}'") from None
        if not math.isfinite(values[probe]):
            raise SimulationFailed(f"{probe} is {printed[probe]}")
    if "v(sim_temp)" in values and abs(values["v(sim_temp)"] - point.temp_c) > 1e-6:
        raise SimulationFailed(f"the op ran at {values['v(sim_temp)']:g} C")
    if "i(vdd)" in values and abs(values["i(vdd)"]) > SUPPLY_LIMIT_A:
        raise SimulationFailed(f"the block drew {abs(values['i(vdd)']) * 1e6:.4g} uA, a false solution")
    if all(probe in values for probe in REGULATION):
        offset = values[REGULATION[0]] - values[REGULATION[1]]
        if abs(offset) > REGULATION_LIMIT_V:
            raise SimulationFailed(f"the bias loop is out of regulation, its opamp inputs {offset * 1e3:+.2f} mV apart")
    return values


def point_values(found, index, point, attempt, probes=PROBES):
    """The probes at one point from the ops of its attempt, extrapolated to the default gmin from a pair."""
    rows = []
    for gmin in attempt:
        if (index, _tag(gmin)) not in found:
            raise SimulationFailed(f"the op at gmin {_tag(gmin)} is missing from the ngspice output")
        try:
            rows.append(op_values(found[(index, _tag(gmin))], point, probes))
        except SimulationFailed as error:
            raise SimulationFailed(f"at gmin {_tag(gmin)}: {error}") from None
    if len(rows) == 1:
        return rows[0]
    (low, high), (first, second) = attempt, rows
    share = (DEFAULT_GMIN - low) / (high - low)
    return {probe: first[probe] + share * (second[probe] - first[probe]) for probe in probes}


def run(kit, text, folder, timeout_s=TIMEOUT_S, ordered=False):
    """ngspice on one deck; ordered keeps its notes in line with its printout, so an op's
    failure can be told from the others'."""
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(characterise.spiceinit(kit))
    with open(os.path.join(folder, "deck.sp"), "w") as stream:
        stream.write(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=os.path.abspath(folder))
    # ngspice buffers its printout and not its notes, so without stdbuf the two drift apart
    command = (["stdbuf", "-o0", "-e0"] if ordered else []) + ["ngspice", "-b", "deck.sp"]
    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT if ordered else subprocess.PIPE, text=True, timeout=timeout_s)
    except FileNotFoundError:
        raise SimulationFailed(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"ngspice took over {timeout_s:g} s in {folder}") from None
    output = done.stdout + (done.stderr or "")
    with open(os.path.join(folder, "ngspice.log"), "w") as stream:
        stream.write(output)
    # with ordered output only the lines before the first op must be clean, since a failed op
    # counts against that op alone
    first = _BEGIN.search(output) if ordered else None
    checked = output[:first.start()] if first else output
    if done.returncode != 0 or characterise._ERROR.search(checked):
        raise SimulationFailed(f"ngspice failed in {folder}, see ngspice.log")
    return output


def solve(kit, netlist, bits, models, points, folder, title, extra=(), probes=PROBES, check=None):
    """The probes at every point, each from the first attempt of ATTEMPTS that counts.

    Each round is one ngspice run of the points still open. check(values) names the indices of
    points off the smooth curve, which go back with their next attempt. Returns the values and
    the attempt each point took."""
    shutil.rmtree(folder, ignore_errors=True)
    attempts = ATTEMPTS[models]
    tried = [0] * len(points)
    values = [None] * len(points)
    reasons = {}
    for round_ in range(len(attempts) * 2):
        open_ = [index for index, found in enumerate(values) if found is None]
        if not open_:
            suspects = sorted(check(values)) if check else []
            if not suspects:
                return values, [attempts[index] for index in tried]
            for index in suspects:
                values[index] = None
                tried[index] += 1
                reasons[index] = "it lies off the smooth curve of its neighbours"
            open_ = suspects
        spent = [index for index in open_ if tried[index] >= len(attempts)]
        if spent:
            point = points[spent[0]]
            raise SimulationFailed(f"{models} models: no attempt found the regulating state at {point.temp_c:g} C, "
                                   f"code {point.code} (last: {reasons.get(spent[0], 'no attempt ran')})")
        jobs = [(index, points[index], attempts[tried[index]]) for index in open_]
        output = run(kit, deck(kit, netlist, bits, models, jobs, title, extra, probes),
                     os.path.join(folder, f"round_{round_}"), ordered=True)
        found = ops(output)
        for index, point, attempt in jobs:
            try:
                values[index] = point_values(found, index, point, attempt, probes)
            except SimulationFailed as error:
                reasons[index] = str(error)
                tried[index] += 1
    raise SimulationFailed(f"{models} models: the points did not settle within {len(attempts) * 2} rounds")


def curvature_problems(temps_c, series, name, limit):
    """(index, text) of points of a uniform temperature grid where the series bends more than
    limit (V/K^2)."""
    problems = []
    for index in range(1, len(temps_c) - 1):
        step = temps_c[index] - temps_c[index - 1]
        bend = (series[index - 1] - 2 * series[index] + series[index + 1]) / step ** 2
        if abs(bend) > limit:
            problems.append((index, f"{name} bends by {bend * 1e6:+.3g} uV/K^2 at {temps_c[index]:g} C (limit "
                                    f"{limit * 1e6:g})"))
    return problems


def off_curve(temps_c, rows):
    """Indices of rows next to a bend past CURVATURE_LIMIT in VBE or dVBE."""
    vbe = [row["v(vbe)"] for row in rows]
    dvbe = [row["v(vph)"] - row["v(vpl)"] for row in rows]
    bends = (curvature_problems(temps_c, vbe, "VBE", CURVATURE_LIMIT["vbe"])
             + curvature_problems(temps_c, dvbe, "dVBE", CURVATURE_LIMIT["dvbe"]))
    return {neighbour for index, _ in bends for neighbour in (index - 1, index, index + 1)}


# the nominal reading

def temperatures():
    start, stop, step = SWEEP_C
    return list(range(start, stop + 1, step))


def constants(kit, design, netlists, folder="build/reading/signoff", models="signoff"):
    """alpha, A and B fitted over -40 to 125 C at the nominal code, and the trim target."""
    if models not in kit.MODEL_SETS:
        raise SimulationFailed(f"model set '{models}' is not one of {', '.join(kit.MODEL_SETS)}")
    netlist = os.path.join(netlists, f"{CELL}.spice")
    if not os.path.isfile(netlist):
        raise SimulationFailed(f"no netlist at {netlist}: run make first")
    bits = int(design["trim"]["bits"])
    code = int(design["trim"]["nominal_code"])
    trim_temp_c = float(design["budget"]["trim_temp_c"])
    temps = temperatures()
    points = [Point(float(temp), code) for temp in temps] + [Point(trim_temp_c, code)]

    def check(values):
        return off_curve(temps, values[:len(temps)]) if None not in values else set()

    values, _ = solve(kit, netlist, bits, models, points, folder, f"nominal reading of {CELL} at tt, no mismatch",
                      check=check)
    vbe = [row["v(vbe)"] for row in values[:len(temps)]]
    dvbe = [row["v(vph)"] - row["v(vpl)"] for row in values[:len(temps)]]
    target = values[-1]["v(vbe)"]
    try:
        fitted = fit(temps, vbe, dvbe)
    except FitError as error:
        raise SimulationFailed(f"the reading fit failed: {error}") from None
    if not all(math.isfinite(value) for value in (fitted["alpha"], fitted["a"], fitted["b"], target)):
        raise SimulationFailed("the reading fit gave a value that is not finite")
    return {"alpha": fitted["alpha"], "a_k": fitted["a"], "b_c": fitted["b"], "residual_c": fitted["residual_c"],
            "trim_temp_c": trim_temp_c, "target_v": target, "code": code, "corner": "tt",
            "temp_c": temps, "vbe_v": vbe, "dvbe_v": dvbe, "error_c": fitted["errors_c"]}


def summary(constants_):
    return (f"alpha {constants_['alpha']:.4f}, A {constants_['a_k']:.2f} K, B {constants_['b_c']:.2f} C, "
            f"residual {constants_['residual_c']:.3f} C; target VBE {constants_['target_v'] * 1e3:.4f} mV at "
            f"{constants_['trim_temp_c']:g} C with code {constants_['code']}")
