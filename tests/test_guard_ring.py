import random

import klayout.db as db
import pytest

from reify_trim import cli, guard_ring
from reify_trim import kit as kits
from reify_trim.layout import pnp_array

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
    assert guard_ring.check(str(path), CELL, KIT) == [f"no VSS label on li, met1 or met2 in cell {CELL}"]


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

    # ring
    inner = db.Box(-RING_INNER, -RING_INNER, RING_INNER, RING_INNER)
    ring = db.Region(inner.enlarged(TAP_WIDTH, TAP_WIDTH)) - db.Region(inner)
    for name in ("tap", "li", "met1"):
        cell.shapes(layer(layout, name)).insert(ring)
    cell.shapes(layer(layout, "psdm")).insert(ring.sized(125))
    draw_cuts(cell, layer(layout, "licon"), licon_gap)
    draw_cuts(cell, layer(layout, "mcon"), mcon_gap)
    label = db.Text("VSS", db.Trans(-RING_INNER - TAP_WIDTH // 2, 0))
    cell.shapes(layer(layout, "met1_label")).insert(label)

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


def test_cell_without_pnp_fails(tmp_path):
    path = small_ring(tmp_path / "ring.gds", marker=False)
    assert guard_ring.check(path, "ring", KIT) == ["no PNP found in cell ring"]
