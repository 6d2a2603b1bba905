import klayout.db as db
import pytest

from reify_trim import kit as kits
from reify_trim.layout.primitives import Canvas, nm

SKY130 = kits.load("sky130")


def drawn_ring(kind):
    canvas = Canvas(SKY130)
    cell = canvas.cell("ring")
    inner = db.Box(0, 0, nm(10), nm(6))
    metal = canvas.guard_ring(cell, inner, kind)

    def layer(name):
        return db.Region(cell.begin_shapes_rec(canvas.layer(name))).merged()

    return canvas, inner, metal, layer


@pytest.mark.parametrize("kind, implant", [("p", "psdm"), ("n", "nsdm")])
def test_ring_is_closed_and_enclosed(kind, implant):
    canvas, inner, metal, layer = drawn_ring(kind)
    tap = layer("tap")
    assert tap.count() == 1 and list(tap.each())[0].holes() == 1
    assert (tap - layer(implant).sized(-canvas.rule("implant_enclose_difftap"))).is_empty()
    assert (layer("licon") - tap.sized(-canvas.rule("difftap_enclose_licon"))).is_empty()
    assert (layer("mcon") - layer("li")).is_empty()
    assert (layer("mcon") - layer("met1").sized(-canvas.rule("met1_enclose_mcon"))).is_empty()
    assert layer("met1").bbox() == metal


def test_n_ring_well_is_wide_enough():
    canvas, _, _, layer = drawn_ring("n")
    well = layer("nwell")
    assert (layer("tap") - well.sized(-canvas.rule("nwell_enclose_ntap"))).is_empty()
    # a band of 0.41 um of tap needs more than the 0.18 um enclosure for a 0.84 um well
    assert well.width_check(canvas.rule("nwell_width")).is_empty()


def test_p_ring_has_no_well():
    _, _, _, layer = drawn_ring("p")
    assert layer("nwell").is_empty()


def test_contacts_are_spaced():
    canvas, _, _, layer = drawn_ring("p")
    assert layer("licon").space_check(canvas.rule("licon_space")).is_empty()
    assert layer("mcon").space_check(canvas.rule("mcon_space")).is_empty()
    sizes = {(box.width(), box.height()) for box in (p.bbox() for p in layer("licon").each())}
    assert sizes == {(canvas.rule("licon_size"), canvas.rule("licon_size"))}


def test_grid_rounding():
    assert nm(0.1234) == 125
    assert nm(3.40) == 3400
