import json
import math
import os
import pathlib
import re
import subprocess
import tomllib

import pytest

from reify_trim import cli, opamp_check

from signoff_rows import row, toml

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "tsense.toml"
CONFIG = ROOT / "signoff" / "tsense.toml"
DECK = ROOT / "benches" / "opamp.sp"
SIGMA_FIGURE = "spec.own_opamp_offset_sigma.schematic"


def case(name):
    return (CASES / f"opamp_{name}.txt").read_text()




def bench():
    found = [entry for entry in toml(CONFIG)["bench"] if entry["name"] == "opamp"]
    assert len(found) == 1
    return found[0]


# output against the gate line

def test_good_run_passes():
    assert opamp_check.output_problems(case("good")) == []
    found, _ = opamp_check.read_output(case("good"))
    assert found == {"out_v": 0.68281628115, "gate_v": 0.6828182164}


@pytest.mark.parametrize("name, passes", [
    ("plus_19p9", True), ("plus_20p1", False), ("minus_19p9", True), ("minus_20p1", False),
])
def test_output_limit_in_both_signs(name, passes):
    problems = opamp_check.output_problems(case(name))
    assert (problems == []) == passes
    if not passes:
        assert "20.1000 mV" in problems[0] and "more than 20 mV" in problems[0]


def test_missing_figure_fails():
    problems = opamp_check.output_problems(case("missing"))
    assert problems == ["gate_v is missing from the printout"]


def test_garbled_number_fails():
    problems = opamp_check.output_problems(case("garbled"))
    assert problems == ["out_v is printed as '6.82816.28115e-01', not a number"]


@pytest.mark.parametrize("value", ["nan", "inf", ""])
def test_no_finite_number_fails(value):
    text = case("good").replace("out_v = 6.8281628115e-01", f"out_v = {value}")
    assert opamp_check.output_problems(text)


def test_repeated_figure_fails():
    text = case("good") + "gate_v = 6.8281821640e-01\n"
    assert opamp_check.output_problems(text) == ["gate_v is printed more than once"]


def test_empty_log_fails():
    assert opamp_check.output_problems("") == ["out_v is missing from the printout",
                                               "gate_v is missing from the printout"]


def run_post(tmp_path, text):
    """The bench's post line as signoff runs it: bash from the project's root with SIGNOFF_DIR set."""
    folder = tmp_path / "run"
    folder.mkdir()
    if text is not None:
        (folder / "run.log").write_text(text)
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(["bash", "-e", "-o", "pipefail", "-c", bench()["post"]], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("name, code", [("good", 0), ("minus_19p9", 0), ("plus_20p1", 1), ("missing", 1),
                                        ("garbled", 1)])
def test_post_line_of_the_bench(tmp_path, name, code):
    done = run_post(tmp_path, case(name))
    assert done.returncode == code, done.stderr
    # signoff takes every 'name = number' line of a post's output as a figure
    assert not re.search(r"(?m)^\s*\w+\s*=", done.stdout)


def test_post_without_a_log_fails(tmp_path):
    done = run_post(tmp_path, None)
    assert done.returncode == 1
    assert "cannot read the run's log" in done.stderr


def test_runner_needs_one_log(capsys):
    assert opamp_check.main([]) == 2
    assert opamp_check.main([str(CASES / "opamp_good.txt")]) == 0
    assert "from the gate line" in capsys.readouterr().out


def test_deck_prints_every_figure_once():
    names = [name for line in DECK.read_text().splitlines() if line.startswith("print ") for name in line.split()[1:]]
    assert sorted(names) == sorted(["out_v", "gate_v", "cm_v", "offset_mv", "idd_ua", "gain_db"])
    assert "let offset_mv = 1000 * (v(out) - v(vgp))" in DECK.read_text()


# the offset rows

def test_offset_limit_is_three_loop_sigmas():
    limit_mv = 3 * toml(DESIGN)["budget"]["offset_sigma_v"] * 1e3
    offset = row("own_opamp_offset")
    assert math.isclose(offset["max"], limit_mv, rel_tol=1e-7)
    assert math.isclose(offset["min"], -limit_mv, rel_tol=1e-7)
    assert offset["figure"] == "opamp.offset_mv" and offset["unit"] == "mV"
    assert offset["statistic"] == "3sigma" and offset["samples"] == 30
    assert offset["corners"] == ["tt"] and len(offset["reason"].split()) >= 3
    assert offset["at"] == {"temp": [27]}


def test_sigma_row_shares_the_offset_runs():
    offset, sigma = row("own_opamp_offset"), row("own_opamp_offset_sigma")
    assert sigma["statistic"] == "sigma" and sigma["stretch"] is True
    assert "min" not in sigma and "max" not in sigma
    for key in ("figure", "samples", "corners", "at", "cell"):
        assert sigma[key] == offset[key]


# offset sigma against the prediction

@pytest.fixture(scope="module")
def predicted():
    return opamp_check.predicted_sigma_mv(str(DESIGN))


def report_with(tmp_path, value, name=SIGMA_FIGURE):
    report = json.loads(case("report"))
    del report["figures"][SIGMA_FIGURE]
    report["figures"][name] = value
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return str(path)


def test_prediction_from_the_design_file(predicted):
    table = toml(DESIGN)["predicted"]
    parts = [table[f"offset_{part}_v"] for part in ("pair", "sink", "load")]
    assert math.isclose(predicted, 1e3 * math.sqrt(sum(value * value for value in parts)), rel_tol=1e-12)
    assert toml(DESIGN)["opamp"]["pair_sigma_v"] == table["offset_pair_v"]


def test_report_of_a_schematic_run_passes(predicted, capsys):
    measured, name = opamp_check.measured_sigma_mv(str(CASES / "opamp_report.txt"))
    assert (measured, name) == (0.8606256890210928, SIGMA_FIGURE)
    assert cli.main(["check-offset-prediction", str(CASES / "opamp_report.txt"), "--design", str(DESIGN)]) == 0
    assert capsys.readouterr().out.startswith("PASS opamp offset sigma 0.8606 mV")


@pytest.mark.parametrize("ratio, passes", [
    (1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False),
])
def test_ratio_limit_in_both_orders(tmp_path, predicted, ratio, passes):
    path = report_with(tmp_path, predicted * ratio)
    summary, problems = opamp_check.check_prediction(path, str(DESIGN))
    assert (problems == []) == passes
    assert cli.main(["check-offset-prediction", path, "--design", str(DESIGN)]) == (0 if passes else 1)


def test_extracted_figure_is_read(tmp_path, predicted):
    path = report_with(tmp_path, predicted, name="spec.own_opamp_offset_sigma")
    assert opamp_check.measured_sigma_mv(path) == (predicted, "spec.own_opamp_offset_sigma")


def test_missing_figure_fails_the_comparison(capsys):
    path = str(CASES / "opamp_report_missing.txt")
    with pytest.raises(opamp_check.CheckError, match="has no figure spec.own_opamp_offset_sigma"):
        opamp_check.measured_sigma_mv(path)
    assert cli.main(["check-offset-prediction", path, "--design", str(DESIGN)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_garbled_report_fails_the_comparison():
    path = str(CASES / "opamp_report_garbled.txt")
    with pytest.raises(opamp_check.CheckError, match="is not JSON"):
        opamp_check.measured_sigma_mv(path)
    assert cli.main(["check-offset-prediction", path, "--design", str(DESIGN)]) == 1


@pytest.mark.parametrize("value", ["0.86", None, 0.0, -0.86, True, float("nan")])
def test_figure_not_a_positive_number_fails(tmp_path, value):
    path = report_with(tmp_path, value)
    with pytest.raises(opamp_check.CheckError, match="not a positive number"):
        opamp_check.measured_sigma_mv(path)


def test_missing_report_or_design_fails(tmp_path):
    assert cli.main(["check-offset-prediction", str(tmp_path / "none.json"), "--design", str(DESIGN)]) == 1
    assert cli.main(["check-offset-prediction", str(CASES / "opamp_report.txt"),
                     "--design", str(tmp_path / "none.toml")]) == 1


def test_design_without_a_part_fails(tmp_path):
    text = DESIGN.read_text()
    assert re.search(r"(?m)^offset_sink_v = .*\n", text)
    path = tmp_path / "design.toml"
    path.write_text(re.sub(r"(?m)^offset_sink_v = .*\n", "", text))
    with pytest.raises(opamp_check.CheckError, match="offset_sink_v"):
        opamp_check.predicted_sigma_mv(str(path))


# the rc stand-in of the loop

def rc_log(gain="8.7121550337e+01", out="5.4040658418e-01", gate="5.4040964823e-01"):
    lines = []
    if out is not None:
        lines.append(f"out_v = {out}")
    if gate is not None:
        lines.append(f"gate_v = {gate}")
    if gain is not None:
        lines.append(f"gain_db = {gain}")
    return "\n".join(lines) + "\n"


def test_rc_stand_in_passes_just_over_the_gain_row():
    assert opamp_check.rc_problems(rc_log(gain="80.01")) == []


def test_rc_stand_in_fails_just_under_the_gain_row():
    assert opamp_check.rc_problems(rc_log(gain="79.99")) == ["the gain is 79.9900 dB, under 80 dB"]


def test_rc_stand_in_keeps_the_output_check():
    problems = opamp_check.rc_problems(rc_log(out="0.561", gate="0.540"))
    assert len(problems) == 1 and "more than 20 mV" in problems[0]


@pytest.mark.parametrize("log, problem", [
    (rc_log(gain=None), "gain_db is missing from the printout"),
    (rc_log(gain="nan dB"), "gain_db is printed as 'nan dB', not a number"),
    (rc_log() + "gain_db = 85\n", "gain_db is printed more than once"),
])
def test_rc_stand_in_fails_on_a_missing_or_garbled_gain(log, problem):
    assert problem in opamp_check.rc_problems(log)


def test_rc_stand_in_gain_limit_is_the_specification_row():
    import tomllib
    with open("signoff/tsense.limits.toml", "rb") as stream:
        rows = [row for row in tomllib.load(stream)["spec"] if row["name"] == "opamp_gain"]
    assert rows[0]["min"] == opamp_check.GAIN_LIMIT_DB


def test_rc_stand_in_fails_on_a_missing_log(tmp_path):
    with pytest.raises(opamp_check.CheckError, match="cannot read the run's log"):
        opamp_check.check_rc(str(tmp_path / "run.log"))
