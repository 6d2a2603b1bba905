"""Rows of device columns routed over the devices: met2 tracks inside each row, met3 trunks
between rows, rings around blocks."""

from dataclasses import dataclass, field, replace

import klayout.db as db

from reify_trim.layout import mos, resistor
from reify_trim.layout.primitives import nm

TRACK_PITCH = 0.5
STUB = 0.32
COLUMN_SPACE = 0.35
# implants and lvtn of neighbouring rows keep their 0.38 um space, resistor implants 0.84 um
ROW_GAP = 0.85
# the longest stretch of diffusion between body taps in a row (latch-up rules ask for a
# tap within 15 um of every diffusion)
TAP_EVERY = 24.0
RING_MARGIN = 0.75
# past a block's outermost ring: its well's 0.215 um, and the n-well space to the next block
RING_OUTSIDE = 0.25
BLOCK_SPACE = 1.3
# met3 trunks: a via2 pad (0.33 um) beside a trunk keeps the 0.3 um met3 space
TRUNK_PITCH = 0.65
TRUNK_WIDTH = 0.33
# a bottom contact's stub stops this far below its column's top pad
STUB_CLEARANCE = 0.3
GUARD_GAP = 0.6
# beyond the n-well space between the wells of two nested n-tap rings: each well reaches
# 0.215 um past its tap, and the metal ends 0.06 um inside the tap
WELL_GAP = 0.55


class FloorError(ValueError):
    pass


@dataclass
class Resistor:
    w: float
    l: float
    bottom: str
    top: str
    name: str = ""


@dataclass
class Row:
    units: list
    tap: str | None = None      # "n" or "p": body taps of this kind up the row
    body: str | None = None     # the taps' net
    implant: str | None = None  # psdm or nsdm over the device columns
    lvt: bool = False
    # most MOS diffusion between body taps, um
    tap_every: float = TAP_EVERY


@dataclass
class Block:
    rows: list
    # rings from the inside out, as (kind, net)
    rings: list = field(default_factory=list)
    # net of the n-well under the whole block, if any
    well: str | None = None


@dataclass
class Macro:
    """A cell drawn elsewhere in the same layout, placed as a row; its terminals are
    (net, met1 pad, down) on its top edge or, with down true, its lower edge, and a band of
    tracks above or below it reaches them."""
    cell: db.Cell
    terminals: list
    bbox: db.Box


@dataclass
class Terminal:
    net: str
    x: int
    pad: db.Box
    # bottom or top contact of a column, gate, contacted link, tap strip, or macro pin
    kind: str
    # a bottom contact's track must stay under this y (its column's top pad)
    limit: int | None = None


# columns from the schematic

def columns_of(cell, kit, split=None, elsewhere=(), stacked=()):
    """Unit name -> Column or Resistor. Series chains of one kind through nets that nothing
    else touches become one column; a device of nf fingers gives NAME#0 to NAME#nf-1.

    split maps a stack's stem to the most gates in one column: the stack then becomes
    columns that turn back and forth, named STEM@0, STEM@1 and so on, and STEM names them
    all in a placement plan. A device named in stacked has its fingers one above another in
    one column NAME, source at the bottom and drain and source in turn up the column. Devices
    named in elsewhere are drawn by a macro."""
    split = dict(split or {})
    stacked = set(stacked)
    devices = {device.name: device for device in cell.devices}
    touches = {}
    for device in cell.devices:
        for pin, net in device.pins.items():
            touches.setdefault(net, []).append((device.name, pin))

    def inner(net):
        users = touches[net]
        return (net not in cell.ports and len(users) == 2 and all(pin in "SD" for _, pin in users)
                and len({devices[name].kind for name, _ in users}) == 1
                and devices[users[0][0]].kind in ("pfet", "pfet_lvt", "nfet"))

    units = {}
    seen = set()
    for device in cell.devices:
        if device.name in seen or device.name in elsewhere:
            continue
        if device.kind == "res":
            units[device.name] = Resistor(device.w, device.l, device.pins["P"], device.pins["M"], device.name)
            seen.add(device.name)
            continue
        if device.kind not in ("pfet", "pfet_lvt", "nfet"):
            raise FloorError(f"{cell.name}: {device.name} of kind {device.kind} has no column drawing")
        if device.name in stacked:
            stacked.discard(device.name)
            width = round(device.w / device.nf, 6)
            ends = [device.pins["S"] if index % 2 == 0 else device.pins["D"] for index in range(device.nf + 1)]
            units[device.name] = mos.Column(device.kind, width, [(device.l, device.pins["G"])] * device.nf,
                                            ends[0], ends[-1], device.name, links=ends[1:-1])
            seen.add(device.name)
            continue
        if device.nf > 1:
            width = round(device.w / device.nf, 6)
            for finger in range(device.nf):
                units[f"{device.name}#{finger}"] = mos.Column(
                    device.kind, width, [(device.l, device.pins["G"])], device.pins["S"], device.pins["D"],
                    f"{device.name}#{finger}")
            seen.add(device.name)
            continue
        chain = _chain(device, devices, touches, inner)
        seen.update(member.name for member, _ in chain)
        ends = _ends(chain)
        gates = [(member.l, member.pins["G"]) for member, _ in chain]
        widths = {member.w for member, _ in chain}
        if len(widths) > 1:
            raise FloorError(f"{cell.name}: the series chain {'+'.join(m.name for m, _ in chain)} mixes widths")
        width = widths.pop()
        stems = _stack_stems([member.name for member, _ in chain])
        folded = next((stem for stem in stems if stem in split), None)
        if folded is not None:
            pieces = _fold(device.kind, width, chain, split.pop(folded), folded)
            for index, piece in enumerate(pieces):
                units[f"{folded}@{index}"] = piece
            units[folded] = [f"{folded}@{index}" for index in range(len(pieces))]
            continue
        column = mos.Column(device.kind, width, gates, ends[0], ends[1],
                            "+".join(member.name for member, _ in chain))
        for member, _ in chain:
            units[member.name] = column
        for stem in stems:
            units.setdefault(stem, column)
    if split:
        raise FloorError(f"{cell.name}: no stack named {', '.join(sorted(split))} to fold")
    if stacked:
        raise FloorError(f"{cell.name}: no device named {', '.join(sorted(stacked))} to stack its fingers")
    return units


def _fold(kind, width, chain, most, stem):
    """Columns of at most `most` gates along a chain, every other one upside down, so that
    each link sits at the same end of two neighbouring columns."""
    if not isinstance(most, int) or isinstance(most, bool) or most < 1:
        raise FloorError(f"{stem}: a column holds a whole number of gates, not {most!r}")
    nodes = [chain[0][0].pins[chain[0][1]]]
    for member, low in chain:
        nodes.append(member.pins["D" if low == "S" else "S"])
    gates = [(member.l, member.pins["G"]) for member, _ in chain]
    pieces = []
    for index, start in enumerate(range(0, len(chain), most)):
        stop = min(start + most, len(chain))
        part = gates[start:stop]
        bottom, top = nodes[start], nodes[stop]
        if index % 2:
            part, bottom, top = part[::-1], top, bottom
        pieces.append(mos.Column(kind, width, part, bottom, top, f"{stem}@{index}"))
    return pieces


def _chain(start, devices, touches, inner):
    """The series chain through `start`, bottom first, as (device, the pin at its lower end)."""
    def neighbour(device, pin):
        net = device.pins[pin]
        if not inner(net):
            return None
        (first, first_pin), (second, second_pin) = touches[net]
        other, other_pin = (second, second_pin) if first == device.name and first_pin == pin else (first, first_pin)
        return devices[other], other_pin

    # walk down from `start` through its S side to the chain's end
    device, low = start, "S"
    visited = {start.name}
    while True:
        step = neighbour(device, low)
        if step is None or step[0].name in visited:
            break
        device, pin = step
        visited.add(device.name)
        low = "D" if pin == "S" else "S"
    chain = []
    visited = set()
    while device is not None and device.name not in visited:
        visited.add(device.name)
        chain.append((device, low))
        high = "D" if low == "S" else "S"
        step = neighbour(device, high)
        if step is None:
            break
        device, low = step
    return chain


def _ends(chain):
    (first, low), (last, last_low) = chain[0], chain[-1]
    return first.pins[low], last.pins["D" if last_low == "S" else "S"]


def _stack_stems(names):
    """The names of the stacks in a chain: NAME for NAME_0, NAME_1 and so on, so a placement
    plan can name a stacked device as one (MT_0 for MT_0_0 to MT_0_2, MP3 for MP3_0 and MP3_1
    below the cascode MP5)."""
    stems = [name.rsplit("_", 1)[0] for name in names if "_" in name]
    return sorted({stem for stem in stems if stems.count(stem) > 1})


# drawing

class Floor:
    """Blocks stacked from the bottom, rows stacked inside each block. A row keeps its own nets
    on met2 tracks over its devices: bottom contacts rise to tracks in the lower part of the
    row, top contacts drop to tracks in the upper part, and gates and taps join either. A net
    with more than one track, a ring net and a port run on met3 trunks over the rows."""

    def __init__(self, canvas, top, units, ports):
        self.canvas = canvas
        self.kit = canvas.kit
        self.top = top
        self.units = units
        self.ports = list(ports)
        self.trunks = {}

    def draw(self, blocks, guard=None, reach=()):
        """Draw the blocks; guard names the net of a p-tap ring around everything, and every
        net in reach gets a trunk from the bottom of the drawing to its top."""
        placed = [[self._row(block_index, row_index, row) for row_index, row in enumerate(block.rows)]
                  for block_index, block in enumerate(blocks)]

        # blocks and rows from the bottom up, every row centred on one axis
        axis = max(bbox.width() for rows in placed for _, _, bbox, _ in rows) // 2
        y = 0
        bands = []
        block_boxes = []
        for block_index, (block, rows) in enumerate(zip(blocks, placed)):
            y += self.ring_space(block) + nm(RING_MARGIN)
            bottom = y
            boxes = []
            for row_index, (row_cell, terminals, bbox, macro) in enumerate(rows):
                if row_index:
                    y += nm(ROW_GAP)
                below = [t for t in terminals if t.kind == "macro down"]
                if below:
                    # a band under the macro for the pins on its lower edge
                    first = y + nm(TRACK_PITCH) // 2
                    y = first + len({t.net for t in below}) * nm(TRACK_PITCH) + nm(ROW_GAP)
                shift = y - bbox.bottom
                offset = axis - bbox.center().x
                offset -= offset % 5
                move = db.Vector(offset, shift)
                self.top.insert(db.CellInstArray(row_cell.cell_index(), db.Trans(move)))
                moved = [Terminal(t.net, t.x + offset, t.pad.moved(move), t.kind,
                                  None if t.limit is None else t.limit + shift) for t in terminals]
                y = bbox.top + shift
                placed_box = bbox.moved(move)
                boxes.append(placed_box)
                if below:
                    bands.append(_Band([t for t in moved if t.kind == "macro down"], placed_box, first, "down"))
                if macro:
                    above = [t for t in moved if t.kind == "macro"]
                    first = y + nm(ROW_GAP) + nm(TRACK_PITCH) // 2
                    y = first + len({t.net for t in above}) * nm(TRACK_PITCH)
                    bands.append(_Band(above, placed_box, first, "up"))
                else:
                    bands.append(_Band(moved, placed_box, None, None))
            left = min(box.left for box in boxes)
            right = max(box.right for box in boxes)
            inner = db.Box(left, bottom, right, y).enlarged(nm(RING_MARGIN), nm(RING_MARGIN))
            block_boxes.append(inner)
            y = inner.top + self.ring_space(block) + nm(BLOCK_SPACE)

        rings = []
        for block, inner in zip(blocks, block_boxes):
            rings += self._rings(block, inner)
        guard_box = None
        if guard:
            guard_box = self.top.bbox().enlarged(nm(GUARD_GAP), nm(GUARD_GAP))
            tap = nm(self.kit.RULES["licon_size"]) + 2 * nm(self.kit.RULES["difftap_enclose_licon"])
            rings.append(_Ring(guard, guard_box.bottom - tap // 2, guard_box.left, guard_box.right))

        for band in bands:
            band.split()
        trunk_nets = self._trunk_nets(bands, rings, reach)
        low = min(band.bbox.bottom for band in bands)
        high = max(band.top() for band in bands)
        spans = {}
        for band in bands:
            for net in band.nets():
                if net in trunk_nets:
                    extent = spans.setdefault(net, [band.bbox.bottom, band.top()])
                    extent[0], extent[1] = min(extent[0], band.bbox.bottom), max(extent[1], band.top())
        for ring in rings:
            extent = spans.setdefault(ring.net, [ring.y, ring.y])
            extent[0], extent[1] = min(extent[0], ring.y), max(extent[1], ring.y)
        for net in reach:
            extent = spans.setdefault(net, [low, high])
            extent[0], extent[1] = min(extent[0], low), max(extent[1], high)
        trunk_x = self._place_trunks(spans, bands, rings)

        for band in bands:
            band.pack(trunk_x, self.kit)
        self._wire(bands, trunk_x)
        for ring in rings:
            if ring.net not in trunk_x:
                raise FloorError(f"the ring on {ring.net} has no trunk to join")
            self.canvas.via1(self.top, trunk_x[ring.net], ring.y)
            self.canvas.via2(self.top, trunk_x[ring.net], ring.y)
        half = nm(TRUNK_WIDTH) // 2
        for net, x in trunk_x.items():
            ys = [track.y for band in bands for track in band.tracks if track.net == net]
            ys += [ring.y for ring in rings if ring.net == net]
            if net in reach:
                ys += [low, high]
            self.trunks[net] = (x, min(ys), max(ys))
            self.canvas.box(self.top, "met3", x - half, min(ys) - half, x + half, max(ys) + half)
        if guard_box is not None:
            self.canvas.guard_ring(self.top, guard_box, "p")
        missing = [net for net in self.ports if net not in self.trunks]
        if missing:
            raise FloorError(f"ports {', '.join(missing)} touch no device")
        return self.trunks

    def label_ports(self):
        for net in self.ports:
            x, low, high = self.trunks[net]
            self.canvas.label(self.top, "met3_label", net, x, (low + high) // 2)

    # trunks

    def _trunk_nets(self, bands, rings, reach):
        count = {}
        for band in bands:
            for track in band.tracks:
                count[track.net] = count.get(track.net, 0) + 1
        nets = {net for net, tracks in count.items() if tracks > 1}
        nets |= set(self.ports) & set(count)
        nets |= {ring.net for ring in rings}
        nets |= set(reach)
        return nets

    def _place_trunks(self, spans, bands, rings):
        """A met3 x for every trunk: the free slot nearest the middle of its terminals, where
        no other trunk of that slot overlaps it in y."""
        left = min(band.bbox.left for band in bands)
        right = max(band.bbox.right for band in bands)
        pitch = nm(TRUNK_PITCH)
        slots = [left + pitch // 2 + index * pitch for index in range((right - left) // pitch)]
        slots = [slot - slot % 5 for slot in slots]
        taken = {slot: [] for slot in slots}
        clearance = nm(1.0)
        placed = {}
        for net in sorted(spans, key=lambda net: (spans[net][0] - spans[net][1], net)):
            low, high = spans[net]
            xs = sorted(terminal.x for band in bands for terminal in band.terminals if terminal.net == net)
            wanted = xs[len(xs) // 2] if xs else (left + right) // 2
            allowed = [(ring.left + pitch, ring.right - pitch) for ring in rings if ring.net == net]
            choices = sorted(slots, key=lambda slot: (abs(slot - wanted), slot))
            for slot in choices:
                if any(not lo <= slot <= hi for lo, hi in allowed):
                    continue
                if all(high + clearance < other_low or low - clearance > other_high
                       for other_low, other_high in taken[slot]):
                    taken[slot].append((low, high))
                    placed[net] = slot
                    break
            else:
                raise FloorError(f"no room for the trunk of {net}")
        return placed

    def _wire(self, bands, trunk_x):
        half = nm(STUB) // 2
        for band in bands:
            for track in band.tracks:
                xs = [terminal.x for terminal in track.terminals]
                if track.net in trunk_x:
                    xs.append(trunk_x[track.net])
                    self.canvas.via2(self.top, trunk_x[track.net], track.y)
                if len(xs) < 2 and track.net not in trunk_x:
                    raise FloorError(f"net {track.net} has a single terminal and nowhere to go")
                for terminal in track.terminals:
                    if terminal.kind != "tap":
                        centre = terminal.pad.center().y
                        low, high = sorted((centre, track.y))
                        self.canvas.box(self.top, "met1", terminal.x - half, low - half, terminal.x + half,
                                        high + half)
                    self.canvas.via1(self.top, terminal.x, track.y)
                self.canvas.box(self.top, "met2", min(xs) - half, track.y - half, max(xs) + half, track.y + half)

    # rows

    def _row(self, block_index, row_index, row):
        if isinstance(row, Macro):
            cell = self.canvas.cell(f"{self.top.name}_row{block_index}_{row_index}")
            cell.insert(db.CellInstArray(row.cell.cell_index(), db.Trans()))
            terminals = [Terminal(net, pad.center().x, pad, "macro down" if down else "macro")
                         for net, pad, down in row.terminals]
            return cell, terminals, row.bbox, True
        cell = self.canvas.cell(f"{self.top.name}_row{block_index}_{row_index}")
        items = self._with_taps(row)
        x = 0
        terminals = []
        boxes = []
        previous = None
        lane = None
        last_diff = 0
        bare_edge = False
        last_gap = 0
        for item in items:
            if item == "tap":
                left, right = mos.tap_extent(self.kit)
                x -= left
                pins = mos.draw_tap_column(self.canvas, cell, row.tap, self._row_height(row), x, 0)
                strip = db.Box(pins.bottom.left, pins.bottom.bottom, pins.top.right, pins.top.top)
                terminals.append(Terminal(row.body, strip.center().x, strip, "tap"))
                boxes.append(pins.bbox)
                x += right + max(nm(COLUMN_SPACE), nm(self.kit.RES_RULES["urpm_space"]))
                previous = None
                lane = None
                bare_edge = False
                continue
            unit = self.units[item]
            if isinstance(unit, Resistor):
                # a chain of resistors meets at one end of two neighbours
                bottom, top = unit.bottom, unit.top
                if previous is not None and (bottom == previous[1] or top == previous[0]):
                    bottom, top = top, bottom
                if previous is not None and previous[2] == unit.w:
                    # bodies of one width share their urpm, at the poly space apart
                    x = previous[3] + nm(self.kit.RES_RULES["poly_space"]) - resistor.body_offset(self.kit, unit.w)
                pins = resistor.draw_xhigh_po(self.canvas, cell, unit.w, unit.l, x, 0)
                if previous is not None and previous[2] == unit.w:
                    resistor.bridge(self.canvas, cell, unit.w, unit.l, previous[3],
                                    x + resistor.body_offset(self.kit, unit.w), 0)
                low, high = pins.ends
                terminals += [Terminal(bottom, low.center().x, low, "bottom", high.bottom - nm(STUB_CLEARANCE)),
                              Terminal(top, high.center().x, high, "top")]
                previous = (bottom, top, unit.w, x + resistor.body_offset(self.kit, unit.w) + nm(unit.w))
                boxes.append(pins.bbox)
                x = pins.bbox.right + max(nm(COLUMN_SPACE), nm(self.kit.RES_RULES["urpm_space"]))
                lane = None
                bare_edge = False
                continue
            previous = None
            nets = {net for _, net in unit.gates}
            signature = (nets.pop(), tuple(length for length, _ in unit.gates)) if len(nets) == 1 else None
            if signature is not None and lane == signature:
                # this column's gates meet the last one's in its lane
                x = last_diff + mos.shared_lane(self.kit)
                lane = None
            else:
                if signature is not None:
                    unit = replace(unit, mirror=True)
                lane = signature
                left, right = mos.extent(self.kit, unit)
                x -= left
                if bare_edge and "left" not in mos.lane_sides(unit):
                    # two diffusions with no lane between keep their implants apart
                    x += max(0, self._edge_gap(row) - last_gap)
            pins = mos.draw_column(self.canvas, cell, unit, x, 0)
            last_diff = pins.diff.right
            left, right = mos.extent(self.kit, unit)
            bare_edge = "right" not in mos.lane_sides(unit)
            last_gap = right - nm(unit.w) + nm(COLUMN_SPACE) + mos.Geometry(self.kit).endcap
            if row.implant:
                grow = nm(self.kit.RULES["implant_enclose_difftap"])
                diff = pins.diff
                self.canvas.box(cell, row.implant, diff.left - grow, diff.bottom - grow, diff.right + grow,
                                diff.top + grow)
            if row.lvt:
                grow = nm(self.kit.MOS_RULES["lvtn_enclose_diff"])
                diff = pins.diff
                self.canvas.box(cell, "lvtn", diff.left - grow, diff.bottom - grow, diff.right + grow, diff.top + grow)
            terminals += [Terminal(unit.bottom, pins.bottom.center().x, pins.bottom, "bottom",
                                   pins.top.bottom - nm(STUB_CLEARANCE)),
                          Terminal(unit.top, pins.top.center().x, pins.top, "top")]
            for net, _, pad in pins.gates:
                terminals.append(Terminal(net, pad.center().x, pad, "gate"))
            for net, pad in pins.links:
                terminals.append(Terminal(net, pad.center().x, pad, "link"))
            boxes.append(pins.bbox)
            x += right + nm(COLUMN_SPACE)
        bbox = db.Box()
        for box in boxes:
            bbox += box
        return cell, terminals, bbox, False

    def _edge_gap(self, row):
        """Least gap between two diffusions of a row that face with no gate lane between."""
        rules = {**self.kit.RULES, **self.kit.MOS_RULES}
        gap = nm(rules["implant_space"]) + 2 * nm(rules["implant_enclose_difftap"])
        if row.lvt:
            gap = max(gap, nm(rules["implant_space"]) + 2 * nm(rules["lvtn_enclose_diff"]))
        return gap

    def _items(self, row):
        items = []
        for name in row.units:
            if name not in self.units:
                raise FloorError(f"the placement plan names {name}, which the schematic of {self.top.name} lacks")
            unit = self.units[name]
            items += unit if isinstance(unit, list) else [name]
        return items

    def _row_height(self, row):
        heights = [mos.column_height(self.kit, self.units[item]) for item in self._items(row)
                   if isinstance(self.units[item], mos.Column)]
        return max(heights)

    def _with_taps(self, row):
        """The row's items with body taps before its first MOS column, after its last, and
        between so that no run of MOS diffusion is longer than the row's tap_every."""
        items = self._items(row)
        if not row.tap:
            return items
        spaced = []
        run = None
        for item in items:
            unit = self.units[item]
            if isinstance(unit, mos.Column):
                width = nm(unit.w) + 2 * nm(0.6) + nm(COLUMN_SPACE)
                if run is None or run + width > nm(row.tap_every):
                    spaced.append("tap")
                    run = 0
                run += width
            spaced.append(item)
        if run is not None:
            spaced.append("tap")
        return spaced

    # rings and wells

    def ring_space(self, block):
        """Room between the block's contents and its outermost edge, below or above."""
        tap = nm(self.kit.RULES["licon_size"]) + 2 * nm(self.kit.RULES["difftap_enclose_licon"])
        space = 0
        for index, _ in enumerate(block.rings):
            space += tap
            if index + 1 < len(block.rings):
                space += nm(self.kit.RULES["nwell_space"]) + nm(WELL_GAP)
        return space + nm(RING_OUTSIDE)

    def _rings(self, block, inner):
        """Draw the block's rings and wells; returns each ring's net, the y of its lower
        side's metal and its x extent."""
        rings = []
        box = inner
        well_grow = nm(1.0)
        tap = nm(self.kit.RULES["licon_size"]) + 2 * nm(self.kit.RULES["difftap_enclose_licon"])
        for index, (kind, net) in enumerate(block.rings):
            if index == 0 and block.well:
                self.canvas.box(self.top, "nwell", box.left - well_grow // 2, box.bottom - well_grow // 2,
                                box.right + well_grow // 2, box.top + well_grow // 2)
            metal = self.canvas.guard_ring(self.top, box, kind)
            rings.append(_Ring(net, box.bottom - tap // 2, box.left, box.right))
            box = metal
            if index + 1 < len(block.rings):
                # a second n-tap ring in a well of its own, clear of the first well
                grow = nm(self.kit.RULES["nwell_space"]) + nm(WELL_GAP)
                box = box.enlarged(grow, grow)
        return rings


@dataclass
class _Ring:
    net: str
    y: int
    left: int
    right: int


@dataclass
class _Track:
    net: str
    zone: str
    terminals: list
    limit: int | None = None
    y: int = 0


class _Band:
    """The tracks of one row: low ones for bottom contacts, high ones for top contacts."""

    def __init__(self, terminals, bbox, first, side):
        self.terminals = terminals
        # a macro's band lies above or below it, from `first` up
        self.first = first
        self.side = side
        if side == "up":
            bbox = db.Box(bbox.left, bbox.top, bbox.right, first + len({t.net for t in terminals}) * nm(TRACK_PITCH))
        elif side == "down":
            bbox = db.Box(bbox.left, first - nm(TRACK_PITCH), bbox.right, bbox.bottom)
        self.bbox = bbox
        self.tracks = []

    def top(self):
        return self.bbox.top

    def nets(self):
        return {track.net for track in self.tracks}

    def split(self):
        by_net = {}
        for terminal in self.terminals:
            by_net.setdefault(terminal.net, []).append(terminal)
        for net, terminals in sorted(by_net.items()):
            bottoms = [t for t in terminals if t.kind in ("bottom", "macro", "macro down")]
            tops = [t for t in terminals if t.kind == "top"]
            others = [t for t in terminals if t.kind in ("gate", "link", "tap")]
            if bottoms or not tops:
                limits = [t.limit for t in bottoms if t.limit is not None]
                self.tracks.append(_Track(net, "low", bottoms + (others if bottoms or not tops else []),
                                          min(limits) if limits else None))
            if tops:
                self.tracks.append(_Track(net, "high", tops + ([] if bottoms else others)))

    def pack(self, trunk_x, kit):
        """Track y of every net: tracks share a height where their spans leave room."""
        pitch = nm(TRACK_PITCH)
        clearance = nm(STUB) + nm(kit.RULES["met2_space"]) + nm(0.1)

        def span(track):
            xs = [terminal.x for terminal in track.terminals]
            if track.net in trunk_x:
                xs.append(trunk_x[track.net])
            return min(xs), max(xs)

        def assign(tracks):
            levels = []
            index_of = {}
            order = sorted(tracks, key=lambda track: (track.limit if track.limit is not None else float("inf"),
                                                      span(track)[0], track.net))
            for track in order:
                low, high = span(track)
                for index, level in enumerate(levels):
                    if all(high + clearance < other_low or low - clearance > other_high for other_low, other_high in level):
                        level.append((low, high))
                        index_of[id(track)] = index
                        break
                else:
                    index_of[id(track)] = len(levels)
                    levels.append([(low, high)])
            return index_of, len(levels)

        lows = [track for track in self.tracks if track.zone == "low"]
        highs = [track for track in self.tracks if track.zone == "high"]
        if self.first is not None:
            index_of, _ = assign(lows)
            for track in lows:
                track.y = self.first + index_of[id(track)] * pitch
            return
        pads = [t.pad.center().y for t in self.terminals if t.kind == "bottom"]
        base = min(pads) if pads else self.bbox.bottom + pitch
        tops = [t.pad.center().y for t in self.terminals if t.kind == "top"]
        ceiling = max(tops) if tops else self.bbox.top - pitch
        index_of, count = assign(lows)
        for track in lows:
            track.y = base + index_of[id(track)] * pitch
            if track.limit is not None and track.y > track.limit:
                raise FloorError(f"the row at y {self.bbox.bottom / 1000:g} um has too many tracks under "
                                 f"the top of its shortest column for {track.net}")
        index_of, high_count = assign(highs)
        for track in highs:
            track.y = ceiling - index_of[id(track)] * pitch
        if lows and highs and base + (count - 1) * pitch + pitch > ceiling - (high_count - 1) * pitch:
            raise FloorError(f"the row at y {self.bbox.bottom / 1000:g} um is too short for its "
                             f"{count + high_count} tracks")
