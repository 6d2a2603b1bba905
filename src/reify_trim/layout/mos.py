"""MOS devices drawn as columns, one finger, one series stack or fingers one above another
each, and body-tap columns."""

from dataclasses import dataclass, field

import klayout.db as db

from reify_trim.layout.primitives import nm


class LayoutError(ValueError):
    pass


@dataclass
class Column:
    """One finger: a diffusion strip w um wide crossed by gates [(l, net), ...] from the
    bottom up, with the nets of its bottom and top ends."""
    kind: str
    w: float
    gates: list
    bottom: str
    top: str
    name: str = ""
    # gate contacts on the other side, so that two neighbours can share one lane
    mirror: bool = False
    # net of the diffusion between each gate and the next, bottom up: None for a stack's
    # uncontacted link, a net for a contacted strip, whose pad stands in a lane on the side
    # away from the gates; empty for a column of uncontacted links
    links: list = field(default_factory=list)


@dataclass
class ColumnPins:
    bbox: db.Box
    diff: db.Box
    bottom: db.Box
    top: db.Box
    # (net, side, met1 pad) of each gate contact, side "left" or "right"
    gates: list = field(default_factory=list)
    # (net, met1 pad) of each contacted link
    links: list = field(default_factory=list)


def check_size(kit, kind, w, l, name=""):
    """Refuse a finger the models or the drawing rules cannot take."""
    what = f"{name} ({kit.MOS_MODELS.get(kind, kind)})" if name else kit.MOS_MODELS.get(kind, kind)
    if kind not in kit.MOS_BINS:
        raise LayoutError(f"{what}: no MOS kind {kind!r} in the {kit.NAME} kit module")
    w_min, w_max, l_min, l_max = kit.MOS_BINS[kind]
    grid = kit.RULES["grid"]
    for label, value in (("W", w), ("L", l)):
        if abs(value / grid - round(value / grid)) > 1e-6:
            raise LayoutError(f"{what}: {label} = {value:g} um is off the {grid:g} um manufacturing grid")
    if not w_min <= w <= w_max:
        raise LayoutError(f"{what}: finger W = {w:g} um is outside the model bins ({w_min:g} to {w_max:g} um)")
    if not l_min <= l <= l_max:
        raise LayoutError(f"{what}: L = {l:g} um is outside the model bins ({l_min:g} to {l_max:g} um); "
                          f"draw a longer device as a series stack")
    if w < kit.RULES["difftap_width"] or l < kit.MOS_RULES["poly_width"]:
        raise LayoutError(f"{what}: W = {w:g} um or L = {l:g} um is under the diffusion or poly width rule")


class Geometry:
    """Distances of the column drawing in DBU, from the kit's rules."""

    def __init__(self, kit):
        rule = {**kit.RULES, **kit.MOS_RULES}
        self.licon = nm(rule["licon_size"])
        self.licon_space = nm(rule["licon_space"])
        self.mcon = nm(rule["mcon_size"])
        self.mcon_space = nm(rule["mcon_space"])
        self.diff_enclose = nm(rule["diff_enclose_licon"])
        self.li_enclose = nm(rule["li_enclose_licon"])
        self.met1_enclose = nm(rule["met1_enclose_mcon"])
        self.pad = nm(rule["met1_pad"])
        self.endcap = nm(rule["poly_endcap"])
        self.poly_enclose = nm(rule["poly_enclose_licon"])
        self.npc_enclose = nm(rule["npc_enclose_licon"])
        self.poly_space = nm(rule["poly_space"])
        # contacted end: licon clear of the gate and enclosed by the diffusion
        self.end = max(nm(rule["diff_past_poly"]),
                       self.diff_enclose + self.licon + nm(rule["licon_space_gate"]))
        self.end += (-self.end) % 10
        self.met1_space = nm(rule["met1_space"])
        self.li_space = nm(rule["li_space"])
        # uncontacted diffusion between two gates of a stack, and a contacted strip
        self.between = self.poly_space + 90
        self.contacted = self.licon + 2 * nm(rule["licon_space_gate"]) + 20
        # gate licon's inner edge from the diffusion: clear of the diffusion and of its implant
        self.lane_inner = max(nm(rule["poly_licon_space_diff"]),
                              nm(rule["implant_enclose_difftap"]) + 110) + 65
        self.lane = self.lane_inner + self.licon + self.poly_enclose + 50
        self.implant = nm(rule["implant_enclose_difftap"])


def links_of(column):
    """The link of each pair of neighbouring gates, None where it is not contacted."""
    links = list(column.links) or [None] * (len(column.gates) - 1)
    if len(links) != len(column.gates) - 1:
        raise LayoutError(f"{column.name}: {len(column.gates)} gates have {len(column.gates) - 1} links, "
                          f"not {len(links)}")
    return links


def gaps(geometry, column):
    return [geometry.between if link is None else geometry.contacted for link in links_of(column)]


def column_height(kit, column):
    geometry = Geometry(kit)
    lengths = [nm(length) for length, _ in column.gates]
    return 2 * end_length(geometry, column) + sum(lengths) + sum(gaps(geometry, column))


def end_length(geometry, column):
    """Diffusion past the outer gates: the contacted end, or more on a short device, so that
    its two met1 pads keep their space."""
    gates = sum(nm(length) for length, _ in column.gates) + sum(gaps(geometry, column))
    apart = max(geometry.pad + geometry.met1_space, geometry.licon + 2 * geometry.li_enclose + geometry.li_space)
    apart += 2 * geometry.diff_enclose + geometry.licon
    end = max(geometry.end, (apart - gates + 1) // 2)
    return end + (-end) % 5


def gate_sides(column):
    """left or right for each gate: the lowest gate's net on the left, another on the right."""
    nets = [net for _, net in column.gates]
    others = sorted({net for net in nets if net != nets[0]})
    if len(others) > 1:
        raise LayoutError(f"{column.name}: a column can contact gates of two nets, not {len(others) + 1}")
    sides = ["left" if net == nets[0] else "right" for net in nets]
    if column.mirror:
        sides = ["right" if side == "left" else "left" for side in sides]
    return sides


def link_side(column):
    """The side of a column's contacted links, away from its gates; None without any."""
    if not any(link is not None for link in links_of(column)):
        return None
    sides = set(gate_sides(column))
    if len(sides) > 1:
        raise LayoutError(f"{column.name}: gates on both sides leave no lane for its contacted links")
    return "right" if sides == {"left"} else "left"


def lane_sides(column):
    """The sides of a column that hold a lane, of gate contacts or of link pads."""
    return set(gate_sides(column)) | ({link_side(column)} - {None})


def shared_lane(kit):
    """Distance between the diffusions of two columns whose gates meet in one lane, in DBU."""
    geometry = Geometry(kit)
    return 2 * geometry.lane_inner + geometry.licon


def extent(kit, column):
    """(left, right) of the column's drawing about its diffusion's left edge, in DBU."""
    geometry = Geometry(kit)
    sides = lane_sides(column)
    width = nm(column.w)
    left = geometry.lane if "left" in sides else geometry.endcap
    right = geometry.lane if "right" in sides else geometry.endcap
    return -left, width + right


def draw_column(canvas, cell, column, x, y):
    """Draw the column with its diffusion's lower-left corner at (x, y); returns its pins.

    Implants, wells and the lvt layer are the caller's, because a row shares them."""
    kit = canvas.kit
    for length, _ in column.gates:
        check_size(kit, column.kind, column.w, length, column.name)
    if not column.gates:
        raise LayoutError(f"{column.name}: a column needs at least one gate")
    geometry = Geometry(kit)
    sides = gate_sides(column)
    width = nm(column.w)
    height = column_height(kit, column)
    diff = db.Box(x, y, x + width, y + height)
    canvas.box(cell, "diff", diff.left, diff.bottom, diff.right, diff.top)

    bottom = _end_contacts(canvas, cell, geometry, x, width, y + geometry.diff_enclose)
    top = _end_contacts(canvas, cell, geometry, x, width, y + height - geometry.diff_enclose - geometry.licon)

    gates, links = [], []
    link_lane = link_side(column)
    gate_y = y + end_length(geometry, column)
    for index, ((length, net), side) in enumerate(zip(column.gates, sides)):
        length = nm(length)
        gates.append((net, side, _gate(canvas, cell, geometry, diff, gate_y, length, side)))
        gate_y += length
        if index + 1 < len(column.gates):
            gap = gaps(geometry, column)[index]
            link = links_of(column)[index]
            if link is not None:
                links.append((link, _link(canvas, cell, geometry, diff, gate_y + (gap - geometry.licon) // 2,
                                          link_lane)))
            gate_y += gap

    left, right = extent(kit, column)
    pads = [bottom, top] + [pad for _, _, pad in gates] + [pad for _, pad in links]
    bbox = db.Box(x + left, min(pad.bottom for pad in pads + [diff]), x + right,
                  max(pad.top for pad in pads + [diff]))
    return ColumnPins(bbox=bbox, diff=diff, bottom=bottom, top=top, gates=gates, links=links)


def _link(canvas, cell, geometry, diff, licon_bottom, side):
    """Licons across the diffusion between two gates, li out to the lane on `side`, and an
    mcon and met1 pad there, where the gates of the other side leave the lane free."""
    licon_bottom -= licon_bottom % 5
    inner = diff.width() - 2 * geometry.diff_enclose
    if inner < geometry.licon:
        raise LayoutError(f"diffusion {diff.width() / 1000:g} um wide cannot hold a {geometry.licon / 1000:g} um licon")
    canvas.cuts(cell, "licon", geometry.licon, geometry.licon_space, diff.left + geometry.diff_enclose,
                licon_bottom, diff.right - geometry.diff_enclose, licon_bottom + geometry.licon)
    licon = geometry.licon
    if side == "right":
        lane_left = diff.right + geometry.lane_inner
    else:
        lane_left = diff.left - geometry.lane_inner - licon
    li = geometry.li_enclose
    canvas.box(cell, "li", min(lane_left, diff.left + geometry.diff_enclose) - li, licon_bottom - li,
               max(lane_left + licon, diff.right - geometry.diff_enclose) + li, licon_bottom + licon + li)
    canvas.box(cell, "mcon", lane_left, licon_bottom, lane_left + licon, licon_bottom + licon)
    centre_x = lane_left + licon // 2
    centre_x -= centre_x % 5
    half = geometry.pad // 2
    pad = db.Box(centre_x - half, licon_bottom + licon // 2 - half, centre_x + half, licon_bottom + licon // 2 + half)
    canvas.box(cell, "met1", pad.left, pad.bottom, pad.right, pad.top)
    return pad


def _end_contacts(canvas, cell, geometry, x, width, licon_bottom):
    """A row of licons across the diffusion at one end, li over them, mcons and a met1 pad."""
    inner = width - 2 * geometry.diff_enclose
    if inner < geometry.licon:
        raise LayoutError(f"diffusion {width / 1000:g} um wide cannot hold a {geometry.licon / 1000:g} um licon")
    count = canvas.cuts(cell, "licon", geometry.licon, geometry.licon_space, x + geometry.diff_enclose,
                        licon_bottom, x + width - geometry.diff_enclose, licon_bottom + geometry.licon)
    if count == 0:
        raise LayoutError(f"no licon fits a diffusion {width / 1000:g} um wide")
    li_left = x + geometry.diff_enclose - geometry.li_enclose
    li_right = x + width - geometry.diff_enclose + geometry.li_enclose
    canvas.box(cell, "li", li_left, licon_bottom - geometry.li_enclose, li_right,
               licon_bottom + geometry.licon + geometry.li_enclose)

    # met1 pad over the licon row, at least a pad wide, and mcons inside it
    centre_x = x + width // 2
    centre_x -= centre_x % 5
    half = max(geometry.pad // 2, inner // 2)
    half -= half % 5
    centre_y = licon_bottom + geometry.licon // 2
    pad = db.Box(centre_x - half, centre_y - geometry.pad // 2, centre_x + half, centre_y + geometry.pad // 2)
    canvas.box(cell, "met1", pad.left, pad.bottom, pad.right, pad.top)
    enclose = geometry.met1_enclose
    canvas.cuts(cell, "mcon", geometry.mcon, geometry.mcon_space, max(pad.left + enclose, li_left),
                licon_bottom, min(pad.right - enclose, li_right), licon_bottom + geometry.mcon)
    return pad


def _gate(canvas, cell, geometry, diff, gate_y, length, side):
    """The gate strip across the diffusion and its contact in the lane on `side`."""
    centre_y = gate_y + length // 2
    centre_y -= centre_y % 5
    licon = geometry.licon
    if side == "left":
        licon_right = diff.left - geometry.lane_inner
        licon_left = licon_right - licon
        strip_left = licon_left - geometry.poly_enclose
        strip_right = diff.right + geometry.endcap
    else:
        licon_left = diff.right + geometry.lane_inner
        licon_right = licon_left + licon
        strip_left = diff.left - geometry.endcap
        strip_right = licon_right + geometry.poly_enclose
    canvas.box(cell, "poly", strip_left, gate_y, strip_right, gate_y + length)

    licon_bottom = centre_y - licon // 2
    licon_bottom -= licon_bottom % 5
    # the poly pad around the licon, for gates shorter than it
    enclose = geometry.poly_enclose
    pad_left = licon_left - enclose
    pad_right = licon_right + enclose
    canvas.box(cell, "poly", pad_left, licon_bottom - enclose, pad_right, licon_bottom + licon + enclose)
    canvas.box(cell, "licon", licon_left, licon_bottom, licon_right, licon_bottom + licon)
    npc = geometry.npc_enclose
    canvas.box(cell, "npc", licon_left - npc, licon_bottom - npc, licon_right + npc, licon_bottom + licon + npc)
    li = geometry.li_enclose
    canvas.box(cell, "li", licon_left - li, licon_bottom - li, licon_right + li, licon_bottom + licon + li)
    canvas.box(cell, "mcon", licon_left, licon_bottom, licon_right, licon_bottom + licon)
    centre_x = licon_left + licon // 2
    centre_x -= centre_x % 5
    half = geometry.pad // 2
    pad = db.Box(centre_x - half, licon_bottom + licon // 2 - half, centre_x + half,
                 licon_bottom + licon // 2 + half)
    canvas.box(cell, "met1", pad.left, pad.bottom, pad.right, pad.top)
    return pad


def draw_tap_column(canvas, cell, kind, height, x, y):
    """A body tap up a row, licons along its length and met1 over them; kind "n" or "p".

    Its implant is drawn here, as the tap sits among device columns of the other implant."""
    geometry = Geometry(canvas.kit)
    enclose = canvas.rule("difftap_enclose_licon")
    width = geometry.licon + 2 * enclose
    tap = db.Box(x, y, x + width, y + height)
    canvas.box(cell, "tap", tap.left, tap.bottom, tap.right, tap.top)
    implant = geometry.implant
    canvas.box(cell, "nsdm" if kind == "n" else "psdm", tap.left - implant, tap.bottom - implant,
               tap.right + implant, tap.top + implant)

    # contacts along the tap, li and met1 over its whole length
    pitch = nm(0.51)
    canvas.cuts(cell, "licon", geometry.licon, pitch - geometry.licon, x + enclose, y + enclose,
                x + enclose + geometry.licon, y + height - enclose)
    li = geometry.li_enclose
    canvas.box(cell, "li", x + enclose - li, y + enclose - li, x + enclose + geometry.licon + li,
               y + height - enclose + li)
    canvas.cuts(cell, "mcon", geometry.mcon, pitch - geometry.mcon, x + enclose, y + enclose,
                x + enclose + geometry.mcon, y + height - enclose)
    centre_x = x + width // 2
    centre_x -= centre_x % 5
    half = geometry.pad // 2
    strip = db.Box(centre_x - half, y + enclose - geometry.met1_enclose, centre_x + half,
                   y + height - enclose + geometry.met1_enclose)
    canvas.box(cell, "met1", strip.left, strip.bottom, strip.right, strip.top)
    bottom = db.Box(strip.left, strip.bottom, strip.right, strip.bottom + geometry.pad)
    top = db.Box(strip.left, strip.top - geometry.pad, strip.right, strip.top)
    left, right = tap_extent(canvas.kit)
    bbox = db.Box(x + left, min(tap.bottom, strip.bottom), x + right, max(tap.top, strip.top))
    return ColumnPins(bbox=bbox, diff=tap, bottom=bottom, top=top)


def tap_extent(kit):
    """(left, right) of a tap column about its tap's left edge, in DBU, with room for the
    implant of the other kind beside it."""
    width = nm(kit.RULES["licon_size"]) + 2 * nm(kit.RULES["difftap_enclose_licon"])
    return -nm(0.3), width + nm(0.3)
