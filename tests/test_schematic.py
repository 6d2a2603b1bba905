import collections
import os
import re
import shutil

import pytest

from reify_trim import arrays, cli, schematic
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
