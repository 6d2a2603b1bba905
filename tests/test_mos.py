import os
import re
from dataclasses import replace

import pytest

from reify_trim import kit as kits
from reify_trim.circuit import Cell, Device
from reify_trim.layout.floor import columns_of
from reify_trim.layout.mos import Column, LayoutError, check_size, draw_column, extent
from reify_trim.layout.primitives import Canvas, nm

from magic_extraction import extract_devices

KIT = kits.load("sky130")
TOP = "TOP"
GAP = 4.0

SINGLES = [
    Column("nfet", 3.15, [(15.71, "GN1")], "SN1", "DN1", "MN1"),
    Column("nfet", 0.42, [(0.15, "GN2")], "SN2", "DN2", "MN2"),
    Column("pfet", 4.52, [(18.15, "GP1")], "SP1", "DP1", "MP1"),
    Column("pfet", 1.0, [(20.2, "GP2")], "SP2", "DP2", "MP2"),
    Column("pfet_lvt", 9.065, [(8.0, "GL1")], "SL1", "DL1", "ML1"),
    Column("pfet_lvt", 0.42, [(0.35, "GL2")], "SL2", "DL2", "ML2"),
]
# the first stack has a gate in each lane, the second both in the left one
STACKS = [
    Column("pfet", 1.13, [(18.15, "GA"), (18.15, "GB")], "SS1", "DS1", "MS1"),
    Column("nfet", 3.15, [(15.71, "GC"), (15.71, "GC")], "SS2", "DS2", "MS2"),
]
FINGERED = Device("MF", "nfet", {"D": "D", "G": "G", "S": "S", "B": "VSS"}, w=4.2, l=1.0, nf=4)
# two fingers one above the other, their shared diffusion contacted in a lane of its own
UPRIGHT = Column("nfet", 4.0, [(8.0, "GV"), (8.0, "GV")], "SV", "TV", "MV", links=["DV"])


def draw_with_implants(canvas, cell, column, x, label=True):
    """The column with the implant, well and lvt layer a row would give it; returns its right edge."""
    left, right = extent(KIT, column)
    x -= left
    pins = draw_column(canvas, cell, column, x, 0)
    diff = pins.diff

    def around(layer, grow):
        canvas.box(cell, layer, diff.left - grow, diff.bottom - grow, diff.right + grow, diff.top + grow)

    around("nsdm" if column.kind == "nfet" else "psdm", nm(KIT.RULES["implant_enclose_difftap"]))
    if column.kind != "nfet":
        around("nwell", nm(1.0))
    if column.kind == "pfet_lvt":
        around("lvtn", nm(KIT.MOS_RULES["lvtn_enclose_diff"]))

    if label:
        for net, pad in ((column.bottom, pins.bottom), (column.top, pins.top)):
            canvas.label(cell, "met1_label", net, pad.center().x, pad.center().y)
        # a gate net is labelled only where it has a single contact
        nets = [net for net, _, _ in pins.gates]
        for net, _, pad in pins.gates:
            if nets.count(net) == 1:
                canvas.label(cell, "met1_label", net, pad.center().x, pad.center().y)
        for net, pad in pins.links:
            canvas.label(cell, "met1_label", net, pad.center().x, pad.center().y)
    return x + right


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("mos"))
    canvas = Canvas(KIT)
    cell = canvas.cell(TOP)
    x = 0
    for column in SINGLES + STACKS + [UPRIGHT]:
        x = draw_with_implants(canvas, cell, column, x) + nm(GAP)
    holder = Cell("FINGERS", ["D", "G", "S", "VSS"], [FINGERED])
    for column in columns_of(holder, KIT).values():
        x = draw_with_implants(canvas, cell, column, x, label=False) + nm(GAP)
    canvas.layout.write(os.path.join(folder, f"{TOP}.gds"))
    return extract_devices(KIT, folder, TOP)


def touching(devices, net):
    return [device for device in devices if net in device[0][:4:2]]


def assert_size(device, kind, w, l):
    _, model, parameters = device
    assert model == KIT.MOS_MODELS[kind]
    assert parameters["w"] == pytest.approx(w, abs=1e-6)
    assert parameters["l"] == pytest.approx(l, abs=1e-6)


# Magic extraction

def test_every_device_is_extracted(extracted):
    assert len(extracted) == len(SINGLES) + 2 * len(STACKS) + FINGERED.nf + 2


@pytest.mark.parametrize("column", SINGLES, ids=lambda column: column.name)
def test_single_device_has_its_size(extracted, column):
    found = touching(extracted, column.bottom)
    assert len(found) == 1
    terminals, _, _ = found[0]
    assert {terminals[0], terminals[2]} == {column.bottom, column.top}
    assert terminals[1] == column.gates[0][1]
    assert_size(found[0], column.kind, column.w, column.gates[0][0])


@pytest.mark.parametrize("column", STACKS, ids=lambda column: column.name)
def test_stack_is_two_devices_in_series(extracted, column):
    (lower,), (upper,) = touching(extracted, column.bottom), touching(extracted, column.top)
    assert lower is not upper
    inner = ({lower[0][0], lower[0][2]} - {column.bottom}).pop()
    assert {upper[0][0], upper[0][2]} == {inner, column.top}
    assert inner not in (column.bottom, column.top) and len(touching(extracted, inner)) == 2
    for device, (length, gate) in zip((lower, upper), column.gates):
        assert_size(device, column.kind, column.w, length)
        if column.gates.count((length, gate)) == 1:
            assert device[0][1] == gate


def test_upright_fingers_share_their_contacted_link(extracted):
    (lower,), (upper,) = touching(extracted, "SV"), touching(extracted, "TV")
    assert {lower[0][0], lower[0][2]} == {"SV", "DV"} and {upper[0][0], upper[0][2]} == {"DV", "TV"}
    # GV has a contact for each gate, which only a row's tracks join, so it is labelled nowhere
    assert {lower[0][1], upper[0][1]}.isdisjoint({"SV", "DV", "TV"})
    for device in (lower, upper):
        assert_size(device, "nfet", 4.0, 8.0)
    assert len(touching(extracted, "DV")) == 2


def test_upright_link_pad_stands_in_the_lane_away_from_the_gates():
    canvas = Canvas(KIT)
    pins = draw_column(canvas, canvas.cell("x"), UPRIGHT, 0, 0)
    (net, pad), = pins.links
    assert net == "DV" and pad.left > pins.diff.right
    assert all(side == "left" and gate.right < pins.diff.left for _, side, gate in pins.gates)
    assert pins.gates[0][2].top < pad.bottom < pad.top < pins.gates[1][2].bottom
    left, right = extent(KIT, UPRIGHT)
    assert pins.bbox.left - pins.diff.left == left and pins.bbox.right - pins.diff.left == right
    mirrored = draw_column(canvas, canvas.cell("y"), replace(UPRIGHT, mirror=True), 0, 0)
    assert mirrored.links[0][1].right < mirrored.diff.left


def test_fingers_are_devices_of_a_finger_width(extracted):
    fingers = [device for device in extracted
               if device[1] == KIT.NFET_MODEL and device[2]["w"] == pytest.approx(FINGERED.w / FINGERED.nf)]
    assert len(fingers) == FINGERED.nf
    for device in fingers:
        assert_size(device, "nfet", 1.05, FINGERED.l)


# sizes at the limits

@pytest.mark.parametrize("kind, w, l, rule", [
    ("nfet", 9.0625, 1.0, r"W = 9\.0625 um is off the 0\.005 um manufacturing grid"),
    ("pfet", 1.0, 20.205, r"L = 20\.205 um is outside the model bins \(0\.15 to 20\.2 um\)"),
    ("pfet_lvt", 1.0, 0.345, r"L = 0\.345 um is outside the model bins \(0\.35 to 20\.2 um\)"),
    ("nfet", 0.415, 1.0, r"W = 0\.415 um is outside the model bins \(0\.42 to 100 um\)"),
    ("nokit", 1.0, 1.0, r"no MOS kind 'nokit' in the sky130 kit module"),
])
def test_refuses_size(kind, w, l, rule):
    message = rf"^MX \({re.escape(KIT.MOS_MODELS.get(kind, kind))}\): .*{rule}"
    with pytest.raises(LayoutError, match=message):
        check_size(KIT, kind, w, l, "MX")
    canvas = Canvas(KIT)
    with pytest.raises(LayoutError, match=message):
        draw_column(canvas, canvas.cell("x"), Column(kind, w, [(l, "G")], "S", "D", "MX"), 0, 0)


@pytest.mark.parametrize("kind, w, l", [
    ("nfet", 9.065, 1.0), ("pfet", 1.0, 20.2), ("pfet_lvt", 1.0, 0.35), ("nfet", 0.42, 1.0),
])
def test_accepts_size_at_the_limit(kind, w, l):
    canvas = Canvas(KIT)
    pins = draw_column(canvas, canvas.cell("x"), Column(kind, w, [(l, "G")], "S", "D", "MX"), 0, 0)
    assert pins.diff.width() == nm(w)


def test_refuses_links_that_do_not_fit_the_gates():
    canvas = Canvas(KIT)
    column = replace(UPRIGHT, links=["DV", "SV"])
    with pytest.raises(LayoutError, match=r"^MV: 2 gates have 1 links, not 2"):
        draw_column(canvas, canvas.cell("x"), column, 0, 0)


def test_refuses_a_link_with_gates_on_both_sides():
    canvas = Canvas(KIT)
    column = replace(UPRIGHT, gates=[(8.0, "GA"), (8.0, "GB")])
    with pytest.raises(LayoutError, match=r"^MV: gates on both sides leave no lane for its contacted links"):
        draw_column(canvas, canvas.cell("x"), column, 0, 0)


def test_refuses_three_gate_nets():
    canvas = Canvas(KIT)
    column = Column("pfet", 1.0, [(1.0, "GA"), (1.0, "GB"), (1.0, "GC")], "S", "D", "MS3")
    with pytest.raises(LayoutError, match=r"^MS3: a column can contact gates of two nets, not 3"):
        draw_column(canvas, canvas.cell("x"), column, 0, 0)
