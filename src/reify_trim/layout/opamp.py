"""Cell tsense_opamp: the loop opamp's VDD-well PMOS row, its input pair in a well of its
own, and the NMOS row with the fold resistor, inside a p-tap guard ring on VSS."""

from reify_trim import cells
from reify_trim.layout.floor import Block, Floor, Row, columns_of
from reify_trim.layout.primitives import Canvas

CELL = cells.OPAMP
# The NMOS cascodes' fingers stand one above the other with the drain between them, in the
# height that the sink stacks give the row
STACKED = ("MN3", "MN6", "MN4")


def draw(kit, design, canvas=None):
    canvas = canvas or Canvas(kit)
    top, floor = build(canvas, design)
    floor.label_ports()
    # Magic derives device layers cell by cell when it reads GDS, and the wells lie in the
    # top cell, so the rows are flattened into it
    top.flatten(True)
    return canvas.layout, top


def build(canvas, design, name=CELL, guard=True):
    """The opamp drawn into cell `name` without labels; returns the cell and its floor. A cell
    that places it inside a guard ring of its own leaves out the opamp's."""
    kit = canvas.kit
    schematic = cells.opamp(design)
    plan = cells.opamp_plan(design)
    top = canvas.cell(name)
    stacked = [device.name for device in schematic.devices if device.name in STACKED and device.nf > 1]
    floor = Floor(canvas, top, columns_of(schematic, kit, stacked=stacked), schematic.ports)
    blocks = [
        Block(rows=[Row(plan.nmos, tap="p", body="VSS", implant="nsdm")]),
        Block(rows=[Row(units, tap="n", body="TAIL", implant="psdm", lvt=True) for units in plan.pair],
              rings=[("n", "TAIL"), ("n", "VDD")], well="TAIL"),
        Block(rows=[Row(plan.pmos, tap="n", body="VDD", implant="psdm")], rings=[("n", "VDD")], well="VDD"),
    ]
    # every port runs the whole height, so a cell beside it can reach the port anywhere
    floor.draw(blocks, guard="VSS" if guard else None, reach=schematic.ports)
    return top, floor


def write(kit, design, path):
    layout, _ = draw(kit, design)
    layout.write(path)
    return path
