import cmath
import math
import pathlib
import shutil
import tomllib

import pytest

from reify_trim import cells, loop
from reify_trim.circuit import PINS
from reify_trim.kit import sky130

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "tsense.toml"
HEADER = ".param vdd=1.8\n.temp 27\n"

# ideal two-stage amplifier: gm1 into R1 || C1, gm2 into R2, fed back through RF and RG || CG
GM1, R1, C1 = 1e-4, 1e6, 5.3e-9
GM2, R2 = 1e-3, 1e5
RF, RG, CG, CL = 1e5, 1e5, 1e-12, 10e-12
REFERENCE_V = 0.5

IDEAL = f"""* ideal loop
.subckt ota VDD VSS INP INN OUT VB VC
g1 0 mid INP INN {GM1}
r1 mid 0 {R1}
c1 mid 0 {C1}
g2 0 OUT mid 0 {GM2}
r2 OUT 0 {R2}
.ends ota
.subckt loopcell VDD VSS VGP VCP
xop VDD VSS A B VGP VGP VCP ota
rf VGP B {RF}
rg B 0 {RG}
cg B 0 {CG}
cl VGP 0 {CL}
va A 0 dc {REFERENCE_V}
ra A E1 1k
re E1 0 1k
rc VCP 0 1meg
.ends loopcell
"""


def hand_loop_gain(frequency):
    s = 2j * math.pi * frequency
    feedback_leg = 1 / (1 / RG + s * CG)
    beta = feedback_leg / (RF + feedback_leg)
    node = 1 / (1 / R2 + s * CL + 1 / (RF + feedback_leg))
    first = GM1 * R1 / (1 + s * R1 * C1)
    return first * GM2 * node * beta


def hand_unity_hz():
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(hand_loop_gain(middle)) > 1 else (low, middle)
    return low


def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def design():
    with open(DESIGN, "rb") as stream:
        return tomllib.load(stream)


# the method on a loop with a known gain

@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    needs_ngspice()
    folder = tmp_path_factory.mktemp("ideal")
    (folder / "cells.spice").write_text(IDEAL)
    (folder / "header.spice").write_text(HEADER)
    figures, described = loop.measure(folder / "cells.spice", folder / "header.spice", folder, cell="loopcell")
    return folder, figures, described


def test_tian_matches_the_hand_loop_gain(ideal_run):
    folder, _, described = ideal_run
    assert described.startswith("the OUT pin of instance xop")
    table = loop.read_table((folder / "loop_ac.txt").read_text(), 6, loop.ac_rows())
    for frequency, gain in zip(*loop.loop_from_table(table)):
        hand = hand_loop_gain(frequency)
        assert abs(abs(gain) / abs(hand) - 1) < 0.02, frequency
        apart = math.degrees(cmath.phase(gain / hand))
        assert abs(apart) < 2, frequency


def test_margins_match_the_hand_figures(ideal_run):
    _, figures, _ = ideal_run
    unity = hand_unity_hz()
    margin = 180 + math.degrees(cmath.phase(hand_loop_gain(unity)))
    assert figures["unity_hz"] == pytest.approx(unity, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(abs(hand_loop_gain(loop.AC_START_HZ))), abs=0.1)
    assert 40 < margin < 80


def test_ideal_loop_has_one_crossing_at_its_op(ideal_run):
    folder, figures, _ = ideal_run
    assert figures["crossings"] == 1
    assert figures["crossings_nonzero"] == 1
    assert figures["stable_nonzero"] == 1
    expected = REFERENCE_V * (RF + RG) / RG
    assert figures["vgp_v"] == pytest.approx(expected, rel=1e-3)
    lines = (folder / "loop_crossings.txt").read_text().splitlines()
    assert len(lines) == 2 and abs(float(lines[1].split()[0]) - expected) <= loop.DC_STEP_V


# break point

def _instance_line(name, nodes, model, **sizes):
    return " ".join([name, *nodes, model, *(f"{key}={value:g}" for key, value in sizes.items())])


def hierarchical(extra=""):
    built = cells.build(design())
    text = sky130_subckt(built[cells.OPAMP], built) + sky130_subckt(built[cells.BIAS], built)
    return text.replace(".ends tsense_bias", extra + ".ends tsense_bias")


def sky130_subckt(cell, built):
    from reify_trim.circuit import spice
    return spice(cell, sky130, built)


def flat(pieces=False, opamps=("XOP",)):
    """tsense_bias flattened as Magic writes it: inner nets as XOP_NET, devices renumbered,
    and with pieces the gate line split into VGP__N joined by resistors."""
    built = cells.build(design())
    models = {"pfet": sky130.PFET_MODEL, "pfet_lvt": sky130.PFET_LVT_MODEL, "nfet": sky130.NFET_MODEL,
              "pnp": sky130.PNP_MODEL, "res": sky130.RES_MODEL}
    lines, count, piece = [], 0, 0

    def net(name):
        nonlocal piece
        if pieces and name == "VGP":
            piece += 1
            lines.append(f"R{piece}00 VGP VGP__{piece} 5")
            return f"VGP__{piece}"
        return name

    devices = [(device, {}) for device in built[cells.BIAS].devices if device.kind != "cell"]
    instance = next(device for device in built[cells.BIAS].devices if device.kind == "cell")
    for prefix in opamps:
        for device in built[cells.OPAMP].devices:
            devices.append((device, {"prefix": prefix, "ports": instance.pins}))
    for device, where in devices:
        nodes = []
        for pin in PINS[device.kind]:
            name = device.pins[pin]
            if where:
                name = where["ports"].get(name, f"{where['prefix']}_{name}")
            nodes.append(net(name))
        sizes = {} if device.kind == "pnp" else {"w": device.w, "l": device.l}
        if device.nf > 1:
            sizes["nf"] = device.nf
        lines.append(_instance_line(f"X{count}", nodes, models[device.kind], **sizes))
        count += 1
    return "* tsense_bias, extracted by Magic\n.subckt tsense_bias VDD VSS VGP VCP\n" + "\n".join(lines) + "\n.ends\n"


def test_hierarchical_cut_is_the_opamp_output_pin():
    lines = loop.logical_lines(hierarchical())
    rewrites, described = loop.find_break(lines, "tsense_bias", "VGP")
    assert described == "the OUT pin of instance XOP (tsense_opamp)"
    (words, positions), = rewrites.values()
    assert positions == [5] and words[5] == "VGP" and words[6] == "VGP"


def test_broken_copy_keeps_the_opamp_bias_on_the_gate_line():
    text, ports, _ = loop.broken_netlist(hierarchical(), "tsense_bias", "VGP")
    assert ports == ["VDD", "VSS", "VGP", "VCP"]
    assert "XOP VDD VSS A B loop_return VGP VCP tsense_opamp" in text
    assert ".subckt tsense_bias_broken VDD VSS VGP VCP loop_return" in text


@pytest.mark.parametrize("pieces", [False, True])
def test_flat_cut_is_the_output_pair(pieces):
    text = flat(pieces)
    rewrites, described = loop.find_break(loop.logical_lines(text), "tsense_bias", "VGP")
    assert described.startswith("the devices between VGP and the nets of xop: ")
    others = sorted(word.split("(")[1].rstrip(")") for word in described.split(": ")[1].split(", "))
    assert others == ["XOP_E2", "XOP_F2"]
    assert len(rewrites) == 2
    broken, _, _ = loop.broken_netlist(text, "tsense_bias", "VGP")
    copy = broken.split(".subckt tsense_bias_broken")[1]
    assert copy.count("loop_return") == 3
    # the start-up pull-down keeps its drain on the gate line
    pulldown = [line for line in copy.splitlines() if " SUO VSS VSS " in line]
    assert len(pulldown) == 1 and pulldown[0].split()[1].startswith("VGP")


def test_no_break_point_fails():
    text = hierarchical().replace("XOP VDD VSS A B VGP VGP VCP", "XOP VDD VSS A B OTHER VGP VCP")
    with pytest.raises(loop.LoopError, match="no break point in tsense_bias: no instance has its OUT pin on VGP"):
        loop.broken_netlist(text, "tsense_bias", "VGP")


def test_two_opamp_instances_fail():
    text = hierarchical("XOP2 VDD VSS A B VGP VGP VCP tsense_opamp\n")
    with pytest.raises(loop.LoopError, match="2 candidate break points on VGP in tsense_bias"):
        loop.broken_netlist(text, "tsense_bias", "VGP")


def test_two_flat_output_pairs_fail():
    with pytest.raises(loop.LoopError, match="2 candidate break points on VGP"):
        loop.broken_netlist(flat(opamps=("XOP", "XOQ")), "tsense_bias", "VGP")


def test_half_an_output_pair_fails():
    text = "\n".join(line for line in flat().splitlines() if " XOP_E2 " not in line or "pfet" not in line)
    with pytest.raises(loop.LoopError, match="not an output pair"):
        loop.broken_netlist(text, "tsense_bias", "VGP")


def test_missing_cell_or_port_fails():
    with pytest.raises(loop.LoopError, match="no subcircuit tsense_bias"):
        loop.find_break(loop.logical_lines(IDEAL), "tsense_bias", "VGP")
    with pytest.raises(loop.LoopError, match="VGX is not a port of loopcell"):
        loop.find_break(loop.logical_lines(IDEAL), "loopcell", "VGX")


def test_unclosed_subcircuit_fails():
    with pytest.raises(loop.LoopError, match="has no .ends"):
        loop.subcircuits(loop.logical_lines(IDEAL.replace(".ends loopcell", "")))


# printouts

TABLE = """ frequency v(gate) v(gate) v(ret) v(ret) i(vinject) i(vinject)
 1.0e-03 1.0e+00 0.0e+00 -9.9e+01 0.0e+00 9.9e-01 0.0e+00
 1.0e-02 1.0e+00 0.0e+00 -9.9e+01 0.0e+00 9.9e-01 0.0e+00
"""


def test_table_reads():
    assert loop.read_table(TABLE, 6, 2)[1][0] == 0.01


@pytest.mark.parametrize("garbled, message", [
    (TABLE.replace("-9.9e+01 0.0e+00 9.9e-01 0.0e+00\n 1.0e-02", "-9.9e+01 0.0e+00 9.9e-01\n 1.0e-02"), "not 7 numbers"),
    (TABLE.replace("-9.9e+01", "-9.9e+0l", 1), "not 7 numbers"),
    (TABLE.replace("9.9e-01 0.0e+00\n 1.0e-02", "nan 0.0e+00\n 1.0e-02"), "not 7 numbers"),
    (TABLE.replace(" 1.0e-02", " 1.0e-03"), "does not rise"),
    ("", "empty"),
])
def test_garbled_table_fails(garbled, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.read_table(garbled, 6)


def test_short_table_fails():
    with pytest.raises(loop.LoopError, match="has 2 rows where the analysis asked for 3"):
        loop.read_table(TABLE, 6, 3)


OP = "loop_gate_v = 5.403210e-01\nloop_return_v = 5.403211e-01\nloop_drop_v = 3.884140e-02\n"


def test_op_figures_read():
    assert loop.read_figures(OP, ("loop_gate_v", "loop_return_v", "loop_drop_v"))["loop_drop_v"] == 0.0388414


@pytest.mark.parametrize("printout, message", [
    (OP.replace("3.884140e-02", "3.88.4e-02"), "not a finite number"),
    (OP.replace("3.884140e-02", "nan"), "not a finite number"),
    (OP.replace("loop_return_v = 5.403211e-01\n", ""), "lacks loop_return_v"),
    (OP + "loop_gate_v = 5.4e-01\n", "printed more than once"),
])
def test_garbled_op_printout_fails(printout, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.read_figures(printout, ("loop_gate_v", "loop_return_v", "loop_drop_v"))


def test_ngspice_error_fails(tmp_path):
    needs_ngspice()
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\nx1 a 0 nosuchcell\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(loop.LoopError, match="ngspice failed on bad.sp"):
        loop.run_ngspice(deck, tmp_path / "bad.log")


# limits where the module judges

def test_phase_taken_exactly_at_a_sample_on_unity():
    frequencies = [1.0, 10.0, 100.0]
    gains = [10.0, cmath.rect(1.0, math.radians(-120)), cmath.rect(0.1, math.radians(-150))]
    figures = loop.margins(frequencies, gains)
    assert figures["unity_hz"] == pytest.approx(10.0)
    assert figures["pm_deg"] == pytest.approx(60.0)
    assert figures["dc_gain_db"] == pytest.approx(20.0)


def test_unity_between_samples_is_interpolated_in_log():
    frequencies = [1.0, 100.0]
    gains = [10.0, cmath.rect(0.1, math.radians(-90))]
    figures = loop.margins(frequencies, gains)
    assert figures["unity_hz"] == pytest.approx(10.0)
    assert figures["pm_deg"] == pytest.approx(135.0)


@pytest.mark.parametrize("first, passes", [(1.0, False), (1.0001, True)])
def test_gain_must_start_above_one(first, passes):
    frequencies, gains = [1.0, 10.0], [first, 0.5]
    if passes:
        assert loop.margins(frequencies, gains)["unity_hz"] > 1
    else:
        with pytest.raises(loop.LoopError, match="never falls through 1"):
            loop.margins(frequencies, gains)


@pytest.mark.parametrize("last, passes", [(1.0, True), (1.0001, False)])
def test_gain_must_reach_one(last, passes):
    frequencies, gains = [1.0, 10.0], [10.0, last]
    if passes:
        assert loop.margins(frequencies, gains)["unity_hz"] == pytest.approx(10.0)
    else:
        with pytest.raises(loop.LoopError, match="stays above 1 up to 10 Hz"):
            loop.margins(frequencies, gains)


@pytest.mark.parametrize("phase, passes", [(-89.9, True), (-90.0, False), (89.9, True), (180.0, False)])
def test_low_frequency_phase_must_be_negative_feedback(phase, passes):
    frequencies, gains = [1.0, 10.0], [cmath.rect(10.0, math.radians(phase)), cmath.rect(0.1, math.radians(phase))]
    if passes:
        loop.margins(frequencies, gains)
    else:
        with pytest.raises(loop.LoopError, match="not negative feedback"):
            loop.margins(frequencies, gains)


def test_phase_is_unwrapped_past_minus_180():
    gains = [cmath.rect(1.0, math.radians(phase)) for phase in (-10, -100, -170, -190, -260, -350, -370)]
    assert loop.unwrapped_phase(gains) == pytest.approx([-10, -100, -170, -190, -260, -350, -370])


# crossings

@pytest.mark.parametrize("returned, driven", [([1.0, 0.0, 0.0], [0.0, 1.0]), ([0.0, 1.0], [1.0, 0.0, 0.0])])
def test_unequal_sequences_fail(returned, driven):
    with pytest.raises(loop.LoopError, match="returned voltages against"):
        loop.crossings(returned, driven)


def test_empty_sequences_fail():
    with pytest.raises(loop.LoopError, match="no points"):
        loop.crossings([], [])


@pytest.mark.parametrize("returned, expected", [
    ([1.8, 1.8, 0.0, 0.0], [2]),
    ([1.8, 1.8, 1.8, 1.8], [4]),
    ([0.0, 0.0, 0.0, 0.0], [0]),
    ([0.0, 1.8, 0.0, 0.0], [0, 1, 2]),
    ([0.0, 0.1, 0.2, 0.3], [0]),
])
def test_crossings_with_the_rails(returned, expected):
    assert loop.crossings(returned, [0.0, 0.1, 0.2, 0.3]) == expected


def sweep(drops):
    driven = [0.0, 0.5, 1.0, 1.5]
    returned = [1.8, 0.0, 1.8, 0.0]
    return [[out, back, drop] for out, back, drop in zip(driven, returned, drops)]


@pytest.mark.parametrize("share, nonzero", [(0.01, 2), (0.0101, 3)])
def test_zero_current_share(share, nonzero):
    table = sweep([1.0, 1.0, share, share])
    figures, details = loop.crossing_figures(table, 1.0)
    assert figures["crossings"] == 3
    assert figures["crossings_nonzero"] == nonzero
    assert [stable for _, _, stable in details] == [True, False, True]


def test_no_op_current_fails():
    with pytest.raises(loop.LoopError, match="holds no loop current"):
        loop.crossing_figures(sweep([1.0] * 4), 0.0)


@pytest.mark.parametrize("apart, passes", [(loop.DC_STEP_V * 0.999, True), (loop.DC_STEP_V * 1.001, False)])
def test_op_must_sit_on_a_stable_crossing(apart, passes):
    details = [(0.5, 1.0, True), (0.9, 0.5, False)]
    if passes:
        loop.check_op(0.5 + apart, details)
    else:
        with pytest.raises(loop.LoopError, match="from every stable crossing"):
            loop.check_op(0.5 + apart, details)
    with pytest.raises(loop.LoopError, match="from every stable crossing"):
        loop.check_op(0.9, details)


# command

def test_command_prints_nothing_on_a_missing_netlist(tmp_path, capsys):
    (tmp_path / "header.spice").write_text(HEADER)
    code = loop.main(["--netlist", str(tmp_path / "none.spice"), "--header", str(tmp_path / "header.spice"),
                      "--dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code == 1 and "=" not in out and "cannot read" in err


def test_command_prints_nothing_without_a_break_point(tmp_path, capsys):
    (tmp_path / "cells.spice").write_text(IDEAL.replace("xop VDD VSS A B VGP", "xop VDD VSS A B OUT2"))
    (tmp_path / "header.spice").write_text(HEADER)
    code = loop.main(["--netlist", str(tmp_path / "cells.spice"), "--header", str(tmp_path / "header.spice"),
                      "--dir", str(tmp_path), "--cell", "loopcell"])
    out, err = capsys.readouterr()
    assert code == 1 and "=" not in out and "no break point" in err


def test_header_without_vdd_fails():
    with pytest.raises(loop.LoopError, match="no number .param vdd"):
        loop.vdd_of(".temp 27\n")


# hand check of the unity-gain frequency

CASE = ROOT / "tests" / "cases" / "loop_tt_27.toml"
KIT_FACTS = ROOT / "design" / "kit_sky130.toml"
FACTOR = 1.5


def simulated_unity_hz():
    with open(CASE, "rb") as stream:
        case = tomllib.load(stream)
    assert case["corner"] == "tt" and case["temp_c"] == 27
    return case["unity_hz"]


def hand_figure():
    with open(KIT_FACTS, "rb") as stream:
        facts = tomllib.load(stream)
    return loop.hand_unity(design(), facts)


def test_simulated_unity_is_near_the_hand_figure():
    ratio = simulated_unity_hz() / hand_figure()["unity_hz"]
    assert 1 / FACTOR <= ratio <= FACTOR, ratio


@pytest.mark.xfail(strict=True, reason=(
    "the sizing takes the mirror units in weak inversion, so its gm R_bias is ln(m)/n = 1.07 where "
    "the schematic gives 0.25, and the gate line at a quarter of the oxide capacitance; its 118 kHz "
    "is 7.8 times the 15.3 kHz simulated at tt and 27 C"))
def test_simulated_unity_is_near_the_sizing_figure():
    ratio = simulated_unity_hz() / design()["compensation"]["unity_hz"]
    assert 1 / FACTOR <= ratio <= FACTOR, ratio


def test_hand_figure_fails_without_its_facts():
    with pytest.raises(loop.LoopError, match="lack what the hand figure needs"):
        loop.hand_unity(design(), {"pfet_vsg": {}})
