"""The xhigh_po poly resistor, body along y, with a licon slot head at each end."""

import math
from dataclasses import dataclass
from numbers import Real

import klayout.db as db

from reify_trim.layout.primitives import nm


@dataclass
class ResistorPins:
    bbox: db.Box
    # met1 pads of the bottom and top heads
    ends: tuple


def _on_grid(value_um):
    return abs(value_um * 200.0 - round(value_um * 200.0)) < 1e-6


def _check(kit, w_um, l_um, x, y):
    device = kit.RES_MODEL
    for name, value in (("width", w_um), ("length", l_um)):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ValueError(f"{device}: {name} {value!r} is not a number of um")
    widths = ", ".join(f"{width:g}" for width in kit.RES_WIDTHS)
    if nm(w_um) not in {nm(width) for width in kit.RES_WIDTHS} or not _on_grid(w_um):
        raise ValueError(f"{device}: width {w_um:g} um is not one of the kit widths {widths} um (rpm.1b to rpm.1f)")
    if not _on_grid(l_um):
        raise ValueError(f"{device}: length {l_um:g} um is off the {kit.RULES['grid']:g} um grid (x.1b)")
    shortest = kit.RES_RULES["min_length"]
    if nm(l_um) < nm(shortest):
        raise ValueError(f"{device}: length {l_um:g} um is under the {shortest:g} um minimum, "
                         f"below which the body is narrower than P+ poly.1a allows")
    if x % 5 or y % 5:
        raise ValueError(f"{device}: corner ({x}, {y}) nm is off the {kit.RULES['grid']:g} um grid (x.1b)")


def body_offset(kit, w_um):
    """x of the body's left edge past the left edge of the resistor's bbox, in DBU."""
    urpm_width = max(nm(kit.RES_RULES["urpm_width"]), nm(w_um) + 2 * nm(kit.RES_RULES["urpm_enclose_poly"]))
    return (urpm_width - nm(w_um)) // 10 * 5


def bridge(canvas, cell, w_um, l_um, body_right, body_left, y):
    """psdm, npc and urpm across the gap between two bodies at the poly space, whose own
    layers would stand closer than their spacing rules allow; y is the resistors' bbox bottom."""
    rule = {name: nm(value) for name, value in canvas.kit.RES_RULES.items()}
    bottom = y + rule["urpm_enclose_poly"]
    top = bottom + 2 * (rule["slot_length"] + rule["poly_enclose_slot"]) + nm(l_um)
    for layer in ("psdm", "npc", "urpm"):
        enclose = rule[f"{layer}_enclose_poly"]
        canvas.box(cell, layer, body_right, bottom - enclose, body_left, top + enclose)


def draw_xhigh_po(canvas, cell, w_um, l_um, x, y):
    """Draw one resistor with (x, y) as the lower-left corner of its bbox, in DBU."""
    kit = canvas.kit
    _check(kit, w_um, l_um, x, y)
    rule = {name: nm(value) for name, value in kit.RES_RULES.items()}
    width = nm(w_um)
    length = nm(l_um)
    slots = next(count for size, count in kit.RES_WIDTHS.items() if nm(size) == width)

    # implant outline and poly
    grow = rule["urpm_enclose_poly"]
    urpm_width = max(rule["urpm_width"], width + 2 * grow)
    left = x + (urpm_width - width) // 10 * 5
    right = left + width
    head = rule["slot_length"] + rule["poly_enclose_slot"]
    bottom = y + grow
    top = bottom + 2 * head + length
    poly = db.Box(left, bottom, right, top)
    canvas.box(cell, "poly", left, bottom, right, top)
    canvas.box(cell, "poly_res", left, bottom + head, right, top - head)
    for layer in ("psdm", "npc"):
        enclose = rule[f"{layer}_enclose_poly"]
        canvas.region(cell, layer, db.Region(poly.enlarged(enclose, enclose)))
    bbox = db.Box(x, y, x + urpm_width, top + grow)
    canvas.box(cell, "urpm", bbox.left, bbox.bottom, bbox.right, bbox.top)

    # heads: slots, li, mcons and the met1 pad
    ends = []
    for slot_bottom in (bottom + rule["poly_enclose_slot"], top - head):
        slot_top = slot_bottom + rule["slot_length"]
        pitch = rule["slot_width"] + rule["slot_space"]
        span = slots * pitch - rule["slot_space"]
        slot_left = left + (width - span) // 10 * 5
        for index in range(slots):
            x0 = slot_left + index * pitch
            canvas.box(cell, "licon", x0, slot_bottom, x0 + rule["slot_width"], slot_top)
        li = canvas.rule("li_enclose_licon")
        pad = db.Box(left, slot_bottom - li, right, slot_top + li)
        canvas.box(cell, "li", pad.left, pad.bottom, pad.right, pad.top)
        inset = canvas.rule("met1_enclose_mcon")
        canvas.mcons(cell, pad.left + inset, pad.bottom + inset, pad.right - inset, pad.top - inset)
        canvas.box(cell, "met1", pad.left, pad.bottom, pad.right, pad.top)
        ends.append(pad)

    return ResistorPins(bbox=bbox, ends=tuple(ends))
