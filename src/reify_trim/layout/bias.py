"""Cell tsense_bias: the loop opamp on the left and the loop's own rows on the right, joined on
met4, inside one p-tap guard ring on VSS that stands for the opamp's own."""

import klayout.db as db

from reify_trim import arrays, cells
from reify_trim.layout import opamp, pnp_pair
from reify_trim.layout.floor import RING_MARGIN, Block, Floor, FloorError, Macro, Row, columns_of
from reify_trim.layout.primitives import Canvas, nm

CELL = cells.BIAS
# the opamp's ports and the loop's nets they join
OPAMP_NETS = {"VDD": "VDD", "VSS": "VSS", "INP": "A", "INN": "B", "OUT": "VGP", "VB": "VGP", "VC": "VCP"}
BRIDGE_PITCH = 1.0
# the opamp's VDD well stands the n-well space clear of the loop's VDD ring well
BETWEEN = 1.3
# A p-tap between every two devices of the NMOS row. With a tap only every 24 um, Magic's
# resistance extraction left the body of the row's second device on a node of its own, off
# VSS, once the opamp beside the row was redrawn (make bias-rc on c2edff9), while the
# capacitance extraction put it on VSS.
NMOS_TAP_EVERY = 3.0
PNPS = ["Q1", "Q2"] + [f"QD{index}" for index in range(cells.BIAS_PNP_DUMMIES)]


def plan(design):
    """Rows of the loop from the bottom up, as lists of unit names."""
    bias = design["bias"]
    m = int(bias["m"])
    subunits = int(bias["subunits"])
    copies = int(bias["copy_subs"])
    subs = {"M1": [f"M1_{index}" for index in range(subunits)],
            "M2": [f"M2_{unit}_{index}" for index in range(subunits) for unit in range(m)],
            "MC1": [f"MC1_{index}" for index in range(copies)]}
    taken = {group: 0 for group in subs}
    mirror = []
    for group in arrays.interdigitate({group: len(units) for group, units in subs.items()}):
        mirror.append(subs[group][taken[group]])
        taken[group] += 1
    sources = ["MDL1", "MDL0"] + mirror + ["MDR0", "MDR1"]
    cascodes = [f"M2C_{unit}" for unit in range(m // 2)] + ["M1C"] + [f"M2C_{unit}" for unit in range(m // 2, m)]
    pmos = cascodes + ["MCD", "MSIP0", "MSIP1", "MSF"]
    start = design["startup"]
    nmos = ["MCN1", "MCN2"] + [f"MSK{unit}" for unit in range(int(start["sink_units"]))] + ["MSIN0", "MSIN1", "MSPD"]
    segments = int(bias["r_headroom"]["segments"])
    headroom = ["RHDL"] + [f"RH_{index}" for index in range(segments)] + ["RHDR"]
    loop = (["RBDL"] + [f"RB_{index}" for index in range(int(bias["r_bias"]["segments"]))]
            + [f"RQ_{index}" for index in range(int(bias["r_base"]["segments"]))] + ["RBDR"])
    return {"sources": sources, "pmos": pmos, "nmos": nmos, "headroom": headroom, "loop": loop}


def draw(kit, design, canvas=None):
    canvas = canvas or Canvas(kit)
    schematic = cells.bias(design)
    rows = plan(design)

    amplifier, amplifier_floor = opamp.build(canvas, design, name=f"{CELL}_opamp", guard=False)
    pnp_cell = canvas.cell(f"{CELL}_pnp")
    pins = pnp_pair.draw(canvas, pnp_cell)

    top = canvas.cell(CELL)
    units = columns_of(schematic, kit, split={"MSF": 1}, elsewhere=PNPS + ["XOP"])
    floor = Floor(canvas, top, units, schematic.ports)
    blocks = [
        Block(rows=[Macro(pnp_cell, pins.terminals, pins.bbox),
                    Row(rows["loop"] + rows["headroom"]), Row(rows["nmos"], tap="p", body="VSS", implant="nsdm", tap_every=NMOS_TAP_EVERY)]),
        Block(rows=[Row(rows["pmos"], tap="n", body="VDD", implant="psdm"),
                    Row(rows["sources"], tap="n", body="VDD", implant="psdm")],
              rings=[("n", "VDD")], well="VDD"),
    ]

    # the opamp left of the loop's rows and their rings, bottoms level
    box = amplifier.bbox()
    rings = max(floor.ring_space(block) for block in blocks) + nm(RING_MARGIN)
    shift = db.Vector(-box.right - rings - nm(BETWEEN), -box.bottom)
    top.insert(db.CellInstArray(amplifier.cell_index(), db.Trans(shift)))

    floor.draw(blocks, guard="VSS", reach=sorted(set(OPAMP_NETS.values())))

    # met4 bridges from the opamp's port trunks to the loop's trunks
    half = nm(0.33) // 2
    ends = [(amplifier_floor.trunks[port], floor.trunks[net]) for port, net in OPAMP_NETS.items()]
    base = max(max(mine[1] + shift.y, theirs[1]) for mine, theirs in ends)
    for index, ((port, net), (mine, theirs)) in enumerate(zip(OPAMP_NETS.items(), ends)):
        x, other = mine[0] + shift.x, theirs[0]
        y = base + nm(BRIDGE_PITCH) * (index + 1)
        if y > min(mine[2] + shift.y, theirs[2]):
            raise FloorError(f"no room to join the opamp's {port} to {net}")
        canvas.via3(top, x, y)
        canvas.via3(top, other, y)
        canvas.box(top, "met4", min(x, other) - half, y - half, max(x, other) + half, y + half)

    floor.label_ports()
    # Magic derives device layers cell by cell when it reads GDS, and the wells lie in the
    # top cell, so everything is flattened into it
    top.flatten(True)
    return canvas.layout, top


def write(kit, design, path):
    layout, _ = draw(kit, design)
    layout.write(path)
    return path
