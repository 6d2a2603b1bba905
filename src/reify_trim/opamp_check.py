"""Own checks of the loop opamp bench: its output against the gate line, and its offset against the sizing."""

import json
import math
import re
import sys
import tomllib

OUTPUT_LIMIT_MV = 20.0
OUTPUT_FIGURES = ("out_v", "gate_v")
# row opamp_gain of the specification
GAIN_LIMIT_DB = 80.0
PREDICTION_FACTOR = 1.5
OFFSET_SIGMA_ROW = "own_opamp_offset_sigma"
OFFSET_PARTS = ("pair", "sink", "load")

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
_FLOAT = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class CheckError(Exception):
    pass


# output against the gate line

def read_output(text, names=OUTPUT_FIGURES):
    """The named figures of one run's log, and the problems that keep any from being read."""
    found, problems = {}, []
    for line in text.splitlines():
        match = _LINE.match(line)
        if match is None or match.group(1).lower() not in names:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if name in found:
            problems.append(f"{name} is printed more than once")
        elif not _FLOAT.fullmatch(value):
            problems.append(f"{name} is printed as '{value}', not a number")
            found[name] = None
        else:
            found[name] = float(value)
    for name in names:
        if name not in found:
            problems.append(f"{name} is missing from the printout")
    return found, problems


def output_problems(text):
    """Empty when the opamp output sits within 20 mV of the loop's gate line (design review, R9)."""
    found, problems = read_output(text)
    if problems:
        return problems
    apart_mv = (found["out_v"] - found["gate_v"]) * 1e3
    if not abs(apart_mv) <= OUTPUT_LIMIT_MV:
        return [f"the output is {apart_mv:+.4f} mV from the gate line (out_v {found['out_v']:.7g} V, gate_v "
                f"{found['gate_v']:.7g} V), more than {OUTPUT_LIMIT_MV:g} mV"]
    return []


def rc_problems(text):
    """Empty when one run of the opamp bench on the loop's rc netlist keeps the gain row and the
    20 mV output check. It stands in for sign-off's rc extraction of tsense_bias, whose netlist
    the start-up and loop benches cannot run in CI's time."""
    found, problems = read_output(text, OUTPUT_FIGURES + ("gain_db",))
    if problems:
        return problems
    problems = output_problems(text)
    if not found["gain_db"] >= GAIN_LIMIT_DB:
        problems.append(f"the gain is {found['gain_db']:.4f} dB, under {GAIN_LIMIT_DB:g} dB")
    return problems


def check_rc(run_log):
    """(summary, problems) of the rc stand-in from one run's log."""
    try:
        with open(run_log, errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise CheckError(f"cannot read the run's log {run_log}: {error.strerror}") from None
    problems = rc_problems(text)
    found, _ = read_output(text, OUTPUT_FIGURES + ("gain_db",))
    if problems:
        return f"loop opamp on the rc netlist of tsense_bias ({run_log})", problems
    return (f"loop opamp on the rc netlist of tsense_bias: gain {found['gain_db']:.3f} dB (at least "
            f"{GAIN_LIMIT_DB:g}), output {(found['out_v'] - found['gate_v']) * 1e3:+.4f} mV from the gate "
            f"line"), []


def main(argv=None):
    """Post script of the opamp bench: python3 -m reify_trim.opamp_check "$SIGNOFF_DIR/run.log"."""
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m reify_trim.opamp_check RUN_LOG", file=sys.stderr)
        return 2
    try:
        with open(args[0], errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        print(f"opamp output check: cannot read the run's log {args[0]}: {error.strerror}", file=sys.stderr)
        return 1
    problems = output_problems(text)
    for problem in problems:
        print(f"opamp output check: {problem} in {args[0]}", file=sys.stderr)
    if problems:
        return 1
    found, _ = read_output(text)
    print(f"opamp output {(found['out_v'] - found['gate_v']) * 1e3:+.4f} mV from the gate line, "
          f"limit {OUTPUT_LIMIT_MV:g} mV")
    return 0


# offset sigma against the sizing's prediction

def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def predicted_sigma_mv(design_path):
    """The opamp's offset sigma that the sizing predicts: its input pair, sinks and loads in quadrature."""
    try:
        with open(design_path, "rb") as stream:
            design = tomllib.load(stream)
    except OSError as error:
        raise CheckError(f"cannot read the design file {design_path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"the design file {design_path} is not TOML: {error}") from None
    table = design.get("predicted")
    if not isinstance(table, dict):
        raise CheckError(f"the design file {design_path} has no [predicted] table")
    parts = []
    for part in OFFSET_PARTS:
        value = table.get(f"offset_{part}_v")
        if not _positive(value):
            raise CheckError(f"[predicted] offset_{part}_v in {design_path} is {value!r}, not a positive number")
        parts.append(value)
    return math.sqrt(sum(value * value for value in parts)) * 1e3


def measured_sigma_mv(report_path):
    """The Monte Carlo offset sigma that the stretch row carries into report.json, and its figure's name.

    While a cell of the bench (tsense_bias today) has no layout, sign-off holds the figure on
    the schematic, and its name ends in .schematic."""
    try:
        with open(report_path) as stream:
            report = json.load(stream)
    except OSError as error:
        raise CheckError(f"cannot read the sign-off report {report_path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CheckError(f"the sign-off report {report_path} is not JSON: {error}") from None
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise CheckError(f"the sign-off report {report_path} has no figures")
    names = [name for name in (f"spec.{OFFSET_SIGMA_ROW}", f"spec.{OFFSET_SIGMA_ROW}.schematic") if name in figures]
    if not names:
        raise CheckError(f"the sign-off report {report_path} has no figure spec.{OFFSET_SIGMA_ROW}, so the "
                         f"row {OFFSET_SIGMA_ROW} was not run or gave no value")
    name = names[0]
    if not _positive(figures[name]):
        raise CheckError(f"figure {name} in {report_path} is {figures[name]!r}, not a positive number")
    return figures[name], name


def prediction_problems(measured_mv, predicted_mv):
    """Empty when the Monte Carlo sigma lies within a factor of 1.5 of the prediction either way."""
    ratio = measured_mv / predicted_mv
    if not 1 / PREDICTION_FACTOR <= ratio <= PREDICTION_FACTOR:
        return [f"the Monte Carlo offset sigma is {measured_mv:.4g} mV against {predicted_mv:.4g} mV predicted, "
                f"a ratio of {ratio:.4f}, outside {1 / PREDICTION_FACTOR:.4f} to {PREDICTION_FACTOR:g}"]
    return []


def check_prediction(report_path, design_path):
    """(summary, problems) of the comparison. CheckError when either figure can't be read."""
    predicted = predicted_sigma_mv(design_path)
    measured, name = measured_sigma_mv(report_path)
    summary = (f"opamp offset sigma {measured:.4g} mV ({name}) against {predicted:.4g} mV predicted, "
               f"ratio {measured / predicted:.4f}")
    return summary, prediction_problems(measured, predicted)


if __name__ == "__main__":
    sys.exit(main())
