import os

import pytest

from reify_trim import reading_sim, sizing
from reify_trim.kit import sky130
from reify_trim.reading_sim import Point

DESIGN = "design/tsense.toml"
NETLISTS = "build/netlist"

GOOD = {"v(vbe)": 0.5621853, "v(vph)": 0.6043, "v(vpl)": 0.5425, "v(sim_temp)": 65.0, "i(vdd)": -3.84e-6,
        "v(xdut.xbias.a)": 0.6123451, "v(xdut.xbias.b)": 0.6123425}


def op_text(index, gmin, figures=GOOD, notes=(), skip=()):
    """One op as the ordered ngspice output frames it."""
    lines = [f"begin point {index} gmin={gmin}", "Doing analysis at TEMP = 65.000000 and TNOM = 27.000000",
             "Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed", *notes,
             f"point {index} gmin={gmin}"]
    lines += [f"{name} = {value:.10e}" for name, value in figures.items() if name not in skip]
    return "\n".join(lines) + "\n"


def changed(**values):
    figures = dict(GOOD)
    figures.update({f"v({name})" if name != "vdd" else "i(vdd)": value for name, value in values.items()})
    return figures


# one op

def test_op_values_takes_every_probe():
    found = reading_sim.ops(op_text(0, "1e-12"))
    assert reading_sim.op_values(found[(0, "1e-12")], Point(65.0, 26)) == pytest.approx(GOOD, rel=1e-12)


@pytest.mark.parametrize("text, reason", [
    (op_text(0, "1e-12", skip=("v(vph)",)), r"v\(vph\) is missing"),
    (op_text(0, "1e-12", notes=("Note: Transient op started", "Note: Transient op finished successfully")),
     "the op failed .Note: Transient op started"),
    (op_text(0, "1e-12", notes=("Error: The operating point could not be simulated successfully.",)), "the op failed"),
    (op_text(0, "1e-12", figures=changed(**{"xdut.xbias.b": 0.6583451})), "out of regulation, its opamp inputs -46.00 mV"),
    (op_text(0, "1e-12", figures=changed(vdd=-2.5e-3)), "drew 2500 uA, a false solution"),
    (op_text(0, "1e-12", figures=changed(sim_temp=27.0)), "the op ran at 27 C"),
])
def test_an_op_that_does_not_count(text, reason):
    with pytest.raises(reading_sim.SimulationFailed, match=reason):
        reading_sim.op_values(reading_sim.ops(text)[(0, "1e-12")], Point(65.0, 26))


def test_an_op_printed_twice_is_refused():
    with pytest.raises(reading_sim.SimulationFailed, match="printed more than once"):
        reading_sim.ops(op_text(3, "1e-11") + op_text(3, "1e-11"))


def test_a_pair_extrapolates_to_the_default_gmin():
    # values that move linearly with gmin land on their 1e-12 S value
    first = changed(vbe=0.5637509)
    second = changed(vbe=0.5637739)
    found = reading_sim.ops(op_text(2, "1e-11", first) + op_text(2, "2e-11", second))
    values = reading_sim.point_values(found, 2, Point(65.0, 26), (1e-11, 2e-11))
    assert values["v(vbe)"] == pytest.approx(0.5637509 - 0.9 * 23e-6, abs=1e-12)


def test_a_pair_with_one_op_missing_fails():
    found = reading_sim.ops(op_text(2, "1e-11"))
    with pytest.raises(reading_sim.SimulationFailed, match="op at gmin 2e-11 is missing"):
        reading_sim.point_values(found, 2, Point(65.0, 26), (1e-11, 2e-11))


# rounds of attempts

def test_a_point_that_fails_goes_on_to_its_next_attempt(tmp_path, monkeypatch):
    decks = []

    def run(kit, text, folder, timeout_s=reading_sim.TIMEOUT_S, ordered=False):
        decks.append(text)
        if len(decks) == 1:
            # point 0 regulates at gmin 1e-12, point 1 lands in the high-current state
            return op_text(0, "1e-12") + op_text(1, "1e-12", changed(**{"xdut.xbias.b": 0.65}))
        return op_text(1, "1e-11") + op_text(1, "2e-11")

    monkeypatch.setattr(reading_sim, "run", run)
    points = [Point(65.0, 26), Point(65.0, 27)]
    values, attempts = reading_sim.solve(sky130, "tsense_afe.spice", 6, "signoff", points, str(tmp_path), "test")
    assert attempts == [(1e-12,), (1e-11, 2e-11)]
    assert "begin point 0" not in decks[1] and "echo begin point 1 gmin=2e-11" in decks[1]
    assert values[1]["v(vbe)"] == pytest.approx(GOOD["v(vbe)"], rel=1e-12)


def test_a_point_that_no_attempt_solves_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(reading_sim, "run", lambda *args, **kwargs: "")
    with pytest.raises(reading_sim.SimulationFailed, match="no attempt found the regulating state at 65 C, code 26"):
        reading_sim.solve(sky130, "tsense_afe.spice", 6, "tc_aware", [Point(65.0, 26)], str(tmp_path), "test")


def test_curvature_names_the_point_off_the_curve():
    temps = [0, 5, 10, 15, 20]
    dvbe = [0.0500, 0.0509, 0.0518 + 100e-6, 0.0527, 0.0536]
    problems = reading_sim.curvature_problems(temps, dvbe, "dVBE", reading_sim.CURVATURE_LIMIT["dvbe"])
    assert [index for index, _ in problems] == [1, 2, 3]
    assert "dVBE bends by -8 uV/K^2 at 10 C" in problems[1][1]


# trim code sources and the deck

@pytest.mark.parametrize("code", [64, -1])
def test_code_sources_refuse_a_code_past_six_bits(code):
    with pytest.raises(ValueError, match=f"trim code {code} is outside 0 to 63"):
        reading_sim.code_sources(code, 6)


def test_code_sources_by_hand():
    # 26 = 0b011010: TRIM1, TRIM3 and TRIM4 high
    assert reading_sim.code_sources(26, 6) == [
        "vtrim0 TRIM0 0 0", "vtrim1 TRIM1 0 1.8", "vtrim2 TRIM2 0 0",
        "vtrim3 TRIM3 0 1.8", "vtrim4 TRIM4 0 1.8", "vtrim5 TRIM5 0 0"]
    assert [line.split()[-1] for line in reading_sim.code_sources(63, 6)] == ["1.8"] * 6
    assert [line.split()[-1] for line in reading_sim.code_sources(0, 6)] == ["0"] * 6


def test_deck_sets_each_point_and_frames_each_op(tmp_path):
    netlist = tmp_path / "tsense_afe.spice"
    jobs = [(0, Point(-40.0, 26), (1e-12,)), (1, Point(65.0, 26), (1e-11, 2e-11))]
    lines = reading_sim.deck(sky130, str(netlist), 6, "signoff", jobs, "reading").splitlines()
    assert lines[0] == "* reading, signoff models"
    assert f".include {netlist}" in lines
    assert "xdut VDD 0 VBE VPH VPL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 tsense_afe" in lines
    assert "alter vtrim4 dc = 1.8" in lines and "alter vtrim0 dc = 0" in lines
    first = lines.index("echo begin point 1 gmin=1e-11")
    assert lines[first - 1] == "option gmin=1e-11" and lines[first + 1:first + 3] == ["op", "echo point 1 gmin=1e-11"]
    assert lines.index("set temp = -40") < lines.index("echo begin point 0 gmin=1e-12") < lines.index("set temp = 65")
    assert lines[-1] == ".end"


def test_tc_aware_deck_loads_the_kit_ngspice_library(tmp_path):
    text = reading_sim.deck(sky130, str(tmp_path / "tsense_afe.spice"), 6, "tc_aware",
                            [(0, Point(65.0, 26), (1e-11, 2e-11))], "reading")
    library = sky130.tc_aware_library()
    assert library.endswith(os.path.join("sky130A", "libs.tech", "ngspice", "sky130.lib.spice"))
    assert f".lib {library} tt" in text.splitlines()
    assert "libs.tech/combined" not in text


@pytest.mark.parametrize("call", [
    lambda: sky130.models_header("flat"),
    lambda: reading_sim.deck(sky130, "tsense_afe.spice", 6, "flat", [], "reading"),
])
def test_a_model_set_not_of_the_kit_is_refused(call):
    with pytest.raises(ValueError, match="model set 'flat' is not one of signoff, tc_aware"):
        call()


def test_constants_refuse_a_model_set_not_of_the_kit(tmp_path):
    with pytest.raises(reading_sim.SimulationFailed, match="model set 'flat' is not one of signoff, tc_aware"):
        reading_sim.constants(sky130, sizing.load(DESIGN), NETLISTS, str(tmp_path), models="flat")


def test_tc_aware_corners_are_the_library_sections():
    assert sky130.models_header("tc_aware", "tt", "high").startswith(f".lib {sky130.tc_aware_library()} hh\n")
    with pytest.raises(ValueError, match="no section for ss with res low"):
        sky130.models_header("tc_aware", "ss", "low")


def test_constants_ask_for_make_without_a_netlist(tmp_path):
    design = sizing.load(DESIGN)
    with pytest.raises(reading_sim.SimulationFailed, match="run make first"):
        reading_sim.constants(sky130, design, str(tmp_path), str(tmp_path / "reading"))


# one nominal run on the netlist that make writes

def test_constants_match_the_design_file(tmp_path):
    if not os.path.isfile(os.path.join(NETLISTS, "tsense_afe.spice")):
        pytest.fail(f"{NETLISTS}/tsense_afe.spice is missing: run make before the tests")
    design = sizing.load(DESIGN)
    if "reading" not in design:
        pytest.fail(f"{DESIGN} has no [reading] table: run make reading")
    fitted = reading_sim.constants(sky130, design, NETLISTS, str(tmp_path / "reading"))

    kept = design["reading"]
    for key in ("alpha", "a_k", "b_c", "target_v"):
        assert fitted[key] == pytest.approx(kept[key], rel=1e-4), key
    assert fitted["code"] == design["trim"]["nominal_code"]
    assert fitted["temp_c"] == list(range(-40, 126, 5))
