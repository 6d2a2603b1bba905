"""Resistor TC study: the output trim of the nominal tsense_afe on sign-off's models and on the TC-aware models."""

import concurrent.futures
import math
import os
import re
import statistics
import time
import tomllib

from reify_trim import budget, characterise, reading, reading_sim, sizing, trim
from reify_trim.reading_sim import Point

CELL = reading_sim.CELL
GENERATOR = "src/reify_trim/tc_study.py"

# case: (model set, reading table)
CASES = {"a": ("signoff", "reading"), "b": ("tc_aware", "reading"), "c": ("tc_aware", "reading_silicon")}
SUPPLY_TEMP_C = 27
# one segment of R_bias beside the block, at the voltage the characterisation measures it with
SEGMENT_V = characterise.RES_VOLTAGE
SEGMENT_TEMPS_C = (-40, 27, 125)
# ngspice's TNOM, about which the card's instance tc1 and tc2 apply
TNOM_C = 27
RES_CORNERS = ("nom", "high", "low")
SEGMENT_PROBES = (*reading_sim.PROBES, "i(vsegm)")
# codes either side of the predicted output trim that the first run scans at the trim temperature
WINDOW = 2
# The PTAT pair does not see the code, so its dVBE at the trim temperature must agree at every
# scanned code, and VBE must rise smoothly with the code. The nominal block keeps dVBE within
# 0.02 uV and the second difference of VBE within 10 uV.
CODE_DVBE_LIMIT_V = 5e-6
CODE_BEND_LIMIT_V = 100e-6

# The own check holds case b minus case a at one temperature to the hand figure of the VBE
# shift. The PTAT pair's dVBE moves with the bias current too (QL's beta), in the same
# direction at -40 C, and each trim leaves up to half an LSB, so the simulated shift sits
# above the hand figure. The window still fails a factor of 2 either way and a swapped sign.
CHECK_TEMP_C = -40
RATIO_WINDOW = (0.75, 1.5)


class StudyError(RuntimeError):
    pass


class CheckError(ValueError):
    pass


# the design file

def reading_set(design, table):
    values = design.get(table)
    if not isinstance(values, dict):
        raise StudyError(f"table [{table}] is missing from the design file; run reify-trim reading first")
    found = {}
    for key in ("alpha", "a_k", "b_c", "trim_temp_c", "target_v"):
        value = values.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{table}.{key} is {value!r}, not a finite number")
        found[key] = float(value)
    for key in ("temp_c", "dvbe_v"):
        if not isinstance(values.get(key), list) or not values[key]:
            raise StudyError(f"{table}.{key} is missing; run reify-trim reading again")
        found[key] = [float(value) for value in values[key]]
    return found


def inputs(design):
    """Reading sets, trim temperature, trim DAC and the R_bias segment of a loaded design file."""
    sets = {table: reading_set(design, table) for table in ("reading", "reading_silicon")}
    trim_c = float(design["budget"]["trim_temp_c"])
    for table, values in sets.items():
        if values["trim_temp_c"] != trim_c:
            raise StudyError(f"[{table}] was fitted for a trim at {values['trim_temp_c']:g} C and the sizing trims at "
                             f"{trim_c:g} C; run reify-trim reading again")
    dac = design["trim"]
    segment = design["bias"]["r_bias"]
    return {"sets": sets, "trim_temp_c": trim_c, "bits": int(dac["bits"]), "nominal_code": int(dac["nominal_code"]),
            "i0": float(dac["i0_of_ibias"]), "lsb": float(dac["lsb_of_ibias"]),
            "segment": {"w": float(segment["w"]), "l": float(segment["l"])}}


def predicted_code(values, nominal, setup):
    """The output trim expected from a reading set and the nominal VBE and dVBE of a model set.

    VBE moves with the code by VT ln of the sensed current, I_0 + code * I_LSB."""
    trim_c = setup["trim_temp_c"]
    dvbe = _interpolate(nominal["temp_c"], nominal["dvbe_v"], trim_c)
    share = (trim_c - values["b_c"]) / values["a_k"]
    vbe = values["alpha"] * dvbe * (1 / share - 1)
    vt = budget.thermal_voltage(trim_c + characterise.ZERO_CELSIUS)
    current = (setup["i0"] + setup["nominal_code"] * setup["lsb"]) * math.exp((vbe - nominal["target_v"]) / vt)
    return (current - setup["i0"]) / setup["lsb"]


def _interpolate(xs, ys, x):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise StudyError(f"{x:g} C is outside the reading's temperatures {xs[0]:g} to {xs[-1]:g} C")


# decks

def _segment(kit, segment):
    return [f"vseg seg_top 0 {SEGMENT_V:g}",
            kit.res_instance("seg", kit.RES_MODEL, "seg_top", "seg_bottom", "0", segment["w"], segment["l"]),
            "vsegm seg_bottom 0 0"]


def segment_deck(kit, segment, res):
    lines = [f"* res_xhigh_po segment at res {res}, tc_aware models",
             kit.models_header("tc_aware", "tt", res),
             "btemp sim_temp 0 v = temper",
             *_segment(kit, segment),
             ".control"]
    for temp in SEGMENT_TEMPS_C:
        lines += [f"set temp = {temp:g}", "op", f"echo segment {temp:g}", "print v(sim_temp) i(vsegm)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_segment(text):
    ohms = {}
    marks = list(re.finditer(r"^segment (\S+)\s*$", text, re.M))
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        temp = float(mark.group(1))
        try:
            values = reading_sim.op_values(text[mark.end():end], Point(temp, 0), ("v(sim_temp)", "i(vsegm)"))
        except reading_sim.SimulationFailed as error:
            raise StudyError(f"segment op at {temp:g} C: {error}") from None
        ohms[temp] = SEGMENT_V / values["i(vsegm)"]
    missing = [temp for temp in SEGMENT_TEMPS_C if temp not in ohms]
    if missing:
        raise StudyError(f"no segment op at {', '.join(f'{temp:g}' for temp in missing)} C")
    return [ohms[temp] for temp in SEGMENT_TEMPS_C]


def tc_fit(ohms, temps_c=SEGMENT_TEMPS_C, tnom_c=TNOM_C):
    """tc1 and tc2 of R(T) = R(tnom)*(1 + tc1*dT + tc2*dT^2) through three resistances, one at tnom."""
    by_temp = dict(zip(temps_c, ohms))
    if tnom_c not in by_temp or len(by_temp) != 3:
        raise StudyError(f"a tc fit needs three temperatures with {tnom_c} C among them, got {list(temps_c)}")
    (one, r_one), (two, r_two) = [(temp - tnom_c, ohm / by_temp[tnom_c] - 1)
                                  for temp, ohm in by_temp.items() if temp != tnom_c]
    determinant = one * two * two - two * one * one
    tc1 = (r_one * two * two - r_two * one * one) / determinant
    tc2 = (one * r_two - two * r_one) / determinant
    return tc1, tc2


def card_lines(kit):
    """Lines of the TC-aware res_xhigh_po card that set tc1 or tc2, with their line numbers."""
    path = kit.res_card()
    try:
        with open(path) as stream:
            text = stream.read().splitlines()
    except OSError as error:
        raise StudyError(f"the resistor card {path} cannot be read ({error.strerror})") from None
    start = next((index for index, line in enumerate(text)
                  if re.match(rf"\.subckt\s+{re.escape(kit.RES_MODEL)}\s", line, re.I)), None)
    if start is None:
        raise StudyError(f"{path} holds no subcircuit {kit.RES_MODEL}")
    found, owner = [], None
    for index in range(start, len(text)):
        line = text[index].strip()
        if re.match(r"\.ends\b", line, re.I):
            break
        if line and line[0] not in "+*":
            owner = line.split()[0]
        if re.search(r"\btc[12]\s*=", line, re.I):
            found.append(f"{index + 1} ({owner}): {line}" if line.startswith("+") else f"{index + 1}: {line}")
    if not found:
        raise StudyError(f"{path} sets no tc1 or tc2 in {kit.RES_MODEL}")
    return found


# the output trim

def _reading_of(row, values):
    return reading.reading(row["v(vbe)"], row["v(vph)"] - row["v(vpl)"], values["alpha"], values["a_k"], values["b_c"])


def odd_codes(codes, rows):
    """Codes whose dVBE leaves the others' median, or where VBE bends against its neighbours."""
    dvbe = [row["v(vph)"] - row["v(vpl)"] for row in rows]
    middle = statistics.median(dvbe)
    odd = {code for code, value in zip(codes, dvbe) if abs(value - middle) > CODE_DVBE_LIMIT_V}
    for index in range(1, len(codes) - 1):
        if codes[index - 1] + 1 == codes[index] == codes[index + 1] - 1:
            bend = rows[index - 1]["v(vbe)"] - 2 * rows[index]["v(vbe)"] + rows[index + 1]["v(vbe)"]
            if abs(bend) > CODE_BEND_LIMIT_V:
                odd |= {codes[index - 1], codes[index], codes[index + 1]}
    return odd


def output_trim(readings, trim_c):
    """The code whose reading is closest to the trim temperature, from readings that bracket it
    at one pair of neighbouring codes, or None and the direction to scan further."""
    codes = sorted(readings)
    pairs = [code for code in codes if code + 1 in readings and readings[code] > trim_c >= readings[code + 1]]
    if len(pairs) > 1:
        raise StudyError(f"the readings at {trim_c:g} C cross it {len(pairs)} times, at codes "
                         f"{', '.join(str(code) for code in pairs)}")
    if pairs:
        low = pairs[0]
        return (low if abs(readings[low] - trim_c) <= abs(readings[low + 1] - trim_c) else low + 1), 0
    if readings[codes[-1]] > trim_c:
        return None, +1
    if readings[codes[0]] <= trim_c:
        return None, -1
    raise StudyError(f"the readings at {trim_c:g} C fall past it between codes that were not both scanned")


def scan_codes(kit, netlist, models, cases, setup, folder):
    """Code of the output trim of each case with the readings at the trim temperature of the scanned
    codes, and the attempt each scanned code took."""
    trim_c, top = setup["trim_temp_c"], 2 ** setup["bits"] - 1
    nominal = setup["sets"]["reading" if models == "signoff" else "reading_silicon"]
    centres = [round(predicted_code(setup["sets"][CASES[case][1]], nominal, setup)) for case in cases]
    wanted = {code for centre in centres for code in range(centre - WINDOW, centre + WINDOW + 1) if 0 <= code <= top}
    if not wanted:
        raise StudyError(f"the output trim is predicted at codes {centres}, outside 0 to {top}")
    rows, attempts = {}, []
    for round_ in range(top // (2 * WINDOW) + 2):
        codes = sorted(wanted - set(rows))
        if codes:
            points = [Point(trim_c, code) for code in codes]
            found, taken = reading_sim.solve(kit, netlist, setup["bits"], models, points,
                                         os.path.join(folder, f"scan_{round_}"), f"output trim of {CELL} at tt",
                                         check=lambda values, codes=codes: _odd_indices(codes, values))
            rows.update(zip(codes, found))
            attempts += taken
            scanned = sorted(rows)
            odd = odd_codes(scanned, [rows[code] for code in scanned])
            if odd:
                raise StudyError(f"{models} models: at {trim_c:g} C codes {', '.join(str(code) for code in sorted(odd))}"
                                 " left the smooth curve of the others")
        result, more = {}, set()
        for case in cases:
            readings = {code: _reading_of(row, setup["sets"][CASES[case][1]]) for code, row in rows.items()}
            code, direction = output_trim(readings, trim_c)
            if code is None:
                edge = max(rows) if direction > 0 else min(rows)
                if (edge == top and direction > 0) or (edge == 0 and direction < 0):
                    raise StudyError(f"case {case}: every code from 0 to {top} reads "
                                     f"{'above' if direction > 0 else 'below'} {trim_c:g} C, so the trim range does not reach it")
                more |= {code for code in range(edge + direction, edge + direction * (2 * WINDOW + 1), direction)
                         if 0 <= code <= top}
            else:
                result[case] = (code, readings)
        if not more:
            return result, attempts
        wanted |= more
    raise StudyError(f"{models} models: the output trim was not bracketed after scanning codes {min(rows)} to {max(rows)}")


def _odd_indices(codes, values):
    if None in values:
        return set()
    return {codes.index(code) for code in odd_codes(codes, values)}


# the trimmed sweeps

def sweep(kit, netlist, models, chosen, setup, folder):
    """The trimmed circuit of each case at every temperature, the supply at both ends of the
    code range, and the segment beside them."""
    temps = trim.temperatures(setup["trim_temp_c"])
    grid = trim.grid()
    top = 2 ** setup["bits"] - 1
    points = sorted({Point(temp, code) for code in chosen.values() for temp in temps}
                    | {Point(float(SUPPLY_TEMP_C), code) for code in (0, top)},
                    key=lambda point: (point.code, point.temp_c))

    def check(values):
        if None in values:
            return set()
        suspects = set()
        for code in set(chosen.values()):
            indices = [points.index(Point(temp, code)) for temp in grid]
            suspects |= {indices[index] for index in reading_sim.off_curve(grid, [values[index] for index in indices])}
        return suspects

    values, attempts = reading_sim.solve(kit, netlist, setup["bits"], models, points, folder,
                                         f"trimmed sweep of {CELL} at tt", extra=_segment(kit, setup["segment"]),
                                         probes=SEGMENT_PROBES, check=check)
    return dict(zip(points, values)), attempts


def case_table(case, code, readings, rows, setup):
    values = setup["sets"][CASES[case][1]]
    temps = trim.temperatures(setup["trim_temp_c"])
    top = 2 ** setup["bits"] - 1
    trimmed = [rows[Point(temp, code)] for temp in temps]
    errors = [_reading_of(row, values) - temp for row, temp in zip(trimmed, temps)]
    return {"models": CASES[case][0], "reading": CASES[case][1],
            **{key: values[key] for key in ("alpha", "a_k", "b_c")},
            "code": code, "err_hi_c": max(errors), "err_lo_c": min(errors),
            "idd_code_0_ua": abs(rows[Point(float(SUPPLY_TEMP_C), 0)]["i(vdd)"]) * 1e6,
            f"idd_code_{top}_ua": abs(rows[Point(float(SUPPLY_TEMP_C), top)]["i(vdd)"]) * 1e6,
            "err_c": errors,
            "vbe_v": [row["v(vbe)"] for row in trimmed],
            "dvbe_v": [row["v(vph)"] - row["v(vpl)"] for row in trimmed],
            "scan_codes": sorted(readings), "scan_reading_c": [readings[code] for code in sorted(readings)]}


def segment_table(rows, segment):
    ohms = {}
    for point, row in rows.items():
        ohms.setdefault(point.temp_c, SEGMENT_V / row["i(vsegm)"])
    temps = sorted(ohms)
    return {"w_um": segment["w"], "l_um": segment["l"], "temps_c": temps, "r_ohm": [ohms[temp] for temp in temps]}


def _tags(attempts):
    counts = {}
    for attempt in attempts:
        tag = "/".join(f"{gmin:g}" for gmin in attempt)
        counts[tag] = counts.get(tag, 0) + 1
    return ", ".join(f"{count} at gmin {tag}" for tag, count in counts.items())


# the run

def study(kit, design_path, netlists, out, command, res_corners=False):
    """Runs every deck, writes report.toml into out and returns the report. res_corners adds the
    segment at the high and low res corners, two more loads of the TC-aware library."""
    report_path = os.path.join(out, "report.toml")
    if os.path.exists(report_path):
        os.remove(report_path)
    netlist = os.path.join(netlists, f"{CELL}.spice")
    if not os.path.isfile(netlist):
        raise StudyError(f"no netlist at {netlist}: run make first")
    setup = inputs(sizing.load(design_path))
    cards = card_lines(kit)
    begin = time.perf_counter()
    seconds = {}

    def model_set(models):
        start = time.perf_counter()
        names = [case for case, (set_, _) in CASES.items() if set_ == models]
        scanned, scan_attempts = scan_codes(kit, netlist, models, names, setup, os.path.join(out, models, "scan"))
        chosen = {case: code for case, (code, _) in scanned.items()}
        swept, attempts = sweep(kit, netlist, models, chosen, setup, os.path.join(out, models, "sweep"))
        attempts = scan_attempts + attempts
        seconds[models] = time.perf_counter() - start
        tables = {case: case_table(case, code, readings, swept, setup) for case, (code, readings) in scanned.items()}
        return tables, segment_table(swept, setup["segment"]), _tags(attempts)

    def corners():
        start = time.perf_counter()
        found = {}
        for res in RES_CORNERS[1:] if res_corners else ():
            folder = os.path.join(out, f"res_{res}")
            found[res] = read_segment(reading_sim.run(kit, segment_deck(kit, setup["segment"], res), folder))
        if res_corners:
            seconds["res_corners"] = time.perf_counter() - start
        return found

    # two ngspice processes at once: the TC-aware runs in one, the rest in the other
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        aware = pool.submit(model_set, "tc_aware")
        flat = pool.submit(lambda: (model_set("signoff"), corners()))
    try:
        (cases_b, segment_aware, attempts_aware) = aware.result()
        (cases_a, segment_flat, attempts_flat), ohms = flat.result()
    except reading_sim.SimulationFailed as error:
        raise StudyError(str(error)) from None

    cases = {**cases_a, **cases_b}
    nominal = [segment_aware["r_ohm"][segment_aware["temps_c"].index(float(temp))] for temp in SEGMENT_TEMPS_C]
    corners_r = {"nom": nominal, **ohms}
    measured = [res for res in RES_CORNERS if res in corners_r]
    fits = {res: tc_fit(corners_r[res]) for res in measured}
    report = {
        "study": {"cell": CELL, "corner": "tt", "design": design_path, "trim_temp_c": setup["trim_temp_c"],
                  "temps_c": trim.temperatures(setup["trim_temp_c"]),
                  "code_shift": cases["b"]["code"] - cases["a"]["code"],
                  "wall_s": time.perf_counter() - begin,
                  "run_s": dict(seconds),
                  "points": {"signoff": attempts_flat, "tc_aware": attempts_aware}},
        "segment": characterise.Tables({"signoff": segment_flat, "tc_aware": segment_aware}),
        "res_tc": {"models": "tc_aware", "corners": measured, "temps_c": list(SEGMENT_TEMPS_C),
                   "tnom_c": TNOM_C, "r_ohm": [corners_r[res] for res in measured],
                   "tc1": [fits[res][0] for res in measured], "tc2": [fits[res][1] for res in measured],
                   "card": os.path.relpath(kit.res_card(), kit.pdk_root()), "card_lines": cards},
        "case": characterise.Tables({case: cases[case] for case in CASES}),
    }
    text = characterise.dumps(report, [f"Written by `reify-trim tc-study` ({GENERATOR}); do not edit.",
                                       f"Command: {command}"])
    os.makedirs(out, exist_ok=True)
    with open(report_path, "w") as stream:
        stream.write(text)
    return report


# the own check

def _figure(table, key, where, many=False):
    value = table.get(key) if isinstance(table, dict) else None
    if value is None:
        raise CheckError(f"{where}.{key} is missing from the report")
    if many != isinstance(value, list):
        raise CheckError(f"{where}.{key} is {value!r}, not {'a list of numbers' if many else 'a number'}")
    for item in value if many else [value]:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise CheckError(f"{where}.{key} holds {item!r}, not a finite number")
    return value


def _at(table, key, temps, temp_c, where):
    values = _figure(table, key, where, many=True)
    if len(values) != len(temps):
        raise CheckError(f"{where}.{key} does not hold one value for each of its {len(temps)} temperatures")
    if temp_c not in temps:
        raise CheckError(f"{where} has no point at {temp_c:g} C")
    return float(values[temps.index(temp_c)])


def hand_shift(vbe, dvbe, alpha, a_k, temp_c, r_tc, r_flat):
    """Reading shift at temp_c from the resistor TC after a trim, with r_tc and r_flat each a pair of
    resistances (at the trim temperature, at temp_c).

    The trim holds I_bias at the trim temperature, so the TC moves it by R(T_trim)/R(T) against
    the flat resistor, VBE by VT*ln of that, and the reading by S_VBE times that."""
    ratio = (r_tc[0] / r_tc[1]) / (r_flat[0] / r_flat[1])
    vt = budget.thermal_voltage(temp_c + characterise.ZERO_CELSIUS)
    s_vbe = budget.s_vbe_exact(vbe, dvbe, alpha, a_k)
    return {"s_vbe_k_per_v": s_vbe, "vt_v": vt, "ln_ratio": math.log(ratio), "vbe_shift_v": vt * math.log(ratio),
            "hand_c": s_vbe * vt * math.log(ratio)}


def check(path, temp_c=CHECK_TEMP_C, window=RATIO_WINDOW):
    """Case b minus case a at temp_c against the hand figure: (figures, problems). CheckError when the
    report cannot be read or lacks a figure."""
    try:
        with open(path, "rb") as stream:
            report = tomllib.load(stream)
    except OSError as error:
        raise CheckError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: not readable as TOML ({error})") from None

    def table(*names):
        found = report
        for name in names:
            found = found.get(name) if isinstance(found, dict) else None
        return found

    trim_c = float(_figure(table("study"), "trim_temp_c", "study"))
    temps = _figure(table("study"), "temps_c", "study", many=True)
    resistances = {}
    for models in ("signoff", "tc_aware"):
        where = f"segment.{models}"
        segment_temps = _figure(table("segment", models), "temps_c", where, many=True)
        resistances[models] = tuple(_at(table("segment", models), "r_ohm", segment_temps, temp, where)
                                    for temp in (trim_c, temp_c))
    flat, aware = table("case", "a"), table("case", "b")
    hand = hand_shift(_at(flat, "vbe_v", temps, temp_c, "case.a"), _at(flat, "dvbe_v", temps, temp_c, "case.a"),
                      float(_figure(flat, "alpha", "case.a")), float(_figure(flat, "a_k", "case.a")), temp_c,
                      resistances["tc_aware"], resistances["signoff"])
    simulated = _at(aware, "err_c", temps, temp_c, "case.b") - _at(flat, "err_c", temps, temp_c, "case.a")
    if not hand["hand_c"]:
        raise CheckError("the hand figure is zero, so the report holds no resistor TC to compare")
    ratio = simulated / hand["hand_c"]
    result = {**hand, "simulated_c": simulated, "temp_c": temp_c, "window": window, "ratio": ratio}
    problems = []
    if not window[0] <= ratio <= window[1]:
        problems.append(f"case b minus case a at {temp_c:g} C is {simulated:+.4f} C, {ratio:.3f} times the hand "
                        f"figure of {hand['hand_c']:+.4f} C, outside {window[0]:g} to {window[1]:g}")
    return result, problems


def check_line(result, problems):
    low, high = result["window"]
    return (f"{'FAIL' if problems else 'PASS'} resistor TC at {result['temp_c']:g} C: case b minus case a "
            f"{result['simulated_c']:+.4f} C, hand {result['hand_c']:+.4f} C, ratio {result['ratio']:.3f} "
            f"(window {low:g} to {high:g})")


def summary(report, result, problems):
    segment = report["segment"]
    first = next(iter(segment.values()))
    lines = [f"{CELL} at tt, no mismatch, trim at {report['study']['trim_temp_c']:g} C; runs took "
             f"{report['study']['wall_s']:.0f} s (" + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in
                                                          report["study"]["run_s"].items()) + ")",
             f"R_bias segment {first['w_um']:g}/{first['l_um']:g} um at "
             + ", ".join(f"{temp:g}" for temp in SEGMENT_TEMPS_C) + " C:"]
    for models, table in segment.items():
        ohms = [table["r_ohm"][table["temps_c"].index(float(temp))] for temp in SEGMENT_TEMPS_C]
        lines.append(f"  {models}: " + ", ".join(f"{ohm:,.0f}" for ohm in ohms) + " ohm")
    res_tc = report["res_tc"]
    lines.append(f"tc1 and tc2 fitted about {res_tc['tnom_c']} C on the TC-aware models:")
    for res, tc1, tc2 in zip(res_tc["corners"], res_tc["tc1"], res_tc["tc2"]):
        lines.append(f"  res {res}: tc1 {tc1:.4e}, tc2 {tc2:.3e}")
    if res_tc["corners"] == ["nom"]:
        lines.append("  (reify-trim tc-study --res-corners adds the high and low res corners)")
    lines.append(f"card {res_tc['card']}, lines that set tc1 or tc2:")
    lines += [f"  {line}" for line in res_tc["card_lines"]]
    for case, table in report["case"].items():
        codes = [key for key in table if key.startswith("idd_code_")]
        lines.append(f"case {case} ({table['models']} models, [{table['reading']}]): code {table['code']}, "
                     f"err_hi {table['err_hi_c']:+.3f} C, err_lo {table['err_lo_c']:+.3f} C, supply "
                     + " and ".join(f"{table[key]:.3f} uA at code {key[len('idd_code_'):-len('_ua')]}" for key in codes)
                     + f" at {SUPPLY_TEMP_C} C")
    lines.append(f"code shift b - a: {report['study']['code_shift']:+d}")
    lines.append("points: " + "; ".join(f"{models} {text}" for models, text in report["study"]["points"].items()))
    lines.append(f"hand figure at {result['temp_c']:g} C: S_VBE {result['s_vbe_k_per_v']:.2f} K/V, VT "
                 f"{result['vt_v'] * 1e3:.4f} mV, ln(R ratio) {result['ln_ratio']:.5f}, VBE shift "
                 f"{result['vbe_shift_v'] * 1e3:+.4f} mV")
    lines.append(check_line(result, problems))
    lines += [f"  {problem}" for problem in problems]
    return "\n".join(lines)


def write_summary(out, text, command):
    with open(os.path.join(out, "summary.txt"), "w") as stream:
        stream.write(f"Written by `{command}` ({GENERATOR}).\n\n{text}\n")
