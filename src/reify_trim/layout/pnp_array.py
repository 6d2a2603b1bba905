"""Cell tsense_pnp_array: the PTAT pair, the sensing PNP and its steering dummy in one
common-centroid array, ringed by dummies and a p-tap guard ring tied to VSS."""

import klayout.db as db

from reify_trim import arrays
from reify_trim.layout.pnp import PnpUnit
from reify_trim.layout.primitives import Canvas, nm

CELL = arrays.PNP_ARRAY_CELL
PORTS = arrays.PNP_ARRAY_PORTS

# emitter nets in the order their met2 tracks stack within a row, bottom first
TRACK_ORDER = ("VPH", "VPL", "VBE", "VBD")
TRACK_WIDTH = 0.32
TRACK_PITCH = 0.70
# clearance from the guard ring met1 to the emitter trunks
PLATE_CLEARANCE = 0.40
TRUNK_WIDTH = 0.50
EDGE_MARGIN = 0.50


def draw(kit, side_units=12, canvas=None):
    canvas = canvas or Canvas(kit)
    plan = arrays.pnp_plan(side_units)
    unit = PnpUnit(canvas)
    top = canvas.cell(CELL)

    unit_cell = canvas.cell("tsense_pnp_unit")
    unit.draw(unit_cell)
    dummy_cell = canvas.cell("tsense_pnp_dummy")
    dummy_cell.insert(db.CellInstArray(unit_cell.cell_index(), db.Trans()))
    unit.tie_emitter(dummy_cell)

    def centre(row, column):
        return column * unit.pitch + unit.half, row * unit.pitch + unit.half

    for row in range(plan.rows):
        for column in range(plan.columns):
            role = plan.grid[row][column]
            x, y = centre(row, column)
            child = dummy_cell if role == arrays.DUMMY else unit_cell
            top.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))

    width = plan.columns * unit.pitch
    height = plan.rows * unit.pitch
    array_box = db.Box(0, 0, width, height)

    # guard ring
    gap = 2 * nm(0.15)
    guard_inner = array_box.enlarged(gap, gap)
    metal_outer = canvas.guard_ring(top, guard_inner, "p")
    # the units' psdm reaches the array's edge, so it is carried on up to the ring
    canvas.region(top, "psdm", db.Region(guard_inner) - db.Region(array_box))
    metal_inner = metal_outer.enlarged(-canvas.rule("mcon_size") - 2 * canvas.rule("met1_enclose_mcon"),
                                       -canvas.rule("mcon_size") - 2 * canvas.rule("met1_enclose_mcon"))
    half_strap = unit.strap // 2
    reach = nm(0.01)
    for column in range(plan.columns):
        x, _ = centre(0, column)
        canvas.box(top, "met1", x - half_strap, metal_inner.bottom - reach, x + half_strap, 0)
        canvas.box(top, "met1", x - half_strap, height, x + half_strap, metal_inner.top + reach)
    for row in range(plan.rows):
        _, y = centre(row, 0)
        canvas.box(top, "met1", metal_inner.left - reach, y - half_strap, 0, y + half_strap)
        canvas.box(top, "met1", width, y - half_strap, metal_inner.right + reach, y + half_strap)

    # emitter tracks on met2, one set for each core row
    track_width = nm(TRACK_WIDTH)
    pitch = nm(TRACK_PITCH)
    left_trunk = metal_outer.left - nm(PLATE_CLEARANCE) - nm(TRUNK_WIDTH)
    right_trunk = metal_outer.right + nm(PLATE_CLEARANCE)
    left_edge = left_trunk - nm(EDGE_MARGIN)
    right_edge = right_trunk + nm(TRUNK_WIDTH) + nm(EDGE_MARGIN)
    trunk_rows = {"VPH": [], "VPL": []}
    port_at = {}

    for row in range(plan.rows):
        nets = [arrays.PNP_EMITTER_NETS[role] for role in plan.grid[row] if role != arrays.DUMMY]
        nets = [net for net in TRACK_ORDER if net in nets]
        if not nets:
            continue
        _, row_y = centre(row, 0)
        first = row_y - (len(nets) - 1) * pitch // 2
        for index, net in enumerate(nets):
            track_y = first + index * pitch
            xs = [centre(row, column)[0] for column in range(plan.columns)
                  if arrays.PNP_EMITTER_NETS.get(plan.grid[row][column]) == net
                  and plan.grid[row][column] != arrays.DUMMY]
            for x in xs:
                canvas.via1(top, x, track_y)
            if net == "VPH":
                start, stop = left_trunk, max(xs)
                trunk_rows["VPH"].append(track_y)
            elif net == "VPL":
                start, stop = min(xs), right_trunk + nm(TRUNK_WIDTH)
                trunk_rows["VPL"].append(track_y)
            elif net == "VBE":
                start, stop = left_edge, max(xs)
                port_at["VBE"] = ("met2", left_edge + track_width, track_y)
            else:
                start, stop = min(xs), right_edge
                port_at["VBD"] = ("met2", right_edge - track_width, track_y)
            half = track_width // 2
            canvas.box(top, "met2", start - half, track_y - half, stop + half, track_y + half)

    trunk = nm(TRUNK_WIDTH)
    for net, x in (("VPH", left_trunk), ("VPL", right_trunk)):
        ys = trunk_rows[net]
        low, high = min(ys) - trunk // 2, max(ys) + trunk // 2
        canvas.box(top, "met1", x, low, x + trunk, high)
        for y in ys:
            canvas.via1(top, x + trunk // 2, y)
        port_at[net] = ("met1", x + trunk // 2, (low + high) // 2)

    port_at["VSS"] = ("met1", (metal_outer.left + guard_inner.left) // 2, height // 2)
    for net in PORTS:
        metal, x, y = port_at[net]
        canvas.label(top, f"{metal}_label", net, x, y)

    return canvas.layout, top, plan


def write(kit, path, side_units=12):
    layout, top, _ = draw(kit, side_units)
    layout.write(path)
    return path
