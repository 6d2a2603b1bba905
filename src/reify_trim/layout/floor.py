"""Rows of device columns with a routing channel below and above each, rings, and a spine of trunks."""

from dataclasses import dataclass, field

import klayout.db as db

from reify_trim.layout import mos, resistor
from reify_trim.layout.primitives import nm

TRACK_PITCH = 0.5
STUB = 0.32
CHANNEL_GAP = 0.3
COLUMN_SPACE = 0.35
# the longest stretch of diffusion between body taps in a row (latch-up rules ask for a
# tap within 15 um of every diffusion)
TAP_EVERY = 24.0
RING_MARGIN = 0.6
BLOCK_SPACE = 2.0
TRUNK_PITCH = 0.6
SPINE_MARGIN = 1.0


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


@dataclass
class Block:
    rows: list
    # rings from the inside out, as (kind, net)
    rings: list = field(default_factory=list)
    # net of the n-well under the whole block, if any
    well: str | None = None


@dataclass
class Terminal:
    net: str
    x: int
    pad: db.Box
    down: bool
    row: int = 0


# columns from the schematic

def columns_of(cell, kit):
    """Unit name -> Column or Resistor. Series chains of one kind through nets that nothing
    else touches become one column; a device of nf fingers gives NAME#0 to NAME#nf-1."""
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
        if device.name in seen:
            continue
        if device.kind == "res":
            units[device.name] = Resistor(device.w, device.l, device.pins["P"], device.pins["M"], device.name)
            seen.add(device.name)
            continue
        if device.kind not in ("pfet", "pfet_lvt", "nfet"):
            raise FloorError(f"{cell.name}: {device.name} of kind {device.kind} has no column drawing")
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
        column = mos.Column(device.kind, widths.pop(), gates, ends[0], ends[1],
                            "+".join(member.name for member, _ in chain))
        for member, _ in chain:
            units[member.name] = column
        for stem in _stack_stems([member.name for member, _ in chain]):
            units.setdefault(stem, column)
    return units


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
    """Bottom contacts and left-lane gates drop on met1 to the channel below a row, top contacts
    and right-lane gates rise to the channel above, always at the column's own x, so no two
    stubs cross. A net that leaves its channel runs on met2 through the rings to a met1 trunk
    right of every block, with a via where it crosses a ring of its own net."""

    def __init__(self, canvas, top, units, ports):
        self.canvas = canvas
        self.kit = canvas.kit
        self.top = top
        self.units = units
        self.ports = list(ports)

    def draw(self, blocks):
        placed = [[self._row(block_index, row_index, row) for row_index, row in enumerate(block.rows)]
                  for block_index, block in enumerate(blocks)]

        # nets that leave their channel, and the ring nets, run to trunks
        channels = {}
        for block_index, rows in enumerate(placed):
            for row_index, (_, terminals, _) in enumerate(rows):
                for terminal in terminals:
                    key = (block_index, row_index, terminal.down)
                    channels.setdefault(key, {}).setdefault(terminal.net, []).append(terminal)
        homes = {}
        for key, nets in channels.items():
            for net in nets:
                homes.setdefault(net, set()).add(key)
        trunk_nets = {net for net, keys in homes.items() if len(keys) > 1}
        trunk_nets |= set(self.ports)
        for block in blocks:
            trunk_nets |= {net for _, net in block.rings}

        # every ring net gets a track in its block's first channel
        for block_index, block in enumerate(blocks):
            first = (block_index, 0, True)
            for _, net in block.rings:
                channels.setdefault(first, {}).setdefault(net, [])

        # stack blocks from the bottom, rows inside them with their channels
        y = 0
        block_boxes = []
        tracks = {}
        row_places = {}
        for block_index, (block, rows) in enumerate(zip(blocks, placed)):
            ring_space = self._ring_space(block)
            y += ring_space
            bottom = y
            for row_index, (row_cell, terminals, bbox) in enumerate(rows):
                below = channels.get((block_index, row_index, True), {})
                assigned, count = self._pack(below, trunk_nets)
                top_of_channel = y + count * nm(TRACK_PITCH)
                shift = top_of_channel + nm(CHANNEL_GAP) - bbox.bottom
                for net, track in assigned.items():
                    tracks.setdefault(net, []).append((block_index, y + nm(TRACK_PITCH) // 2 + track * nm(TRACK_PITCH),
                                                       below[net]))
                row_places[(block_index, row_index)] = shift
                y = bbox.top + shift + nm(CHANNEL_GAP)
                above = channels.get((block_index, row_index, False), {})
                assigned, count = self._pack(above, trunk_nets)
                for net, track in assigned.items():
                    tracks.setdefault(net, []).append((block_index, y + nm(TRACK_PITCH) // 2 + track * nm(TRACK_PITCH),
                                                       above[net]))
                y += count * nm(TRACK_PITCH)
            left = min(bbox.left for _, _, bbox in rows)
            right = max(bbox.right for _, _, bbox in rows)
            inner = db.Box(left, bottom, right, y).enlarged(nm(RING_MARGIN), nm(RING_MARGIN))
            block_boxes.append(inner)
            y = inner.top + ring_space + nm(BLOCK_SPACE)

        # rows into place
        for (block_index, row_index), shift in row_places.items():
            row_cell = placed[block_index][row_index][0]
            self.top.insert(db.CellInstArray(row_cell.cell_index(), db.Trans(0, shift)))

        # rings, wells and the spine's place
        ring_sides = {}
        outer_right = 0
        for block, inner in zip(blocks, block_boxes):
            sides, outer = self._rings(block, inner)
            for net, x in sides:
                ring_sides.setdefault(net, []).append((inner, x))
            outer_right = max(outer_right, outer.right)
        spine = outer_right + nm(SPINE_MARGIN)
        trunk_x = {net: spine + index * nm(TRUNK_PITCH) for index, net in enumerate(sorted(trunk_nets))}

        # stubs, tracks and trunks
        half = nm(STUB) // 2
        trunk_ys = {}
        for net, entries in tracks.items():
            for block_index, track_y, terminals in entries:
                xs = []
                for terminal in terminals:
                    shift = row_places[(block_index, terminal.row)]
                    pad = terminal.pad.moved(db.Vector(0, shift))
                    centre = pad.center().y
                    low, high = (track_y, centre) if terminal.down else (centre, track_y)
                    self.canvas.box(self.top, "met1", terminal.x - half, low - half, terminal.x + half, high + half)
                    self.canvas.via1(self.top, terminal.x, track_y)
                    xs.append(terminal.x)
                inner = block_boxes[block_index]
                if net in trunk_x:
                    xs.append(trunk_x[net])
                    self.canvas.via1(self.top, trunk_x[net], track_y)
                    trunk_ys.setdefault(net, []).append(track_y)
                    for ring_inner, x in ring_sides.get(net, []):
                        if ring_inner == inner:
                            self.canvas.via1(self.top, x, track_y)
                            xs.append(x)
                if len(xs) < 2:
                    raise FloorError(f"net {net} has a single terminal and nowhere to go")
                self.canvas.box(self.top, "met2", min(xs) - half, track_y - half, max(xs) + half, track_y + half)

        for net, ys in trunk_ys.items():
            x = trunk_x[net]
            self.canvas.box(self.top, "met1", x - half, min(ys) - half, x + half, max(ys) + half)
        missing = [net for net in self.ports if net not in trunk_ys]
        if missing:
            raise FloorError(f"ports {', '.join(missing)} touch no device")
        self.trunk_x, self.trunk_ys = trunk_x, trunk_ys
        return trunk_x, trunk_ys

    def guard(self, net):
        """A p-tap guard ring around everything drawn, its met1 reached by the net's trunk."""
        box = self.top.bbox().enlarged(nm(1.0), nm(1.0))
        metal = self.canvas.guard_ring(self.top, box, "p")
        half = nm(STUB) // 2
        x = self.trunk_x[net]
        self.canvas.box(self.top, "met1", x - half, metal.bottom, x + half, max(self.trunk_ys[net]) + half)
        return metal

    def label_ports(self):
        for net in self.ports:
            ys = self.trunk_ys[net]
            self.canvas.label(self.top, "met1_label", net, self.trunk_x[net], (min(ys) + max(ys)) // 2)

    # rows

    def _row(self, block_index, row_index, row):
        cell = self.canvas.cell(f"{self.top.name}_row{block_index}{row_index}")
        items = self._with_taps(row)
        x = 0
        terminals = []
        boxes = []
        flip_next = False
        previous = None
        for item in items:
            if item == "tap":
                left, right = mos.tap_extent(self.kit)
                x -= left
                pins = mos.draw_tap_column(self.canvas, cell, row.tap, self._row_height(row), x, 0)
                terminals += [Terminal(row.body, pins.bottom.center().x, pins.bottom, True),
                              Terminal(row.body, pins.top.center().x, pins.top, False)]
                boxes.append(pins.bbox)
                x += right + nm(COLUMN_SPACE)
                continue
            unit = self._unit(item)
            if isinstance(unit, Resistor):
                # a chain of resistors meets in one channel: the net shared with the last
                # resistor goes to the same end
                bottom, top = unit.bottom, unit.top
                if previous is not None and (bottom == previous[1] or top == previous[0]):
                    bottom, top = top, bottom
                pins = resistor.draw_xhigh_po(self.canvas, cell, unit.w, unit.l, x, 0)
                terminals += [Terminal(bottom, pins.ends[0].center().x, pins.ends[0], True),
                              Terminal(top, pins.ends[1].center().x, pins.ends[1], False)]
                previous = (bottom, top)
                boxes.append(pins.bbox)
                x = pins.bbox.right + max(nm(COLUMN_SPACE), nm(self.kit.RES_RULES["urpm_space"]))
                continue
            previous = None
            left, right = mos.extent(self.kit, unit)
            x -= left
            pins = mos.draw_column(self.canvas, cell, unit, x, 0)
            if row.implant:
                grow = nm(self.kit.RULES["implant_enclose_difftap"])
                diff = pins.diff
                self.canvas.box(cell, row.implant, diff.left - grow, diff.bottom - grow, diff.right + grow,
                                diff.top + grow)
            if row.lvt:
                grow = nm(self.kit.MOS_RULES["lvtn_enclose_diff"])
                diff = pins.diff
                self.canvas.box(cell, "lvtn", diff.left - grow, diff.bottom - grow, diff.right + grow, diff.top + grow)
            terminals += [Terminal(unit.bottom, pins.bottom.center().x, pins.bottom, True),
                          Terminal(unit.top, pins.top.center().x, pins.top, False)]
            for net, side, pad in pins.gates:
                terminals.append(Terminal(net, pad.center().x, pad, side == "left"))
            boxes.append(pins.bbox)
            x += right + nm(COLUMN_SPACE)
        bbox = db.Box()
        for box in boxes:
            bbox += box
        for terminal in terminals:
            terminal.row = row_index
        return cell, terminals, bbox

    def _unit(self, name):
        if name not in self.units:
            raise FloorError(f"the placement plan names {name}, which the schematic of {self.top.name} lacks")
        return self.units[name]

    def _row_height(self, row):
        heights = []
        for item in row.units:
            unit = self._unit(item)
            if isinstance(unit, mos.Column):
                heights.append(mos.column_height(self.kit, unit))
        return max(heights)

    def _with_taps(self, row):
        if not row.tap:
            return list(row.units)
        items = ["tap"]
        run = 0
        for item in row.units:
            unit = self._unit(item)
            width = nm(unit.w) + 2 * nm(0.6) + nm(COLUMN_SPACE)
            if run + width > nm(TAP_EVERY):
                items.append("tap")
                run = 0
            items.append(item)
            run += width
        items.append("tap")
        return items

    # channels

    def _pack(self, nets, trunk_nets):
        """Track index of each net in a channel, sharing tracks between nets whose spans
        do not meet. Nets bound for a trunk run on to the right edge."""
        spans = []
        for net, terminals in nets.items():
            xs = [terminal.x for terminal in terminals]
            low = min(xs) if xs else None
            high = float("inf") if net in trunk_nets else max(xs)
            if low is None:
                low = -1
            spans.append((low, high, net))
        spans.sort(key=lambda span: (span[0], span[2]))
        ends = []
        assigned = {}
        clearance = nm(STUB) + nm(self.kit.RULES["met2_space"])
        for low, high, net in spans:
            for index, end in enumerate(ends):
                if end + clearance <= low:
                    ends[index] = high
                    assigned[net] = index
                    break
            else:
                assigned[net] = len(ends)
                ends.append(high)
        return assigned, len(ends)

    # rings and wells

    def _ring_space(self, block):
        """Room between the block's contents and its outermost edge, below or above."""
        tap = nm(self.kit.RULES["licon_size"]) + 2 * nm(self.kit.RULES["difftap_enclose_licon"])
        space = 0
        for index, (kind, _) in enumerate(block.rings):
            space += tap + nm(1.0)
            if index + 1 < len(block.rings):
                space += nm(self.kit.RULES["nwell_space"]) + nm(1.0)
        return space + nm(1.0)

    def _rings(self, block, inner):
        """Draw the block's rings and wells; returns ((net, x of the ring's right met1), ...)
        and the outer box."""
        sides = []
        box = inner
        well_grow = nm(1.0)
        for index, (kind, net) in enumerate(block.rings):
            if index == 0 and block.well:
                self.canvas.box(self.top, "nwell", box.left - well_grow // 2, box.bottom - well_grow // 2,
                                box.right + well_grow // 2, box.top + well_grow // 2)
            metal = self.canvas.guard_ring(self.top, box, kind)
            tap = nm(self.kit.RULES["licon_size"]) + 2 * nm(self.kit.RULES["difftap_enclose_licon"])
            sides.append((net, box.right + tap // 2))
            box = metal
            if index + 1 < len(block.rings):
                # a second n-tap ring in a well of its own, clear of the first well
                box = box.enlarged(nm(self.kit.RULES["nwell_space"]) + nm(1.0), nm(self.kit.RULES["nwell_space"]) + nm(1.0))
        return sides, box
