import random

import klayout.db as db
import pytest

from reify_trim import cli, guard_ring
from reify_trim import kit as kits
from reify_trim.layout import pnp_array
from reify_trim.layout.primitives import Canvas

KIT = kits.load("sky130")
CELL = pnp_array.CELL


def layer(layout, name):
    return layout.layer(*KIT.LAYERS[name])


def run(capsys, *argv):
    code = cli.main(["check-guard-ring", *map(str, argv)])
    output = capsys.readouterr()
    return code, output.out + output.err


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("guard_ring") / f"{CELL}.gds"
    pnp_array.write(KIT, str(path))
    return path


def edit(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.cell(CELL))
    layout.write(str(target))
    return target


def ring_boxes(layout, top):
    """Outer and inner edges of the guard ring's tap, drawn in the top cell."""
    ring = next(db.Region(top.shapes(layer(layout, "tap"))).merged().each())
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    return ring.bbox(), hole


def labels(layout, top):
    found = {}
    for name in ("met1_label", "met2_label"):
        for shape in top.shapes(layer(layout, name)).each():
            found[shape.text_string] = shape
    return found


# built cell

def test_built_cell_passes(built, capsys):
    assert guard_ring.check(str(built), CELL, KIT) == []
    code, output = run(capsys, built, CELL)
    assert code == 0
    assert "PASS" in output


# ring geometry

def test_deleted_ring_fails(built, tmp_path):
    def delete(layout, top):
        top.shapes(layer(layout, "tap")).clear()

    path = edit(built, tmp_path / "deleted.gds", delete)
    problems = guard_ring.check(str(path), CELL, KIT)
    assert any("no closed p-tap ring encloses all 55 PNPs" in problem for problem in problems)


def test_gap_in_ring_fails(built, tmp_path, capsys):
    def cut(layout, top):
        outer, hole = ring_boxes(layout, top)
        x = outer.center().x
        gap = db.Region(db.Box(x, outer.bottom - 1000, x + 500, hole.bottom))
        for name in ("tap", "psdm", "licon", "li", "mcon", "met1"):
            shapes = top.shapes(layer(layout, name))
            kept = db.Region(shapes) - gap
            shapes.clear()
            shapes.insert(kept)

    path = edit(built, tmp_path / "gap.gds", cut)
    code, output = run(capsys, path, CELL)
    assert code == 1
    assert "no closed p-tap ring" in output


@pytest.mark.parametrize("cut_layer", ["licon", "mcon"])
def test_contacts_missing_on_one_side_fail(built, tmp_path, cut_layer):
    def strip(layout, top):
        _, hole = ring_boxes(layout, top)
        shapes = top.shapes(layer(layout, cut_layer))
        for shape in list(shapes.each()):
            if shape.bbox().right <= hole.left:
                shapes.erase(shape)

    path = edit(built, tmp_path / "contacts.gds", strip)
    problems = guard_ring.check(str(path), CELL, KIT)
    assert any(f"from any {cut_layer}" in problem for problem in problems)


# VSS net

def test_vss_label_on_vph_fails(built, tmp_path):
    def move(layout, top):
        found = labels(layout, top)
        vss, vph = found["VSS"], found["VPH"]
        vss.text = db.Text("VSS", vph.text.trans)

    path = edit(built, tmp_path / "moved.gds", move)
    problems = guard_ring.check(str(path), CELL, KIT)
    assert any("VSS label" in problem and "another net" in problem for problem in problems)
    assert any("is not on VSS" in problem for problem in problems)


def test_second_vss_label_on_vph_fails(built, tmp_path):
    def retext(layout, top):
        vph = labels(layout, top)["VPH"]
        vph.text = db.Text("VSS", vph.text.trans)

    path = edit(built, tmp_path / "retext.gds", retext)
    problems = guard_ring.check(str(path), CELL, KIT)
    assert len(problems) == 1
    assert "another net" in problems[0]


def test_missing_vss_label_fails(built, tmp_path):
    def delete(layout, top):
        vss = labels(layout, top)["VSS"]
        vss.delete()

    path = edit(built, tmp_path / "unlabelled.gds", delete)
    assert guard_ring.check(str(path), CELL, KIT) == [f"no VSS label on li, met1, met2 or met3 in cell {CELL}"]


# unreadable input

def test_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    code, output = run(capsys, path, CELL)
    assert code == 2
    assert f"cannot open {path}" in output
    with pytest.raises(OSError):
        guard_ring.check(str(path), CELL, KIT)


def test_random_bytes_fail(tmp_path, capsys):
    path = tmp_path / "noise.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    code, output = run(capsys, path, CELL)
    assert code == 2
    assert "is not a GDS file" in output


@pytest.mark.parametrize("data", [b"", b"\x00\x06", guard_ring.GDS_HEADER, guard_ring.GDS_HEADER * 25],
                         ids=["empty", "half_header", "header", "repeated_header"])
def test_short_file_fails(tmp_path, capsys, data):
    path = tmp_path / "short.gds"
    path.write_bytes(data)
    code, output = run(capsys, path, CELL)
    assert code == 2
    assert str(path) in output


def test_truncated_gds_fails(built, tmp_path, capsys):
    data = built.read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    code, output = run(capsys, path, CELL)
    assert code == 2
    assert f"cannot read {path}" in output
    with pytest.raises(ValueError):
        guard_ring.check(str(path), CELL, KIT)


def test_absent_cell_fails(built, capsys):
    code, output = run(capsys, built, "nocell")
    assert code == 2
    assert "cell nocell is not in" in output


def test_unknown_kit_fails(built, capsys):
    code = cli.main(["--kit", "nokit", "check-guard-ring", str(built), CELL])
    assert code == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# contact reach, on a small ring drawn here

RING_INNER = 8000
CUT = 170
CUT_INSET = 120
TAP_WIDTH = CUT + 2 * CUT_INSET
DENSE_PITCH = 510
REACH = int(round(guard_ring.CONTACT_REACH * 1000))


def cut_positions(gap=None):
    """Lower edges of the cuts along one side, with one gap of `gap` nm at the middle."""
    start = -RING_INNER - TAP_WIDTH + CUT_INSET
    stop = RING_INNER + CUT_INSET - CUT

    def run_up(first, last):
        positions = list(range(first, last, DENSE_PITCH))
        return positions + [last]

    if gap is None:
        return run_up(start, stop)
    return run_up(start, -gap // 2 - CUT) + run_up(gap // 2, stop)


def draw_cuts(cell, index, gap):
    low = -RING_INNER - TAP_WIDTH + CUT_INSET
    high = RING_INNER + CUT_INSET
    for side, offset in (("bottom", low), ("top", high), ("left", low), ("right", high)):
        positions = cut_positions(gap if side == "bottom" else None)
        for position in positions:
            if side in ("bottom", "top"):
                box = db.Box(position, offset, position + CUT, offset + CUT)
            else:
                box = db.Box(offset, position, offset + CUT, position + CUT)
            cell.shapes(index).insert(box)


def plain_ring(layout, cell, implant, net, licon_gap=None, mcon_gap=None):
    inner = db.Box(-RING_INNER, -RING_INNER, RING_INNER, RING_INNER)
    ring = db.Region(inner.enlarged(TAP_WIDTH, TAP_WIDTH)) - db.Region(inner)
    for name in ("tap", "li", "met1"):
        cell.shapes(layer(layout, name)).insert(ring)
    cell.shapes(layer(layout, implant)).insert(ring.sized(125))
    draw_cuts(cell, layer(layout, "licon"), licon_gap)
    draw_cuts(cell, layer(layout, "mcon"), mcon_gap)
    label = db.Text(net, db.Trans(-RING_INNER - TAP_WIDTH // 2, 0))
    cell.shapes(layer(layout, "met1_label")).insert(label)


def small_ring(path, licon_gap=None, mcon_gap=None, marker=True):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring")

    def box(name, half):
        cell.shapes(layer(layout, name)).insert(db.Box(-half, -half, half, half))

    # PNP
    box("nwell", 3000)
    box("diff", 1700)
    box("psdm", 1700)
    if marker:
        box("pnp_marker", 3500)

    plain_ring(layout, cell, "psdm", "VSS", licon_gap, mcon_gap)
    layout.write(str(path))
    return str(path)


def test_small_ring_passes(tmp_path):
    assert guard_ring.check(small_ring(tmp_path / "ring.gds"), "ring", KIT) == []


@pytest.mark.parametrize("cut_layer", ["licon", "mcon"])
@pytest.mark.parametrize("gap, passes", [(2 * REACH - 10, True), (2 * REACH, True), (2 * REACH + 10, False)])
def test_contact_reach_limit(tmp_path, cut_layer, gap, passes):
    path = small_ring(tmp_path / "ring.gds", **{f"{cut_layer}_gap": gap})
    problems = guard_ring.check(path, "ring", KIT)
    if passes:
        assert problems == []
    else:
        assert len(problems) == 1
        reach = guard_ring.CONTACT_REACH
        assert f"1 stretch of the guard ring's tap is more than {reach} um from any {cut_layer}" in problems[0]


def test_cell_without_device_fails(tmp_path):
    path = small_ring(tmp_path / "ring.gds", marker=False)
    assert guard_ring.check(path, "ring", KIT) == ["no PNP or MOS found in cell ring"]


# MOS cells drawn here, in a p-tap ring on VSS

MOS = "mos"
OUTER = 14000
WELL_OVER_RING = 215


def mos_canvas():
    canvas = Canvas(KIT)
    return canvas, canvas.cell(MOS)


def square(x, y, half):
    return db.Box(x - half, y - half, x + half, y + half)


def pmos(canvas, cell, x, y, well=False):
    """A PMOS centred on (x, y), p+ diffusion crossed by poly; returns its diffusion."""
    diff = db.Box(x - 1000, y - 500, x + 1000, y + 500)
    canvas.box(cell, "diff", diff.left, diff.bottom, diff.right, diff.top)
    canvas.box(cell, "psdm", diff.left - 125, diff.bottom - 125, diff.right + 125, diff.top + 125)
    canvas.box(cell, "poly", x - 75, y - 800, x + 75, y + 800)
    if well:
        canvas.box(cell, "nwell", diff.left - 500, diff.bottom - 500, diff.right + 500, diff.top + 500)
    return diff


def array(canvas, cell, x, well=False):
    """Two PMOS side by side about x; returns the box of their diffusions."""
    left = pmos(canvas, cell, x - 1300, 0)
    right = pmos(canvas, cell, x + 1300, 0)
    box = left + right
    if well:
        canvas.box(cell, "nwell", box.left - 500, box.bottom - 500, box.right + 500, box.top + 500)
    return box


def ring(canvas, cell, kind, inner, net, fill=False):
    """A Canvas guard ring with `net` on its met1, and for fill an nwell across its hole."""
    canvas.guard_ring(cell, inner, kind)
    if fill:
        canvas.box(cell, "nwell", inner.left, inner.bottom, inner.right, inner.top)
    if net:
        canvas.label(cell, "met1_label", net, inner.left - TAP_WIDTH // 2, inner.center().y)


def finish(canvas, cell, path):
    ring(canvas, cell, "p", square(0, 0, OUTER), "VSS")
    canvas.layout.write(str(path))
    return guard_ring.check(str(path), MOS, KIT)


def box_text(box):
    return f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f})-({box.right / 1000:.3f}, {box.top / 1000:.3f})"


def bare(box, count=1):
    noun, verb = ("PMOS diffusion", "is") if count == 1 else ("PMOS diffusions", "are")
    return f"{count} {noun} at {box_text(box)} {verb} in no closed n-tap ring on VDD"


def ringed_pmos(net="VDD"):
    canvas, cell = mos_canvas()
    diff = pmos(canvas, cell, 0, 0)
    ring(canvas, cell, "n", square(0, 0, 3000), net, fill=True)
    return canvas, cell, diff


def test_pmos_in_vdd_ring_passes(tmp_path, capsys):
    canvas, cell, _ = ringed_pmos()
    assert finish(canvas, cell, tmp_path / "mos.gds") == []
    code, output = run(capsys, tmp_path / "mos.gds", MOS)
    assert code == 0
    assert f"PASS guard ring of {MOS}" in output


def test_nmos_in_vss_ring_passes(tmp_path):
    canvas, cell = mos_canvas()
    canvas.box(cell, "diff", -1000, -500, 1000, 500)
    canvas.box(cell, "nsdm", -1125, -625, 1125, 625)
    canvas.box(cell, "poly", -75, -800, 75, 800)
    assert finish(canvas, cell, tmp_path / "mos.gds") == []


def test_mos_outside_vss_ring_fails(tmp_path):
    canvas, cell, _ = ringed_pmos()
    canvas.box(cell, "diff", OUTER + 2000, -500, OUTER + 4000, 500)
    canvas.box(cell, "poly", OUTER + 2925, -800, OUTER + 3075, 800)
    problems = finish(canvas, cell, tmp_path / "mos.gds")
    assert len(problems) == 1
    assert problems[0].startswith(f"no closed p-tap ring encloses all 2 MOS gates of cell {MOS}")
    assert "span (-3.625, -3.625)-(17.075, 3.625)" in problems[0]


def test_gap_in_ntap_ring_fails(tmp_path):
    canvas, cell, diff = ringed_pmos()
    gap = db.Region(db.Box(-250, -3700, 250, -3000))
    for name in ("tap", "nsdm", "licon", "li", "mcon", "met1"):
        shapes = cell.shapes(canvas.layer(name))
        kept = db.Region(shapes) - gap
        shapes.clear()
        shapes.insert(kept)
    assert finish(canvas, cell, tmp_path / "mos.gds") == [bare(diff)]


def test_ntap_ring_on_other_net_fails(tmp_path):
    canvas, cell, diff = ringed_pmos(net="VB")
    canvas.box(cell, "met1", 8000, 8000, 9000, 9000)
    canvas.label(cell, "met1_label", "VDD", 8500, 8500)
    assert finish(canvas, cell, tmp_path / "mos.gds") == [bare(diff)]


def test_deleted_ntap_ring_fails(tmp_path):
    canvas, cell, diff = ringed_pmos()
    taps = cell.shapes(canvas.layer("tap"))
    kept = db.Region(taps) - db.Region(cell.shapes(canvas.layer("nsdm")))
    taps.clear()
    taps.insert(kept)
    assert finish(canvas, cell, tmp_path / "mos.gds") == [bare(diff)]


def test_missing_vdd_label_fails(tmp_path):
    canvas, cell, _ = ringed_pmos(net=None)
    assert finish(canvas, cell, tmp_path / "mos.gds") == [f"no VDD label on li, met1, met2 or met3 in cell {MOS}"]


def test_vdd_label_off_metal_fails(tmp_path):
    canvas, cell, _ = ringed_pmos()
    canvas.label(cell, "met2_label", "VDD", 8500, 8500)
    assert finish(canvas, cell, tmp_path / "mos.gds") == ["VDD label on met2_label at (8.500, 8.500) is on no met2"]


def test_pmos_outside_ntap_ring_fails(tmp_path):
    canvas, cell = mos_canvas()
    pmos(canvas, cell, -5000, 0)
    ring(canvas, cell, "n", square(-5000, 0, 3000), "VDD", fill=True)
    diff = pmos(canvas, cell, 5000, 0, well=True)
    assert finish(canvas, cell, tmp_path / "mos.gds") == [bare(diff)]


@pytest.mark.parametrize("bare_first", [True, False], ids=["bare_first", "ringed_first"])
@pytest.mark.parametrize("bare_side", [-1, 1], ids=["bare_left", "bare_right"])
def test_one_of_two_arrays_bare_fails(tmp_path, bare_first, bare_side):
    canvas, cell = mos_canvas()

    def draw_bare():
        return array(canvas, cell, bare_side * 6000, well=True)

    def draw_ringed():
        array(canvas, cell, -bare_side * 6000)
        ring(canvas, cell, "n", square(-bare_side * 6000, 0, 3000), "VDD", fill=True)

    if bare_first:
        box = draw_bare()
        draw_ringed()
    else:
        draw_ringed()
        box = draw_bare()
    assert finish(canvas, cell, tmp_path / "mos.gds") == [bare(box, count=2)]


@pytest.mark.parametrize("cut_layer", ["licon", "mcon"])
@pytest.mark.parametrize("gap, passes", [(2 * REACH - 10, True), (2 * REACH, True), (2 * REACH + 10, False)])
def test_ntap_contact_reach_limit(tmp_path, cut_layer, gap, passes):
    canvas, cell = mos_canvas()
    pmos(canvas, cell, 0, 0)
    plain_ring(canvas.layout, cell, "nsdm", "VDD", **{f"{cut_layer}_gap": gap})
    well = square(0, 0, RING_INNER + TAP_WIDTH + WELL_OVER_RING)
    canvas.box(cell, "nwell", well.left, well.bottom, well.right, well.top)
    problems = finish(canvas, cell, tmp_path / "mos.gds")
    if passes:
        assert problems == []
    else:
        assert len(problems) == 1
        edge = RING_INNER + TAP_WIDTH
        assert problems[0].startswith(f"n-tap ring {box_text(square(0, 0, edge))}: 1 stretch of the guard ring's "
                                      f"tap is more than {guard_ring.CONTACT_REACH} um from any {cut_layer}")


# the opamp's arrangement: input pair in a TAIL well and ring, inside a VDD ring

def opamp_like(path, vdd_around_pair=True, merged_well=False):
    canvas, cell = mos_canvas()
    pair = array(canvas, cell, -6000)
    ring(canvas, cell, "n", square(-6000, 0, 3000), "TAIL", fill=True)
    if vdd_around_pair:
        ring(canvas, cell, "n", square(-6000, 0, 5500), "VDD", fill=merged_well)
    pmos(canvas, cell, 6000, 0)
    ring(canvas, cell, "n", square(6000, 0, 3000), "VDD", fill=True)
    canvas.box(cell, "diff", -1000, 8500, 1000, 9500)
    canvas.box(cell, "nsdm", -1125, 8375, 1125, 9625)
    canvas.box(cell, "poly", -75, 8200, 75, 9800)
    return finish(canvas, cell, path), pair


def test_opamp_arrangement_passes(tmp_path):
    problems, _ = opamp_like(tmp_path / "mos.gds")
    assert problems == []


def test_pair_in_tail_ring_alone_fails(tmp_path):
    problems, pair = opamp_like(tmp_path / "mos.gds", vdd_around_pair=False)
    assert problems == [bare(pair, count=2)]


def test_pair_well_joined_to_vdd_ring_fails(tmp_path):
    problems, _ = opamp_like(tmp_path / "mos.gds", merged_well=True)
    assert len(problems) == 1
    rings = "(-9.410, -3.410)-(-2.590, 3.410) and (-11.910, -5.910)-(-0.090, 5.910)"
    assert problems[0] == (f"the nwell at (-12.125, -6.125)-(0.125, 6.125) joins the n-tap rings {rings}, "
                           "which are on different nets")


def met3_vdd(canvas, cell, x, y, bridge=False):
    """A VDD label on a met3 trunk that reaches the ring's met1 at (x, y) through via2 and
    via1, or with bridge through a met4 jumper to a second trunk 3 um to the right."""
    canvas.via1(cell, x, y)
    canvas.via2(cell, x, y)
    canvas.box(cell, "met3", x - 165, y - 165, x + 165, y + 2000)
    label_x = x
    if bridge:
        canvas.via3(cell, x, y + 1800)
        canvas.via3(cell, x + 3000, y + 1800)
        canvas.box(cell, "met4", x - 165, y + 1635, x + 3165, y + 1965)
        canvas.box(cell, "met3", x + 2835, y + 1600, x + 3165, y + 2600)
        label_x = x + 3000
    canvas.label(cell, "met3_label", "VDD", label_x, y + 1900 if not bridge else y + 2400)


@pytest.mark.parametrize("bridge", [False, True])
def test_vdd_label_on_met3_reaches_the_ring(tmp_path, bridge):
    canvas, cell, _ = ringed_pmos(net=None)
    ring_y = -3000 - 205
    met3_vdd(canvas, cell, 0, ring_y, bridge=bridge)
    assert finish(canvas, cell, tmp_path / "mos.gds") == []


def test_vdd_label_on_met3_without_via2_fails(tmp_path):
    canvas, cell, diff = ringed_pmos(net=None)
    ring_y = -3000 - 205
    met3_vdd(canvas, cell, 0, ring_y)
    vias = cell.shapes(canvas.layer("via2"))
    vias.clear()
    assert finish(canvas, cell, tmp_path / "mos.gds") == [bare(diff)]
