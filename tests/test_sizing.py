import copy
import dataclasses
import math
import re

import pytest

from reify_trim import budget, characterise, sizing
from reify_trim.circuit import Cell, Device
from reify_trim.kit import sky130

FACTS = "design/kit_sky130.toml"
SPEC = "signoff/tsense.limits.toml"
DESIGNS = {"binding": "design/tsense.toml", "stretch": "design/tsense_stretch.toml"}


@pytest.fixture(scope="module")
def facts():
    return characterise.load(FACTS)


@pytest.fixture(scope="module")
def spec():
    return sizing.load_spec(SPEC)


@pytest.fixture(scope="module")
def committed():
    return {row: sizing.load(path) for row, path in DESIGNS.items()}


@pytest.fixture(scope="module")
def sized(facts, spec):
    return {row: sizing.size(facts, spec, sky130, row) for row in sizing.ROWS}


@pytest.fixture(scope="module")
def design_text():
    with open(DESIGNS["binding"], encoding="utf-8") as stream:
        return stream.read()


def spec_row(spec, name):
    return next(item for item in spec["spec"] if item.get("name") == name)


# specifications the sizing must refuse

def area_of_10000(spec):
    spec_row(spec, "area")["max"] = 10000


def error_of_0p3(spec):
    spec_row(spec, "trim_error_hi")["max"] = 0.3
    spec_row(spec, "trim_error_lo")["min"] = -0.3


def asymmetric_error(spec):
    spec_row(spec, "trim_error_lo")["min"] = -1.2


def range_from_5(spec):
    spec_row(spec, "trim_range")["min"] = 5


def no_area_row(spec):
    spec["spec"] = [item for item in spec["spec"] if item.get("name") != "area"]


def supply_of_1ua(spec):
    spec_row(spec, "supply_current")["max"] = 1


@pytest.mark.parametrize("edit, message", [
    pytest.param(error_of_0p3, r"binding row cannot be met by sizing: .*total is", id="error"),
    pytest.param(asymmetric_error, r"not symmetric \(-1\.2 to 1\.5 C\)", id="asymmetric"),
    pytest.param(range_from_5, r"5 spare codes", id="range"),
    pytest.param(no_area_row, r"row area", id="no_area"),
    pytest.param(supply_of_1ua, r"supply current .* 1 uA row", id="supply"),
])
def test_size_refuses_a_specification_it_cannot_meet(facts, spec, edit, message):
    edited = copy.deepcopy(spec)
    edit(edited)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.size(facts, edited, sky130, "binding")


def test_size_flags_an_area_row_it_cannot_meet(facts, spec):
    edited = copy.deepcopy(spec)
    area_of_10000(edited)
    tables = sizing.size(facts, edited, sky130, "binding")
    assert tables["predicted"]["area_um2"] > 10000
    assert any("is over 1 of the 10000 um2 row" in step for step in tables["traded"]["steps"])


def test_size_refuses_an_unknown_row(facts, spec):
    with pytest.raises(sizing.SizingError, match="no sizing for row 'nokit'"):
        sizing.size(facts, spec, sky130, "nokit")


# rows of the specification

@pytest.mark.parametrize("binding_c, stretch_c", [(1.5, 0.6), (0.6, 1.5)])
@pytest.mark.parametrize("reverse", [False, True])
def test_spec_limits_take_each_row_by_its_name(spec, binding_c, stretch_c, reverse):
    edited = copy.deepcopy(spec)
    for suffix, value in (("", binding_c), ("_stretch", stretch_c)):
        spec_row(edited, f"trim_error_hi{suffix}")["max"] = value
        spec_row(edited, f"trim_error_lo{suffix}")["min"] = -value
    if reverse:
        edited["spec"].reverse()

    binding = sizing.spec_limits(edited, "binding")
    stretch = sizing.spec_limits(edited, "stretch")
    assert binding["error_c"] == binding_c
    assert stretch["error_c"] == stretch_c
    for limits in (binding, stretch):
        assert limits["area_um2"] == 50000
        assert limits["gain_db"] == 80
        assert limits["supply_a"] == pytest.approx(10e-6, rel=1e-12)
        assert (limits["code_min"], limits["code_max"]) == (2, 61)
        assert limits["dnl_lsb"] == 0.499


def test_spec_limits_refuse_a_missing_stretch_row(spec):
    edited = copy.deepcopy(spec)
    edited["spec"] = [item for item in edited["spec"] if item.get("name") != "trim_error_lo_stretch"]
    assert sizing.spec_limits(edited, "binding")["error_c"] == 1.5
    with pytest.raises(sizing.SizingError, match="trim_error_lo_stretch"):
        sizing.spec_limits(edited, "stretch")


def test_the_gain_row_reaches_the_offset_room(facts, spec, monkeypatch):
    edited = copy.deepcopy(spec)
    spec_row(edited, "opamp_gain")["min"] = 60
    seen = []

    class Stop(Exception):
        pass

    def record(facts, knobs, allocation, row_db, row="binding"):
        seen.append(row_db)
        raise Stop

    monkeypatch.setattr(sizing, "offset_room", record)
    with pytest.raises(Stop):
        sizing.size(facts, edited, sky130, "stretch")
    assert seen == [60]


def test_a_tighter_dnl_row_is_met_or_refused(facts, spec):
    edited = copy.deepcopy(spec)
    spec_row(edited, "trim_dnl")["max"] = 0.3
    try:
        tables = sizing.size(facts, edited, sky130, "stretch")
    except sizing.SizingError as error:
        assert "DNL" in str(error)
        return
    assert 3 * tables["predicted"]["dnl_step_sigma_lsb"] <= 0.3


# gate-line unit and PNP units a side

def fake_entry(total, area, beta=0.1):
    return {"predicted": {"total_c": [total, total / 2, total / 3], "beta_c": [beta, 0.0, beta / 2],
                          "random_c": [total - beta, 0.1, 0.1], "supply_300k_a": 4e-6},
            "design": {"kit": "sky130"}, "area_target": area}


def search(facts, spec, monkeypatch, entries, refused=None):
    """size() over made-up sizings: entries maps (units, unit) to a fake table or an error."""
    monkeypatch.setattr(sizing, "candidates", lambda facts: (list(entries), refused or {}))

    def size_with(facts, row, units, name, allocation, *rest):
        entry = entries[units, name]
        if isinstance(entry, Exception):
            raise entry
        return copy.deepcopy(entry)

    monkeypatch.setattr(sizing, "_size_with", size_with)
    monkeypatch.setattr(sizing, "area_sum", lambda tables, kit: {
        sizing.AFE_CELL: {"devices_um2": 0.0, "target_um2": tables["area_target"]}})
    monkeypatch.setattr(sizing, "compensation", lambda tables, kit: {})
    return sizing.size(facts, spec, sky130, "binding")


@pytest.mark.parametrize("small, large", [("unit_a", "unit_b"), ("unit_b", "unit_a")])
def test_size_picks_the_least_area_that_holds_the_row(facts, spec, monkeypatch, small, large):
    entries = {(4, small): fake_entry(0.9, 30000.0), (4, large): fake_entry(0.8, 40000.0),
               (6, small): fake_entry(1.2, 20000.0)}
    tables = search(facts, spec, monkeypatch, entries)
    assert tables["area_target"] == 30000.0
    assert any("over the row's total" in step for step in tables["traded"]["steps"])


@pytest.mark.parametrize("beta_first", [True, False])
def test_size_refuses_a_beta_shift_past_its_share(facts, spec, monkeypatch, beta_first):
    shifted, plain = fake_entry(0.9, 20000.0, beta=0.26), fake_entry(0.95, 30000.0, beta=0.24)
    entries = {(4, "unit_a"): shifted, (6, "unit_a"): plain} if beta_first else \
        {(6, "unit_a"): plain, (4, "unit_a"): shifted}
    assert search(facts, spec, monkeypatch, entries)["area_target"] == 30000.0


@pytest.mark.parametrize("order", [1, -1])
def test_size_writes_the_least_total_when_none_holds(facts, spec, monkeypatch, order):
    entries = dict(list({(4, "unit_a"): fake_entry(1.3, 20000.0), (6, "unit_a"): fake_entry(1.1, 30000.0),
                         (8, "unit_a"): sizing.SizingError("no trim unit")}.items())[::order])
    tables = search(facts, spec, monkeypatch, entries)
    assert tables["area_target"] == 30000.0
    steps = tables["traded"]["steps"]
    assert any("no pair holds the binding row's total" in step for step in steps)
    assert any("8 units a side with unit_a: not sized, no trim unit" in step for step in steps)


def test_size_fails_when_nothing_can_be_sized(facts, spec, monkeypatch):
    entries = {(4, "unit_a"): sizing.SizingError("no trim unit"), (6, "unit_a"): budget.BudgetError("no facts")}
    with pytest.raises(sizing.SizingError, match="6 units, unit_a: no facts"):
        search(facts, spec, monkeypatch, entries)


def headroom_facts(facts, vsg, share):
    edited = copy.deepcopy(facts)
    table = edited["unit_headroom"]["unit_084_16x3"]
    table["vsg_v"] = [[vsg] * 3] * 3
    table["current_share"] = [[[0.9, share, 1.0]] * 3] * 3
    return edited


def test_unit_headroom_at_each_limit(facts):
    gate = sizing.FOLD_NODE_V + sizing.OUTPUT_SWING_V
    vsg = budget.Design().vdd - gate
    assert sizing.unit_headroom(headroom_facts(facts, vsg - 1e-6, sizing.UNIT_CURRENT_KEPT + 1e-6),
                                "unit_084_16x3") is None
    assert "gate line falls" in sizing.unit_headroom(headroom_facts(facts, vsg + 1e-6, 1.0), "unit_084_16x3")
    assert "keeps 0.930 of its current" in sizing.unit_headroom(
        headroom_facts(facts, vsg - 0.1, sizing.UNIT_CURRENT_KEPT - 1e-4), "unit_084_16x3")


def test_candidates_refuse_every_unit_without_headroom(facts):
    edited = copy.deepcopy(facts)
    for table in edited["unit_headroom"].values():
        table["vsg_v"] = [[1.7] * 3] * 3
    with pytest.raises(sizing.SizingError, match="no characterised gate-line unit has the headroom"):
        sizing.candidates(edited)


@pytest.mark.parametrize("current, unit, count", [(200e-9, 50e-9, 4), (100e-9, 25e-9, 4), (200e-9, 100e-9, 2)])
def test_unit_count_of_whole_units(current, unit, count):
    assert sizing.unit_count(current, unit, "a copy") == count


@pytest.mark.parametrize("current", [75e-9, 20e-9, 0.0])
def test_unit_count_refuses_a_share_of_a_unit(current):
    with pytest.raises(sizing.SizingError, match="not a whole number of 50.0 nA units"):
        sizing.unit_count(current, 50e-9, "a copy")


# trim temperature with the most room

@pytest.mark.parametrize("best", [0, 100])
def test_choose_trim_picks_the_most_room(facts, monkeypatch, best):
    asked = []

    def room(facts, knobs, allocation, row_db, row="binding"):
        asked.append(knobs.trim_temp_c)
        return {best: 2e-3, 100 - best: 1.5e-3}.get(knobs.trim_temp_c, 1e-3)

    monkeypatch.setattr(sizing, "offset_room", room)
    knobs = sizing.Knobs(ptat_units=26, ratio_area_factor=0.75, offset_sigma_v=1e-3, trim_temp_c=60)
    assert sizing.choose_trim(facts, knobs, dict(budget.ALLOCATIONS["binding"])) == (best, 2e-3)
    assert asked == list(range(-35, 121, 5))


def stub_evaluate(loop_at_minus_40):
    table = {-40: {"s_vbe": 1000.0, "loop": loop_at_minus_40}, 27: {"s_vbe": 1000.0, "loop": 0.02},
             125: {"s_vbe": 1000.0, "loop": 0.05}}
    return lambda facts, design, row="binding", allocation=None: {
        "gain": {"output_v": 0.8}, "trim_temp_c": 65, "table": table}


@pytest.mark.parametrize("loop_at_minus_40, least_c", [(0.1, -40), (0.01, 125)])
def test_offset_room_takes_the_least_over_temperature(monkeypatch, loop_at_minus_40, least_c):
    monkeypatch.setattr(budget, "evaluate", stub_evaluate(loop_at_minus_40))
    knobs = sizing.Knobs(ptat_units=26, ratio_area_factor=0.75, offset_sigma_v=1e-3, trim_temp_c=65)
    room = sizing.offset_room({}, knobs, {"loop": 0.1}, 80)

    # gain of 74 dB on a 0.8 V swing, trim at 338.15 K
    error_v = 0.8 / 10 ** (74 / 20)
    spread = {-40: 105 / 338.15, 125: 60 / 338.15}[least_c]
    per_volt = {-40: loop_at_minus_40, 125: 0.05}[least_c] / 1e-3
    scale = math.log(4) / (1000 * spread)
    hand = math.sqrt(0.1 ** 2 - (error_v / scale) ** 2) / per_volt
    assert room == pytest.approx(hand, rel=1e-9)
    assert room == pytest.approx({-40: 9.3390e-4, 125: 1.9578e-3}[least_c], rel=1e-4)


# limits the sizing holds

def test_on_line_width_at_the_minimum_is_one_device():
    made = sizing.on_line(0.42 / 16.32, 16.32)
    assert (made.w, made.l, made.stack) == (0.42, 16.32, 1)


def test_on_line_width_under_the_minimum_stacks_two():
    made = sizing.on_line(0.419 / 16.32, 16.32)
    assert (made.w, made.l, made.stack) == (0.84, 16.32, 2)
    assert made.w / (made.l * made.stack) == pytest.approx(0.419 / 16.32, rel=0.005)


@pytest.mark.parametrize("ohm", [0.0, -1.0])
def test_resistor_refuses_no_resistance(ohm):
    with pytest.raises(sizing.SizingError, match=f"{ohm:g} ohm"):
        sizing.resistor(ohm, sizing.RES_MATCHED_W)


def test_resistor_segments_at_and_past_the_segment_length():
    full = sizing.res_ohm(1.41, 25.0)
    one = sizing.resistor(full, 1.41)
    assert (one.segments, one.l) == (1, 25.0)

    two = sizing.resistor(full * 1.001, 1.41)
    assert two.segments == 2
    assert 2 * sizing.res_ohm(1.41, two.l) >= full * 1.001
    assert 2 * sizing.res_ohm(1.41, two.l - 0.005) < full * 1.001


def test_resistor_under_the_shortest_segment_is_exact_or_refused():
    ohm = 0.99 * sizing.res_ohm(1.41, 0.5)
    try:
        made = sizing.resistor(ohm, 1.41)
    except sizing.SizingError:
        return
    assert made.segments * sizing.res_ohm(made.w, made.l) == pytest.approx(ohm, rel=1e-3)


def test_trim_width_by_hand():
    facts = {"pfet_source": {"trim_8_20": {"w_um": 8.0, "l_um": 20.0, "sigma_pct_ss_m40": 1.2}}}
    # sqrt(63) * 1.2 % against 0.9 * 0.13 LSB: 8 um * 63 * 0.012^2 / 0.117^2 = 5.30 um, up to 5.5 um
    made = sizing.trim_width(facts, budget.Design())
    assert made == {"w_um": 5.5, "l_um": 20.0, "area_factor": pytest.approx(5.5 / 8.0)}

    facts["pfet_source"]["trim_8_20"]["sigma_pct_ss_m40"] = 0.01
    assert sizing.trim_width(facts, budget.Design())["w_um"] == 0.5


# hand calculations

def small_cell(pmos_kind):
    cell = Cell("small", ["A", "B"])
    cell.add(Device("M1", pmos_kind, {"D": "A", "G": "B", "S": "B", "B": "B"}, w=4.0, l=1.0, nf=2))
    cell.add(Device("M2", "nfet", {"D": "A", "G": "B", "S": "B", "B": "B"}, w=1.0, l=0.5))
    cell.add(Device("R1", "res", {"P": "A", "M": "B", "B": "B"}, w=1.41, l=10.0))
    return cell


@pytest.mark.parametrize("pmos_kind", ["pfet", "nfet"])
def test_cell_area_by_hand(pmos_kind):
    # fingers of 2 um with 0.45 um ends, gates of 1 um with 0.5 um strips: 2.9 * 2 * 2
    # one 1 um gate with 0.45 um ends over 0.5 um: 1.9 * 1.5
    # resistor 1.41 um with 1.2 um space, 10 um with 2 um heads: 2.61 * 14
    devices = 11.6 + 2.85 + 36.54
    area = sizing.cell_area(small_cell(pmos_kind), pnp_pitch=10.0)
    assert area["devices_um2"] == pytest.approx(50.99, rel=1e-12)
    assert area["target_um2"] == pytest.approx(devices * 1.6, rel=1e-12)


def committed_plan(facts, design, method="output"):
    sized, _ = sizing.budget_design(design)
    sized = dataclasses.replace(sized, trim_method=method)
    offset = design["budget"]["offset_sigma_v"]
    return budget.trim_plan(facts, sized, offset, design["budget"]["trim_temp_c"])


def test_trim_codes_cover_the_needed_range(facts, committed, spec):
    design = committed["binding"]
    trim = design["trim"]
    plan = committed_plan(facts, design)
    i0, lsb = trim["i0_of_ibias"], trim["lsb_of_ibias"]

    # Code k gives I_0 + k LSB. I_0 is a whole number of bias sub-units, rounded down, so
    # need_low sits at code 2 or above; the LSB is the least of its NMOS ratios that brings
    # need_high within a code below code 61.
    assert trim["bits"] == 6
    low_code = (plan["need_low"] - i0) / lsb
    high_code = (plan["need_high"] - i0) / lsb
    assert low_code >= 2 - 1e-3
    assert 60 < high_code <= 61 + 1e-3
    assert round((1 - i0) / lsb) == trim["nominal_code"]
    assert plan["need_low"] == pytest.approx(trim["need_low_of_ibias"], rel=1e-6)
    assert plan["need_high"] == pytest.approx(trim["need_high_of_ibias"], rel=1e-6)
    row = spec_row(spec, "trim_range")
    assert (row["min"], row["max"]) == (2, 61)


def test_output_trim_share_widens_the_needed_range(facts, committed):
    # the output trim also moves I_sense to absorb the dVBE errors at the trim temperature
    # (design review T1), so its range is wider at both ends than the VBE trim's
    design = committed["binding"]
    output, vbe = committed_plan(facts, design), committed_plan(facts, design, "vbe")
    assert output["need_high"] > vbe["need_high"] * 1.05
    assert output["need_low"] < vbe["need_low"] / 1.05
    share = output["output"]
    assert share["high"] * share["low"] != 1.0
    assert output["need_high"] / vbe["need_high"] == pytest.approx(share["high"], rel=1e-9)
    assert output["need_low"] / vbe["need_low"] == pytest.approx(share["low"], rel=1e-9)
    # VBE/dVBE at the trim temperature, about nine
    assert 8 < share["gain"] < 10
    # the VBE trim's range alone would have left the output trim's codes short
    trim = design["trim"]
    assert (vbe["need_high"] - trim["i0_of_ibias"]) / trim["lsb_of_ibias"] < 56


def test_res_ohm_by_hand():
    # 1.41 um wide: weff 1.354 um, body over 21.6308 um, two heads of 188.2 ohm over 2.764 um
    assert sizing.res_ohm(1.41, 21.69) == pytest.approx(2000 * 21.6308 / 1.354 + 376.4 / 2.764, rel=1e-12)
    assert sizing.res_ohm(1.41, 21.69) == pytest.approx(32087.14, rel=1e-6)
    # 0.35 um wide, under 0.69 um: weff 0.35 - 0.056 - 0.0672 * 0.34 = 0.271152 um
    assert sizing.res_ohm(0.35, 24.68) == pytest.approx(2000 * 24.6208 / 0.271152 + 376.4 / 1.681152, rel=1e-12)
    assert sizing.res_ohm(0.35, 24.68) == pytest.approx(181825.4, rel=1e-6)


def test_supply_current_by_hand(committed):
    design = committed["binding"]
    bias, opamp, ptat, trim = design["bias"], design["opamp"], design["ptat"], design["trim"]
    assert (bias["m"], ptat["r"], trim["bits"]) == (4, 8, 6)
    ibias, branch = bias["ibias_300k_a"], opamp["branch_a"]

    hand = 5 * ibias  # 1:4 loop
    hand += 2 * ibias / 2  # copy of I_bias/2 into the cascode line's diode, and its mirror through the headroom diode
    hand += opamp["tail_a"] + 2 * branch + 2 * branch  # tail, loads, NMOS bias copies
    hand += 9 * ptat["ip_300k_a"]  # r + 1 units
    hand += trim["i0_300k_a"] + 63 * trim["lsb_300k_a"]  # top code
    # the reference units draw reference_a, and the copy into the NMOS diode is larger by the
    # mirror's ratio, 1:1 where the design file gives none
    mirror = trim.get("nmos_diode", 1) / trim.get("nmos_sink", 1)
    hand += trim["reference_a"] * (1 + mirror)
    hand += 50e-9  # start-up stack
    assert sizing.supply_current(design) == pytest.approx(hand, rel=1e-9)
    assert design["predicted"]["supply_300k_a"] == pytest.approx(hand, rel=1e-6)


def test_loop_supply_current_by_hand(committed):
    design = committed["binding"]
    bias = design["bias"]
    assert bias["m"] == 4
    ibias = bias["ibias_300k_a"]

    hand = 5 * ibias  # 1:4 loop
    hand += 2 * ibias / 2  # cascode line's copy and its mirror
    hand += 6 * ibias  # opamp: tail 2 I_bias, loads and bias branches I_bias each
    hand += 50e-9  # start-up stack
    assert sizing.loop_supply_current(design) == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(2.45e-6, rel=1e-9)

    # the whole block is the loop plus the PTAT and trim branches
    rest = sizing.supply_current(design) - sizing.loop_supply_current(design)
    trim = design["trim"]
    assert rest == pytest.approx(9 * design["ptat"]["ip_300k_a"] + trim["i0_300k_a"] + 63 * trim["lsb_300k_a"]
                                 + trim["reference_subs"] / bias["subunits"] * ibias + trim["reference_a"], rel=1e-9)


@pytest.mark.parametrize("table, key", [("bias", "m"), ("bias", "copy_a"), ("opamp", "tail_a"), ("opamp", "branch_a")])
def test_loop_supply_current_names_a_missing_key(committed, table, key):
    design = copy.deepcopy(committed["binding"])
    del design[table][key]
    with pytest.raises(sizing.SizingError, match=rf"^the design file has no {table}\.{key}$"):
        sizing.loop_supply_current(design)


def test_loop_supply_current_names_a_missing_table(committed):
    design = copy.deepcopy(committed["binding"])
    del design["opamp"]
    with pytest.raises(sizing.SizingError, match=r"^the design file has no table \[opamp\]$"):
        sizing.loop_supply_current(design)


# design file

def remove_table(text, name):
    kept, inside = [], False
    for line in text.splitlines(keepends=True):
        if line.startswith("["):
            inside = line.strip() == f"[{name}]"
        if not inside:
            kept.append(line)
    return "".join(kept)


@pytest.mark.parametrize("name", sizing.REQUIRED)
def test_load_text_refuses_a_missing_table(design_text, name):
    text = remove_table(design_text, name)
    assert f"[{name}]" not in text
    with pytest.raises(sizing.SizingError, match=rf"table \[{name}\] is missing"):
        sizing.load_text(text, "cut.toml")


@pytest.mark.parametrize("pattern, value, where", [
    (r"^ratio_area_factor = .*$", "ratio_area_factor = nan", r"budget\.ratio_area_factor is nan"),
    (r"^total_c = \[", "total_c = [nan, ", r"predicted\.total_c\[0\] is nan"),
    (r"^pair = \{ w = [^,]*,", "pair = { w = inf,", r"opamp\.pair\.w is inf"),
])
def test_load_text_refuses_a_number_that_is_not_finite(design_text, pattern, value, where):
    text, count = re.subn(pattern, value, design_text, count=1, flags=re.M)
    assert count == 1
    with pytest.raises(sizing.SizingError, match=where):
        sizing.load_text(text, "nan.toml")


def test_load_text_refuses_another_format(design_text):
    text = design_text.replace("format = 1", "format = 2", 1)
    with pytest.raises(sizing.SizingError, match="design format 2"):
        sizing.load_text(text, "format.toml")


def test_load_text_refuses_broken_toml(design_text):
    text = design_text.replace("[opamp]", "[opamp", 1)
    with pytest.raises(sizing.SizingError, match="broken.toml: not readable as TOML"):
        sizing.load_text(text, "broken.toml")


def test_load_text_refuses_another_kit(design_text):
    text = design_text.replace('kit = "sky130"', 'kit = "nokit"', 1)
    with pytest.raises(sizing.SizingError, match="nokit"):
        sizing.load_text(text, "nokit.toml")


def test_load_refuses_a_missing_file(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot be read"):
        sizing.load(tmp_path / "none.toml")


def test_update_reading_keeps_the_sizes(design_text, committed, tmp_path):
    path = tmp_path / "tsense.toml"
    path.write_text(design_text, encoding="utf-8")
    sizing.update_reading(str(path), {"alpha": 12.5, "a_k": 630.0})
    updated = sizing.load(str(path))
    assert updated["reading"] == {"alpha": 12.5, "a_k": 630.0}
    assert {name: value for name, value in updated.items() if name != "reading"} == \
        {name: value for name, value in committed["binding"].items() if name != "reading"}
    command = "# Command: reify-trim size --row binding"
    assert path.read_text(encoding="utf-8").count(command) == 1


def test_update_reading_writes_the_silicon_set_under_its_note(design_text, tmp_path):
    path = tmp_path / "tsense.toml"
    path.write_text(design_text, encoding="utf-8")
    sizing.update_reading(str(path), {"alpha": 12.5}, silicon={"alpha": 12.2, "a_k": 636.0})
    lines = path.read_text(encoding="utf-8").splitlines()
    start = lines.index("[reading_silicon]")
    assert lines[start + 1] == f"# {sizing.SILICON_NOTE}"
    assert lines[start + 2] == "alpha = 12.2"

    # a later fit of the sign-off set alone keeps the silicon set and its note
    sizing.update_reading(str(path), {"alpha": 12.6})
    updated = sizing.load(str(path))
    assert updated["reading"] == {"alpha": 12.6}
    assert updated["reading_silicon"] == {"alpha": 12.2, "a_k": 636.0}
    assert path.read_text(encoding="utf-8").count(sizing.SILICON_NOTE) == 1


# regeneration

def same(fresh, kept, where):
    if isinstance(kept, dict):
        assert isinstance(fresh, dict), where
        assert sorted(fresh) == sorted(kept), where
        for key in kept:
            same(fresh[key], kept[key], f"{where}.{key}")
    elif isinstance(kept, list):
        assert isinstance(fresh, list) and len(fresh) == len(kept), where
        for index, (one, other) in enumerate(zip(fresh, kept)):
            same(one, other, f"{where}[{index}]")
    elif isinstance(kept, (int, float)) and not isinstance(kept, bool):
        assert fresh == pytest.approx(kept, rel=1e-6), where
    else:
        assert fresh == kept, where


@pytest.mark.parametrize("row", sizing.ROWS)
def test_size_reproduces_the_committed_design(sized, committed, row):
    kept = {name: value for name, value in committed[row].items() if name not in sizing.READING_TABLES}
    same(sized[row], kept, DESIGNS[row])


# one device on the gate line (design review T3)

@pytest.mark.parametrize("key, value", [("w", 9.04), ("stack", 4), ("l", 18.15)])
def test_load_text_refuses_two_devices_on_the_gate_line(design_text, key, value):
    data = sizing.load_text(design_text)
    unit = dict(data["ptat"]["unit"], **{key: value})
    assert unit != data["bias"]["sub"]
    text = re.sub(r"(?m)^(\[ptat\][^\[]*?)^unit = \{[^\n]*\}", lambda match: match.group(1) + "unit = { "
                  + ", ".join(f"{name} = {number}" for name, number in unit.items()) + " }", design_text)
    with pytest.raises(sizing.SizingError, match="two devices on the gate line"):
        sizing.load_text(text)


def test_sizing_builds_every_gate_line_source_from_one_unit(committed):
    design = committed["binding"]
    assert design["ptat"]["unit"] == design["bias"]["sub"]
    assert design["ptat"]["unit_sources"] * design["budget"]["r"] >= 1
