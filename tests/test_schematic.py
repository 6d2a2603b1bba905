import collections
import os
import re
import shutil

import pytest

from reify_trim import arrays, circuit, cli, schematic
from reify_trim.circuit import Cell, Device
from reify_trim.kit import sky130

PORTS = ["VSS", "VPH", "VPL", "VBE", "VBD"]


def read(path):
    with open(path) as stream:
        return stream.read()


def emitter_nets(sch_text):
    pins = schematic.symbol_pins(sky130, sky130.PNP_XSCHEM_SYMBOL)
    labels = {(float(x), float(y)): net for x, y, net in
              re.findall(r"^C \{devices/lab_pin\.sym\} (\S+) (\S+) .*lab=(\w+)\}$", sch_text, re.M)}
    pnps = re.findall(r"^C \{" + re.escape(sky130.PNP_XSCHEM_SYMBOL) + r"\} (-?\d+) (-?\d+) ", sch_text, re.M)
    nets = collections.Counter()
    for x, y in pnps:
        net = {pin: labels[(int(x) + pin_x, int(y) + pin_y)] for pin, (pin_x, pin_y) in pins.items()}
        assert net["collector"] == net["base"] == "VSS"
        nets[net["emitter"]] += 1
    return nets


def test_output_is_deterministic(tmp_path):
    first = schematic.write_all(sky130, tmp_path / "first", side_units=12)
    second = schematic.write_all(sky130, tmp_path / "second", side_units=12)
    assert [os.path.basename(path) for path in first] == ["tsense_pnp_array.sch", "tsense_pnp_array.sym"]
    for one, other in zip(first, second):
        with open(one, "rb") as a, open(other, "rb") as b:
            assert a.read() == b.read()


def test_header_says_generated(tmp_path):
    for path in schematic.write_all(sky130, tmp_path, side_units=12):
        lines = read(path).splitlines()
        assert lines[0].startswith("v {xschem version=")
        assert "reify-trim schematic" in lines[1] and "do not edit" in lines[1]
        assert "--ptat-units 12" in lines[2]


@pytest.mark.parametrize("side_units, expected", [
    (12, {"VPH": 12, "VPL": 12, "VBE": 1, "VBD": 1, "VSS": 29}),
    (4, {"VPH": 4, "VPL": 4, "VBE": 1, "VBD": 1, "VSS": 29}),
])
def test_instances_per_emitter_net(tmp_path, side_units, expected):
    sch, _ = schematic.write_all(sky130, tmp_path, side_units=side_units)
    text = read(sch)
    assert emitter_nets(text) == expected
    names = re.findall(r"\{name=(Q[HLSDX]_r\d+c\d+)$", text, re.M)
    assert len(names) == len(set(names)) == sum(expected.values())
    assert f"model={sky130.PNP_XSCHEM_MODEL}" in text


def test_port_order(tmp_path):
    sch, sym = schematic.write_all(sky130, tmp_path, side_units=12)
    assert re.findall(r"^C \{devices/iopin\.sym\} .*lab=(\w+)\}$", read(sch), re.M) == PORTS
    assert re.findall(r"^B 5 .*\{name=(\w+) dir=inout\}$", read(sym), re.M) == PORTS


@pytest.mark.parametrize("side_units", [3, 0, "12"])
def test_bad_side_units(tmp_path, side_units):
    with pytest.raises(arrays.PlanError, match="even whole number"):
        schematic.write_all(sky130, tmp_path, side_units=side_units)
    assert not list(tmp_path.iterdir())


def test_cli(tmp_path, capsys):
    assert cli.main(["schematic", "--out", str(tmp_path), "--ptat-units", "4"]) == 0
    assert capsys.readouterr().out.split() == [str(tmp_path / "tsense_pnp_array.sch"),
                                               str(tmp_path / "tsense_pnp_array.sym")]
    assert cli.main(["--kit", "nokit", "schematic", "--out", str(tmp_path / "unused")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "unused").exists()


def test_netlist_without_xschem(tmp_path, monkeypatch):
    sch, _ = schematic.write_all(sky130, tmp_path / "xschem", side_units=4)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(schematic.NetlistError, match="xschem is not on PATH"):
        schematic.netlist(sky130, sch, tmp_path / "netlist")


def test_netlist(tmp_path, monkeypatch):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))

    sch, _ = schematic.write_all(sky130, tmp_path / "xschem", side_units=12)
    path = schematic.netlist(sky130, sch, str(tmp_path / "netlist"))
    lines = read(path).splitlines()

    assert f".subckt tsense_pnp_array {' '.join(PORTS)}" in lines
    devices = [line.split() for line in lines if sky130.PNP_MODEL in line.split()]
    assert len(devices) == 55
    # kit pin order is c b e
    assert all(device[1] == device[2] == "VSS" for device in devices)
    assert collections.Counter(device[3] for device in devices) == \
        {"VPH": 12, "VPL": 12, "VBE": 1, "VBD": 1, "VSS": 29}


# cells from circuit descriptions

COMMAND = "reify-trim --kit sky130 cells"


def mirror_cell():
    cell = Cell("trial_mirror", ["VDD", "IN", "OUT", "TOP", "VSS"], directions={"IN": "in", "OUT": "out"})
    cell.add(Device("MP1", "pfet", {"D": "IN", "G": "IN", "S": "VDD", "B": "VDD"}, w=2, l=1))
    cell.add(Device("MP2", "pfet_lvt", {"D": "OUT", "G": "IN", "S": "VDD", "B": "VDD"}, w=4, l=1, nf=2))
    cell.add(Device("MN1", "nfet", {"D": "IN", "G": "IN", "S": "VSS", "B": "VSS"}, w=1, l=0.5))
    cell.add(Device("R1", "res", {"P": "OUT", "M": "TOP", "B": "VSS"}, w=0.35, l=10))
    cell.add(Device("Q1", "pnp", {"collector": "VSS", "base": "VSS", "emitter": "TOP"}))
    return cell


def top_cell():
    cell = Cell("trial_top", ["VDD", "VSS", "A", "B"])
    cell.add(Device("XU1", "cell", {"VDD": "VDD", "IN": "A", "OUT": "B", "TOP": "T1", "VSS": "VSS"},
                    cell="trial_mirror"))
    cell.add(Device("XU2", "cell", {"VDD": "VDD", "IN": "B", "OUT": "A", "TOP": "T2", "VSS": "VSS"},
                    cell="trial_mirror"))
    return cell


def trial_cells():
    return {"trial_mirror": mirror_cell(), "trial_top": top_cell()}


def xschem_home(tmp_path, monkeypatch):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))


def test_cells_netlist_as_spice_view(tmp_path, monkeypatch):
    xschem_home(tmp_path, monkeypatch)
    cells = trial_cells()
    paths = schematic.write_cells(sky130, cells, tmp_path / "xschem", COMMAND)
    assert [os.path.basename(path) for path in paths] == \
        ["trial_mirror.sch", "trial_mirror.sym", "trial_top.sch", "trial_top.sym"]

    views = {name: circuit.spice(cell, sky130, cells) for name, cell in cells.items()}
    netlists = {name: read(schematic.netlist(sky130, str(tmp_path / "xschem" / f"{name}.sch"),
                                             str(tmp_path / "netlist")))
                for name in cells}
    assert schematic.compare_netlists(netlists["trial_mirror"], views["trial_mirror"]) == []
    assert schematic.compare_netlists(netlists["trial_top"], views["trial_mirror"] + views["trial_top"]) == []

    # xschem puts the kit's X before our own names, and cell instances carry theirs
    names = [line.split()[0] for line in netlists["trial_top"].splitlines() if line[:1] == "X"]
    assert names == ["XU1", "XU2", "XMP1", "XMP2", "XMN1", "XR1", "XQ1"]


def test_cells_are_deterministic(tmp_path):
    first = schematic.write_cells(sky130, trial_cells(), tmp_path / "first", COMMAND)
    second = schematic.write_cells(sky130, trial_cells(), tmp_path / "second", COMMAND)
    for one, other in zip(first, second, strict=True):
        with open(one, "rb") as a, open(other, "rb") as b:
            assert a.read() == b.read()


def test_cell_views(tmp_path):
    sch, sym = schematic.write_cells(sky130, {"trial_mirror": mirror_cell()}, tmp_path, COMMAND)
    for path in (sch, sym):
        lines = read(path).splitlines()
        assert "do not edit" in lines[1]
        assert lines[2] == f"* Remake with: {COMMAND}"

    ports = re.findall(r"^C \{devices/(i?o?pin)\.sym\} .*lab=(\w+)\}$", read(sch), re.M)
    assert ports == [("iopin", "VDD"), ("ipin", "IN"), ("opin", "OUT"), ("iopin", "TOP"), ("iopin", "VSS")]
    assert re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}$", read(sym), re.M) == \
        [("VDD", "inout"), ("IN", "in"), ("OUT", "out"), ("TOP", "inout"), ("VSS", "inout")]

    # MOS instances keep the kit template's expressions
    assert "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"" in read(sch)
    assert re.search(r"\{name=MP2\nW=4\nL=1\nnf=2\nmult=1\n", read(sch))


def test_ports_only_cell_uses_its_own_views(tmp_path, monkeypatch):
    xschem_home(tmp_path, monkeypatch)
    array = Cell(arrays.PNP_ARRAY_CELL, list(arrays.PNP_ARRAY_PORTS))
    top = Cell("trial_sensor", ["VSS", "VBE"])
    top.add(Device("XPNP", "cell", {"VSS": "VSS", "VPH": "P", "VPL": "L", "VBE": "VBE", "VBD": "D"},
                   cell=arrays.PNP_ARRAY_CELL))
    cells = {array.name: array, top.name: top}

    schematic.write_all(sky130, tmp_path / "xschem", side_units=4)
    paths = schematic.write_cells(sky130, cells, tmp_path / "xschem", COMMAND)
    assert [os.path.basename(path) for path in paths] == ["trial_sensor.sch", "trial_sensor.sym"]

    path = schematic.netlist(sky130, paths[0], str(tmp_path / "netlist"))
    assert schematic.compare_netlists(read(path), circuit.spice(top, sky130, cells)) == []


def test_unknown_kind(tmp_path):
    cell = mirror_cell()
    cell.add(Device("C1", "cap", {"P": "OUT", "M": "VSS"}, w=1, l=1))
    with pytest.raises(schematic.SymbolError, match="no xschem symbol for device kind 'cap'"):
        schematic.write_cells(sky130, {"trial_mirror": cell}, tmp_path, COMMAND)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("names, message", [
    (["trial_top"], "XU1 instantiates unknown cell 'trial_mirror'"),
    (["trial_top", "trial_mirror"], "trial_top instantiates trial_mirror, which must come before it"),
])
def test_subcell_missing_or_late(tmp_path, names, message):
    cells = trial_cells()
    with pytest.raises(circuit.CircuitError, match=message):
        schematic.write_cells(sky130, {name: cells[name] for name in names}, tmp_path, COMMAND)
    assert not list(tmp_path.iterdir())


# xschem's netlist of trial_top as it writes it, shortened to two devices, with the
# resistor's M end first
XSCHEM_NETLIST = """\
** sch_path: /tmp/trial_top.sch
.subckt trial_top VDD VSS A B
*.PININFO VDD:B VSS:B A:B B:B
XU1 VDD A B VSS trial_mirror
.ends

* expanding   symbol:  trial_mirror.sym # of pins=4
.subckt trial_mirror VDD IN OUT VSS
*.PININFO VDD:B IN:I OUT:O VSS:B
XMP2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR1 VSS OUT VSS sky130_fd_pr__res_xhigh_po W=0.35 L=10 mult=1 m=1
.ends
.end
"""

SPICE_VIEW = """\
.subckt trial_mirror VDD IN OUT VSS
xMP2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2
xR1 OUT VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10
.ends trial_mirror
.subckt trial_top VDD VSS A B
XU1 VDD A B VSS trial_mirror
.ends trial_top
"""


def test_compare_equal():
    assert schematic.compare_netlists(XSCHEM_NETLIST, SPICE_VIEW) == []

    # values are read as numbers, with their SPICE scale
    assert schematic.compare_netlists(XSCHEM_NETLIST, SPICE_VIEW.replace("w=4 l=1", "w=4u l=1e-6")) != []
    assert schematic.compare_netlists(XSCHEM_NETLIST, SPICE_VIEW.replace("w=4 l=1", "w=4.0 l=1.000")) == []


@pytest.mark.parametrize("old, new, difference", [
    ("xMP2 OUT IN", "xMP2 IN OUT", "xmp2 connects OUT IN VDD VDD in xschem, IN OUT VDD VDD in spice"),
    ("XU1 VDD A B", "XU1 VDD B A", "xu1 connects VDD A B VSS in xschem, VDD B A VSS in spice"),
    ("xR1 OUT VSS VSS", "xR1 OUT VSS OUT", "xr1 connects VSS OUT VSS in xschem, OUT VSS OUT in spice"),
    ("w=4 l=1", "w=5 l=1", "xmp2 has w=4 in xschem, w=5 in spice"),
    ("nf=2", "nf=3", "xmp2 has nf=2 in xschem, nf=3 in spice"),
    ("l=1 nf=2", "l=1", "xmp2 has nf=2 in xschem, nf=1 in spice"),
    ("_lvt w=4", " w=4", "xmp2 is sky130_fd_pr__pfet_01v8_lvt in xschem, sky130_fd_pr__pfet_01v8 in spice"),
    ("\nxR1 OUT VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10", "", "xr1 is only in xschem"),
    ("l=10\n", "l=10\nxR2 OUT TOP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10\n", "xr2 is missing from xschem"),
    (".subckt trial_top VDD VSS A B", ".subckt trial_top VDD VSS B A", "ports VDD VSS A B in xschem"),
    ("trial_top", "trial_other", "trial_other: no .subckt in the xschem netlist"),
])
def test_compare_finds(old, new, difference):
    assert old in SPICE_VIEW
    differences = schematic.compare_netlists(XSCHEM_NETLIST, SPICE_VIEW.replace(old, new))
    assert len(differences) == 1 and difference in differences[0]


@pytest.mark.parametrize("xschem_text, spice_text", [
    ("", SPICE_VIEW),
    (XSCHEM_NETLIST, ""),
    ("Segmentation fault (core dumped)\n", SPICE_VIEW),
    (XSCHEM_NETLIST, "\x00\x17 nothing to see"),
    (XSCHEM_NETLIST.replace(".ends\n.end\n", ""), SPICE_VIEW),
    (XSCHEM_NETLIST.replace("XU1 VDD A B VSS trial_mirror", "XU1"), SPICE_VIEW),
    (XSCHEM_NETLIST.replace("L=1 W=4", "L=1 W=4 VDD"), SPICE_VIEW),
    (XSCHEM_NETLIST, SPICE_VIEW.replace(".ends trial_mirror\n", "")),
    (XSCHEM_NETLIST, SPICE_VIEW + ".ends trial_top\n"),
    (XSCHEM_NETLIST.replace("XR1", "XMP2"), SPICE_VIEW),
    (XSCHEM_NETLIST.replace("XR1", "'\nXR1"), SPICE_VIEW),
])
def test_compare_garbled(xschem_text, spice_text):
    assert schematic.compare_netlists(xschem_text, spice_text) != []
