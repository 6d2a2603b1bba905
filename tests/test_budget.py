import copy
import math

import pytest

from reify_trim import budget, cli, reading

TEMPS = budget.TEMPERATURES_C


def synthetic_facts():
    """Kit facts shaped like design/kit_sky130.toml, with the plan's figures and a VBE that
    falls linearly, so the reading has no curvature and alpha is known."""
    temps = list(range(-40, 126, 5))
    vt = [budget.thermal_voltage(t + budget.ZERO_CELSIUS) for t in temps]
    return {
        "run": {"temperatures_c": list(TEMPS)},
        "nominal": {"temp_c": temps,
                    "vbe_v": [1.2 - 0.563 * (t + budget.ZERO_CELSIUS) / 300.15 for t in temps],
                    "dvbe_v": [v * math.log(8) for v in vt]},
        "pnp_pair": {"units": [1, 4, 12],
                     "sigma_v": [[118e-6, 94e-6, 177e-6], [59e-6, 50e-6, 94e-6], [34e-6, 27e-6, 51e-6]]},
        "pfet_source": {"r_unit": {"sigma_pct": [0.245, 0.19, 0.15]},
                        "trim_8_20": {"sigma_pct": [1.0, 0.8, 0.7], "sigma_pct_ss_m40": 1.0},
                        "mirror_2_8": {"sigma_pct": [1.6]}},
        "lvt_pair": {"sigma_vos_v": [0.45e-3, 0.4e-3, 0.38e-3]},
        "res": {"spread_high_pct": 15.0, "spread_low_pct": -15.0},
        "pnp_res_corner": {"high_v": 3.8e-3, "low_v": -4.4e-3},
        "pfet_vsg": {"ss_m40_v": 1.25, "ff_125_v": 0.99},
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
    up = budget.reading(**{**point, name: point[name] + step})
    down = budget.reading(**{**point, name: point[name] - step})
    assert (up - down) / (2 * step) == pytest.approx(exact, rel=1e-6)

    # the thesis's mu = T/A form is several per cent off here
    vref = point["vbe"] + point["alpha"] * point["dvbe"]
    thesis = {"vbe": budget.s_vbe(233.15, vref), "dvbe": budget.s_dvbe(233.15, vref, point["alpha"], point["a"])}
    assert abs(thesis[name] / exact - 1) > 0.03


def test_pnp_term_against_a_perturbed_reading():
    facts = synthetic_facts()
    result = budget.evaluate(facts, budget.Design(trim_temp_c=85))
    fit = result["fit"]
    index = fit["temp_c"].index(-40)
    vbe, dvbe = fit["vbe_v"][index], fit["dvbe_v"][index]
    sigma = 118e-6 / math.sqrt(12)
    moved = budget.reading(vbe, dvbe + 3 * sigma, fit["alpha"], fit["a"], fit["b"])
    still = budget.reading(vbe, dvbe, fit["alpha"], fit["a"], fit["b"])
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
    facts["pfet_source"]["mirror_2_8"]["sigma_pct"] = [0.0]
    plan = budget.trim_plan(facts, design, 0.0)
    vt = 0.0258527
    assert plan["need_high"] == pytest.approx(math.exp(4.4e-3 / vt) * 1.15, rel=1e-4)
    assert plan["need_low"] == pytest.approx(math.exp(-3.8e-3 / vt) * 0.85, rel=1e-4)
    assert plan["lsb"] == pytest.approx((plan["need_high"] - plan["need_low"]) / 59)
    assert plan["i0"] == pytest.approx(plan["need_low"] - 2 * plan["lsb"])


def test_ratio_sigma_by_hand():
    # eight units against one: sigma * sqrt(1 + 1/8)
    assert budget.ratio_sigma(0.01, 8) == pytest.approx(0.0106066, rel=1e-5)


@pytest.mark.parametrize("values, expected", [({-40: 0.2, 125: 0.4}, 125), ({-40: 0.4, 125: 0.2}, -40)])
def test_worst_picks_the_largest_in_both_orders(values, expected):
    assert budget.worst(values) == expected


def flagged_result(**overrides):
    """A result whose every figure sits just inside its binding allocation."""
    allocation = budget.ALLOCATIONS["binding"]
    table = {t: {name: 0.5 * allocation[name] for name in budget.TERMS + ("random", "curvature", "total")}
             for t in TEMPS}
    result = {"allocation": allocation, "table": table, "dnl_step_sigma": 0.1299,
              "steps": {"steps_with_dnl": 58.99, "usable": 59},
              "gain": {"gain_db": 79.99, "row_db": 80}}
    for key, value in overrides.items():
        result[key] = value
    return result


@pytest.mark.parametrize("name", budget.TERMS + ("random", "curvature", "total"))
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
    assert "opamp gain" in budget.flags(flagged_result(gain={"gain_db": 80.01, "row_db": 80}))[0]


@pytest.mark.parametrize("damage, message", [
    (lambda facts: facts.pop("pnp_pair"), "pnp_pair"),
    (lambda facts: facts.pop("nominal"), "nominal"),
    (lambda facts: facts["pfet_source"].pop("r_unit"), "r_unit"),
    (lambda facts: facts["pfet_source"]["r_unit"].update(sigma_pct=[0.2, 0.2]), "r_unit.sigma_pct"),
    (lambda facts: facts["lvt_pair"].update(sigma_vos_v=[1e-3, "garbled", 1e-3]), "not a number"),
    (lambda facts: facts["res"].update(spread_high_pct=float("nan")), "spread_high_pct"),
    (lambda facts: facts["res"].update(spread_high_pct=-15.0), "res spread"),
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
    result = budget.evaluate(synthetic_facts(), budget.Design(trim_temp_c=85), row="stretch")
    need = budget.stretch_need(result)
    assert need["area_factor"] > 1
    text = budget.report(result)
    assert "stretch row (+-0.6 C" in text and "r term for this row's total" in text


def test_dnl_step_sigma_by_hand():
    # 63 units of 1 % each between codes 31 and 32
    assert budget.dnl_step_sigma(synthetic_facts(), budget.Design()) == pytest.approx(0.0794, abs=1e-4)


def test_gain_need_by_hand():
    facts = synthetic_facts()
    result = budget.evaluate(facts, budget.Design(trim_temp_c=85))
    gain = result["gain"]
    assert gain["temp_c"] == -40
    # 0.1 C at -40 C: loop error = 0.1 VREF ln 4 / (T (1 - T/T_trim)), output 1.8 - 0.99 V
    vref = result["table"][-40]["vref"]
    error = 0.1 * vref * math.log(4) / (233.15 * (1 - 233.15 / 358.15))
    assert gain["input_error_v"] == pytest.approx(error, rel=2e-3)
    assert gain["gain_db"] == pytest.approx(20 * math.log10(0.81 / error), rel=2e-4)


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


def test_budget_prints_both_rows_from_the_committed_facts(capsys):
    assert cli.main(["budget", "--facts", KIT_FACTS, "--thesis"]) == 0
    text = capsys.readouterr().out
    assert "binding row (+-1.5 C" in text and "stretch row (+-0.6 C" in text
    assert "eq. 3.21" in text and text.count("-40 C") >= 2
