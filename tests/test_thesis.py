from pathlib import Path

import pytest

from fixtures.thesis_printed import load
from reify_trim import budget, reading

FIXTURE = Path(__file__).parent / "fixtures" / "thesis_printed.toml"
RECOMPUTED = {(equation, key): value
              for equation, values in budget.thesis_results().items() for key, value in values.items()}


def at_printed_precision(value, printed):
    decimals = len(printed.partition(".")[2])
    return f"{value:.{decimals}f}"


def test_printed_results_differ_only_where_listed():
    printed = load(FIXTURE, RECOMPUTED)
    differing = {pair for pair, value in printed.items()
                 if at_printed_precision(RECOMPUTED[pair], value) != value}
    assert differing == set(budget.THESIS_DIFFERENCES)


# hot corner, T = 400 K with A = 600 and VREF = 1.2 V, so mu = 2/3 and the reading is A*mu + B
@pytest.mark.parametrize("name, sensitivity", [
    ("vbe", budget.s_vbe(400, 1.2)),
    ("dvbe", budget.s_dvbe(400, 1.2, 10, 600)),
    ("alpha", budget.s_alpha(400, 10, 600)),
])
def test_sensitivity_matches_derivative_of_reading(name, sensitivity):
    point = {"vbe": 0.4, "dvbe": 0.08, "alpha": 10, "a": 600, "b": -budget.ZERO_CELSIUS}
    assert reading.reading(**point) == pytest.approx(400 - budget.ZERO_CELSIUS)

    step = 1e-6 * point[name]
    up = reading.reading(**{**point, name: point[name] + step})
    down = reading.reading(**{**point, name: point[name] - step})
    assert (up - down) / (2 * step) == pytest.approx(sensitivity, rel=1e-6)


def test_current_step_by_hand():
    # VT(300 K) = 25.852 mV, x = 80 uV / VT = 0.0030945, exp(x) - 1 = x + x^2/2 = 0.0030993
    assert budget.current_step_bound(300e-9, 80e-6, 300) == pytest.approx(0.9298e-9, rel=1e-4)


def test_step_counts():
    steps = budget.thesis_results()["4.5"]
    assert (round(steps["steps_10mk"]), round(steps["steps_100mk"])) == (232, 23)


def test_loader_refuses_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="thesis_printed.py"):
        load(tmp_path / "absent.toml", RECOMPUTED)


def test_loader_refuses_missing_pair(tmp_path):
    blocks = FIXTURE.read_text().split("[[result]]")
    path = tmp_path / "printed.toml"
    path.write_text("[[result]]".join(block for block in blocks if '"steps_100mk"' not in block))
    with pytest.raises(ValueError, match="missing.*steps_100mk"):
        load(path, RECOMPUTED)


def test_loader_refuses_garbled_value(tmp_path):
    path = tmp_path / "printed.toml"
    path.write_text(FIXTURE.read_text().replace('printed = "29333"', 'printed = "2x9"'))
    with pytest.raises(ValueError, match=r"'2x9' of \('3.21', 'gain'\)"):
        load(path, RECOMPUTED)


def test_ratio_equations_agree_with_each_other():
    # eq. 3.24 at the bound of eq. 3.25 gives the reading error back; eq. 3.23 is VT delta(r)
    bound = budget.ratio_bound(0.1, 300, 1.2, 10, 600)
    assert budget.ratio_reading_error(300, 1.2, 10, 600, bound) == pytest.approx(0.1)
    assert budget.dvbe_ratio_error(300, 9 * bound, 9) == pytest.approx(budget.thermal_voltage(300) * bound)


def test_alpha_equations_agree_with_each_other():
    # eq. 3.27 over alpha is eq. 3.28
    absolute = budget.alpha_error_bound(0.1, 300, 10, 600)
    assert absolute / 10 == pytest.approx(budget.alpha_relative_bound(0.1, 300, 600))
