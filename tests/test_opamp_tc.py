import pathlib

import pytest

from reify_trim import loop, opamp_tc, reading_sim, tc_study
from reify_trim.kit import sky130

from signoff_rows import row, toml

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "tsense.toml"
DECK = ROOT / "benches" / "opamp.sp"
SEGMENT = {"w": 1.41, "l": 21.69}


def resistor_models():
    header = sky130.spice_header("tt")
    _, path = opamp_tc._include(header, sky130.RES_MODEL_FILE)
    return pathlib.Path(path).read_text()


def card_lines(text):
    lines = text.split("\n")
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", sky130.RES_MODEL])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return lines[start:end + 1]


# the card

def test_tc_goes_on_the_body_and_both_heads_only():
    text = resistor_models()
    changed = opamp_tc.card_with_tc(text)
    assert len(changed.split("\n")) == len(text.split("\n")) + 3
    card = card_lines(changed)
    added = [line for line in card if line.startswith("+ tc1=")]
    assert added == ["+ tc1=-0.00043 tc2=-1.3e-05", "+ tc1=-0.00043 tc2=-1.3e-05", "+ tc1=-0.00147 tc2=2.7e-06"]
    # each TC line follows the last line of its own element
    for name, tc in (("rend1", "-0.00043"), ("rend2", "-0.00043"), ("rbody", "-0.00147")):
        start = next(index for index, line in enumerate(card) if line.split()[:1] == [name])
        after = start + 1
        while not card[after].startswith("+ tc1="):
            assert card[after].startswith("+")
            after += 1
        assert f"tc1={tc}" in card[after]
    # nothing outside the card moves
    outside = [line for line in changed.split("\n") if line not in card]
    assert outside == [line for line in text.split("\n") if line not in card_lines(text)]


def test_card_without_the_resistor_fails():
    text = resistor_models().replace(f".subckt  {sky130.RES_MODEL} ", ".subckt  nokit_res ")
    with pytest.raises(opamp_tc.TcError, match="define no sky130_fd_pr__res_xhigh_po"):
        opamp_tc.card_with_tc(text)


def test_card_with_a_head_missing_fails():
    text = resistor_models()
    card = "\n".join(card_lines(text))
    assert card.count("rend2 ") == 1
    with pytest.raises(opamp_tc.TcError, match="holds the elements rend1, rbody, not exactly"):
        opamp_tc.card_with_tc(text.replace(card, card.replace("rend2 ", "rtail ")))


def test_card_that_already_has_a_tc_fails():
    text = resistor_models()
    once = opamp_tc.card_with_tc(text)
    with pytest.raises(opamp_tc.TcError, match="already names a TC"):
        opamp_tc.card_with_tc(once)


def test_card_cut_short_fails():
    text = resistor_models()
    cut = text[:text.index(f".ends {sky130.RES_MODEL}")]
    with pytest.raises(opamp_tc.TcError, match="has no .ends"):
        opamp_tc.card_with_tc(cut)


def test_card_defined_twice_fails():
    text = resistor_models()
    card = "\n".join(card_lines(text))
    with pytest.raises(opamp_tc.TcError, match="defined twice"):
        opamp_tc.card_with_tc(text + "\n" + card + "\n")


# the header

def test_header_takes_the_copy_with_the_tc(tmp_path):
    header = sky130.spice_header("ff", "low", "low")
    changed = opamp_tc.header_with_tc(header, tmp_path)
    copy = tmp_path / opamp_tc.TC_FILE
    assert f".include {copy.resolve()}" in changed.split("\n")
    assert sky130.RES_MODEL_FILE not in changed
    assert len(changed.split("\n")) == len(header.split("\n"))
    assert sum(line.startswith("+ tc1=") for line in card_lines(copy.read_text())) == 3


@pytest.mark.parametrize("times", [0, 2])
def test_header_without_one_resistor_file_fails(tmp_path, times):
    header = sky130.spice_header("tt")
    line, _ = opamp_tc._include(header, sky130.RES_MODEL_FILE)
    edited = header.replace(line, "\n".join([line] * times))
    with pytest.raises(opamp_tc.TcError, match=f"includes models_resistors.spice {times} times, not once"):
        opamp_tc.header_with_tc(edited, tmp_path)


@pytest.mark.parametrize("process, res", [("ss", "high"), ("tt", "nom"), ("ff", "low")])
def test_header_moves_to_low_resistors(process, res):
    header = sky130.spice_header(process, res, res)
    moved = opamp_tc.header_at_res(header, "low")
    assert moved == sky130.spice_header(process, "low", "low")


def test_header_moves_to_high_resistors():
    assert opamp_tc.header_at_res(sky130.spice_header("ff", "low", "low"), "high") == sky130.spice_header("ff", "high", "high")


def test_unknown_res_corner_fails():
    with pytest.raises(opamp_tc.TcError, match="res corner 'nokit' is not one of low, high"):
        opamp_tc.header_at_res(sky130.spice_header("tt"), "nokit")


def test_header_without_its_rescap_files_fails():
    header = "\n".join(line for line in sky130.spice_header("tt").split("\n") if "rescap/" not in line)
    with pytest.raises(opamp_tc.TcError, match="0 includes matching rescap"):
        opamp_tc.header_at_res(header, "low")


# the deck

def test_bench_body_is_the_opamp_bench():
    body = opamp_tc.bench_body(DECK.read_text())
    assert "lfb out fb 1e15" in body and "let gain_db = vdb(out)" in body
    assert ".end\n" not in body + "\n" and not body.startswith("* tsense_opamp")


def test_bench_that_loads_its_own_models_fails():
    text = DECK.read_text().replace("vdd vdd 0 {vdd}", ".include nokit.spice\nvdd vdd 0 {vdd}")
    with pytest.raises(opamp_tc.TcError, match="loads a file itself"):
        opamp_tc.bench_body(text)


def test_bench_without_control_fails():
    text = DECK.read_text().replace(".control", "* control").replace(".endc", "* endc")
    with pytest.raises(opamp_tc.TcError, match="no .control section"):
        opamp_tc.bench_body(text)


# the printout, with ngspice replaced by a case

def fake_run(monkeypatch, tmp_path, text):
    monkeypatch.setattr(loop, "run_ngspice", lambda deck, log: text)
    return opamp_tc.run(sky130.spice_header("tt"), tmp_path / "cells.spice", DECK.read_text(), tmp_path, flat=True)


def test_good_printout_gives_both_cases(monkeypatch, tmp_path):
    figures = fake_run(monkeypatch, tmp_path, (CASES / "opamp_tc_log.txt").read_text())
    assert figures["gain_db"] == pytest.approx(87.121505397)
    assert figures["gain_flat_db"] == pytest.approx(87.121505397)
    assert figures["out_flat_v"] == pytest.approx(0.54038755053)
    assert sorted(figures) == sorted(["gain_db", "out_v", "gate_v", "offset_mv", "idd_ua", "gain_flat_db",
                                      "out_flat_v", "gate_flat_v", "offset_flat_mv", "idd_flat_ua"])
    assert (tmp_path / "opamp_tc.sp").read_text().count(".include") == 2


def test_missing_gain_fails(monkeypatch, tmp_path):
    text = (CASES / "opamp_tc_log.txt").read_text()
    edited = "\n".join(line for line in text.split("\n") if not line.startswith("gain_db"))
    with pytest.raises(opamp_tc.TcError, match="lacks gain_db"):
        fake_run(monkeypatch, tmp_path, edited)


def test_garbled_gain_fails(monkeypatch, tmp_path):
    text = (CASES / "opamp_tc_log.txt").read_text().replace("gain_db = 8.7121505397e+01", "gain_db = 8.71215O5397e+01")
    with pytest.raises(opamp_tc.TcError, match="gain_db is printed as"):
        fake_run(monkeypatch, tmp_path, text)


@pytest.mark.parametrize("apart_mv, passes", [(19.9, True), (20.1, False), (-19.9, True), (-20.1, False)])
def test_output_off_the_gate_line(monkeypatch, tmp_path, apart_mv, passes):
    text = (CASES / "opamp_tc_log.txt").read_text()
    out = 0.54039061436 + apart_mv * 1e-3
    text = text.replace("out_v = 5.4038755053e-01", f"out_v = {out:.10e}")
    if passes:
        fake_run(monkeypatch, tmp_path, text)
    else:
        with pytest.raises(opamp_tc.TcError, match="more than 20 mV"):
            fake_run(monkeypatch, tmp_path, text)


def test_command_without_header_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert opamp_tc.main(["--netlist", "x", "--dir", str(tmp_path)]) == 2
    assert "no --header" in capsys.readouterr().err
    assert opamp_tc.main(["--netlist", "x", "--dir", str(tmp_path), "--header", str(tmp_path / "none")]) == 1
    assert "cannot read" in capsys.readouterr().err


# The copy's TC against a second simulation: one R_bias segment on the kit's own TC-aware card.
# A factor of 2 in either TC, a swapped sign or a TNOM of 25 C instead of 27 C moves the
# segment by 0.3 % or more at one of the two ends.

def test_segment_on_the_copy_matches_the_tc_aware_card(tmp_path):
    header = opamp_tc.header_with_tc(sky130.spice_header("tt"), tmp_path)
    aware_header = sky130.models_header("tc_aware", "tt", "nom")
    deck = tc_study.segment_deck(sky130, SEGMENT, "nom")
    assert aware_header in deck
    copy = tc_study.read_segment(reading_sim.run(sky130, deck.replace(aware_header, header), str(tmp_path / "copy")))
    aware = tc_study.read_segment(reading_sim.run(sky130, deck, str(tmp_path / "aware")))
    flat = tc_study.read_segment(reading_sim.run(sky130, deck.replace(aware_header, sky130.spice_header("tt")),
                                                 str(tmp_path / "flat")))
    for index in (0, 2):
        assert copy[index] == pytest.approx(aware[index], rel=1e-3)
    assert copy[2] / flat[2] < 0.9 and copy[0] / flat[0] > 1.1


# the rows

def test_rows_hold_row_1_with_the_tc():
    limits = [entry for entry in toml(ROOT / "signoff" / "tsense.limits.toml")["spec"] if entry["name"] == "opamp_gain"]
    assert row("own_opamp_gain_tc")["min"] == limits[0]["min"] == 80
    for name in ("own_opamp_gain_cross", "own_opamp_gain_cross_flat"):
        entry = row(name)
        assert entry["min"] == 80 and entry["corners"] == ["ss_cold"] and entry["at"] == {"temp": [125]}
    benches = {entry["name"]: entry for entry in toml(CONFIG)["bench"]}
    assert "--res low --flat" in benches["opamp_cross"]["command"]
    assert "--res" not in benches["opamp_tc"]["command"]
