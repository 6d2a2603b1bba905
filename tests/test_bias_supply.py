import pathlib
import re
import tomllib

import pytest

from reify_trim import sizing

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "bias_supply_tt_27.txt"
DESIGN = ROOT / "design" / "tsense.toml"
CONFIG = ROOT / "signoff" / "tsense.toml"

# The bench's copies do not sit at the drain voltages of the sizing, and the start-up's fixed
# stack carries 45 to 58 nA against the sum's 50 nA; at tt and 27 C the bench reads 0.6 % over
# the sum. The loop and the opamp each draw over a third of the total, so a factor of 2 in either,
# or in the whole, falls well outside 10 %.
TOLERANCE = 0.10


def read_idd_ua(text):
    found = re.findall(r"^\s*idd_ua\s*=\s*(.*?)\s*$", text, flags=re.MULTILINE)
    assert len(found) == 1, f"the printout has {len(found)} idd_ua lines, not one"
    try:
        return float(found[0])
    except ValueError:
        pytest.fail(f"idd_ua is printed as '{found[0]}', not a number")


def within(bench_ua, hand_ua):
    return abs(bench_ua / hand_ua - 1) <= TOLERANCE


def hand_ua():
    with open(DESIGN, "rb") as stream:
        return sizing.loop_supply_current(tomllib.load(stream)) * 1e6


def test_bench_is_in_the_configuration():
    with open(CONFIG, "rb") as stream:
        benches = [entry for entry in tomllib.load(stream)["bench"] if entry["name"] == "bias_supply"]
    assert benches == [{"name": "bias_supply", "deck": "benches/bias_supply.sp"}]


def test_bench_at_tt_and_27_c_is_the_branch_sum_within_10_percent():
    bench = read_idd_ua(CASE.read_text())
    assert bench == pytest.approx(2.4653734766)
    assert within(bench, hand_ua())


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_2_is_caught(factor):
    assert not within(read_idd_ua(CASE.read_text()) * factor, hand_ua())


def test_missing_figure_fails():
    text = re.sub(r"^idd_ua = .*\n", "", CASE.read_text(), flags=re.MULTILINE)
    with pytest.raises(AssertionError, match="0 idd_ua lines"):
        read_idd_ua(text)


def test_garbled_figure_fails():
    text = re.sub(r"^idd_ua = .*$", "idd_ua = 2.46e+0x", CASE.read_text(), flags=re.MULTILINE)
    with pytest.raises(pytest.fail.Exception, match="not a number"):
        read_idd_ua(text)
