import re

import pytest

from reify_trim import transform_check as check

PTAT = """.subckt tsense_afe VDD VSS VBE VPH VPL
XPTAT VDD VSS VGP VCP VPH VPL tsense_ptat
.ends
.subckt tsense_ptat VDD VSS VGP VCP VPH VPL
XMU0_0_0 MU0_0_s1 VGP VDD VDD sky130_fd_pr__pfet_01v8 L=18.15 W=9.04 nf=1
XMU0_0_1 PU0 VGP MU0_0_s1 VDD sky130_fd_pr__pfet_01v8 L=18.15 W=9.04 nf=1
XMU0_1_0 MU0_1_s1 VGP VDD VDD sky130_fd_pr__pfet_01v8 L=18.15 W=9.04 nf=1
XMU0_1_1 PU0 VGP MU0_1_s1 VDD sky130_fd_pr__pfet_01v8 L=18.15 W=9.04 nf=1
XMU0C VPL VCP PU0 VDD sky130_fd_pr__pfet_01v8 L=18.15 W=2.26 nf=1
XMU1_0 MU1_s1 VGP VDD VDD sky130_fd_pr__pfet_01v8 L=18.15 W=9.04 nf=1
XMU1_1 PU1 VGP MU1_s1 VDD sky130_fd_pr__pfet_01v8 L=18.15 W=9.04 nf=1
XMU1C VPH VCP PU1 VDD sky130_fd_pr__pfet_01v8 L=18.15 W=2.26 nf=1
.ends
"""

GOOD = {"reading_below_c": 65.06, "reading_above_c": 64.94, "vbe_lo_v": 0.7672, "dvbe_lo_v": 0.04298,
        "vbe_hi_v": 0.7676, "dvbe_hi_v": 0.04298, "il_check_a": 7.1e-8, "ih_check_a": 7.2e-8,
        "il_trim_a": 1.0e-7, "ih_trim_a": 1.01e-7}


def printout(figures):
    return "".join(f"{name} = {value:.10e}\n" for name, value in figures.items())


def test_moved_netlist_scales_the_ip_unit_alone():
    text = check.measured(PTAT, 0.005)
    # both sources of the I_P unit, each a stack of two, and none of the r unit's
    assert text.count("W=8.99502488 ") == 4
    assert text.count("W=9.04 ") == 2
    assert "XMU0C VPL_MEAS VCP PU0" in text and "XMU1C VPH_MEAS VCP PU1" in text
    body = text.split(".subckt tsense_ptat")[1]
    assert "vmeasl VPL_MEAS VPL 0" in body and "vmeash VPH_MEAS VPH 0" in body
    assert check.measured(PTAT).count("W=9.04 ") == 6


@pytest.mark.parametrize("netlist, message", [
    (PTAT.replace(".subckt tsense_ptat", ".subckt other"), "no tsense_ptat"),
    (PTAT.replace("XMU0C VPL", "XMU0C VPH"), "one cascode on VPL"),
])
def test_netlist_without_the_ptat_units_fails(netlist, message):
    with pytest.raises(check.TransformError, match=message):
        check.measured(netlist, 0.005)


@pytest.mark.parametrize("simulated, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_comparison_just_past_ten_per_cent_either_way(simulated, passes):
    assert (check.compare(simulated * 0.15, 0.15) == []) == passes
    assert (check.compare(-simulated * 0.15, -0.15) == []) == passes


@pytest.mark.parametrize("simulated, predicted", [(-0.15, 0.15), (0.3, 0.15), (0.075, 0.15), (0.0, 0.15),
                                                  (float("nan"), 0.15), (0.15, 0.0)])
def test_swapped_sign_factor_of_two_or_nothing_fails(simulated, predicted):
    assert check.compare(simulated, predicted)


def test_printout_is_read():
    assert check.read(printout(GOOD)) == pytest.approx(GOOD)


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"(?m)^dvbe_hi_v = .*\n", "", text), "dvbe_hi_v is missing"),
    (lambda text: text.replace("vbe_lo_v = 7.6720000000e-01", "vbe_lo_v = 7.67x0e-01"), "not a number"),
    (lambda text: text + "il_trim_a = 1e-7\n", "more than once"),
    (lambda text: "", "is missing"),
])
def test_missing_or_garbled_printout_fails(edit, message):
    with pytest.raises(check.TransformError, match=message):
        check.read(edit(printout(GOOD)))


def test_trim_lands_between_the_codes():
    values = {"trim_temp_c": 65.0, "alpha": 12.5, "a_k": 629.5, "b_c": -299.1}
    halfway = check.trimmed_error(GOOD, values)
    low = dict(GOOD, reading_below_c=65.12, reading_above_c=65.0)
    assert check.trimmed_error(low, values) != pytest.approx(halfway)
    with pytest.raises(check.TransformError, match="do not bracket"):
        check.trimmed_error(dict(GOOD, reading_above_c=65.01), values)


def test_ratio_change_by_hand():
    moved = dict(GOOD, ih_check_a=7.2e-8 * 1.005)
    assert check.ratio_moved(GOOD, moved, "check") == pytest.approx(0.005)
    with pytest.raises(check.TransformError, match="carries 0 A"):
        check.ratio_moved(dict(GOOD, il_check_a=0.0), moved, "check")


@pytest.mark.parametrize("text, message", [(None, "cannot be read"), ("[reading\n", "not readable as TOML"),
                                           ("[trim]\nbits = 6\n", r"\[reading\] is missing")])
def test_missing_or_garbled_design_file_fails(tmp_path, text, message):
    from reify_trim.kit import sky130

    path = tmp_path / "tsense.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(check.TransformError, match=message):
        check.check(sky130, str(path), str(tmp_path))
