import klayout.db as db
import pytest

from reify_trim import arrays, cli, sizing, kit as kits
from reify_trim.layout import pnp_array
from reify_trim.layout.pnp import PnpUnit
from reify_trim.layout.primitives import Canvas

SKY130 = kits.load("sky130")


@pytest.fixture(scope="module")
def drawn():
    layout, top, plan = pnp_array.draw(SKY130)
    return layout, top, plan


def region(layout, top, name):
    number, datatype = SKY130.LAYERS[name]
    return db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()


def test_plan_counts_and_centroids():
    plan = arrays.pnp_plan(12)
    # 3 x 9 core: 27 sites for 12 + 12 + sense + steering dummy + one dummy, and a ring of 28
    assert (plan.rows, plan.columns) == (5, 11)
    counts = {role: plan.count(role) for role in "HLSDX"}
    assert counts == {"H": 12, "L": 12, "S": 1, "D": 1, "X": 29}
    assert plan.centroid("S") == (2.0, 5.0)
    assert plan.centroid("H") == plan.centroid("S")
    assert plan.centroid("L") == plan.centroid("S")


def test_plan_ring_is_dummies():
    plan = arrays.pnp_plan(12)
    edge = plan.grid[0] + plan.grid[-1] + [row[0] for row in plan.grid] + [row[-1] for row in plan.grid]
    assert set(edge) == {"X"}


@pytest.mark.parametrize("bad", [0, 3, -2, "12", 12.0, None])
def test_plan_refuses_bad_counts(bad):
    with pytest.raises(arrays.PlanError, match="even whole number"):
        arrays.pnp_plan(bad)


def test_unit_pitch_matches_hand_sum():
    # emitter 3.40, then 0.40 to the base tap, tap 0.41, well 0.25, 0.30 to the collector tap,
    # tap 0.41 and half the 0.30 gap, on each side
    unit = PnpUnit(Canvas(SKY130))
    assert unit.pitch == round((3.40 + 2 * (0.40 + 0.41 + 0.25 + 0.30 + 0.41 + 0.15)) * 1000)
    assert unit.pitch == 7240


def test_every_emitter_is_the_extracted_size(drawn):
    layout, top, _ = drawn
    emitters = region(layout, top, "diff") & region(layout, top, "nwell") & region(layout, top, "pnp_marker")
    boxes = [polygon.bbox() for polygon in emitters.each()]
    assert len(boxes) == 55
    assert all(polygon.is_box() for polygon in emitters.each())
    assert {(box.width(), box.height()) for box in boxes} == {(3400, 3400)}


def test_ports_labelled_on_metal(drawn):
    layout, top, _ = drawn
    found = {}
    for layer_name, metal_name in (("met1_label", "met1"), ("met2_label", "met2")):
        number, datatype = SKY130.LAYERS[layer_name]
        metal = region(layout, top, metal_name)
        for shape in top.shapes(layout.layer(number, datatype)).each():
            if shape.is_text():
                point = db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1)
                found[shape.text.string] = not (metal & db.Region(point)).is_empty()
    assert found == {port: True for port in pnp_array.PORTS}


def test_layout_cli_refuses_odd_units(tmp_path, capsys):
    assert cli.main(["layout", "--out", str(tmp_path), "--ptat-units", "7"]) == 2
    assert "even whole number" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_layout_cli_refuses_unknown_kit(tmp_path, capsys):
    assert cli.main(["--kit", "nokit", "layout", "--out", str(tmp_path)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_layout_cli_refuses_an_input_pair_off_the_grid(tmp_path, capsys):
    design = tmp_path / "design.toml"
    text = open("design/tsense.toml").read()
    pair = sizing.load("design/tsense.toml")["opamp"]["pair"]
    written = f"pair = {{ w = {pair['w']:g},"
    assert written in text
    # 0.02 um narrower puts each finger off the 5 nm grid
    narrower = round(pair["w"] - 0.02, 6)
    design.write_text(text.replace(written, f"pair = {{ w = {narrower:g},"))
    out = tmp_path / "gds"
    assert cli.main(["layout", "--out", str(out), "--design", str(design)]) == 1
    error = capsys.readouterr().err
    assert "tsense_opamp cannot be drawn" in error and "pfet_01v8_lvt" in error
    assert f"W = {narrower / pair['nf']:g} um is off the 0.005 um manufacturing grid" in error
    assert not (out / "tsense_opamp.gds").exists()
