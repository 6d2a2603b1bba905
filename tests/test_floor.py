import os
from collections import Counter

import klayout.db as db
import pytest

from reify_trim import cells, kit as kits, sizing
from reify_trim.circuit import Cell, Device, stack
from reify_trim.layout import opamp
from reify_trim.layout.floor import Block, Floor, FloorError, Row, columns_of
from reify_trim.layout.mos import Column
from reify_trim.layout.primitives import Canvas

from magic_extraction import extract_devices

KIT = kits.load("sky130")
DESIGN = "design/tsense.toml"


def pfet(name, source, drain, gate, w=4.52, l=18.15):
    return Device(name, "pfet", {"S": source, "D": drain, "G": gate, "B": "VDD"}, w=w, l=l)


# columns from the schematic

def test_stack_is_one_column():
    cell = Cell("T", ["OUT", "G", "VSS"])
    stack(cell, "MA", "nfet", "OUT", "VSS", "G", "VSS", 1.0, 2.0, 2)
    units = columns_of(cell, KIT)
    column = units["MA_0"]
    assert units["MA_1"] is column and units["MA"] is column
    assert (column.kind, column.w, column.gates) == ("nfet", 1.0, [(2.0, "G"), (2.0, "G")])
    assert (column.bottom, column.top) == ("VSS", "OUT")


def test_load_and_cascode_are_one_column():
    cell = Cell("T", ["VDD", "D1", "VC"], [pfet("MP3", "VDD", "E1", "D1"), pfet("MP5", "E1", "D1", "VC", l=4.0)])
    units = columns_of(cell, KIT)
    assert units["MP3"] is units["MP5"]
    assert units["MP3"].gates == [(18.15, "D1"), (4.0, "VC")]
    assert (units["MP3"].bottom, units["MP3"].top) == ("VDD", "D1")


@pytest.mark.parametrize("breaker", ["port", "gate", "drain"])
def test_shared_net_breaks_the_chain(breaker):
    devices = [pfet("MA", "VDD", "MID", "G"), pfet("MB", "MID", "OUT", "G")]
    ports = ["VDD", "OUT", "G"] + (["MID"] if breaker == "port" else [])
    if breaker == "gate":
        devices.append(pfet("MC", "VDD", "X", "MID"))
    if breaker == "drain":
        devices.append(pfet("MC", "VDD", "MID", "G"))
    units = columns_of(Cell("T", ports, devices), KIT)
    assert units["MA"] is not units["MB"]
    assert [(units[name].bottom, units[name].top) for name in ("MA", "MB")] == [("VDD", "MID"), ("MID", "OUT")]
    assert len(units["MA"].gates) == len(units["MB"].gates) == 1


def test_fingers_are_columns():
    device = Device("MF", "nfet", {"D": "D", "G": "G", "S": "S", "B": "VSS"}, w=4.2, l=1.0, nf=4)
    units = columns_of(Cell("T", ["D", "G", "S", "VSS"], [device]), KIT)
    assert set(units) == {f"MF#{finger}" for finger in range(4)}
    for name, column in units.items():
        assert column == Column("nfet", 1.05, [(1.0, "G")], "S", "D", name)


@pytest.mark.parametrize("fingers, links, top", [(2, ["D"], "S"), (3, ["D", "S"], "D")])
def test_stacked_fingers_are_one_column(fingers, links, top):
    device = Device("MC", "nfet", {"D": "D", "G": "G", "S": "S", "B": "VSS"}, w=8.0, l=8.0, nf=fingers)
    units = columns_of(Cell("T", ["D", "G", "S", "VSS"], [device]), KIT, stacked=["MC"])
    assert units == {"MC": Column("nfet", round(8.0 / fingers, 6), [(8.0, "G")] * fingers, "S", top, "MC",
                                  links=links)}


def test_stacking_refuses_a_device_the_schematic_lacks():
    cell = Cell("T", ["VDD", "OUT", "G"], [pfet("MA", "VDD", "OUT", "G")])
    with pytest.raises(FloorError, match="no device named MZ to stack its fingers"):
        columns_of(cell, KIT, stacked=["MZ"])


def test_floor_refuses_a_unit_the_schematic_lacks():
    cell = Cell("T", ["VDD", "OUT", "G"], [pfet("MA", "VDD", "OUT", "G")])
    canvas = Canvas(KIT)
    floor = Floor(canvas, canvas.cell("T"), columns_of(cell, KIT), cell.ports)
    with pytest.raises(FloorError, match="names MZ, which the schematic of T lacks"):
        floor.draw([Block(rows=[Row(["MA", "MZ"], tap="n", body="VDD", implant="psdm")])])


# the drawn opamp

@pytest.fixture(scope="module")
def design():
    return sizing.load(DESIGN)


@pytest.fixture(scope="module")
def drawn(design):
    layout, top = opamp.draw(KIT, design)
    return layout, top


def test_opamp_ports_labelled_once_on_met3(drawn, design):
    layout, top = drawn
    metal = db.Region(top.begin_shapes_rec(layout.layer(*KIT.LAYERS["met3"]))).merged()
    labels = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.append((shape.text.string, index, shape.text.trans.disp))
    ports = cells.opamp(design).ports
    assert Counter(name for name, _, _ in labels if name in ports) == {port: 1 for port in ports}
    for name, index, point in labels:
        if name in ports:
            assert index == layout.layer(*KIT.LAYERS["met3_label"])
            assert not (metal & db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()


def test_opamp_extracts_every_schematic_device(drawn, design, tmp_path):
    layout, top = drawn
    layout.write(os.path.join(tmp_path, f"{top.name}.gds"))
    found = Counter(KIT.RES_MODEL if model.startswith(KIT.RES_MODEL) else model
                    for _, model, _ in extract_devices(KIT, str(tmp_path), top.name))
    # a device of nf fingers is drawn as nf columns
    models = {**KIT.MOS_MODELS, "res": KIT.RES_MODEL}
    wanted = Counter()
    for device in cells.opamp(design).devices:
        wanted[models[device.kind]] += device.nf
    assert found == wanted


# folded stacks

def test_fold_turns_every_other_column():
    cell = Cell("T", ["VDD", "OUT", "G"])
    stack(cell, "MS", "pfet", "VDD", "OUT", "G", "VDD", 0.5, 20.0, 5)
    units = columns_of(cell, KIT, split={"MS": 2})
    assert units["MS"] == ["MS@0", "MS@1", "MS@2"]
    ends = [(units[name].bottom, units[name].top) for name in units["MS"]]
    # the links meet at the top of the first pair and at the bottom of the second
    assert ends == [("VDD", "MS_s2"), ("MS_s4", "MS_s2"), ("MS_s4", "OUT")]
    assert [len(units[name].gates) for name in units["MS"]] == [2, 2, 1]


def test_fold_refuses_a_stack_the_schematic_lacks():
    cell = Cell("T", ["VDD", "OUT", "G"], [pfet("MA", "VDD", "OUT", "G")])
    with pytest.raises(FloorError, match="no stack named MZ to fold"):
        columns_of(cell, KIT, split={"MZ": 2})


# the drawn loop

def test_bias_extracts_every_schematic_device(design, tmp_path):
    from reify_trim.layout import bias
    layout, top = bias.draw(KIT, design)
    layout.write(os.path.join(tmp_path, f"{top.name}.gds"))
    found = Counter(KIT.RES_MODEL if model.startswith(KIT.RES_MODEL) else model
                    for _, model, _ in extract_devices(KIT, str(tmp_path), top.name))
    models = {**KIT.MOS_MODELS, "res": KIT.RES_MODEL, "pnp": KIT.PNP_MODEL}
    wanted = Counter()
    for device in cells.opamp(design).devices + cells.bias(design).devices:
        if device.kind != "cell":
            wanted[models[device.kind]] += device.nf
    assert found == wanted


# rows

def diffusions(canvas, cell):
    region = db.Region(cell.begin_shapes_rec(canvas.layer("diff"))).merged()
    return sorted((box.left, box.right) for box in (polygon.bbox() for polygon in region.each()))


def one_row(devices, units, ports, **row):
    cell = Cell("T", ports, devices)
    canvas = Canvas(KIT)
    floor = Floor(canvas, canvas.cell("T"), columns_of(cell, KIT), cell.ports)
    drawn, _, bbox, _ = floor._row(0, 0, Row(units, **row))
    return canvas, drawn, bbox


def test_columns_of_one_gate_net_share_a_lane():
    devices = [pfet("MA", "VDD", "A", "G", w=1.0), pfet("MB", "VDD", "B", "G", w=1.0)]
    canvas, drawn, _ = one_row(devices, ["MA", "MB"], ["VDD", "A", "B", "G"])
    (_, first), (second, _) = diffusions(canvas, drawn)
    from reify_trim.layout import mos
    assert second - first == mos.shared_lane(KIT)
    # one lane between them, so one gate licon column for both
    licons = db.Region(drawn.begin_shapes_rec(canvas.layer("licon")))
    lanes = {box.left for box in (polygon.bbox() for polygon in licons.each()) if first < box.left < second}
    assert len(lanes) == 1


def test_columns_of_two_gate_nets_keep_their_lanes():
    devices = [pfet("MA", "VDD", "A", "G", w=1.0), pfet("MB", "VDD", "B", "H", w=1.0)]
    canvas, drawn, _ = one_row(devices, ["MA", "MB"], ["VDD", "A", "B", "G", "H"])
    (_, first), (second, _) = diffusions(canvas, drawn)
    from reify_trim.layout import mos
    assert second - first > mos.shared_lane(KIT)


def test_taps_stand_only_beside_mos_columns():
    devices = [Device("R1", "res", {"P": "A", "M": "B", "B": "VSS"}, w=0.35, l=5.0),
               Device("MN", "nfet", {"D": "B", "G": "G", "S": "VSS", "B": "VSS"}, w=1.0, l=1.0)]
    cell = Cell("T", ["A", "B", "G", "VSS"], devices)
    canvas = Canvas(KIT)
    floor = Floor(canvas, canvas.cell("T"), columns_of(cell, KIT), cell.ports)
    assert floor._with_taps(Row(["R1", "MN"], tap="p", body="VSS")) == ["R1", "tap", "MN", "tap"]


@pytest.mark.parametrize("tap_every, order", [
    (24.0, ["tap", "MA", "MB", "MC", "tap"]),
    (3.0, ["tap", "MA", "tap", "MB", "tap", "MC", "tap"]),
])
def test_a_row_takes_its_own_tap_spacing(tap_every, order):
    devices = [Device(name, "nfet", {"D": name, "G": "G", "S": "VSS", "B": "VSS"}, w=1.0, l=4.0)
               for name in ("MA", "MB", "MC")]
    cell = Cell("T", ["MA", "MB", "MC", "G", "VSS"], devices)
    canvas = Canvas(KIT)
    floor = Floor(canvas, canvas.cell("T"), columns_of(cell, KIT), cell.ports)
    assert floor._with_taps(Row(["MA", "MB", "MC"], tap="p", body="VSS", tap_every=tap_every)) == order


def test_bias_nmos_row_has_a_tap_beside_every_device(design):
    from reify_trim.layout import bias
    units = columns_of(cells.bias(design), KIT, split={"MSF": 1}, elsewhere=bias.PNPS + ["XOP"])
    canvas = Canvas(KIT)
    floor = Floor(canvas, canvas.cell("T"), units, ["VDD", "VSS", "VGP", "VCP"])
    items = floor._with_taps(Row(bias.plan(design)["nmos"], tap="p", body="VSS", tap_every=bias.NMOS_TAP_EVERY))
    assert items[0] == items[-1] == "tap"
    assert all("tap" in (items[index - 1], items[index + 1]) for index, item in enumerate(items) if item != "tap")


def test_resistors_of_one_width_share_their_urpm():
    devices = [Device("R1", "res", {"P": "A", "M": "B", "B": "VSS"}, w=0.35, l=5.0),
               Device("R2", "res", {"P": "B", "M": "C", "B": "VSS"}, w=0.35, l=5.0)]
    canvas, drawn, _ = one_row(devices, ["R1", "R2"], ["A", "C", "VSS"])
    bodies = db.Region(drawn.begin_shapes_rec(canvas.layer("poly_res"))).merged()
    (_, first), (second, _) = sorted((box.left, box.right) for box in (p.bbox() for p in bodies.each()))
    assert second - first == 480
    assert db.Region(drawn.begin_shapes_rec(canvas.layer("urpm"))).merged().count() == 1
