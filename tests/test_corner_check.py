import re

import pytest

from reify_trim import corner_check as check

GOOD = {"reading_below_c": 65.07, "reading_above_c": 64.92, "vbe_lo_v": 0.76813, "dvbe_lo_v": 0.043151,
        "vbe_hi_v": 0.76851, "dvbe_hi_v": 0.043151}
VALUES = {"trim_temp_c": 65.0, "alpha": 12.49255, "a_k": 629.5963, "b_c": -299.14, "target_v": 0.5622843, "code": 26}
LIMITS = {"corner": [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
                     {"name": "ss_cold", "process": "ss", "temp": -40, "res": "high", "cap": "high"},
                     {"name": "ff_hot", "process": "ff", "temp": 125, "res": "low", "cap": "low"}]}
READING = """[reading]
alpha = 12.49255
a_k = 629.5963
b_c = -299.14
trim_temp_c = 65.0
target_v = 0.5622843
code = 26
temp_c = [-40, 65, 125]
vbe_v = [0.7676, 0.5623, 0.3536]
dvbe_v = [0.04298, 0.06174, 0.07240]
error_c = [-0.022, -0.013, 0.022]
"""


class Kit:
    def spice_header(self, process, res, cap, mismatch, seed=1):
        if process == "nokit":
            raise ValueError("process corner 'nokit' is not one of tt, ss, ff")
        return f"* models {process} {res} {cap} mismatch={mismatch}\n"


def printout(figures):
    return "".join(f"{name} = {value:.10e}\n" for name, value in figures.items())


# the printout

def test_printout_is_read():
    assert check.read(printout(GOOD)) == pytest.approx(GOOD)


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"(?m)^dvbe_hi_v = .*\n", "", text), "dvbe_hi_v is missing"),
    (lambda text: text.replace("vbe_lo_v = 7.6813000000e-01", "vbe_lo_v = 7.68x3e-01"), "not a number"),
    (lambda text: text.replace("reading_above_c = 6.4920000000e+01", "reading_above_c = nan"), "not a number"),
    (lambda text: text + "reading_below_c = 65.1\n", "more than once"),
    (lambda text: "", "is missing"),
])
def test_missing_repeated_or_garbled_printout_fails(edit, message):
    with pytest.raises(check.CornerError, match=message):
        check.read(edit(printout(GOOD)))


def test_trim_lands_between_the_codes():
    halfway = check.trimmed_error(GOOD, VALUES)
    assert check.trimmed_error(dict(GOOD, reading_below_c=65.2), VALUES) != pytest.approx(halfway)
    with pytest.raises(check.CornerError, match="do not bracket"):
        check.trimmed_error(dict(GOOD, reading_above_c=65.01), VALUES)


# the comparison

@pytest.mark.parametrize("ratio, passes", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_comparison_just_past_twenty_per_cent_either_way(ratio, passes):
    assert (check.compare(ratio * 0.3, 0.3) == []) == passes
    assert (check.compare(-ratio * 0.3, -0.3) == []) == passes


@pytest.mark.parametrize("simulated, predicted", [(-0.3, 0.3), (0.3, -0.3), (0.0, 0.3), (0.3, 0.0),
                                                  (float("nan"), 0.3), (0.3, float("inf")), (float("-inf"), 0.3)])
def test_swapped_sign_zero_or_not_finite_fails(simulated, predicted):
    assert check.compare(simulated, predicted)


# the corners and the deck

def test_corners_come_from_the_limits_file():
    assert check.corners(LIMITS) == {"tt": ("tt", "nom", "nom"), "ss_cold": ("ss", "high", "high"),
                                     "ff_hot": ("ff", "low", "low")}


@pytest.mark.parametrize("limits, message", [
    ({"corner": LIMITS["corner"][:2]}, "ff_hot is not defined"),
    ({"kind": "analog"}, r"no \[\[corner\]\]"),
    ({"corner": [dict(LIMITS["corner"][1], res=1)] + LIMITS["corner"]}, "not three names"),
    ({"corner": LIMITS["corner"] + [LIMITS["corner"][0]]}, "defined twice"),
])
def test_missing_or_garbled_corner_fails(limits, message):
    with pytest.raises(check.CornerError, match=message):
        check.corners(limits)


def test_deck_trims_at_the_corner_and_reads_both_codes_at_minus_40():
    text = check.deck(Kit(), VALUES, "build/netlist/tsense_afe.spice", "ss_cold", ("ss", "high", "high"))
    assert text.startswith("* corner-shift check of tsense_afe, ss_cold (ss, res high, cap high), no mismatch\n")
    assert "* models ss high high mismatch=False\n" in text
    assert "set temp = 65\n" in text and "print reading_below_c reading_above_c\n" in text
    assert "let vbe_lo_v = v(vbe)[0]" in text and "let dvbe_hi_v = v(vph)[0] - v(vpl)[0]" in text
    assert text.count("dc temp -40 125 15") >= 2
    assert text.rstrip().endswith(".endc\n.end")


def test_deck_of_an_unknown_process_fails():
    with pytest.raises(check.CornerError, match="corner ss_cold: process corner 'nokit'"):
        check.deck(Kit(), VALUES, "tsense_afe.spice", "ss_cold", ("nokit", "high", "high"))


# the design file

def test_design_reading_is_the_fit():
    import tomllib

    fit = check.fit_of(tomllib.loads(READING))
    assert fit["a"] == 629.5963 and fit["errors_c"] == [-0.022, -0.013, 0.022]


@pytest.mark.parametrize("text, message", [
    ("[trim]\nbits = 6\n", r"no \[reading\]"),
    (READING.replace("error_c = [-0.022, -0.013, 0.022]", "error_c = [-0.022, -0.013]"), "differ in length"),
    (READING.replace("error_c = [-0.022, -0.013, 0.022]", "error_c = [-0.022, nan, 0.022]"), "finite numbers"),
    (READING.replace("vbe_v = [0.7676, 0.5623, 0.3536]", ""), "vbe_v is not a list"),
])
def test_missing_or_garbled_reading_table_fails(text, message):
    import tomllib

    with pytest.raises(check.CornerError, match=message):
        check.fit_of(tomllib.loads(text))


def test_budget_view_of_a_design_file_without_the_ratio_keys():
    view, note = check.budget_view({"budget": {"ptat_units": 16, "trim_method": "output", "m": 4}})
    assert view.ptat_units == 16 and view.trim_method == "output"
    assert note.startswith("budget view from ptat_units and trim_method (the design file has no ")


@pytest.mark.parametrize("table, message", [({"trim_method": "output"}, "ptat_units is None"),
                                            ({"ptat_units": 16.5, "trim_method": "output"}, "ptat_units is 16.5"),
                                            ({"ptat_units": 16, "trim_method": "nokit"}, "trim_method is 'nokit'")])
def test_budget_view_without_its_keys_fails(table, message):
    with pytest.raises(check.CornerError, match=message):
        check.budget_view({"budget": table})


@pytest.mark.parametrize("text, message", [(None, "cannot be read"), ("[reading\n", "not readable as TOML"),
                                           ("[trim]\nbits = 6\n", r"\[reading\] is missing")])
def test_missing_or_garbled_design_file_fails(tmp_path, text, message):
    path = tmp_path / "tsense.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(check.CornerError, match=message):
        check.check(Kit(), str(path), str(tmp_path), str(tmp_path / "kit.toml"), str(tmp_path / "limits.toml"))


def test_missing_netlist_or_facts_fails(tmp_path):
    design = tmp_path / "tsense.toml"
    design.write_text("[budget]\nptat_units = 16\ntrim_method = \"output\"\n" + READING)
    limits = tmp_path / "limits.toml"
    limits.write_text("".join(f"[[corner]]\nname = \"{name}\"\nprocess = \"{process}\"\n"
                              for name, process in (("tt", "tt"), ("ss_cold", "ss"), ("ff_hot", "ff"))))
    arguments = (Kit(), str(design), str(tmp_path), str(tmp_path / "kit.toml"), str(limits))
    with pytest.raises(check.CornerError, match="no netlist"):
        check.check(*arguments)
    (tmp_path / "tsense_afe.spice").write_text(".subckt tsense_afe\n.ends\n")
    with pytest.raises(check.CornerError, match="kit.toml: cannot be read"):
        check.check(*arguments)
