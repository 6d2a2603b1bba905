"""Output trim against VBE trim on the same Monte Carlo samples, from the study deck's run logs."""

import math
import os
import re
import statistics

from reify_trim import trim

METHODS = ("output", "vbe")
NAMES = {"output": "output trim", "vbe": "VBE trim"}
CORNERS = ("tt", "ss_cold", "ff_hot")
_RUN = re.compile(r"(?P<corner>\w+?)_sample_(?P<sample>\d+)$")


class StudyError(ValueError):
    pass


def runs(folder, bench="trim_study"):
    """{(corner, sample): run.log path} of one signoff sim of the study bench."""
    where = os.path.join(folder, "spec", bench)
    if not os.path.isdir(where):
        raise StudyError(f"no runs of the {bench} bench under {where}")
    found = {}
    for name in sorted(os.listdir(where)):
        match = _RUN.fullmatch(name)
        if match is None:
            continue
        found[(match["corner"], int(match["sample"]))] = os.path.join(where, name, "run.log")
    if not found:
        raise StudyError(f"{where} holds no sample folders")
    return found


def read_run(path, methods=METHODS):
    """{method: figures} of one run, or StudyError naming the run and what is wrong."""
    try:
        with open(path, errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise StudyError(f"{path}: cannot be read ({error.strerror})") from None
    figures = {}
    for method in methods:
        try:
            figures[method] = trim.check(trim.read(text, method), method)
        except trim.TrimError as error:
            raise StudyError(f"{path}: {NAMES[method]}: {error}") from None
    return figures


def band(values):
    """(mean, sigma, mean + 3 sigma, mean - 3 sigma) of at least two values."""
    if len(values) < 2:
        raise StudyError(f"a spread needs two or more samples, got {len(values)}")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean + 3 * sigma, mean - 3 * sigma


def summarise(folder, methods=METHODS, corners=CORNERS):
    """Per corner and method: the samples that ended and those that failed, code range, and the
    band of err_hi_c, err_lo_c and the error at each sweep temperature."""
    found = runs(folder)
    result = {"corners": {}, "failed": []}
    for corner in corners:
        samples = sorted(sample for (name, sample) in found if name == corner)
        if not samples:
            raise StudyError(f"the study has no run at corner {corner}")
        ended = {}
        for sample in samples:
            try:
                ended[sample] = read_run(found[(corner, sample)], methods)
            except StudyError as error:
                result["failed"].append(f"{corner} sample {sample}: {error}")
        table = {"samples": len(samples), "ended": len(ended)}
        for method in methods:
            figures = [ended[sample][method] for sample in sorted(ended)]
            if len(figures) < 2:
                raise StudyError(f"only {len(figures)} runs ended at corner {corner}")
            temps = trim.sweep_temperatures(figures[0])
            table[method] = {
                "codes": [entry["code"] for entry in figures],
                "err_hi_c": band([entry["err_hi_c"] for entry in figures]),
                "err_lo_c": band([entry["err_lo_c"] for entry in figures]),
                "at": {temp: band([entry[f"err_at_{trim.tag(temp)}_c"] for entry in figures]) for temp in temps},
                "trim_temp_c": figures[0]["trim_temp_c"],
            }
        if len(methods) == 2:
            table["same_code"] = sum(1 for sample in ended
                                     if ended[sample][methods[0]]["code"] == ended[sample][methods[1]]["code"])
        result["corners"][corner] = table
    return result


def report(result, methods=METHODS):
    """The study as plain text tables, 3 sigma about the mean as sign-off takes it."""
    lines = []
    for corner, table in result["corners"].items():
        lines.append(f"{corner}: {table['ended']} of {table['samples']} runs ended"
                     + (f", {table['same_code']} picked the same code by both methods" if "same_code" in table else ""))
        for method in methods:
            entry = table[method]
            hi, lo = entry["err_hi_c"], entry["err_lo_c"]
            lines.append(f"  {NAMES[method]:<12} codes {min(entry['codes'])} to {max(entry['codes'])}, "
                         f"err_hi_c 3 sigma {hi[2]:+.3f} C (mean {hi[0]:+.3f}), err_lo_c 3 sigma {lo[3]:+.3f} C "
                         f"(mean {lo[0]:+.3f})")
        header = f"  {'temp C':>8}" + "".join(f"{NAMES[method] + ' mean, 3 sigma':>34}" for method in methods)
        lines.append(header)
        for temp in table[methods[0]]["at"]:
            row = f"  {temp:>8g}"
            for method in methods:
                mean, sigma, _, _ = table[method]["at"][temp]
                row += f"{mean:>+20.3f} {3 * sigma:>+13.3f}"
            lines.append(row)
    if result["failed"]:
        lines.append("runs that did not end:")
        lines += [f"  {line}" for line in result["failed"]]
    return "\n".join(lines)


def sigma_at(result, corner, method, temp_c):
    """sigma of the error at a temperature of the sweep, or linear between its two neighbours
    (27 C lies between the points at 20 and 35 C), for the comparison with the budget."""
    entry = result["corners"][corner][method]["at"]
    temps = sorted(entry)
    if temp_c in entry:
        value = entry[temp_c][1]
    elif temps and temps[0] < temp_c < temps[-1]:
        upper = next(temp for temp in temps if temp > temp_c)
        lower = max(temp for temp in temps if temp < temp_c)
        share = (temp_c - lower) / (upper - lower)
        value = entry[lower][1] + share * (entry[upper][1] - entry[lower][1])
    else:
        raise StudyError(f"the study has no error at {temp_c:g} C")
    if not math.isfinite(value):
        raise StudyError(f"the error sigma at {corner}, {temp_c:g} C is {value}")
    return value


def predicted(facts, design_path, method):
    """The budget's 3-sigma reading error from mismatch after each trim method, at -40, 27 and
    125 C: the PNP, r and loop terms with the LSB residual as a uniform draw at the nominal
    I_sense, in quadrature. Process shifts and curvature are left out, as in CI's Monte Carlo."""
    import dataclasses

    from reify_trim import budget, sizing

    # the DAC as built, where budget_design leaves the budget to plan one
    loaded = sizing.load(design_path)
    design, allocation = sizing.budget_design(loaded)
    design = dataclasses.replace(design, trim_method=method, i0_of_ibias=loaded["trim"]["i0_of_ibias"],
                                 lsb_of_ibias=loaded["trim"]["lsb_of_ibias"])
    result = budget.evaluate(facts, design, allocation=allocation)
    trim_kelvin = result["trim_temp_c"] + budget.ZERO_CELSIUS
    step_v = budget.thermal_voltage(trim_kelvin) * math.log1p(result["plan"]["lsb"])
    out = {}
    for temp_c in budget.TEMPERATURES_C:
        terms = result["table"][temp_c]
        quantised = terms["s_vbe"] * step_v / 2 * (temp_c + budget.ZERO_CELSIUS) / trim_kelvin
        uniform = 3 * quantised / math.sqrt(3)
        out[temp_c] = math.sqrt(terms["pnp"] ** 2 + terms["ratio"] ** 2 + terms["loop"] ** 2 + uniform ** 2)
    return out


def comparison(result, predictions, methods=METHODS):
    """Measured 3 sigma against the budget's at -40, 27 and 125 C, as lines of text."""
    lines = [f"{'corner':<9}{'method':<13}" + "".join(f"{f'{t} C meas/pred':>22}" for t in predictions[methods[0]])]
    for corner, table in result["corners"].items():
        for method in methods:
            row = f"{corner:<9}{NAMES[method]:<13}"
            for temp_c, value in predictions[method].items():
                if not value > 0 or not math.isfinite(value):
                    raise StudyError(f"the budget predicts {value!r} C at {temp_c} C for the {NAMES[method]}")
                measured = 3 * sigma_at(result, corner, method, float(temp_c))
                row += f"{measured:>10.3f} / {value:<5.3f} x{measured / value:<4.2f}"
            lines.append(row)
    return "\n".join(lines)
