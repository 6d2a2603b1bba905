import itertools
import types
from collections import Counter

import klayout.db as db
import pytest

from reify_trim import kit as kits
from reify_trim.layout import pnp_pair
from reify_trim.layout.mos import LayoutError
from reify_trim.layout.pnp import PnpUnit
from reify_trim.layout.primitives import Canvas

from magic_extraction import extract_devices

KIT = kits.load("sky130")
TOP = "pnp_pair"
CONDUCTORS = ("diff", "tap", "licon", "li", "mcon", "met1", "via1", "met2")


@pytest.fixture(scope="module")
def drawn():
    canvas = Canvas(KIT)
    top = canvas.cell(TOP)
    pins = pnp_pair.draw(canvas, top)
    return canvas, top, pins


def probe(canvas, top):
    """Net of a point on a layer, with every contact layer joined as drawn."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(canvas.layout, top, []))
    layers = {name: l2n.make_layer(canvas.layer(name), name) for name in CONDUCTORS}
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for lower, upper in (("diff", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"),
                         ("mcon", "met1"), ("met1", "via1"), ("via1", "met2")):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    def net(layer, x, y):
        found = l2n.probe_net(layers[layer], db.Point(x, y))
        assert found is not None, f"nothing on {layer} at ({x}, {y})"
        return found.cluster_id
    return net


def test_pads_sit_on_the_edge_and_apart(drawn):
    _, top, pins = drawn
    assert pins.bbox == top.bbox()
    assert Counter(net for net, _, _ in pins.terminals) == {"E1": 1, "B": 1, "QB": 1, "VSS": 1}
    for net, pad, down in pins.terminals:
        assert pad.width() >= 320 and pad.height() >= 320, net
        assert (pad.bottom == pins.bbox.bottom) if down else (pad.top == pins.bbox.top), net
    for (_, one, _), (_, other, _) in itertools.combinations(pins.terminals, 2):
        assert abs(one.center().x - other.center().x) >= 1200


def test_each_pad_reaches_its_own_terminal(drawn):
    canvas, top, pins = drawn
    net = probe(canvas, top)
    unit = PnpUnit(canvas)
    centre = {role: column * unit.pitch + unit.half for column, role in enumerate(pnp_pair.ROW)}
    pad = {name: box.center() for name, box, _ in pins.terminals}
    at_pad = {name: net("met1", point.x, point.y) for name, point in pad.items()}
    assert len(set(at_pad.values())) == 4

    y = unit.half
    assert net("diff", centre["Q1"], y) == at_pad["E1"]
    assert net("diff", centre["Q2"], y) == at_pad["B"]
    # Q2's base ring is on QB alone; Q1's base and collector rings are on VSS
    assert net("tap", centre["Q2"], y - unit.base_track) == at_pad["QB"]
    assert net("tap", centre["Q2"] + unit.collector_inner + 100, y) == at_pad["VSS"]
    assert net("tap", centre["Q1"], y - unit.base_track) == at_pad["VSS"]


def test_extracts_the_pair_and_two_dummies(drawn, tmp_path):
    canvas, top, pins = drawn
    layout = db.Layout()
    layout.assign(canvas.layout)
    labelled = layout.cell(TOP)
    for name, pad, _ in pins.terminals:
        labelled.shapes(layout.layer(*KIT.LAYERS["met1_label"])).insert(db.Text(name, db.Trans(pad.center())))
    layout.write(str(tmp_path / f"{TOP}.gds"))
    found = Counter((tuple(pins), model) for pins, model, _ in extract_devices(KIT, str(tmp_path), TOP))
    # collector, base, emitter
    model = KIT.PNP_MODEL
    assert found == {(("VSS", "VSS", "E1"), model): 1, (("VSS", "QB", "B"), model): 1,
                     (("VSS", "VSS", "VSS"), model): 2}


def test_a_kit_module_without_the_marker_layer_is_refused():
    layers = {name: value for name, value in KIT.LAYERS.items() if name != "pnp_marker"}
    broken = types.SimpleNamespace(**{**vars(KIT), "LAYERS": layers})
    canvas = Canvas(broken)
    with pytest.raises(LayoutError, match="the sky130 kit module has no layer pnp_marker"):
        pnp_pair.draw(canvas, canvas.cell(TOP))
