"""Placement plans of matched arrays, shared by the schematic and layout writers."""

from dataclasses import dataclass

PNP_ARRAY_CELL = "tsense_pnp_array"
PNP_ARRAY_PORTS = ("VSS", "VPH", "VPL", "VBE", "VBD")

# roles in the PNP array and the nets their emitters drive
PTAT_HIGH = "H"
PTAT_LOW = "L"
SENSE = "S"
STEER_DUMMY = "D"
DUMMY = "X"

PNP_EMITTER_NETS = {
    PTAT_HIGH: "VPH",
    PTAT_LOW: "VPL",
    SENSE: "VBE",
    STEER_DUMMY: "VBD",
    DUMMY: "VSS",
}


class PlanError(ValueError):
    pass


@dataclass
class PnpPlan:
    rows: int
    columns: int
    grid: list  # grid[row][column], row 0 at the bottom

    def count(self, role):
        return sum(row.count(role) for row in self.grid)

    def sites(self, role):
        return [(row, column) for row in range(self.rows) for column in range(self.columns)
                if self.grid[row][column] == role]

    def centroid(self, role):
        sites = self.sites(role)
        return (sum(r for r, _ in sites) / len(sites), sum(c for _, c in sites) / len(sites))


def _core_shape(sites):
    best = None
    for rows in range(1, sites + 1, 2):
        for columns in range(rows, sites + 2, 2):
            if rows * columns < sites:
                continue
            key = (rows * columns, columns - rows)
            if best is None or key < best[0]:
                best = (key, rows, columns)
            break
    return best[1], best[2]


def pnp_plan(side_units=12):
    """Common-centroid plan of the PTAT pair with the sensing PNP at the centre.

    Sites pair up through the centre, so each role that takes whole pairs has its
    centroid exactly on the sensing PNP. The steering dummy takes the site left of the
    centre and a dummy the one on its right. A ring of dummies surrounds the core.
    """
    if not isinstance(side_units, int) or side_units < 2 or side_units % 2:
        raise PlanError(f"PTAT side units must be an even whole number of at least 2, got {side_units!r}")

    rows, columns = _core_shape(2 * side_units + 3)
    centre = (rows // 2, columns // 2)
    core = [[DUMMY] * columns for _ in range(rows)]
    core[centre[0]][centre[1]] = SENSE
    core[centre[0]][centre[1] - 1] = STEER_DUMMY
    core[centre[0]][centre[1] + 1] = DUMMY

    pairs_left = {PTAT_HIGH: side_units // 2, PTAT_LOW: side_units // 2}
    for row in range(rows):
        for column in range(columns):
            if (row, column) >= centre:
                break
            if core[row][column] != DUMMY:
                continue
            preferred = PTAT_HIGH if (row + column) % 2 == 0 else PTAT_LOW
            other = PTAT_LOW if preferred == PTAT_HIGH else PTAT_HIGH
            role = preferred if pairs_left[preferred] else (other if pairs_left[other] else None)
            if role is None:
                continue
            pairs_left[role] -= 1
            core[row][column] = role
            core[rows - 1 - row][columns - 1 - column] = role

    grid = [[DUMMY] * (columns + 2)]
    for row in core:
        grid.append([DUMMY] + row + [DUMMY])
    grid.append([DUMMY] * (columns + 2))
    return PnpPlan(rows=rows + 2, columns=columns + 2, grid=grid)
