import copy
import dataclasses
import math

import pytest

from reify_trim import budget, cli, reading

TEMPS = budget.TEMPERATURES_C


def synthetic_facts():
    """Kit facts shaped like design/kit_sky130.toml, with figures near the characterised ones
    and a VBE that falls linearly, so the reading has no curvature and alpha is known."""
    temps = list(range(-40, 126, 5))
    vt = [budget.thermal_voltage(t + budget.ZERO_CELSIUS) for t in temps]
    ptat = [1e-7 * (t + budget.ZERO_CELSIUS) / 300 for t in TEMPS]
    return {
        "run": {"temperatures_c": list(TEMPS)},
        "nominal": {"temp_c": temps,
                    "vbe_v": [1.2 - 0.563 * (t + budget.ZERO_CELSIUS) / 300.15 for t in temps],
                    "dvbe_v": [v * math.log(8) for v in vt],
                    "r": 8, "units": 12, "ibias_300k_a": 2e-7, "ip_300k_a": 2e-7},
        "pnp_pair": {"r": 8, "ip_300k_a": 2e-7, "units": [1, 4, 12],
                     "sigma_v": [[118e-6, 94e-6, 177e-6], [59e-6, 50e-6, 94e-6], [34e-6, 27e-6, 51e-6]],
                     "correlation_tt": [[[1.0, 0.5, 0.2], [0.5, 1.0, 0.7], [0.2, 0.7, 1.0]]] * 3},
        # no beta shift at the res corners or the corners of the rows unless a test sets one
        "pnp_beta": {"temp_c": temps, "units": [1, 12, 48],
                     "shift_high_v": [[0.0] * len(temps)] * 3, "shift_low_v": [[0.0] * len(temps)] * 3,
                     "shift_ss_cold_v": [[0.0] * len(temps)] * 3, "shift_ff_hot_v": [[0.0] * len(temps)] * 3},
        "pfet_source": {"r_unit": {"sigma_pct": [0.245, 0.19, 0.15], "current_a": ptat},
                        "trim_8_20": {"sigma_pct": [1.0, 0.8, 0.7], "sigma_pct_ss_m40": 1.0,
                                      "current_a": [2.2e-9, 2.83e-9, 3.76e-9]},
                        "mirror_2_8": {"sigma_pct": [2.0, 1.6, 1.4]}},
        "lvt_pair": {"sigma_vos_v": [0.45e-3, 0.4e-3, 0.38e-3]},
        "res": {"spread_high_pct": 15.0, "spread_low_pct": -15.0},
        "pnp_res_corner": {"high_v": 3.8e-3, "low_v": -4.4e-3},
        "pfet_vsg": {"vsg_v": [[1.24, 1.14, 1.0], [1.25, 1.16, 1.02], [1.22, 1.13, 0.99]]},
    }


def test_fit_finds_alpha_of_a_straight_vref():
    facts = synthetic_facts()["nominal"]
    fitted = reading.fit(facts["temp_c"], facts["vbe_v"], facts["dvbe_v"])
    # VBE falls 0.563 V per 300.15 K and dVBE rises k ln 8 / q per K
    slope = budget.BOLTZMANN / budget.CHARGE * math.log(8)
    assert fitted["alpha"] == pytest.approx(0.563 / 300.15 / slope, rel=1e-3)
    assert fitted["residual_c"] < 0.01
    assert fitted["b"] == pytest.approx(-budget.ZERO_CELSIUS, abs=0.05)


@pytest.mark.parametrize("name", ["vbe", "dvbe"])
def test_exact_sensitivities_match_the_reading_where_b_is_not_absolute_zero(name):
    point = {"vbe": 0.7663, "dvbe": 0.04264, "alpha": 12.35, "a": 626.2, "b": -295.1}
    exact = {"vbe": budget.s_vbe_exact, "dvbe": budget.s_dvbe_exact}[name](
        point["vbe"], point["dvbe"], point["alpha"], point["a"])
    step = 1e-6 * point[name]
    up = reading.reading(**{**point, name: point[name] + step})
    down = reading.reading(**{**point, name: point[name] - step})
    assert (up - down) / (2 * step) == pytest.approx(exact, rel=1e-6)

    # the thesis's mu = T/A form is several per cent off here
    vref = point["vbe"] + point["alpha"] * point["dvbe"]
    thesis = {"vbe": budget.s_vbe(233.15, vref), "dvbe": budget.s_dvbe(233.15, vref, point["alpha"], point["a"])}
    assert abs(thesis[name] / exact - 1) > 0.03


def test_pnp_term_against_a_perturbed_reading():
    facts = synthetic_facts()
    result = budget.evaluate(facts, budget.Design(trim_temp_c=85, trim_method="vbe"))
    fit = result["fit"]
    index = fit["temp_c"].index(-40)
    vbe, dvbe = fit["vbe_v"][index], fit["dvbe_v"][index]
    sigma = 118e-6 / math.sqrt(12)
    moved = reading.reading(vbe, dvbe + 3 * sigma, fit["alpha"], fit["a"], fit["b"])
    still = reading.reading(vbe, dvbe, fit["alpha"], fit["a"], fit["b"])
    assert result["table"][-40]["pnp"] == pytest.approx(moved - still, rel=0.03)


def test_loop_term_by_hand_at_minus_40():
    facts = synthetic_facts()
    result = budget.evaluate(facts, budget.Design(trim_temp_c=85, offset_sigma_v=1e-3))
    kelvin, trim = 233.15, 358.15
    vref = result["table"][-40]["vref"]
    # 3 sigma of the offset over ln m, left over by a trim at 85 C, times T/VREF; the synthetic
    # reading has B = -273.15 C, so T/VREF stands for the exact sensitivity within 0.2 %
    hand = 3 * 1e-3 / math.log(4) * (1 - kelvin / trim) * kelvin / vref
    assert result["table"][-40]["loop"] == pytest.approx(hand, rel=2e-3)
    assert 0.1 < hand < 0.3


def test_trim_range_by_hand():
    facts = synthetic_facts()
    design = budget.Design(trim_temp_c=85, offset_sigma_v=0.0)
    facts["pnp_pair"]["sigma_v"][0] = [0.0, 0.0, 0.0]
    facts["pfet_source"]["mirror_2_8"]["sigma_pct"] = [0.0, 0.0, 0.0]
    plan = budget.trim_plan(facts, dataclasses.replace(design, trim_method="vbe"), 0.0, 85)
    vt = 0.0258527
    assert plan["need_high"] == pytest.approx(math.exp(4.4e-3 / vt) * 1.15, rel=1e-4)
    assert plan["need_low"] == pytest.approx(math.exp(-3.8e-3 / vt) * 0.85, rel=1e-4)
    assert plan["lsb"] == pytest.approx((plan["need_high"] - plan["need_low"]) / 59)
    assert plan["i0"] == pytest.approx(plan["need_low"] - 2 * plan["lsb"])


@pytest.mark.parametrize("high, low", [(3.8e-3, -4.4e-3), (-4.4e-3, 3.8e-3)])
def test_trim_range_takes_each_extreme_in_both_orders(high, low):
    facts = synthetic_facts()
    facts["pnp_res_corner"].update(high_v=high, low_v=low)
    facts["res"].update(spread_high_pct=-15.0 if high < 0 else 15.0, spread_low_pct=15.0 if high < 0 else -15.0)
    plan = budget.trim_plan(facts, budget.Design(), 0.0)
    reference = budget.trim_plan(synthetic_facts(), budget.Design(), 0.0)
    assert plan["need_low"] == pytest.approx(reference["need_low"])
    assert plan["need_high"] == pytest.approx(reference["need_high"])


def test_ratio_sigma_by_hand():
    # eight units against one: sigma * sqrt(1 + 1/8)
    assert budget.ratio_sigma(0.01, 8) == pytest.approx(0.0106066, rel=1e-5)


@pytest.mark.parametrize("values, expected", [({-40: 0.2, 125: 0.4}, 125), ({-40: 0.4, 125: 0.2}, -40)])
def test_worst_picks_the_largest_in_both_orders(values, expected):
    assert budget.worst(values) == expected


def flagged_result(**overrides):
    """A result whose every figure sits just inside its binding allocation."""
    allocation = budget.ALLOCATIONS["binding"]
    table = {t: {name: 0.5 * allocation[name] for name in budget.SHOWN}
             for t in TEMPS}
    result = {"allocation": allocation, "table": table, "dnl_step_sigma": 0.1299,
              "steps": {"steps_with_dnl": 58.99, "usable": 59},
              "gain": {"gain_db": 79.99, "row_db": 80, "temp_c": -40},
              "unit_current": {"design_a": 2.2e-9, "measured_a": 2.2e-9},
              "plan": {"spare_low": 2.01, "spare_high": 2.01}, "design": budget.Design()}
    for key, value in overrides.items():
        result[key] = value
    return result


@pytest.mark.parametrize("name", budget.SHOWN)
def test_each_term_just_past_its_allocation_is_flagged(name):
    allocation = budget.ALLOCATIONS["binding"][name]
    inside = flagged_result()
    inside["table"][27][name] = allocation * 0.999
    assert budget.flags(inside) == []
    past = flagged_result()
    past["table"][27][name] = allocation * 1.001
    (flag,) = budget.flags(past)
    assert budget.TERM_NAMES[name] in flag and "at 27 C" in flag


@pytest.mark.parametrize("first, second, where", [(0.2, 0.7, 125), (0.7, 0.2, -40)])
def test_flag_names_the_worst_temperature_in_both_orders(first, second, where):
    result = flagged_result()
    result["table"][-40]["ratio"] = first
    result["table"][125]["ratio"] = second
    (flag,) = budget.flags(result)
    assert f"is 0.700 C at {where} C" in flag


def test_dnl_steps_and_gain_just_past_their_limits():
    assert budget.flags(flagged_result()) == []
    assert "step sigma" in budget.flags(flagged_result(dnl_step_sigma=0.1301))[0]
    assert "trim steps" in budget.flags(flagged_result(steps={"steps_with_dnl": 59.01, "usable": 59}))[0]
    assert "opamp gain" in budget.flags(flagged_result(gain={"gain_db": 80.01, "row_db": 80, "temp_c": -40}))[0]
    assert "no opamp gain" in budget.flags(flagged_result(gain={"gain_db": math.inf, "row_db": 80, "temp_c": -40}))[0]


@pytest.mark.parametrize("low, high, flagged", [(1.99, 2.5, "low end"), (2.5, 1.99, "high end"),
                                                (2.0, 2.0, None)])
def test_spare_codes_just_past_two_at_either_end(low, high, flagged):
    found = budget.flags(flagged_result(plan={"spare_low": low, "spare_high": high}))
    if flagged is None:
        assert found == []
    else:
        (flag,) = found
        assert f"1.99 spare codes at its {flagged}" in flag


def test_flags_need_the_plan():
    result = flagged_result()
    del result["plan"]
    with pytest.raises(KeyError):
        budget.flags(result)


@pytest.mark.parametrize("ratio, flagged", [(0.799, True), (0.801, False), (1.249, False), (1.251, True)])
def test_trim_unit_current_just_past_its_ratios(ratio, flagged):
    result = flagged_result(unit_current={"design_a": ratio * 2.2e-9, "measured_a": 2.2e-9})
    assert bool(budget.flags(result)) == flagged


@pytest.mark.parametrize("damage, message", [
    (lambda facts: facts.pop("pnp_pair"), "pnp_pair"),
    (lambda facts: facts.pop("nominal"), "nominal"),
    (lambda facts: facts["pfet_source"].pop("r_unit"), "r_unit"),
    (lambda facts: facts["pfet_source"]["r_unit"].update(sigma_pct=[0.2, 0.2]), "r_unit.sigma_pct"),
    (lambda facts: facts["pfet_source"]["r_unit"].update(sigma_pct=0.2), "r_unit.sigma_pct"),
    (lambda facts: facts["lvt_pair"].update(sigma_vos_v=[1e-3, "garbled", 1e-3]), "not a finite number"),
    (lambda facts: facts["pnp_pair"]["sigma_v"][0].__setitem__(0, float("nan")), "not a finite number"),
    (lambda facts: facts["res"].update(spread_high_pct=float("nan")), "spread_high_pct"),
    (lambda facts: facts["res"].update(spread_high_pct=-100.0), "leaves no resistor"),
    (lambda facts: facts["run"].update(temperatures_c=[-40, 27, 100]), "run.temperatures_c"),
    (lambda facts: facts["pfet_vsg"].update(vsg_v=[]), "pfet_vsg.vsg_v"),
    (lambda facts: facts["nominal"].update(r=16), "nominal.r"),
    (lambda facts: facts["pfet_source"]["r_unit"].update(current_a=[7e-8, 9e-8, 1.2e-7]), "characterise again"),
    (lambda facts: facts["nominal"].update(temp_c=list(range(-30, 126, 5))), "nominal"),
    (lambda facts: facts["nominal"]["vbe_v"].pop(), "unequal length"),
])
def test_missing_or_garbled_facts_fail(damage, message):
    facts = copy.deepcopy(synthetic_facts())
    damage(facts)
    with pytest.raises(budget.BudgetError, match=message):
        budget.evaluate(facts, budget.Design(trim_temp_c=85))


def test_unknown_row_fails():
    with pytest.raises(budget.BudgetError, match="no allocation"):
        budget.evaluate(synthetic_facts(), row="nokit")


def test_wrong_kit_fails(capsys):
    assert cli.main(["--kit", "nokit", "budget"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_missing_facts_file_fails(tmp_path, capsys):
    assert cli.main(["budget", "--facts", str(tmp_path / "absent.toml")]) != 0
    assert "absent.toml" in capsys.readouterr().err


def test_stretch_row_asks_more_of_the_r_array():
    # under the VBE trim with r units of half the sources; the output trim takes off enough of
    # the r term that these facts need no more r area for the stretch row
    small = {"trim_temp_c": 85, "ratio_area_factor": 0.5}
    result = budget.evaluate(synthetic_facts(), budget.Design(trim_method="vbe", **small), row="stretch")
    need = budget.stretch_need(result)
    assert need["area_factor"] > 1
    output = budget.evaluate(synthetic_facts(), budget.Design(**small), row="stretch")
    assert budget.stretch_need(output)["area_factor"] < need["area_factor"]
    text = budget.report(result)
    assert "stretch row (+-0.6 C" in text and "r term for this row's total" in text


def test_dnl_step_sigma_by_hand():
    # 63 units of 1 % each between codes 31 and 32
    assert budget.dnl_step_sigma(synthetic_facts(), budget.Design()) == pytest.approx(0.0794, abs=1e-4)


def test_gain_need_by_hand():
    facts = synthetic_facts()
    result = budget.evaluate(facts, budget.Design(trim_temp_c=85, offset_sigma_v=0.0))
    gain = result["gain"]
    assert gain["temp_c"] == -40
    # no offset, so 0.1 C at -40 C: loop error = 0.1 VREF ln 4 / (T (1 - T/T_trim)), and the
    # gate line reaches 1.8 - 0.99 V
    vref = result["table"][-40]["vref"]
    error = 0.1 * vref * math.log(4) / (233.15 * (1 - 233.15 / 358.15))
    assert gain["input_error_v"] == pytest.approx(error, rel=2e-3)
    assert gain["gain_db"] == pytest.approx(20 * math.log10(0.81 / error), rel=2e-4)
    assert gain["even_gain_db"] == pytest.approx(gain["gain_db"] + 20 * math.log10(math.sqrt(2)), rel=1e-6)


@pytest.mark.parametrize("trim_temp_c, binding", [(85, -40), (0, 125)])
def test_gain_need_picks_the_binding_temperature_in_both_orders(trim_temp_c, binding):
    result = budget.evaluate(synthetic_facts(), budget.Design(trim_temp_c=trim_temp_c, offset_sigma_v=0.0))
    assert result["gain"]["temp_c"] == binding


def test_offset_over_its_allocation_leaves_no_gain():
    result = budget.evaluate(synthetic_facts(), budget.Design(trim_temp_c=85, offset_sigma_v=2e-3))
    assert math.isinf(result["gain"]["gain_db"])
    assert any("no opamp gain" in flag for flag in result["flags"])


def test_trim_temperature_has_the_least_worst_total():
    facts = synthetic_facts()
    chosen = budget.evaluate(facts)
    for trim_temp_c in (-40, 0, 50, 125):
        fixed = budget.evaluate(facts, budget.Design(trim_temp_c=trim_temp_c))
        worst_total = max(fixed["table"][t]["total"] for t in TEMPS)
        assert chosen["worst_totals"][trim_temp_c] == pytest.approx(worst_total)
        assert max(chosen["table"][t]["total"] for t in TEMPS) <= worst_total


def test_step_count_by_hand():
    facts = synthetic_facts()
    result = budget.evaluate(facts, budget.Design(trim_temp_c=85))
    steps, plan = result["steps"], result["plan"]
    # the residual grows as T^2 / VREF from the trim temperature and meets 0.15 C at 125 C
    vref = result["table"][125]["vref"]
    assert steps["vbe_step_v"] == pytest.approx(2 * 0.15 * 358.15 * vref / 398.15 ** 2, rel=2e-3)
    assert steps["vbe_step_v"] == pytest.approx(0.81e-3, abs=0.01e-3)

    # eq. 4.4 at the least I_sense, eq. 4.5 over the needed range
    vt = budget.thermal_voltage(358.15)
    bias = 200e-9 * 358.15 / 300
    step = plan["need_low"] * bias * (math.exp(steps["vbe_step_v"] / vt) - 1)
    assert steps["current_step_a"] == pytest.approx(step, rel=1e-9)
    assert steps["steps"] == pytest.approx((plan["need_high"] - plan["need_low"]) * bias / step, rel=1e-9)


KIT_FACTS = "design/kit_sky130.toml"


def test_pair_sigma_from_one_unit_against_the_twelve_unit_monte_carlo():
    from reify_trim import characterise

    facts = characterise.load(KIT_FACTS)
    pair = facts["pnp_pair"]
    monte_carlo = pair["sigma_v"][pair["units"].index(12)][0]
    predicted = budget.pnp_pair_sigma(facts, 12, -40)
    assert 0.75 < predicted / monte_carlo < 1.33


def test_ratio_sigma_from_one_source_against_the_grouped_monte_carlo():
    from reify_trim import characterise

    facts = characterise.load(KIT_FACTS)
    source = facts["pfet_source"]["r_unit"]
    predicted = budget.ratio_sigma(source["sigma_pct"][0], 8)
    assert 0.75 < predicted / source["sigma_ratio_pct"][0] < 1.33
    # each copy of a group in turn as the single one: the same draws, far less noise, so
    # a missing sqrt(1 + 1/r) (6 %) shows
    assert predicted / source["sigma_ratio_rotated_pct"][0] == pytest.approx(1, abs=0.03)


def test_budget_prints_both_rows_from_the_committed_facts(capsys):
    assert cli.main(["budget", "--facts", KIT_FACTS, "--thesis"]) == 0
    text = capsys.readouterr().out
    assert "binding row (+-1.5 C" in text and "stretch row (+-0.6 C" in text
    assert "eq. 3.21" in text and text.count("-40 C") >= 2


@pytest.mark.parametrize("cold, hot, where", [(0.5, 0.3, -40), (0.3, 0.5, 125)])
def test_stretch_need_picks_the_largest_area_in_both_orders(cold, hot, where):
    table = {t: {"pnp": 0.2, "residual": 0.1, "loop": 0.1, "leakage": 0.0, "curvature": 0.0, "ratio": 0.1}
             for t in TEMPS}
    table[-40]["ratio"], table[125]["ratio"] = cold, hot
    need = budget.stretch_need({"allocation": budget.ALLOCATIONS["stretch"], "table": table})
    room = math.sqrt(0.6 ** 2 - 0.2 ** 2 - 0.1 ** 2 - 0.1 ** 2)
    assert need["temp_c"] == where
    assert need["ratio_term"] == pytest.approx(room)
    assert need["area_factor"] == pytest.approx((0.5 / room) ** 2)


@pytest.mark.parametrize("offset, code", [(0.0, 0), (8e-3, 1)])
def test_budget_check_fails_past_the_binding_total(monkeypatch, capsys, offset, code):
    from reify_trim import characterise

    facts = synthetic_facts()
    facts["lvt_pair"]["sigma_vos_v"] = [offset] * 3
    monkeypatch.setattr(characterise, "load", lambda path: facts)
    assert cli.main(["budget", "--row", "binding", "--check"]) == code
    assert ("over its limit" in capsys.readouterr().err) == bool(code)


def test_stretch_need_says_when_no_r_area_is_enough():
    table = {t: {"pnp": 0.5, "residual": 0.1, "loop": 0.4, "leakage": 0.0, "curvature": 0.0, "ratio": 0.3}
             for t in TEMPS}
    need = budget.stretch_need({"allocation": budget.ALLOCATIONS["stretch"], "table": table})
    assert math.isinf(need["area_factor"])


def test_budget_at_a_fixed_trim_temperature(capsys):
    assert cli.main(["budget", "--facts", KIT_FACTS, "--row", "binding", "--trim-temp", "85"]) == 0
    text = capsys.readouterr().out
    assert "trimmed at 85.0 C\n" in text


# after the output trim

def test_output_factor_by_hand():
    # the synthetic reading has B = -273.15 C, so S_VBE is near T/VREF and the factor near
    # (T/T_trim)^2 with VREF nearly flat
    fit = budget.nominal(synthetic_facts())
    factor = budget.output_factor(fit, -40, 85)
    assert factor == pytest.approx((233.15 / 358.15) ** 2, rel=0.02)
    assert budget.output_factor(fit, 85, 85) == pytest.approx(1.0)


def test_ratio_term_after_the_output_trim_by_hand():
    facts = synthetic_facts()
    design = budget.Design(trim_temp_c=85, ptat_units=12)
    fit = budget.nominal(facts)
    sigma = {t: budget.ratio_sigma(value / 100 / math.sqrt(2), 8) for t, value in zip(TEMPS, [0.245, 0.19, 0.15])}
    sigma_85 = sigma[27] + (sigma[125] - sigma[27]) * (85 - 27) / (125 - 27)

    def error(t, sigma_t):
        vbe, dvbe = (budget._at(fit[key], fit["temp_c"], t) for key in ("vbe_v", "dvbe_v"))
        return budget.s_dvbe_exact(vbe, dvbe, fit["alpha"], fit["a"]) * budget.thermal_voltage(t + 273.15) * sigma_t

    hand = error(-40, sigma[-40]) - budget.output_factor(fit, -40, 85) * error(85, sigma_85)
    assert budget.ratio_after_trim(facts, design, fit, -40, 85) == pytest.approx(abs(hand), rel=1e-9)
    # the output trim takes off about half of it at -40 C, and the VBE trim none
    vbe = dataclasses.replace(design, trim_method="vbe")
    assert budget.ratio_after_trim(facts, vbe, fit, -40, 85) == pytest.approx(error(-40, sigma[-40]), rel=1e-9)
    assert 0.3 < abs(hand) / error(-40, sigma[-40]) < 0.7
    assert budget.ratio_after_trim(facts, design, fit, 125, 125) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("correlation, less", [(1.0, True), (0.0, False)])
def test_pnp_term_after_the_output_trim_follows_the_correlation(correlation, less):
    facts = synthetic_facts()
    facts["pnp_pair"]["correlation_tt"][0] = [[1.0 if i == j else correlation for j in range(3)] for i in range(3)]
    fit = budget.nominal(facts)
    output = budget.Design(trim_temp_c=125, ptat_units=12)
    vbe = dataclasses.replace(output, trim_method="vbe")
    after = budget.pnp_after_trim(facts, output, fit, -40, 125)
    before = budget.pnp_after_trim(facts, vbe, fit, -40, 125)
    # fully correlated draws are partly taken off by the trim; independent ones add to it
    assert (after < before) == less
    if correlation == 0.0:
        other = budget.output_factor(fit, -40, 125) * budget._sensitivities(fit, 125)[1] * 177e-6 / math.sqrt(12)
        assert after == pytest.approx(math.hypot(before, other), rel=1e-9)


def test_output_trim_share_widens_the_needed_range():
    facts = synthetic_facts()
    output = budget.Design(trim_temp_c=85, offset_sigma_v=0.0)
    vbe = dataclasses.replace(output, trim_method="vbe")
    wide, narrow = (budget.trim_plan(facts, design, 0.0, 85) for design in (output, vbe))
    fit = budget.nominal(facts)
    vbe_85, dvbe_85 = (budget._at(fit[key], fit["temp_c"], 85) for key in ("vbe_v", "dvbe_v"))
    vt = budget.thermal_voltage(358.15)
    ratio = vt * budget.ratio_sigma((0.19 + (0.15 - 0.19) * 58 / 98) / 100 / math.sqrt(2), 8)
    pnp = (94e-6 + (177e-6 - 94e-6) * 58 / 98) / math.sqrt(12)
    factor = math.exp(vbe_85 / dvbe_85 * 3 * math.hypot(ratio, pnp) / vt)
    assert wide["need_high"] == pytest.approx(narrow["need_high"] * factor, rel=1e-9)
    assert wide["need_low"] == pytest.approx(narrow["need_low"] / factor, rel=1e-9)
    # about nine times the dVBE error moves VBE at 85 C
    assert 7 < vbe_85 / dvbe_85 < 11


@pytest.mark.parametrize("high, low", [(1.7e-4, -1.7e-4), (-1.7e-4, 1.7e-4)])
def test_beta_shift_widens_the_range_at_the_end_it_points_to_in_both_orders(high, low):
    facts = synthetic_facts()
    facts["pnp_beta"]["shift_high_v"] = [[high] * len(facts["pnp_beta"]["temp_c"])] * 3
    facts["pnp_beta"]["shift_low_v"] = [[low] * len(facts["pnp_beta"]["temp_c"])] * 3
    design = budget.Design(trim_temp_c=85, offset_sigma_v=0.0, ptat_units=12)
    shifted, plain = budget.trim_plan(facts, design, 0.0, 85), budget.trim_plan(synthetic_facts(), design, 0.0, 85)
    gain = plain["output"]["gain"]
    vt = budget.thermal_voltage(358.15)
    assert shifted["need_high"] == pytest.approx(plain["need_high"] * math.exp(gain * 1.7e-4 / vt), rel=1e-9)
    assert shifted["need_low"] == pytest.approx(plain["need_low"] * math.exp(-gain * 1.7e-4 / vt), rel=1e-9)


def test_beta_shift_between_unit_counts_by_hand():
    facts = synthetic_facts()
    temps = facts["pnp_beta"]["temp_c"]
    facts["pnp_beta"]["shift_high_v"] = [[1e-4] * len(temps), [2e-4] * len(temps), [4e-4] * len(temps)]
    # 24 units lies halfway between 12 and 48 in the log of the count
    high, _ = budget.beta_shift(facts, budget.Design(ptat_units=24), 85)
    assert high == pytest.approx(3e-4)
    with pytest.raises(budget.BudgetError, match="do not reach 60"):
        budget.beta_shift(facts, budget.Design(ptat_units=60), 85)


def test_resistor_tc_share_by_hand():
    design = budget.Design(res_tc1=-1.47e-3, res_tc2=2.7e-6, res_tc1_spread=1.5e-4)
    high, low = budget.tc_share(design, 65)
    assert low == pytest.approx(1 - 1.62e-3 * 38 + 2.7e-6 * 38 ** 2)
    assert high == 1.0
    high, low = budget.tc_share(design, -10)
    assert high == pytest.approx(1 + 1.62e-3 * 37 + 2.7e-6 * 37 ** 2)
    assert low == 1.0
    assert budget.tc_share(budget.Design(), 65) == (1.0, 1.0)


@pytest.mark.parametrize("damage, message", [
    (lambda facts: facts["pnp_pair"].pop("correlation_tt"), "correlation_tt"),
    (lambda facts: facts["pnp_pair"].update(correlation_tt=[[[1.0, 0.5], [0.5, 1.0]]] * 3), "not 3 by 3"),
    (lambda facts: facts.pop("pnp_beta"), "pnp_beta"),
    (lambda facts: facts["pnp_beta"].update(shift_low_v=[[0.0] * 3] * 3), "one value for each unit count"),
])
def test_missing_or_garbled_output_trim_facts_fail(damage, message):
    facts = copy.deepcopy(synthetic_facts())
    damage(facts)
    with pytest.raises(budget.BudgetError, match=message):
        budget.evaluate(facts, budget.Design(trim_temp_c=85, ptat_units=12))


def test_unknown_trim_method_fails():
    with pytest.raises(budget.BudgetError, match="trim method 'nokit'"):
        budget.evaluate(synthetic_facts(), budget.Design(trim_method="nokit"))


def test_tc1_spread_term_by_hand():
    facts = synthetic_facts()
    fit = budget.nominal(facts)
    design = budget.Design(trim_temp_c=65, res_tc1=-1.47e-3, res_tc2=2.7e-6, res_tc1_spread=1.5e-4)
    sense, _ = budget._sensitivities(fit, -40)
    # to first order VT dtc1 (T_trim - T), taken off by the trim at 65 C
    hand = abs(sense) * budget.thermal_voltage(233.15) * 1.5e-4 * 105
    assert budget.tc1_after_trim(design, fit, -40, 65) == pytest.approx(hand, rel=0.05)
    assert budget.tc1_after_trim(design, fit, 65, 65) == pytest.approx(0.0, abs=1e-12)
    assert budget.tc1_after_trim(budget.Design(), fit, -40, 65) == 0.0
    result = budget.evaluate(facts, design)
    table = result["table"][-40]
    assert table["total"] == pytest.approx(table["random"] + table["curvature"] + table["tc1"])


# the beta shift of the PTAT pair at the corners of the rows (design review T5)

def shifted_facts(volts):
    facts = synthetic_facts()
    temps = facts["pnp_beta"]["temp_c"]
    facts["pnp_beta"]["shift_ss_cold_v"] = [[volts] * len(temps)] * 3
    facts["pnp_beta"]["shift_ff_hot_v"] = [[-volts / 2] * len(temps)] * 3
    return facts


def test_corner_shift_after_the_output_trim_by_hand():
    facts = shifted_facts(1e-4)
    design = budget.Design(trim_temp_c=85, ptat_units=12)
    fit = budget.nominal(facts)
    _, s_cold = budget._sensitivities(fit, -40)
    _, s_trim = budget._sensitivities(fit, 85)
    hand = s_cold * 1e-4 - budget.output_factor(fit, -40, 85) * s_trim * 1e-4
    assert budget.corner_shift(facts, design, fit, "ss_cold", -40, 85) == pytest.approx(hand, rel=1e-12)
    assert budget.corner_shift(facts, design, fit, "ff_hot", -40, 85) == pytest.approx(-hand / 2, rel=1e-12)
    vbe = dataclasses.replace(design, trim_method="vbe")
    assert budget.corner_shift(facts, vbe, fit, "ss_cold", -40, 85) == pytest.approx(s_cold * 1e-4, rel=1e-12)
    errors = budget.nominal_errors(facts, design, fit, 85, [-40, 85])
    assert errors["ss_cold"][85] == pytest.approx(errors["tt"][85], abs=1e-12)
    assert errors["ss_cold"][-40] - errors["tt"][-40] == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("cold, hot", [(1e-4, -3e-4), (-3e-4, 1e-4)])
def test_beta_term_takes_the_larger_corner_in_both_orders(cold, hot):
    facts = synthetic_facts()
    temps = facts["pnp_beta"]["temp_c"]
    facts["pnp_beta"]["shift_ss_cold_v"] = [[cold] * len(temps)] * 3
    facts["pnp_beta"]["shift_ff_hot_v"] = [[hot] * len(temps)] * 3
    design = budget.Design(trim_temp_c=85, ptat_units=12)
    fit = budget.nominal(facts)
    result = budget.evaluate(facts, design)
    larger = max(abs(budget.corner_shift(facts, design, fit, corner, -40, 85)) for corner in ("ss_cold", "ff_hot"))
    assert result["table"][-40]["beta"] == pytest.approx(larger, rel=1e-12)
    assert larger == pytest.approx(abs(budget.corner_shift(facts, design, fit, "ss_cold" if abs(cold) > abs(hot)
                                                           else "ff_hot", -40, 85)), rel=1e-12)


@pytest.mark.parametrize("margin, over", [(0.01, True), (-0.01, False)])
def test_a_quarter_degree_shift_beside_todays_random_term_breaks_the_total(margin, over):
    # design review T5: the total holds random, curvature, tc1 spread and beta shift, and a
    # 0.25 C shift beside a random term near 0.8 C passes 1.0 C
    design = budget.Design(trim_temp_c=85, ptat_units=4, ratio_area_factor=0.2)
    plain = budget.evaluate(synthetic_facts(), design)["table"][-40]
    assert plain["random"] > 0.7 and plain["beta"] == 0.0
    unit = budget.evaluate(shifted_facts(1e-4), design)["table"][-40]["beta"]
    wanted = budget.ALLOCATIONS["binding"]["total"] - plain["random"] - plain["curvature"] - plain["tc1"] + margin
    result = budget.evaluate(shifted_facts(1e-4 * wanted / unit), design)
    terms = result["table"][-40]
    assert terms["beta"] == pytest.approx(wanted, rel=1e-9)
    assert terms["total"] == pytest.approx(terms["random"] + terms["curvature"] + terms["tc1"] + terms["beta"])
    assert (terms["total"] > 1.0) is over
    assert result["total_over"] is over
