"""Q1 and Q2 of the bias loop in a row of their own, between dummies, inside a p-tap guard ring."""

from dataclasses import dataclass, field

import klayout.db as db

from reify_trim.layout.mos import LayoutError
from reify_trim.layout.pnp import PnpUnit
from reify_trim.layout.primitives import nm

# Q1 and Q2 are one unit each, so no common centroid is possible. In this row each sees a
# dummy on its outer side, the other on its inner side and the guard ring at the same
# distance above and below, which gives both the same surroundings at a third of the area
# of a full ring of dummies.
ROW = ("dummy", "Q1", "Q2", "dummy")
EMITTER_NETS = {"Q1": "E1", "Q2": "B"}
BASE_NET = "QB"
SUPPLY_NET = "VSS"

RING_GAP = 0.30
PAD_CLEARANCE = 0.30
# emitter via above the emitter's centre
EMITTER_VIA_RISE = 1.20
# QB's via sits this far right along Q2's base ring, so its pad clears B's in x
BASE_VIA_SHIFT = 1.50

LAYERS = ("nwell", "diff", "tap", "psdm", "nsdm", "licon", "li", "mcon", "met1", "via1", "met2", "pnp_marker")
RULES = ("licon_size", "licon_space", "difftap_enclose_licon", "li_enclose_licon", "mcon_size", "mcon_space",
         "met1_enclose_mcon", "via1_size", "met1_enclose_via1", "met2_enclose_via1", "implant_enclose_difftap")


@dataclass
class PairPins:
    bbox: db.Box
    # (net, met1 pad, down): a pad on the bbox's bottom edge when down, else on its top edge
    terminals: list = field(default_factory=list)


def _check(canvas, cell):
    kit = canvas.kit
    name = getattr(kit, "NAME", "given")
    layers = [layer for layer in LAYERS if layer not in getattr(kit, "LAYERS", {})]
    rules = [rule for rule in RULES if rule not in getattr(kit, "RULES", {})]
    if layers or rules:
        missing = [f"layer {layer}" for layer in layers] + [f"rule {rule}" for rule in rules]
        raise LayoutError(f"{cell.name}: the PNP pair cannot be drawn, the {name} kit module has no "
                          f"{', '.join(missing)}")
    if not hasattr(kit, "PNP_EMITTER"):
        raise LayoutError(f"{cell.name}: the {name} kit module gives no PNP_EMITTER size")
    for suffix in ("pnp", "pnp_dummy", "pnp_qb"):
        if canvas.layout.cell(f"{cell.name}_{suffix}") is not None:
            raise LayoutError(f"{cell.name}: a PNP pair is already drawn in it ({cell.name}_{suffix} exists)")


def _via_pad(canvas, x, y):
    """The met1 square that canvas.via1 draws around a via centred on (x, y)."""
    half = canvas.rule("via1_size") // 2
    half -= half % 5
    grow = canvas.rule("met1_enclose_via1")
    left, bottom = x - half - grow, y - half - grow
    size = canvas.rule("via1_size") + 2 * grow
    return db.Box(left, bottom, left + size, bottom + size)


def draw(canvas, cell):
    _check(canvas, cell)
    unit = PnpUnit(canvas)

    # unit cells: Q1's base on the collector, the dummy's emitter on its base, Q2's base apart
    joined = canvas.cell(f"{cell.name}_pnp")
    unit.draw(joined)
    dummy = canvas.cell(f"{cell.name}_pnp_dummy")
    dummy.insert(db.CellInstArray(joined.cell_index(), db.Trans()))
    unit.tie_emitter(dummy)
    split = canvas.cell(f"{cell.name}_pnp_qb")
    unit.draw(split, join_base=False)

    # the row
    children = {"dummy": dummy, "Q1": joined, "Q2": split}
    centre = {}
    for column, role in enumerate(ROW):
        x = column * unit.pitch + unit.half
        cell.insert(db.CellInstArray(children[role].cell_index(), db.Trans(x, unit.half)))
        centre[role] = x
    width, height = len(ROW) * unit.pitch, unit.pitch
    array = db.Box(0, 0, width, height)

    # guard ring, strapped to every collector ring
    gap = nm(RING_GAP)
    guard_inner = array.enlarged(gap, gap)
    metal_outer = canvas.guard_ring(cell, guard_inner, "p")
    canvas.region(cell, "psdm", db.Region(guard_inner) - db.Region(array))
    band = canvas.rule("mcon_size") + 2 * canvas.rule("met1_enclose_mcon")
    metal_inner = metal_outer.enlarged(-band, -band)
    half_strap = unit.strap // 2
    reach = nm(0.01)
    for column in range(len(ROW)):
        x = column * unit.pitch + unit.half
        canvas.box(cell, "met1", x - half_strap, metal_inner.bottom - reach, x + half_strap, 0)
        canvas.box(cell, "met1", x - half_strap, height, x + half_strap, metal_inner.top + reach)
    canvas.box(cell, "met1", metal_inner.left - reach, unit.half - half_strap, 0, unit.half + half_strap)
    canvas.box(cell, "met1", width, unit.half - half_strap, metal_inner.right + reach, unit.half + half_strap)

    # pads beyond the ring
    pad_half = _via_pad(canvas, 0, 0).width() // 2
    top_y = metal_outer.top + nm(PAD_CLEARANCE) + pad_half
    bottom_y = metal_outer.bottom - nm(PAD_CLEARANCE) - pad_half
    terminals = []

    # emitters and QB out on met2
    def route(net, x, y, down):
        pad_y = bottom_y if down else top_y
        canvas.via1(cell, x, y)
        canvas.via1(cell, x, pad_y)
        canvas.box(cell, "met2", x - pad_half, min(y, pad_y) - pad_half, x + pad_half, max(y, pad_y) + pad_half)
        terminals.append((net, _via_pad(canvas, x, pad_y), down))

    for role, net in EMITTER_NETS.items():
        route(net, centre[role], unit.half + nm(EMITTER_VIA_RISE), False)
    route(BASE_NET, centre["Q2"] + nm(BASE_VIA_SHIFT), unit.half - unit.base_track, True)

    # VSS tab off the ring
    x = width // 2
    pad = _via_pad(canvas, x, bottom_y)
    canvas.box(cell, "met1", pad.left, pad.bottom, pad.right, metal_inner.bottom)
    terminals.append((SUPPLY_NET, pad, True))

    ring = unit.tap_width + canvas.rule("implant_enclose_difftap")
    bbox = guard_inner.enlarged(ring, ring)
    for _, pad, _ in terminals:
        bbox += pad
    return PairPins(bbox=bbox, terminals=terminals)
