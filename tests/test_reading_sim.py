import os

import pytest

from reify_trim import reading_sim, sizing
from reify_trim.kit import sky130

DESIGN = "design/tsense.toml"
NETLISTS = "build/netlist"

POINTS = [(0.7833413, 0.7286665, 0.6858202), (0.7739168, 0.7184372, 0.6747000), (0.7644480, 0.7081669, 0.6635381)]


def output(points=POINTS, skip_point=None, skip_vbe=None, ops=(0.5772341,)):
    """ngspice's batch output for the reading deck, trimmed to a few sweep points."""
    lines = [" Reference value : -4.00000e+01", " Reference value : -3.50000e+01",
             " Reference value : -3.00000e+01", f"No. of Data Rows : {len(points)}"]
    for index, (vbe, vph, vpl) in enumerate(points):
        if index == skip_point:
            continue
        lines.append(f"point {index}")
        if index != skip_vbe:
            lines.append(f"v(vbe)[index] = {vbe:.10e}")
        lines += [f"v(vph)[index] = {vph:.10e}", f"v(vpl)[index] = {vpl:.10e}"]
    for value in ops:
        lines += ["Doing analysis at TEMP = 65.000000 and TNOM = 27.000000", "No. of Data Rows : 1",
                  f"v(vbe) = {value:.10e}"]
    lines.append("Note: Simulation executed from .control section ")
    return "\n".join(lines) + "\n"


# the output reader

def test_read_takes_every_point_and_the_op():
    rows, target = reading_sim.read(output(), len(POINTS))
    for row, (vbe, vph, vpl) in zip(rows, POINTS, strict=True):
        assert (row["vbe"], row["vph"], row["vpl"]) == pytest.approx((vbe, vph, vpl), rel=1e-12)
    assert target == pytest.approx(0.5772341, rel=1e-12)


def test_read_refuses_a_missing_point():
    with pytest.raises(reading_sim.SimulationFailed, match="sweep point 1 is missing"):
        reading_sim.read(output(skip_point=1), len(POINTS))


def test_read_refuses_a_point_past_the_output():
    with pytest.raises(reading_sim.SimulationFailed, match="sweep point 3 is missing"):
        reading_sim.read(output(), len(POINTS) + 1)


def test_read_refuses_a_point_without_vbe():
    with pytest.raises(reading_sim.SimulationFailed, match=r"v\(vbe\) is missing at sweep point 2"):
        reading_sim.read(output(skip_vbe=2), len(POINTS))


@pytest.mark.parametrize("ops, found", [((0.5772341, 0.5772341), 2), ((), 0)])
def test_read_wants_exactly_one_op(ops, found):
    with pytest.raises(reading_sim.SimulationFailed, match=f"found {found}"):
        reading_sim.read(output(ops=ops), len(POINTS))


# trim code sources and the deck

@pytest.mark.parametrize("code", [64, -1])
def test_code_sources_refuse_a_code_past_six_bits(code):
    with pytest.raises(ValueError, match=f"trim code {code} is outside 0 to 63"):
        reading_sim.code_sources(code, 6)


def test_code_sources_by_hand():
    # 26 = 0b011010: TRIM1, TRIM3 and TRIM4 high
    assert reading_sim.code_sources(26, 6) == [
        "vtrim0 TRIM0 0 0", "vtrim1 TRIM1 0 1.8", "vtrim2 TRIM2 0 0",
        "vtrim3 TRIM3 0 1.8", "vtrim4 TRIM4 0 1.8", "vtrim5 TRIM5 0 0"]
    assert [line.split()[-1] for line in reading_sim.code_sources(63, 6)] == ["1.8"] * 6
    assert [line.split()[-1] for line in reading_sim.code_sources(0, 6)] == ["0"] * 6


def test_deck_sweeps_and_trims_at_the_design_point(tmp_path):
    netlist = tmp_path / "tsense_afe.spice"
    text = reading_sim.deck(sky130, str(netlist), 26, 6, 65.0)
    lines = text.splitlines()
    assert lines[0].startswith("*")
    assert f".include {netlist}" in lines
    assert "xdut VDD 0 VBE VPH VPL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 tsense_afe" in lines
    assert "vtrim4 TRIM4 0 1.8" in lines
    assert "dc temp -40 125 5" in lines
    assert lines.index("set temp = 65") < lines.index("op")
    assert lines[-1] == ".end"


def test_constants_ask_for_make_without_a_netlist(tmp_path):
    design = sizing.load(DESIGN)
    with pytest.raises(reading_sim.SimulationFailed, match="run make first"):
        reading_sim.constants(sky130, design, str(tmp_path), str(tmp_path / "reading"))


# one nominal run on the netlist that make writes

def test_constants_match_the_design_file(tmp_path):
    if not os.path.isfile(os.path.join(NETLISTS, "tsense_afe.spice")):
        pytest.fail(f"{NETLISTS}/tsense_afe.spice is missing: run make before the tests")
    design = sizing.load(DESIGN)
    if "reading" not in design:
        pytest.fail(f"{DESIGN} has no [reading] table: run make reading")
    fitted = reading_sim.constants(sky130, design, NETLISTS, str(tmp_path / "reading"))

    kept = design["reading"]
    for key in ("alpha", "a_k", "b_c", "target_v"):
        assert fitted[key] == pytest.approx(kept[key], rel=1e-4), key
    assert fitted["code"] == design["trim"]["nominal_code"]
    assert fitted["temp_c"] == list(range(-40, 126, 5))
