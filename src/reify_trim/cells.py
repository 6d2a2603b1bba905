"""The cells of tsense_afe built from the design file's sizes."""

from reify_trim import arrays
from reify_trim.circuit import Cell, CircuitError, Device, stack

OPAMP = "tsense_opamp"
BIAS = "tsense_bias"
PTAT = "tsense_ptat"
TRIM = "tsense_trim"
AFE = "tsense_afe"
PNP_ARRAY = arrays.PNP_ARRAY_CELL

TRIM_PORTS = [f"TRIM{bit}" for bit in range(6)]

# rows of the input pair's common-centroid grid, four so that a row is as wide as the
# opamp's other rows
PAIR_ROWS = 4

# width of the narrow dummies beside wide devices, um
DUMMY_W = 1.0

# dummy units beside Q1 and Q2 in their array of the bias layout
BIAS_PNP_DUMMIES = 2


class Sizes(dict):
    """A table of the design file that knows its own name, for messages."""

    def __init__(self, name, table):
        super().__init__(table)
        self.name = name


def _tables(design, *names):
    try:
        return [Sizes(name, design[name]) for name in names]
    except (KeyError, TypeError):
        missing = [name for name in names if not isinstance(design, dict) or name not in design]
        raise CircuitError(f"the design file has no table {', '.join(missing)}") from None


def _whole(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 1:
        raise CircuitError(f"{what} must be a whole number of at least 1, not {value!r}")
    return int(value)


def _count(table, key):
    where = f"{getattr(table, 'name', 'design')}.{key}"
    if key not in table:
        raise CircuitError(f"the design file has no {where}")
    return _whole(table[key], where)


def _size(table, key):
    where = f"{getattr(table, 'name', 'design')}.{key}"
    try:
        size = table[key]
        w, l = float(size["w"]), float(size["l"])
    except (KeyError, TypeError, ValueError) as error:
        raise CircuitError(f"the design file has no usable size {where}: {error}") from None
    return w, l, _whole(size.get("stack", 1), f"{where} stack"), _whole(size.get("nf", 1), f"{where} nf")


def _mos(cell, name, kind, table, key, top, bottom, gate, bulk):
    """One sized device, or its stack; for a PMOS top is the source end."""
    w, l, devices, fingers = _size(table, key)
    if fingers > 1:
        if devices > 1:
            raise CircuitError(f"{name} has both fingers and a stack")
        pins = {"D": bottom, "G": gate, "S": top, "B": bulk} if kind != "nfet" else \
            {"D": top, "G": gate, "S": bottom, "B": bulk}
        cell.add(Device(name, kind, pins, w=w, l=l, nf=fingers))
        return
    stack(cell, name, kind, top, bottom, gate, bulk, w, l, devices)


def _resistor(cell, name, table, key, end, other_end):
    try:
        size = table[key]
        w, l, segments = float(size["w"]), float(size["l"]), int(size["segments"])
    except (KeyError, TypeError, ValueError) as error:
        raise CircuitError(f"the design file has no usable resistor {key}: {error}") from None
    nodes = [end] + [f"{name}_{index}" for index in range(1, segments)] + [other_end]
    for index in range(segments):
        cell.add(Device(f"{name}_{index}", "res", {"P": nodes[index], "M": nodes[index + 1], "B": "VSS"}, w=w, l=l))


def _subs(cell, name, design, count, bottom, gate="VGP"):
    """count bias sub-units in parallel from VDD, each its own stack."""
    sizes, = _tables(design, "bias")
    for index in range(_whole(count, f"{name} sub-units")):
        _mos(cell, f"{name}_{index}", "pfet", sizes, "sub", "VDD", bottom, gate, "VDD")


def _dummies(cell, prefix, kind, table, key):
    """One end device of the array's size and stack at both ends of every row, off and tied
    to VDD."""
    w, l, devices, _ = _size(table, key)
    for row in range(_whole(table.get("rows", 1), f"{getattr(table, 'name', 'design')}.rows")):
        for end in ("L", "R"):
            _dummy(cell, f"{prefix}{end}{row}", kind, "VDD", [(w, l)] * devices)


def _resistor_dummies(cell, prefix, table, key):
    """A segment of the resistor's size at both ends of its row, both ends on VSS."""
    try:
        w, l = float(table[key]["w"]), float(table[key]["l"])
    except (KeyError, TypeError, ValueError) as error:
        raise CircuitError(f"the design file has no usable resistor {key}: {error}") from None
    for end in ("L", "R"):
        cell.add(Device(f"{prefix}{end}", "res", {"P": "VSS", "M": "VSS", "B": "VSS"}, w=w, l=l))


def opamp(design):
    sizes, = _tables(design, "opamp")
    cell = Cell(OPAMP, ["VDD", "VSS", "INP", "INN", "OUT", "VB", "VC"],
                directions={"INP": "in", "INN": "in", "OUT": "out", "VB": "in", "VC": "in"})

    # tail and lvt input pair, the pair's well on its sources
    _subs(cell, "MT", design, _count(sizes, "tail_subs"), "TAIL", gate="VB")
    _mos(cell, "MP1", "pfet_lvt", sizes, "pair", "TAIL", "F1", "INP", "TAIL")
    _mos(cell, "MP2", "pfet_lvt", sizes, "pair", "TAIL", "F2", "INN", "TAIL")

    # folding sinks, two units each, and their diode
    for side, node in (("1", "F1"), ("2", "F2")):
        for unit in "ab":
            _mos(cell, f"MN{side}{unit}", "nfet", sizes, "sink", node, "VSS", "BN", "VSS")
    _mos(cell, "MN5", "nfet", sizes, "sink", "BN", "VSS", "BN", "VSS")

    # cascodes and the PMOS load, the output on the INN side
    _mos(cell, "MN3", "nfet", sizes, "ncascode", "D1", "F1", "CN", "VSS")
    _mos(cell, "MN4", "nfet", sizes, "ncascode", "OUT", "F2", "CN", "VSS")
    _mos(cell, "MP3", "pfet", sizes, "load", "VDD", "E1", "D1", "VDD")
    _mos(cell, "MP4", "pfet", sizes, "load", "VDD", "E2", "D1", "VDD")
    _mos(cell, "MP5", "pfet", sizes, "pcascode", "E1", "D1", "VC", "VDD")
    _mos(cell, "MP6", "pfet", sizes, "pcascode", "E2", "OUT", "VC", "VDD")

    # NMOS gate lines: the sink diode, and the cascode diode lifted by I*R
    _subs(cell, "MB1", design, _count(sizes, "bias_subs"), "BC1", gate="VB")
    _mos(cell, "MB1C", "pfet", sizes, "bias_cascode", "BC1", "BN", "VC", "VDD")
    _subs(cell, "MB2", design, _count(sizes, "bias_subs"), "BC2", gate="VB")
    _mos(cell, "MB2C", "pfet", sizes, "bias_cascode", "BC2", "CN", "VC", "VDD")
    _mos(cell, "MN6", "nfet", sizes, "ncascode", "CN", "RF", "CN", "VSS")
    _resistor(cell, "RF", sizes, "r_fold", "RF", "VSS")

    # Dummies of the placement plan, every pin on the rail. Each has its neighbour's length and
    # stack, so the end device sees the same gate and diffusion edges; the wide pair fingers,
    # sinks and cascodes get narrow dummies, as the edge is all a dummy is there for.
    sub_w, sub_l, sub_stack, _ = _size(_tables(design, "bias")[0], "sub")
    _, pair_l, _, _ = _size(sizes, "pair")
    _, sink_l, sink_stack, _ = _size(sizes, "sink")
    # the cascodes' fingers stand one above the other, so their dummies are stacks as tall
    _, cascode_l, _, cascode_fingers = _size(sizes, "ncascode")
    templates = {
        "MT_0": ("pfet", "VDD", [(sub_w, sub_l)] * sub_stack),
        "MP1#0": ("pfet_lvt", "TAIL", [(DUMMY_W, pair_l)]),
        "MN1a": ("nfet", "VSS", [(DUMMY_W, sink_l)] * sink_stack),
        "MN3": ("nfet", "VSS", [(DUMMY_W, cascode_l)] * cascode_fingers),
    }
    for name, template in opamp_plan(design).dummies.items():
        kind, rail, devices = templates[template]
        _dummy(cell, name, kind, rail, devices)
    return cell


def opamp_plan(design):
    sizes, = _tables(design, "opamp")
    _, _, _, fingers = _size(sizes, "pair")
    resistors = _whole(sizes["r_fold"]["segments"], "opamp.r_fold.segments") if "r_fold" in sizes else 0
    return arrays.opamp_plan(_count(sizes, "tail_subs"), _count(sizes, "bias_subs"), fingers,
                             pair_rows=PAIR_ROWS, resistors=resistors)


def _dummy(cell, name, kind, rail, devices):
    """Devices in series from rail to rail with their gates on the rail."""
    nodes = [rail] + [f"{name}_s{index}" for index in range(1, len(devices))] + [rail]
    for index, (w, l) in enumerate(devices):
        suffix = "" if len(devices) == 1 else f"_{index}"
        cell.add(Device(f"{name}{suffix}", kind, {"D": nodes[index + 1], "G": rail, "S": nodes[index], "B": rail},
                        w=w, l=l))


def bias(design):
    sizes, = _tables(design, "bias")
    m = _whole(sizes.get("m"), "bias.m")
    cell = Cell(BIAS, ["VDD", "VSS", "VGP", "VCP"], directions={"VGP": "out", "VCP": "out"})

    # 1:m sources, each unit of equal sub-units and its own cascode
    units = _count(sizes, "subunits")
    _subs(cell, "M1", design, units, "P1")
    _mos(cell, "M1C", "pfet", sizes, "cascode", "P1", "A", "VCP", "VDD")
    for unit in range(m):
        _subs(cell, f"M2_{unit}", design, units, f"P2_{unit}")
        _mos(cell, f"M2C_{unit}", "pfet", sizes, "cascode", f"P2_{unit}", "B", "VCP", "VDD")
    _dummies(cell, "MD", "pfet", sizes, "sub")

    # Q1 through R_bias, Q2 with R_bias/m in its base
    _resistor(cell, "RB", sizes, "r_bias", "A", "E1")
    cell.add(Device("Q1", "pnp", {"collector": "VSS", "base": "VSS", "emitter": "E1"}))
    cell.add(Device("Q2", "pnp", {"collector": "VSS", "base": "QB", "emitter": "B"}))
    _resistor(cell, "RQ", sizes, "r_base", "QB", "VSS")
    for index in range(BIAS_PNP_DUMMIES):
        cell.add(Device(f"QD{index}", "pnp", {"collector": "VSS", "base": "VSS", "emitter": "VSS"}))
    _resistor_dummies(cell, "RBD", sizes, "r_bias")
    cell.add(Device("XOP", "cell", {"VDD": "VDD", "VSS": "VSS", "INP": "A", "INN": "B", "OUT": "VGP",
                                    "VB": "VGP", "VC": "VCP"}, cell=OPAMP))

    # Cascode gate line: a PMOS diode below I*R from VDD. The copy that feeds it is made of
    # sub-units, so I*R holds, and has no cascode of its own, because with VCP high and every
    # cascode off it must still conduct once the start-up pulls VGP down.
    _subs(cell, "MC1", design, _count(sizes, "copy_subs"), "NB")
    _mos(cell, "MCN1", "nfet", sizes, "nmos", "NB", "VSS", "NB", "VSS")
    _mos(cell, "MCN2", "nfet", sizes, "nmos", "VCP", "VSS", "NB", "VSS")
    _resistor(cell, "RH", sizes, "r_headroom", "VDD", "HR")
    _resistor_dummies(cell, "RHD", sizes, "r_headroom")
    _mos(cell, "MCD", "pfet", sizes, "headroom_diode", "HR", "VCP", "VCP", "VDD")

    # Start-up: a fixed current from an always-on PMOS stack pulls node X up, and a copy of
    # the loop current on NB pulls it down. With no loop current X is high, and the inverter
    # pair turns on the gate-line pull-down.
    start, = _tables(design, "startup")
    _mos(cell, "MSF", "pfet", start, "fixed", "VDD", "X", "VSS", "VDD")
    for unit in range(_count(start, "sink_units")):
        _mos(cell, f"MSK{unit}", "nfet", sizes, "nmos", "X", "VSS", "NB", "VSS")
    for stage, (into, out) in enumerate((("X", "XB"), ("XB", "SUO"))):
        _mos(cell, f"MSIP{stage}", "pfet", start, "inverter_p", "VDD", out, into, "VDD")
        _mos(cell, f"MSIN{stage}", "nfet", start, "inverter_n", out, "VSS", into, "VSS")
    _mos(cell, "MSPD", "nfet", start, "pulldown", "VGP", "VSS", "SUO", "VSS")
    return cell


def ptat(design):
    sizes, = _tables(design, "ptat")
    r = _whole(sizes.get("r"), "ptat.r")
    cell = Cell(PTAT, ["VDD", "VSS", "VGP", "VCP", "VPH", "VPL"],
                directions={"VGP": "in", "VCP": "in", "VPH": "out", "VPL": "out"}, ring_ports=("VSS",))
    # each r unit is unit_sources gate-line units in parallel under one cascode
    sources = _count(sizes, "unit_sources")
    for unit in range(r + 1):
        out = "VPL" if unit == 0 else "VPH"
        for source in range(sources):
            _mos(cell, f"MU{unit}_{source}", "pfet", sizes, "unit", "VDD", f"PU{unit}", "VGP", "VDD")
        _mos(cell, f"MU{unit}C", "pfet", sizes, "cascode", f"PU{unit}", out, "VCP", "VDD")
    _dummies(cell, "MD", "pfet", sizes, "unit")
    return cell


def trim(design):
    sizes, = _tables(design, "trim")
    bits = _whole(sizes.get("bits"), "trim.bits")
    ports = ["VDD", "VSS", "VGP", "VCP"] + TRIM_PORTS[:bits] + ["VBE", "VBD"]
    directions = {"VGP": "in", "VCP": "in", "VBE": "out", "VBD": "out"}
    directions.update({port: "in" for port in TRIM_PORTS[:bits]})
    cell = Cell(TRIM, ports, directions=directions)

    # I_0 from the gate line, always into the sensing PNP
    _subs(cell, "MI0", design, _count(sizes, "i0_subs"), "I0S")
    _mos(cell, "MI0C", "pfet", sizes, "i0_cascode", "I0S", "VBE", "VCP", "VDD")

    # Unit gate line VGT: a copy through an NMOS mirror of equal fingers, which draws its
    # share from the diode-connected reference units
    _subs(cell, "MRC", design, _count(sizes, "reference_subs"), "RC1")
    _mos(cell, "MRCC", "pfet", sizes, "reference_cascode", "RC1", "TBN", "VCP", "VDD")
    for finger in range(_count(sizes, "nmos_diode")):
        _mos(cell, f"MRN1_{finger}", "nfet", sizes, "reference_nmos", "TBN", "VSS", "TBN", "VSS")
    for finger in range(_count(sizes, "nmos_sink")):
        _mos(cell, f"MRN2_{finger}", "nfet", sizes, "reference_nmos", "VGT", "VSS", "TBN", "VSS")
    for unit in range(_count(sizes, "reference_units")):
        _mos(cell, f"MR{unit}", "pfet", sizes, "unit", "VDD", "RU", "VGT", "VDD")
    _mos(cell, "MRUC", "pfet", sizes, "reference_unit_cascode", "RU", "VGT", "VCP", "VDD")

    # binary groups of units, one cascode for each group, steered by a switch pair
    for bit in range(bits):
        for unit in range(2 ** bit):
            _mos(cell, f"MU{bit}_{unit}", "pfet", sizes, "unit", "VDD", f"US{bit}", "VGT", "VDD")
        _mos(cell, f"MUC{bit}", "pfet", sizes, f"cascode_{bit}", f"US{bit}", f"K{bit}", "VCP", "VDD")
        _mos(cell, f"MSA{bit}", "pfet", sizes, "switch", f"K{bit}", "VBE", f"TB{bit}", "VDD")
        _mos(cell, f"MSB{bit}", "pfet", sizes, "switch", f"K{bit}", "VBD", f"TBB{bit}", "VDD")
        for stage, (into, out) in enumerate(((f"TRIM{bit}", f"TB{bit}"), (f"TB{bit}", f"TBB{bit}"))):
            _mos(cell, f"MIP{bit}_{stage}", "pfet", sizes, "inverter_p", "VDD", out, into, "VDD")
            _mos(cell, f"MIN{bit}_{stage}", "nfet", sizes, "inverter_n", out, "VSS", into, "VSS")
    _dummies(cell, "MD", "pfet", sizes, "unit")
    return cell


def pnp_array_ports():
    """The PNP array's ports, for instances; its schematic comes from its own writer."""
    return Cell(PNP_ARRAY, list(arrays.PNP_ARRAY_PORTS))


def afe(design):
    bits = _count(_tables(design, "trim")[0], "bits")
    trims = TRIM_PORTS[:bits]
    cell = Cell(AFE, ["VDD", "VSS", "VBE", "VPH", "VPL"] + trims,
                directions={"VBE": "out", "VPH": "out", "VPL": "out", **{port: "in" for port in trims}})
    common = {"VDD": "VDD", "VSS": "VSS", "VGP": "VGP", "VCP": "VCP"}
    cell.add(Device("XBIAS", "cell", dict(common), cell=BIAS))
    cell.add(Device("XPTAT", "cell", {**common, "VPH": "VPH", "VPL": "VPL"}, cell=PTAT))
    cell.add(Device("XTRIM", "cell", {**common, **{port: port for port in trims}, "VBE": "VBE", "VBD": "VBD"},
                    cell=TRIM))
    cell.add(Device("XPNP", "cell", {"VSS": "VSS", "VPH": "VPH", "VPL": "VPL", "VBE": "VBE", "VBD": "VBD"},
                    cell=PNP_ARRAY))
    return cell


def check_gate_line(design):
    """Every source on the gate line is the bias table's unit device, so that ratios are set by
    count and no two copies sit in different model bins or stacks."""
    bias, ptat_ = _tables(design, "bias", "ptat")
    sub, unit = _size(bias, "sub"), _size(ptat_, "unit")
    if sub != unit:
        raise CircuitError(f"two devices on the gate line: bias.sub is {sub[0]:g}/{sub[1]:g} um in a stack of "
                           f"{sub[2]} and ptat.unit is {unit[0]:g}/{unit[1]:g} um in a stack of {unit[2]}")


def build(design):
    """Every cell, leaves first; the PNP array holds its ports only."""
    check_gate_line(design)
    cells = {PNP_ARRAY: pnp_array_ports()}
    for builder in (opamp, bias, ptat, trim, afe):
        cell = builder(design)
        cells[cell.name] = cell
    for name, cell in cells.items():
        if name != PNP_ARRAY:
            cell.check(cells)
    return cells
