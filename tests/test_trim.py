import math
import pathlib
import re

import pytest

from reify_trim import cli, reading, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "tsense.toml"


def case(name):
    return (CASES / f"trim_{name}.txt").read_text()


def printed_names(text):
    return [name for line in text.splitlines() if line.startswith("print ") for name in line.split()[1:]]


def sweep_of(text):
    found = re.search(r"(?m)^dc temp (\S+) (\S+) (\S+)$", text)
    assert found, "the deck has no .dc temp sweep"
    low, high, step = (float(value) for value in found.groups())
    return [low + step * index for index in range(round((high - low) / step) + 1)], step


# the deck

@pytest.fixture(scope="module")
def design():
    return trim.load(str(DESIGN))


@pytest.fixture(scope="module")
def deck(design):
    return trim.deck(design, "design/tsense.toml", trim.command_line("design/tsense.toml"))


def test_deck_header_says_generated(deck):
    first = deck.splitlines()[:3]
    assert first[0].startswith("* ")
    assert "reify-trim" in first[1] and "design/tsense.toml" in first[1] and "do not edit" in first[1]
    assert first[2] == "* Command: reify-trim trim --design design/tsense.toml"


def test_deck_prints_every_figure_once(deck, design):
    names = printed_names(deck.split("* the passes must have seen")[1])
    expected = trim.figure_names(trim.temperatures(design["trim_temp_c"]))
    assert sorted(names) == sorted(expected)
    for name in ("code", "err_hi_c", "err_lo_c", "vbe_untrimmed_v", "step_v", "vbe_trim_op1_v", "vbe_trim_op2_v",
                 "same_sample_uv", "err_at_m40_c", "err_at_125_c"):
        assert name in names


def test_deck_holds_the_reading_constants(deck, design):
    for name in ("alpha", "a_k", "b_c"):
        assert f"let {name} = {design[name]!r}\n" in deck
    assert f"set target = {design['target_v']!r}\n" in deck
    assert f"vcode trim_code 0 {design['code']}\n" in deck
    assert f"alter vcode dc = {design['code']}\nop\nset nominal = $curplot" in deck
    assert "let vbe_untrimmed_v = {$nominal}.v(vbe)" in deck
    assert deck.count(f"set temp = {design['trim_temp_c']:g}\n") == 2


def test_deck_sweeps_minus_40_to_125_through_the_trim_temperature(deck, design):
    swept, step = sweep_of(deck)
    temps = sorted(set(swept) | {design["trim_temp_c"]})
    assert step <= 15
    assert temps[0] == -40 and temps[-1] == 125
    assert design["trim_temp_c"] in swept
    assert max(high - low for low, high in zip(temps, temps[1:])) <= 15
    assert temps == trim.temperatures(design["trim_temp_c"])
    # the code search spans every code
    assert "set low = 0\nset high = 63\nwhile $high - $low > 1" in deck


def test_deck_fails_the_run_past_10_uv(deck):
    block = deck.split("* the passes must have seen the same mismatch sample\n")[1]
    check = block.split("\nend\n")[0]
    assert check.startswith("if abs(same_sample_uv) > 10\n")
    assert "echo Error:" in check and "quit 1" in check
    assert "print code" in block.split("\nend\n", 1)[1]


def test_trim_temperature_between_sweep_points(design):
    values = dict(design, trim_temp_c=60.0)
    text = trim.deck(values, "design/tsense.toml", "test")
    temps = trim.temperatures(60.0)
    assert 60.0 in temps and len(temps) == 13
    assert max(high - low for low, high in zip(temps, temps[1:])) <= 15
    assert "let vbe_at_60_v = v(vbe)" in text
    assert "err_at_60_c" in printed_names(text)
    assert sweep_of(text)[0] == trim.grid()


def test_tags():
    assert [trim.tag(temp) for temp in (-40, -2.5, 0, 65, 125)] == ["m40", "m2p5", "0", "65", "125"]
    assert [trim.untag(text) for text in ("m40", "m2p5", "0", "65")] == [-40, -2.5, 0, 65]
    with pytest.raises(trim.TrimError):
        trim.untag("minus40")


def test_design_without_reading_fails(tmp_path):
    path = tmp_path / "tsense.toml"
    path.write_text("[trim]\nbits = 6\n")
    with pytest.raises(trim.TrimError, match=r"\[reading\] is missing"):
        trim.load(str(path))


def test_cli_writes_the_deck(tmp_path):
    out = tmp_path / "trim.sp"
    assert cli.main(["trim", "--design", str(DESIGN), "--out", str(out)]) == 0
    assert out.read_text().splitlines()[0] == "* two-pass trim of tsense_afe"


def test_cli_refuses_a_missing_design(tmp_path, capsys):
    out = tmp_path / "trim.sp"
    assert cli.main(["trim", "--design", str(tmp_path / "absent.toml"), "--out", str(out)]) == 1
    assert "absent.toml: cannot be read" in capsys.readouterr().err
    assert not out.exists()


# the reader

def test_good_printout():
    figures = trim.check(trim.read(case("good")))
    assert figures["code"] == 26 and isinstance(figures["code"], int)
    assert figures["err_hi_c"] == pytest.approx(3.0810239139e-02, abs=1e-12)
    assert figures["err_lo_c"] == pytest.approx(-2.767917697e-03, abs=1e-12)
    assert figures["same_sample_uv"] == 0
    assert trim.sweep_temperatures(figures) == trim.grid()


def test_good_printout_errors_agree_with_the_reading_module():
    figures = trim.read(case("good"))
    for temp in trim.sweep_temperatures(figures):
        name = trim.tag(temp)
        error = reading.reading(figures[f"vbe_at_{name}_v"], figures[f"dvbe_at_{name}_v"], figures["alpha"],
                                figures["a_k"], figures["b_c"]) - temp
        assert error == pytest.approx(figures[f"err_at_{name}_c"], abs=1e-7)


@pytest.mark.parametrize("name, message", [
    ("missing", "err_at_80_c is missing"),
    ("repeated", "step_v is printed more than once"),
    ("garbled", "err_at_m25_c is printed as '2.19196610.05e-02', not a number"),
])
def test_bad_printout_fails(name, message):
    with pytest.raises(trim.TrimError, match=re.escape(message)):
        trim.read(case(name))


@pytest.mark.parametrize("name, moved", [("plus_9p9", 9.9), ("minus_9p9", -9.9)])
def test_same_sample_within_10_uv(name, moved):
    figures = trim.check(trim.read(case(f"same_{name}")))
    assert figures["same_sample_uv"] == moved


@pytest.mark.parametrize("name", ["plus_10p1", "minus_10p1"])
def test_same_sample_past_10_uv_fails(name):
    figures = trim.read(case(f"same_{name}"))
    with pytest.raises(trim.TrimError, match="did not see the same sample"):
        trim.check(figures)


def test_same_sample_figure_must_match_the_two_vbe():
    text = re.sub(r"(?m)^same_sample_uv = .*$", "same_sample_uv = 4.0000000000e+00", case("same_plus_9p9"))
    with pytest.raises(trim.TrimError, match="differ by 9.9"):
        trim.read(text)


@pytest.mark.parametrize("name, hi_at, lo_at", [("worst_cold", -40, 125), ("worst_hot", 125, -40)])
def test_worst_errors_in_both_orders(name, hi_at, lo_at):
    figures = trim.check(trim.read(case(name)))
    assert figures["err_hi_c"] == figures[f"err_at_{trim.tag(hi_at)}_c"]
    assert figures["err_lo_c"] == figures[f"err_at_{trim.tag(lo_at)}_c"]
    assert figures["err_hi_c"] > figures["err_lo_c"]


def test_negative_largest_error_keeps_its_sign():
    figures = trim.read(case("worst_hot"))
    assert figures["err_hi_c"] == pytest.approx(-0.02, abs=1e-6)
    assert figures["err_lo_c"] == pytest.approx(-0.61, abs=1e-6)


@pytest.mark.parametrize("name, figure", [("hi_not_largest", "err_hi_c"), ("lo_not_least", "err_lo_c")])
def test_printed_worst_must_be_the_sweep_worst(name, figure):
    with pytest.raises(trim.TrimError, match=f"{figure} is printed as .* but the sweep gives"):
        trim.read(case(name))


def test_error_must_follow_from_its_vbe():
    text = re.sub(r"(?m)^err_at_35_c = .*$", "err_at_35_c = 1.5712804999e-02", case("good"))
    with pytest.raises(trim.TrimError, match="err_at_35_c is .* but its VBE and dVBE give"):
        trim.read(text)


def test_sweep_must_reach_both_ends():
    text = re.sub(r"(?m)^(err|vbe|dvbe)_at_125_[cv] = .*\n", "", case("good"))
    with pytest.raises(trim.TrimError, match="from -40 to 125 C"):
        trim.read(text)


def test_sweep_step_of_more_than_15_c_fails():
    text = re.sub(r"(?m)^(err|vbe|dvbe)_at_20_[cv] = .*\n", "", case("good"))
    with pytest.raises(trim.TrimError, match="step of 30 C"):
        trim.read(text)


def test_code_must_be_whole():
    text = re.sub(r"(?m)^code = .*$", "code = 2.6500000000e+01", case("good"))
    with pytest.raises(trim.TrimError, match="not a trim code"):
        trim.read(text)


def test_ngspice_failure_leaves_figures_missing():
    text = case("good").split("code = ")[0] + "Error: VBE at the trim temperature moved by more than 10 uV\n"
    with pytest.raises(trim.TrimError, match="missing"):
        trim.read(text)


def test_limit_is_inclusive():
    assert trim.check({"same_sample_uv": 10.0})
    with pytest.raises(trim.TrimError):
        trim.check({"same_sample_uv": math.nan})


def test_deck_fails_a_run_that_draws_past_100_ua(deck):
    # the search ops, the first pass, the sweep and the trimmed op each hold the supply
    assert deck.count("> 100e-6") == 4
    assert "if vecmax(abs(i(vdd))) > 100e-6" in deck
    assert deck.count("quit 1") >= 8
    assert "gminfactor=3" in deck
