import math
import pathlib

import pytest

from reify_trim import budget, cli, sizing, tc_study
from reify_trim.kit import sky130

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "tsense.toml"


def case(name):
    return str(CASES / f"tc_{name}.toml")


# the own check

def test_report_of_the_study_passes(capsys):
    result, problems = tc_study.check(case("report"))
    assert problems == []
    assert result["hand_c"] == pytest.approx(0.62897, abs=1e-5)
    assert result["simulated_c"] == pytest.approx(0.807401 - -0.02193876, abs=1e-9)
    assert cli.main(["check-tc", case("report")]) == 0
    assert capsys.readouterr().out.startswith("PASS resistor TC at -40 C")


@pytest.mark.parametrize("name, passes", [
    ("ratio_0p74", False), ("ratio_0p76", True), ("ratio_1p49", True), ("ratio_1p51", False), ("sign_swapped", False),
])
def test_ratio_window_on_both_sides(name, passes):
    result, problems = tc_study.check(case(name))
    assert (problems == []) == passes
    assert cli.main(["check-tc", case(name)]) == (0 if passes else 1)
    if not passes:
        assert f"{result['ratio']:.3f} times the hand figure" in problems[0]


def test_missing_figure_fails(capsys):
    with pytest.raises(tc_study.CheckError, match=r"case.b.err_c is missing from the report"):
        tc_study.check(case("missing"))
    assert cli.main(["check-tc", case("missing")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_garbled_line_fails():
    with pytest.raises(tc_study.CheckError, match="not readable as TOML"):
        tc_study.check(case("garbled"))
    assert cli.main(["check-tc", case("garbled")]) == 1


@pytest.mark.parametrize("value", ["nan", "inf", '"0.83"', "true"])
def test_figure_not_a_finite_number_fails(tmp_path, value):
    text = pathlib.Path(case("report")).read_text()
    edited = text.replace("trim_temp_c = 65.0", f"trim_temp_c = {value}", 1)
    assert edited != text
    path = tmp_path / "report.toml"
    path.write_text(edited)
    with pytest.raises(tc_study.CheckError, match="study.trim_temp_c"):
        tc_study.check(str(path))


def test_missing_report_fails(tmp_path):
    assert cli.main(["check-tc", str(tmp_path / "report.toml")]) == 1


def test_hand_figure_by_hand():
    # R_bias 10 % higher at -40 C than at the trim temperature, against a flat resistor
    shift = tc_study.hand_shift(0.7676, 0.04298, 12.5, 629.5, -40, (32000.0, 35200.0), (32080.0, 32080.0))
    vt = budget.BOLTZMANN * 233.15 / budget.CHARGE
    s_vbe = -629.5 * 12.5 * 0.04298 / (0.7676 + 12.5 * 0.04298) ** 2
    assert shift["hand_c"] == pytest.approx(s_vbe * vt * math.log(1 / 1.1), rel=1e-12)
    assert shift["hand_c"] > 0


# the study's own steps

def test_tc_fit_by_hand():
    ohms = [32000 * (1 + -1.47e-3 * dt + 2.7e-6 * dt * dt) for dt in (-67, 0, 98)]
    assert tc_study.tc_fit(ohms) == pytest.approx((-1.47e-3, 2.7e-6), rel=1e-9)


@pytest.mark.parametrize("readings, chosen", [
    ({21: 65.17, 22: 65.04, 23: 64.92}, (22, 0)),
    ({21: 65.17, 22: 65.07, 23: 64.95}, (23, 0)),
    # a tie goes to the lower code
    ({21: 65.17, 22: 65.0625, 23: 64.9375}, (22, 0)),
    ({61: 65.4, 62: 65.3, 63: 65.2}, (None, +1)),
    ({0: 64.9, 1: 64.8}, (None, -1)),
])
def test_output_trim_takes_the_closer_code(readings, chosen):
    assert tc_study.output_trim(readings, 65.0) == chosen


def test_output_trim_crossing_twice_fails():
    with pytest.raises(tc_study.StudyError, match="cross it 2 times"):
        tc_study.output_trim({20: 65.2, 21: 64.9, 22: 65.1, 23: 64.8}, 65.0)


def test_prediction_lands_on_the_nominal_code():
    setup = tc_study.inputs(sizing.load(DESIGN))
    for table in ("reading", "reading_silicon"):
        values = setup["sets"][table]
        code = tc_study.predicted_code(values, values, setup)
        assert code == pytest.approx(setup["nominal_code"], abs=0.5), table


def test_card_shows_the_body_tc():
    lines = tc_study.card_lines(sky130)
    assert any(line.endswith("(rbody): + tc1 = -1.47e-3") for line in lines)


def test_segment_deck_takes_the_res_corner_section():
    text = tc_study.segment_deck(sky130, {"w": 1.41, "l": 21.69}, "low")
    assert f".lib {sky130.tc_aware_library()} ll" in text.splitlines()
    assert "xseg seg_top seg_bottom 0 sky130_fd_pr__res_xhigh_po w=1.41 l=21.69" in text.splitlines()


def test_a_kit_not_known_is_refused(capsys):
    assert cli.main(["--kit", "nokit", "tc-study"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
