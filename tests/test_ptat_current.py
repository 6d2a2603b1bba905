import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "tsense.toml"
CONFIG = ROOT / "signoff" / "tsense.toml"
DECK = ROOT / "benches" / "ptat_current.sp"
ROW = "own_ptat_unit_current"
TOLERANCE = 0.02


def toml(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def row():
    found = [entry for entry in toml(CONFIG)["spec"] if entry["name"] == ROW]
    assert len(found) == 1, f"signoff/tsense.toml has {len(found)} rows named {ROW}"
    return found[0]


def deck_value(pattern):
    found = re.findall(pattern, DECK.read_text(), flags=re.MULTILINE)
    assert len(found) == 1, f"{DECK.name}: {len(found)} lines match {pattern!r}"
    return int(found[0])


def test_row_is_the_design_current_at_27_c_within_2_percent():
    spec = row()
    assert spec["figure"] == "ptat_current.ip_na"
    assert spec["corners"] == ["tt"] and spec["at"] == {"temp": [27]}

    # I_P is PTAT, so the 300 K figure scales with absolute temperature
    ip_na = toml(DESIGN)["ptat"]["ip_300k_a"] * 1e9 * (27 + 273.15) / 300
    assert spec["min"] == pytest.approx(ip_na * (1 - TOLERANCE), abs=0.005)
    assert spec["max"] == pytest.approx(ip_na * (1 + TOLERANCE), abs=0.005)


def test_deck_follows_the_design_file():
    design = toml(DESIGN)
    assert deck_value(r"^vcode\s+\S+\s+0\s+(\d+)\s*$") == design["trim"]["nominal_code"]
    assert deck_value(r"^let r = (\d+)\s*$") == design["ptat"]["r"]
