import copy
import re

import pytest

from reify_trim import cells, circuit, sizing
from reify_trim.circuit import Cell, CircuitError, Device
from reify_trim.kit import sky130

DESIGN = "design/tsense.toml"
OWN = (cells.OPAMP, cells.BIAS, cells.PTAT, cells.TRIM, cells.AFE)
MODELS = {sky130.PFET_MODEL, sky130.PFET_LVT_MODEL, sky130.NFET_MODEL, sky130.PNP_MODEL, sky130.RES_MODEL}


@pytest.fixture(scope="module")
def design():
    return sizing.load(DESIGN)


@pytest.fixture(scope="module")
def built(design):
    return cells.build(design)


@pytest.fixture(scope="module")
def netlists(built):
    return {name: circuit.spice(built[name], sky130, built) for name in OWN}


# the committed design

def test_every_cell_passes_its_check(built):
    assert sorted(built) == sorted(OWN + (cells.PNP_ARRAY,))
    for name in OWN:
        built[name].check(built)
    assert built[cells.PNP_ARRAY].devices == []


def test_every_device_is_a_kit_device_or_our_cell(built, netlists):
    for name in OWN:
        for device in built[name].devices:
            if device.kind == "cell":
                assert device.cell in built, f"{name}: {device.name}"
            else:
                assert device.kind in circuit.PINS, f"{name}: {device.name}"

    for name, text in netlists.items():
        for line in text.splitlines():
            if line.startswith((".subckt", ".ends")):
                continue
            assert line[0] in "xX", f"{name}: {line}"
            model = [token for token in line.split() if "=" not in token][-1]
            assert model in MODELS or model in built, f"{name}: {line}"


def test_no_instance_carries_a_multiplier(netlists):
    for name, text in netlists.items():
        assert not re.search(r"\bm\s*=", text, re.I), name


def test_trim_cell_holds_every_unit_of_the_trim_size(design, built):
    trim = built[cells.TRIM]
    unit = design["trim"]["unit"]
    assert unit["stack"] == 1
    units = [device for device in trim.devices
             if device.kind == "pfet" and (device.w, device.l) == (unit["w"], unit["l"])]
    # 63 switched units, 4 reference units, and a dummy at both ends of 4 rows
    assert len(units) == 63 + 4 + 2 * 4
    assert sum(1 for device in units if re.fullmatch(r"MU\d_\d+", device.name)) == 63
    assert sum(1 for device in units if re.fullmatch(r"MR\d+", device.name)) == design["trim"]["reference_units"]
    assert sum(1 for device in units if re.fullmatch(r"MD[LR]\d", device.name)) == 2 * design["trim"]["rows"]
    for bit in range(6):
        group = [device for device in units if device.name.startswith(f"MU{bit}_")]
        assert len(group) == 2 ** bit
        assert {device.pins["D"] for device in group} == {f"US{bit}"}


def test_ptat_cell_has_r_plus_one_units_of_gate_line_copies(design, built):
    ptat = built[cells.PTAT]
    unit = design["ptat"]["unit"]
    pattern = r"(MU\d+)_(\d+)_\d+" if unit["stack"] > 1 else r"(MU\d+)_(\d+)"
    found = {}
    for device in ptat.devices:
        matched = re.fullmatch(pattern, device.name)
        if matched:
            assert (device.kind, device.w, device.l) == ("pfet", unit["w"], unit["l"])
            found.setdefault(matched.group(1), {}).setdefault(matched.group(2), []).append(device)
    assert sorted(found) == sorted(f"MU{index}" for index in range(design["ptat"]["r"] + 1))
    for name, sources in found.items():
        assert len(sources) == design["ptat"]["unit_sources"]
        for devices in sources.values():
            assert len(devices) == unit["stack"]
            assert devices[0].pins["S"] == "VDD" and devices[-1].pins["D"] == f"PU{name[2:]}"
            assert {device.pins["G"] for device in devices} == {"VGP"}

    outputs = [device.pins["D"] for device in ptat.devices if re.fullmatch(r"MU\d+C(_\d+)?", device.name)]
    assert outputs.count("VPL") == 1
    assert outputs.count("VPH") == design["ptat"]["r"]


def test_afe_instantiates_every_block(built):
    afe = built[cells.AFE]
    instances = {device.name: device.cell for device in afe.devices}
    assert all(device.kind == "cell" for device in afe.devices)
    assert sorted(instances.values()) == sorted([cells.BIAS, cells.PTAT, cells.TRIM, cells.PNP_ARRAY])


# design input the builder must refuse

def test_build_refuses_a_missing_size(design):
    broken = copy.deepcopy(design)
    del broken["opamp"]["pair"]
    with pytest.raises(CircuitError, match="pair"):
        cells.build(broken)


def test_build_names_the_table_of_a_missing_size(design):
    broken = copy.deepcopy(design)
    del broken["trim"]["unit"]
    with pytest.raises(CircuitError, match=r"trim\.unit"):
        cells.build(broken)


def test_build_refuses_a_stack_of_none(design):
    broken = copy.deepcopy(design)
    broken["trim"]["unit"]["stack"] = 0
    with pytest.raises(CircuitError, match="unit"):
        cells.build(broken)


def test_build_refuses_no_fingers(design):
    broken = copy.deepcopy(design)
    broken["opamp"]["pair"]["nf"] = 0
    with pytest.raises(CircuitError, match="pair"):
        cells.build(broken)


# devices and stacks

def test_device_check_refuses_a_mos_of_no_width():
    device = Device("M1", "pfet", {"D": "A", "G": "B", "S": "C", "B": "C"}, w=0, l=1.0)
    with pytest.raises(CircuitError, match="M1 needs a positive W and L"):
        device.check()


def test_device_check_refuses_an_instance_not_named_with_x(built):
    pins = {port: port for port in built[cells.PNP_ARRAY].ports}
    assert Device("XPNP", "cell", pins, cell=cells.PNP_ARRAY).check(built)
    with pytest.raises(CircuitError, match="YPNP must be named with a leading X"):
        Device("YPNP", "cell", pins, cell=cells.PNP_ARRAY).check(built)


def test_device_check_refuses_an_instance_with_no_name(built):
    pins = {port: port for port in built[cells.PNP_ARRAY].ports}
    with pytest.raises(CircuitError):
        Device("", "cell", pins, cell=cells.PNP_ARRAY).check(built)


def test_device_check_refuses_wrong_pins():
    device = Device("M1", "nfet", {"D": "A", "G": "B", "S": "C"}, w=1.0, l=1.0)
    with pytest.raises(CircuitError, match="M1 connects pins"):
        device.check()


@pytest.mark.parametrize("kind, source_pin, drain_pin", [("pfet", "S", "D"), ("nfet", "D", "S")])
def test_stack_chains_devices_from_the_top(kind, source_pin, drain_pin):
    cell = Cell("chain", ["TOP", "BOTTOM", "G"])
    circuit.stack(cell, "M", kind, "TOP", "BOTTOM", "G", "TOP", 1.0, 2.0, 3)
    assert [device.name for device in cell.devices] == ["M_0", "M_1", "M_2"]
    assert [(device.pins[source_pin], device.pins[drain_pin]) for device in cell.devices] == \
        [("TOP", "M_s1"), ("M_s1", "M_s2"), ("M_s2", "BOTTOM")]


def test_cell_refuses_a_second_device_of_one_name():
    cell = Cell("twice", ["A"])
    cell.add(Device("R1", "res", {"P": "A", "M": "A", "B": "A"}, w=1.0, l=1.0))
    with pytest.raises(CircuitError, match="twice already has a device R1"):
        cell.add(Device("R1", "res", {"P": "A", "M": "A", "B": "A"}, w=1.0, l=1.0))
