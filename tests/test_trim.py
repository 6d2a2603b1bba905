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
    names = printed_names(deck.split("* output trim: the passes must have seen")[1])
    expected = trim.figure_names(trim.temperatures(design["trim_temp_c"]))
    assert sorted(names) == sorted(expected)
    for name in ("code", "err_hi_c", "err_lo_c", "vbe_untrimmed_v", "step_v", "vbe_trim_op1_v", "vbe_trim_op2_v",
                 "same_sample_uv", "err_at_m40_c", "err_at_125_c", "reading_below_c", "reading_above_c",
                 "dvbe_below_v", "dvbe_above_v"):
        assert name in names


def test_deck_holds_the_reading_constants(deck, design):
    for name in ("alpha", "a_k", "b_c"):
        assert f"let {name} = {design[name]!r}\n" in deck
    assert f"vcode trim_code 0 {design['code']}\n" in deck
    assert f"alter vcode dc = {design['code']}\nop\n" in deck
    assert "let vbe_untrimmed_v = {$nominal}.v(vbe)" in deck
    assert deck.count(f"set temp = {design['trim_temp_c']:g}\n") == 2
    # CI's bench aims at the reading alone
    assert repr(design["target_v"]) not in deck
    reading = f"{design['a_k']!r} * {design['alpha']!r} * (v(vph) - v(vpl)) / ((v(vbe)) + {design['alpha']!r}"
    assert f"  if {reading} * (v(vph) - v(vpl))) + ({design['b_c']!r}) > {design['trim_temp_c']:g}\n" in deck


def test_study_deck_runs_both_methods_on_one_sample(design):
    text = trim.deck(design, "design/tsense.toml", trim.command_line("design/tsense.toml", study=True),
                     ("output", "vbe"))
    assert text.splitlines()[0] == "* two-pass trim study, output trim and VBE trim of tsense_afe"
    assert text.splitlines()[2] == "* Command: reify-trim trim --design design/tsense.toml --study"
    assert f"  if v(vbe) < {design['target_v']!r}\n" in text
    names = printed_names(text)
    temps = trim.temperatures(design["trim_temp_c"])
    assert sorted(names) == sorted(trim.figure_names(temps) + ["vt_" + name for name in trim.figure_names(temps, "vbe")])
    # one .control block, one sample: each method has its own same-sample check
    assert text.count(".control") == 1 and text.count("if abs(vt_same_sample_uv) > 10") == 1
    with pytest.raises(trim.TrimError, match="must be some of"):
        trim.deck(design, "design/tsense.toml", "test", ("vbe", "vbe"))


def test_deck_fails_the_run_past_10_uv(deck):
    block = deck.split("* output trim: the passes must have seen the same mismatch sample\n")[1]
    check = block.split("\nend\n")[0]
    assert check.startswith("if abs(same_sample_uv) > 10\n")
    assert "echo Error:" in check and "quit 1" in check
    assert "print code" in block.split("\nend\n", 1)[1]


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

def edited(name, value, text=None):
    """The good printout with one figure's line replaced, or removed when value is None."""
    text = case("good") if text is None else text
    pattern = rf"(?m)^{re.escape(name)} = .*\n"
    assert re.search(pattern, text), f"{name} is not in the printout"
    return re.sub(pattern, "" if value is None else f"{name} = {value}\n", text, count=1)


def test_good_printout():
    figures = trim.check(trim.read(case("good")))
    assert figures["code"] == 27 and isinstance(figures["code"], int)
    assert figures["code_below"] == 26
    assert figures["err_hi_c"] == pytest.approx(2.2566831245e-01, abs=1e-12)
    assert figures["err_lo_c"] == pytest.approx(-9.208832884e-02, abs=1e-12)
    assert figures["same_sample_uv"] == 0
    assert figures["trim_temp_c"] == 65
    assert trim.sweep_temperatures(figures) == trim.grid()


def test_good_printout_errors_agree_with_the_reading_module():
    figures = trim.read(case("good"))
    for temp in trim.sweep_temperatures(figures):
        name = trim.tag(temp)
        error = reading.reading(figures[f"vbe_at_{name}_v"], figures[f"dvbe_at_{name}_v"], figures["alpha"],
                                figures["a_k"], figures["b_c"]) - temp
        assert error == pytest.approx(figures[f"err_at_{name}_c"], abs=1e-7)


@pytest.mark.parametrize("name, value, message", [
    ("err_at_80_c", None, "err_at_80_c is missing"),
    ("dvbe_below_v", None, "dvbe_below_v is missing"),
    ("reading_above_c", None, "reading_above_c is missing"),
    ("err_at_m25_c", "2.19196610.05e-02", "err_at_m25_c is printed as '2.19196610.05e-02', not a number"),
    ("reading_above_c", "6.498245x0400e+01", "reading_above_c is printed as '6.498245x0400e+01', not a number"),
])
def test_bad_printout_fails(name, value, message):
    with pytest.raises(trim.TrimError, match=re.escape(message)):
        trim.read(edited(name, value))


def test_repeated_figure_fails():
    text = case("good").replace("step_v = ", "step_v = 4.4e-04\nstep_v = ", 1)
    with pytest.raises(trim.TrimError, match="step_v is printed more than once"):
        trim.read(text)


def _same_sample(moved_uv):
    first = float(re.search(r"(?m)^vbe_trim_op1_v = (\S+)$", case("good")).group(1))
    text = edited("vbe_trim_op2_v", f"{first + moved_uv * 1e-6:.10e}")
    return edited("same_sample_uv", f"{moved_uv:.10e}", text)


@pytest.mark.parametrize("moved", [9.9, -9.9])
def test_same_sample_within_10_uv(moved):
    figures = trim.check(trim.read(_same_sample(moved)))
    assert figures["same_sample_uv"] == pytest.approx(moved)


@pytest.mark.parametrize("moved", [10.1, -10.1])
def test_same_sample_past_10_uv_fails(moved):
    figures = trim.read(_same_sample(moved))
    with pytest.raises(trim.TrimError, match="did not see the same sample"):
        trim.check(figures)


def test_same_sample_figure_must_match_the_two_vbe():
    text = edited("same_sample_uv", "4.0000000000e+00", _same_sample(9.9))
    with pytest.raises(trim.TrimError, match="differ by 9.9"):
        trim.read(text)


def test_a_second_seed_in_the_trimmed_pass_fails():
    # another sample in the trimmed pass moves VBE by the spread of VBE between samples
    figures = trim.read(_same_sample(966.0))
    with pytest.raises(trim.TrimError, match="966 uV"):
        trim.check(figures)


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
    with pytest.raises(trim.TrimError, match="err_at_35_c is .* but its VBE and dVBE give"):
        trim.read(edited("err_at_35_c", "1.5712804999e-02"))


def test_printed_reading_must_follow_from_its_vbe():
    with pytest.raises(trim.TrimError, match="reading_below_c is .* but its VBE and dVBE give"):
        trim.read(edited("reading_below_c", "6.5113222426e+01"))


def test_sweep_must_reach_both_ends():
    text = re.sub(r"(?m)^(err|vbe|dvbe)_at_125_[cv] = .*\n", "", case("good"))
    with pytest.raises(trim.TrimError, match="from -40 to 125 C"):
        trim.read(text)


def test_sweep_step_of_more_than_15_c_fails():
    text = re.sub(r"(?m)^(err|vbe|dvbe)_at_20_[cv] = .*\n", "", case("good"))
    with pytest.raises(trim.TrimError, match="step of 30 C"):
        trim.read(text)


def test_sweep_must_hold_the_trim_temperature():
    with pytest.raises(trim.TrimError, match="does not hold the trim temperature 62 C"):
        trim.read(edited("trim_temp_c", "6.2000000000e+01"))


def test_code_must_be_whole():
    with pytest.raises(trim.TrimError, match="not a trim code"):
        trim.read(edited("code", "2.6500000000e+01"))


def test_ngspice_failure_leaves_figures_missing():
    text = case("good").split("code = ")[0] + "Error: VBE at the trim temperature moved by more than 10 uV\n"
    with pytest.raises(trim.TrimError, match="missing"):
        trim.read(text)


def test_limit_is_inclusive():
    assert trim.check({"same_sample_uv": 10.0}, "vbe")
    with pytest.raises(trim.TrimError):
        trim.check({"same_sample_uv": math.nan}, "vbe")


def test_study_printout_holds_both_methods():
    output = case("good")
    vbe = "\n".join(f"vt_{line}" if re.match(r"^\w+ = ", line) else line for line in output.splitlines()) + "\n"
    text = output + vbe
    first, second = trim.read(text, "output"), trim.read(text, "vbe")
    assert first["code"] == second["code"] == 27
    assert "reading_below_c" not in second
    with pytest.raises(trim.TrimError, match="vt_err_at_80_c is missing"):
        trim.read(output + edited("vt_err_at_80_c", None, vbe), "vbe")
    with pytest.raises(trim.TrimError, match="not one of"):
        trim.read(text, "nokit")


# the output trim's code pick

def figures_for(below, above, code, code_below=26, aim=65.0):
    return {"trim_temp_c": aim, "reading_below_c": below, "reading_above_c": above, "code": code,
            "code_below": code_below, "same_sample_uv": 0.0}


@pytest.mark.parametrize("below, above, closer", [
    (65.03, 64.90, 0),  # the lower code is closer
    (65.10, 64.97, 1),  # the upper code is closer
])
def test_pick_takes_the_closer_code_in_both_orders(below, above, closer):
    assert trim.pick(below, above, 65.0) == closer
    trim.check(figures_for(below, above, 26 + closer))
    with pytest.raises(trim.TrimError, match="closer to the trim temperature"):
        trim.check(figures_for(below, above, 27 - closer))


def test_pick_takes_the_lower_code_on_a_tie():
    assert trim.pick(65.0625, 64.9375, 65.0) == 0
    trim.check(figures_for(65.0625, 64.9375, 26))
    with pytest.raises(trim.TrimError, match="closer to the trim temperature"):
        trim.check(figures_for(65.0625, 64.9375, 27))


def test_reading_just_past_half_a_step_fails():
    # 0.125 C steps: the lower code reads 1e-6 C past half a step above the aim
    with pytest.raises(trim.TrimError, match="closer to the trim temperature"):
        trim.check(figures_for(65.0625 + 1e-6, 64.9375 + 1e-6, 26))
    trim.check(figures_for(65.0625 - 1e-6, 64.9375 - 1e-6, 26))


def test_readings_that_do_not_bracket_fail_inside_the_range():
    with pytest.raises(trim.TrimError, match="do not bracket"):
        trim.check(figures_for(64.95, 64.80, 26))
    with pytest.raises(trim.TrimError, match="do not bracket"):
        trim.check(figures_for(65.30, 65.15, 27))


@pytest.mark.parametrize("below, above, code, code_below", [
    (64.95, 64.80, 0, 0),  # every code reads low: the search stops at code 0
    (65.30, 65.15, 63, 62),  # every code reads high: the search stops at code 63
])
def test_search_at_an_end_of_the_range_picks_the_end(below, above, code, code_below):
    trim.check(figures_for(below, above, code, code_below))
    inside = 1 if code_below == 0 else 61
    with pytest.raises(trim.TrimError, match="do not bracket"):
        trim.check(figures_for(below, above, code - code_below + inside, inside))


def test_pick_needs_falling_readings_and_neighbouring_codes():
    with pytest.raises(trim.TrimError, match="where a higher code must read lower"):
        trim.check(figures_for(64.90, 65.03, 26))
    with pytest.raises(trim.TrimError, match="not one of the two codes"):
        trim.check(figures_for(65.03, 64.90, 28))
    with pytest.raises(trim.TrimError, match="finite numbers"):
        trim.pick(math.nan, 64.9, 65.0)


# the post script

def test_post_script_passes_the_good_log(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(case("good"))
    assert trim.main([str(path)]) == 0
    assert "output trim code 27" in capsys.readouterr().out


@pytest.mark.parametrize("text", [None, "Error: a point of the temperature sweep drew more than 100 uA\n"])
def test_post_script_fails_a_missing_or_failed_log(tmp_path, capsys, text):
    path = tmp_path / "run.log"
    if text is not None:
        path.write_text(text)
    assert trim.main([str(path)]) == 1
    assert "trim check:" in capsys.readouterr().err


def test_post_script_fails_a_wrong_pick(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(edited("code", "2.6000000000e+01"))
    assert trim.main([str(path)]) == 1


# the deck's guards

def test_deck_fails_a_run_that_draws_past_100_ua(deck):
    # every op of the search, the three ops after it, the first pass, the sweep and the
    # trimmed op: each is solved again past the limit with each schedule in turn, and then
    # fails the run
    retries = len(trim.RETRY_GMIN)
    assert retries >= 2
    assert deck.count("  echo Note: ") == 7 * retries
    for factor in trim.RETRY_GMIN:
        assert deck.count(f"option gminfactor={factor:g}\n") == 7
    assert deck.count("> 100e-6") == 7 * (retries + 1)
    assert "if vecmax(abs(i(vdd))) > 100e-6" in deck
    assert deck.count("quit 1") >= 11
    assert "gminfactor=3" in deck


def test_deck_redoes_an_analysis_before_its_guard(deck):
    block = deck.split("set temp = -40\n")[1].split("set sweep = $curplot")[0]
    parts = block.split("if vecmax(abs(i(vdd))) > 100e-6")[1:]
    assert len(parts) == len(trim.RETRY_GMIN) + 1
    for factor, retry in zip(trim.RETRY_GMIN, parts):
        assert f"option gminfactor={factor:g}\n  dc temp -40 125 15\n  option gminfactor=3" in retry
        assert "quit" not in retry
    assert "echo Error:" in parts[-1] and "quit 1" in parts[-1]
