import dataclasses
import re

import pytest

from reify_trim import characterise, cli
from reify_trim.kit import sky130

PROBES = ["v(a)", "i(vb)"]


def small_run():
    run = characterise.Run("small", [], characterise.temperature_points(PROBES, temperatures=(-40, 27)))
    run.sweeps = [characterise.Sweep("sweep", 27, "dc vx 0 1 1", ["v(a)"], 2)]
    return run


def printout(*blocks):
    lines = ["Circuit: * small", "No. of Data Rows : 1"]
    for tag, values in blocks:
        lines += [f"@@begin {tag}", *(f"{name} = {value}" for name, value in values), f"@@end {tag}"]
    return "\n".join(lines) + "\n"


GOOD = printout(("t-40", [("v(a)", "7.7142596087e-01"), ("i(vb)", "1.4e-08")]),
                ("t27", [("v(a)", "6.3745328751e-01"), ("i(vb)", "1.3e-08")]))
SWEEP = " v-sweep v(a)\n 0.0 7.1e-01\n 1.0 7.2e-01\n"


def read(stdout, sweep=SWEEP, stderr="", code=0, tmp_path=None):
    (tmp_path / "sweep.txt").write_text(sweep)
    return characterise.read_results(small_run(), stdout, stderr, code, str(tmp_path))


def test_printout_is_read(tmp_path):
    results = read(GOOD, tmp_path=tmp_path)
    assert results["t-40"] == {"v(a)": 0.77142596087, "i(vb)": 1.4e-08}
    assert results["sweep"] == {"scale": [0.0, 1.0], "v(a)": [0.71, 0.72]}


@pytest.mark.parametrize("stdout, stderr, code, message", [
    (GOOD.replace("i(vb) = 1.3e-08\n", ""), "", 0, "no value of i(vb) at t27"),
    (GOOD.replace("i(vb) = 1.3e-08", "i(vb) = 1.3e-08 A"), "", 0, "cannot read line"),
    (GOOD.replace("1.3e-08", "nan"), "", 0, "printed nan"),
    (GOOD.replace("1.3e-08", "1.3e-0.8"), "", 0, "is not a number"),
    (GOOD.replace("@@end t27\n", ""), "", 0, "ends inside block t27"),
    (printout(("t-40", [("v(a)", "0.7"), ("i(vb)", "1e-8")])), "", 0, "nothing was printed at t27"),
    (GOOD, "Error on line 40 or its substitute:", 0, "ngspice reported"),
    (GOOD, "", 1, "exited with code 1"),
    (GOOD + "op simulation(s) aborted\n", "", 0, "ngspice reported"),
])
def test_bad_printout_fails(tmp_path, stdout, stderr, code, message):
    with pytest.raises(characterise.SpiceFailed, match=re.escape(message)) as error:
        read(stdout, stderr=stderr, code=code, tmp_path=tmp_path)
    assert "run small" in str(error.value)


@pytest.mark.parametrize("sweep, message", [
    (" v-sweep v(a)\n 0.0 7.1e-01\n", "has 1 points, expected 2"),
    (" v-sweep v(b)\n 0.0 7.1e-01\n 1.0 7.2e-01\n", "has header"),
    (" v-sweep v(a)\n 0.0 7.1e-01\n 1.0\n", "cannot read line 3"),
])
def test_bad_sweep_fails(tmp_path, sweep, message):
    with pytest.raises(characterise.SpiceFailed, match=re.escape(message)):
        read(GOOD, sweep=sweep, tmp_path=tmp_path)


@pytest.mark.parametrize("sigmas, expected", [
    ({"tt": 1.0, "ss": 2.0, "ff": 1.5}, ("ss", 2.0)),
    ({"ff": 1.5, "ss": 2.0, "tt": 1.0}, ("ss", 2.0)),
    ({"tt": 3.0, "high": 2.0}, ("tt", 3.0)),
    ({"high": 2.0, "tt": 3.0}, ("tt", 3.0)),
])
def test_worst_corner(sigmas, expected):
    assert characterise.worst(sigmas) == expected


def test_worst_corner_refuses_nan():
    with pytest.raises(ValueError, match="corner ss"):
        characterise.worst({"tt": 1.0, "ss": float("nan")})


@pytest.fixture(scope="module")
def document():
    """A whole file of made-up figures in the written layout."""
    temps = characterise.TEMPERATURES
    three = [1.0, 2.0, 3.0]
    source = {"model": "pfet_01v8", "w_um": 2.0, "l_um": 8.0, "stack": 1, "current_a": three, "samples": 9, "seed": 2,
              "sigma_pct": three, "worst_corner": ["tt", "ss", "ff"], "sigma_pct_tt": three,
              "sigma_ratio_pct": three, "ratio_groups": 1}
    sources = {name: dict(source, **({"sigma_pct_ss_m40": 1.0} if name.startswith("trim_") else {}))
               for name in characterise.SOURCES}
    tables = {
        "run": {"command": "reify-trim characterise", "kit": "sky130", "temperatures_c": list(temps), "seed": 1,
                "wall_s": 1.0},
        "pnp": {"current_a": 2e-7, "corner": "tt", "vbe_v": three, "beta": three},
        "pnp_sweep": {"current_a": [1e-8, 2e-8], "vbe_v": [[0.5, 0.6]] * 3, "beta": [[9.0, 10.0]] * 3},
        "pnp_res_corner": {"temp_c": 27, "current_a": 2e-7, "high_v": 3.8e-3, "low_v": -4.4e-3},
        "nominal": {"temp_c": [-40, 125], "vbe_v": [0.7, 0.4], "dvbe_v": [0.04, 0.07], "r": 8, "units": 12,
                    "ibias_300k_a": 2e-7, "ip_300k_a": 1e-7},
        "pnp_pair": {"r": 8, "ip_300k_a": 1e-7, "units": [1, 4], "samples": 9, "seed": 1, "corners": ["tt"],
                     "sigma_v": [three, three], "worst_corner": [["tt"] * 3] * 2, "sigma_v_tt": [three, three],
                     "correlation_tt": [[[1.0, 0.5, 0.25], [0.5, 1.0, 0.5], [0.25, 0.5, 1.0]]] * 2},
        "pnp_beta": {"temp_c": [-40, 125], "units": [1, 16], "corners": ["nom", "high", "low", "ss_cold", "ff_hot"],
                     "feed_scale": [1.0, 0.87, 1.18, 0.87, 1.18], "r": 8, "ip_300k_a": 1e-7,
                     "dvbe_v": [[[0.042, 0.07]] * 5] * 2, "beta_l": [[[5.9, 19.0]] * 5] * 2,
                     "beta_h": [[[7.6, 21.0]] * 5] * 2, "shift_high_v": [[1.1e-4, 1.2e-4], [1.3e-4, 1.4e-4]],
                     "shift_low_v": [[-1.1e-4, -1.2e-4], [-1.3e-4, -1.4e-4]],
                     "shift_ss_cold_v": [[1.2e-4, 1.3e-4], [1.4e-4, 1.5e-4]],
                     "shift_ff_hot_v": [[-1.2e-4, -1.3e-4], [-1.4e-4, -1.5e-4]]},
        "pnp_beta_current": {"current_a": [1e-9, 1e-6], "corners": ["tt", "ss_cold", "ff_hot"],
                             "vbe_v": [[[0.6, 0.8]] * 3] * 3, "beta": [[[4.0, 9.0]] * 3] * 3},
        "pfet_source": characterise.Tables(sources),
        "pfet_vsg": {"w_um": 2, "l_um": 8, "current_a": 2e-7, "ss_m40_v": 1.25, "ff_125_v": 0.99},
        "unit_headroom": characterise.Tables({name: {
            "w_um": 0.84, "l_um": 16, "stack": 3, "current_a": three, "corners": ["tt", "ss", "ff"],
            "drains_v": [0.2, 0.3, 0.9], "vsg_v": [three] * 3, "current_share": [[[0.9, 0.95, 1.0]] * 3] * 3}
            for name in characterise.UNIT_SOURCES}),
        "pfet_bins": {"l_max_um": 20.19, "l_past_bins_um": 25, "message": "could not find a valid modelname"},
        "res": {"w_um": 1.41, "l_um": 100, "r_ohm": three, "r_high_ohm": three, "r_low_ohm": three,
                "spread_high_pct": 15.0, "spread_low_pct": -15.0, "sigma_pair_pct": 0.6, "samples": 9},
        "lvt_pair": {"w_um": 20, "l_um": 8, "current_a": 1.5e-7, "corners": ["tt", "ss", "ff"], "sigma_vos_v": three,
                     "worst_corner": ["ss", "ss", "ff"], "sigma_vos_v_tt": three,
                     "sigma_vos_v_by_corner": [three] * 3, "samples": 9},
        "cost": {"start_s": 0.5, "op_s": 0.05, "dc_point_s": 0.02},
        "plan": {"pnp_vbe_27_v": {"plan": 0.637, "ours": 0.6375, "diff_pct": 0.07, "past_10_pct": False}},
    }
    return characterise.dumps(tables, ["Written by `reify-trim characterise`; do not edit."])


def test_file_reads_back(tmp_path, document):
    path = tmp_path / "kit.toml"
    path.write_text(document)
    data = characterise.load(path)
    assert data["pfet_source"]["trim_8_20"]["sigma_pct_ss_m40"] == 1.0
    assert data["pnp_sweep"]["vbe_v"][2] == [0.5, 0.6]
    assert data["lvt_pair"]["worst_corner"] == ["ss", "ss", "ff"]
    assert document.startswith("# Written by")


def test_added_sources_load(tmp_path, document):
    path = tmp_path / "kit.toml"
    path.write_text(document)
    sources = characterise.load(path)["pfet_source"]
    assert {"r_single", "trim_8_20_x10", "trim_8_20_x100"} <= set(sources)
    assert sources["trim_8_20_x100"]["sigma_pct_ss_m40"] == 1.0

    path.write_text(document.replace("[pfet_source.r_single]", "[pfet_source.r_single_old]"))
    with pytest.raises(ValueError, match=re.escape("table [pfet_source.r_single] is missing")):
        characterise.load(path)


def test_added_sources_vary_one_thing():
    unit, single = characterise.SOURCES["r_unit"], characterise.SOURCES["r_single"]
    assert (single.w, single.l, single.stack) == (unit.w, unit.l, 1)
    assert [single.current_at(temp) for temp in characterise.TEMPERATURES] == \
        [unit.current_at(temp) for temp in characterise.TEMPERATURES]
    trim = characterise.SOURCES["trim_8_20"]
    for name, scale in (("trim_8_20_x10", 10), ("trim_8_20_x100", 100)):
        source = characterise.SOURCES[name]
        assert (source.w, source.l, source.stack) == (trim.w, trim.l, trim.stack)
        for temp in characterise.TEMPERATURES:
            assert source.current_at(temp) == pytest.approx(scale * trim.current_at(temp), rel=1e-12)
    assert characterise.SOURCES["trim_8_20_x100"].current_at(-40) == pytest.approx(220e-9, rel=1e-12)


def test_added_sources_keep_earlier_seeds():
    seeds = characterise.seeds(1)
    earlier = {"pnp_pair": [1], "pfet_source.r_unit": [2, 3], "pfet_source.r_55_20": [4],
               "pfet_source.trim_1_10": [5], "pfet_source.trim_2_20": [6], "pfet_source.trim_8_20": [7],
               "pfet_source.mirror_2_8": [8], "pfet_source.mirror_1_10": [9], "res": [10], "lvt_pair": [11],
               "checks": [12, 13]}
    assert list(seeds.items())[:len(earlier)] == list(earlier.items())
    later = [("pfet_source.r_single", [14]), ("pfet_source.trim_8_20_x10", [15]), ("pfet_source.trim_8_20_x100", [16])]
    later += [(f"pfet_source.{name}", [17 + index]) for index, name in enumerate(characterise.UNIT_SOURCES)]
    assert list(seeds.items())[len(earlier):] == later
    assert "checks 12 and 13, pfet_source.r_single 14, pfet_source.trim_8_20_x10 15, " \
           "pfet_source.trim_8_20_x100 16" in characterise.seed_line(1)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("sigma_vos_v = [1.0, 2.0, 3.0]\n", ""), "[lvt_pair] has no key sigma_vos_v"),
    (lambda text: text.replace("r_high_ohm = [1.0, 2.0, 3.0]", "r_high_ohm = [1.0, 2.0]"),
     "[res] r_high_ohm has 2 entries where 3 belong"),
    (lambda text: text.replace("dvbe_v = [0.04, 0.07]", "dvbe_v = [0.04]"), "[nominal] dvbe_v has 1 entries"),
    (lambda text: text.replace("vbe_v = [[0.5, 0.6], ", "vbe_v = [[0.5], "), "[pnp_sweep] vbe_v has 1 entries"),
    (lambda text: text.replace("\n[pfet_vsg]", "\n[pfet_vsg_old]"), "table [pfet_vsg] is missing"),
    (lambda text: text.replace("\n[pnp_beta]", "\n[pnp_beta_old]"), "table [pnp_beta] is missing"),
    (lambda text: text.replace("shift_high_v = [[0.00011, 0.00012], ", "shift_high_v = [[0.00011], "),
     "[pnp_beta] shift_high_v has 1 entries where 2 belong"),
    (lambda text: text.replace("shift_high_v = [[0.00011, 0.00012], ", "shift_high_v = ["),
     "[pnp_beta] shift_high_v has 1 entries where 2 belong"),
    (lambda text: text.replace("feed_scale = [1.0, 0.87, 1.18, 0.87, 1.18]", "feed_scale = [1.0, 0.87]"),
     "[pnp_beta] feed_scale has 2 entries where 5 belong"),
    (lambda text: re.sub(r"correlation_tt = .*\n", "", text), "[pnp_pair] has no key correlation_tt"),
    (lambda text: text.replace("[[[1.0, 0.5, 0.25], [0.5, 1.0, 0.5], ", "[[[1.0, 0.5, 0.25], [0.5, 1.0], ", 1),
     "[pnp_pair] correlation_tt has 2 entries where 3 belong"),
    (lambda text: text.replace("[pfet_source.trim_2_20]\n", "[pfet_source.trim_2_20]\nx = 1\n[other]\n"),
     "[pfet_source.trim_2_20] has no key model"),
    (lambda text: text.replace("sigma_pct_ss_m40 = 1.0", "sigma_pct_ss_m40 = \"1.0\"", 1),
     "sigma_pct_ss_m40 holds '1.0', which is not a number"),
    (lambda text: text.replace("worst_corner = [\"ss\", \"ss\", \"ff\"]", "worst_corner = [\"ss\", \"ss\"]"),
     "[lvt_pair] worst_corner has 2 entries"),
    (lambda text: text.replace("sigma_v = [[1.0, 2.0", "sigma_v = [[1.0, nan"), "[pnp_pair] sigma_v holds nan"),
    (lambda text: text.replace("sigma_vos_v = [1.0, 2.0", "sigma_vos_v = [1.0, inf"),
     "[lvt_pair] sigma_vos_v holds inf"),
    (lambda text: text.replace("vbe_v = [[0.5, 0.6], ", "vbe_v = [[0.5, -inf], "), "[pnp_sweep] vbe_v holds -inf"),
    (lambda text: text.replace("sigma_vos_v_by_corner = [[1.0, 2.0", "sigma_vos_v_by_corner = [[1.0, nan"),
     "[lvt_pair] sigma_vos_v_by_corner holds nan"),
    (lambda text: text.replace("ours = 0.6375", "ours = nan"), "[plan] pnp_vbe_27_v.ours holds nan"),
    (lambda text: text.replace("seed = 1\n", "seed = 1\nseed = 2\n", 1), "not readable as TOML"),
])
def test_garbled_file_fails(tmp_path, document, change, message):
    path = tmp_path / "kit.toml"
    path.write_text(change(document))
    with pytest.raises(ValueError, match=re.escape(message)) as error:
        characterise.load(path)
    assert str(path) in str(error.value)


def test_lvt_pair_takes_the_worst_corner():
    offsets = {"tt": (0.2, 0.1, 0.3), "ss": (0.4, 0.1, 0.1), "ff": (0.2, 0.3, 0.2)}
    results = {}
    for corner, spread in offsets.items():
        results[f"lvt_pair_{corner}"] = {
            f"t{temp}": {name: value for pair in range(3)
                         for name, value in ((f"v(a{pair})", 1.0 + spread[index] * (pair - 1)), (f"v(b{pair})", 1.0))}
            for index, temp in enumerate(characterise.TEMPERATURES)}
    table, lags = characterise.lvt_table(results, 11, pairs=3)
    assert table["worst_corner"] == ["ss", "ff", "tt"]
    assert table["sigma_vos_v"] == pytest.approx([0.4, 0.3, 0.3])
    assert table["sigma_vos_v_tt"] == pytest.approx([0.2, 0.1, 0.3])
    assert table["sigma_vos_v_by_corner"][1] == pytest.approx([0.4, 0.1, 0.1])
    assert len(lags) == 9 and table["seed"] == 11


def test_pnp_pair_correlates_across_temperatures():
    steps = [0.1, 0.4, 0.2, 0.3]
    shapes = {-40: lambda step: step, 27: lambda step: 3 * step + 1, 125: lambda step: -2 * step}
    results = {}
    for units in characterise.PAIR_UNITS:
        for corner in characterise.PNP_CORNERS:
            # the other corners run hot the same way as cold, so only tt gives -1
            turn = {125: lambda step: 2 * step} if corner != "tt" else {}
            results[f"pnp_pair_{units}_{corner}"] = {
                f"t{temp}": {name: value for pair, step in enumerate(steps)
                             for name, value in ((f"v(l{pair})", 0.7), (f"v(h{pair})", 0.75 + shape(step)))}
                for temp, shape in {**shapes, **turn}.items()}
    table, _ = characterise.pnp_pair_table(results, 1, pairs=len(steps))
    expected = [[1, 1, -1], [1, 1, -1], [-1, -1, 1]]
    assert len(table["correlation_tt"]) == len(characterise.PAIR_UNITS)
    for matrix in table["correlation_tt"]:
        assert matrix == [pytest.approx(row, abs=1e-12) for row in expected]


SCALES = {"nom": 1.0, "high": 0.87, "low": 1.18, "ss_cold": 0.87, "ff_hot": 1.18}


def beta_results(order):
    """Sweeps of the three pnp_beta runs with betas and emitter voltages that differ by side, corner
    and unit count. order flips which side has the higher beta and which corner the higher dvbe."""
    temperatures = characterise.nominal_temperatures()
    results = {}
    for number, corner in enumerate(characterise.BETA_CORNERS):
        columns = {"scale": [float(temp) for temp in temperatures]}
        for units in characterise.BETA_UNITS:
            for side, ratio in (("l", 1), ("h", characterise.RATIO)):
                beta = 8 + order * (side == "h") + units / 100 + number / 10
                fed = [ratio * characterise.IP_300K * SCALES[corner] * characterise.ptat(temp) for temp in temperatures]
                volts = 0.7 + (side == "h") * (0.04 + order * 1e-4 * [0, 1, -2, 3, -4][number] + units * 1e-6)
                emitter, collector, base = characterise.beta_probes(side, units)
                columns[emitter] = [volts + temp * 1e-5 for temp in temperatures]
                columns[collector] = [current * beta / (1 + beta) for current in fed]
                columns[base] = [current / (1 + beta) for current in fed]
        results[f"pnp_beta_{corner}"] = {"temperature": columns}
    return results


@pytest.mark.parametrize("order", [1, -1])
def test_pnp_beta_table(order):
    table = characterise.pnp_beta_table(beta_results(order), SCALES)
    sixteen, hot = characterise.BETA_UNITS.index(16), table["temp_c"].index(125)
    assert table["corners"] == ["nom", "high", "low", "ss_cold", "ff_hot"]
    assert table["feed_scale"] == [1.0, 0.87, 1.18, 0.87, 1.18]
    assert table["shift_high_v"][sixteen] == pytest.approx([order * 1e-4] * len(table["temp_c"]), rel=1e-6)
    assert table["shift_low_v"][sixteen] == pytest.approx([-order * 2e-4] * len(table["temp_c"]), rel=1e-6)
    assert table["shift_ss_cold_v"][sixteen] == pytest.approx([order * 3e-4] * len(table["temp_c"]), rel=1e-6)
    assert table["shift_ff_hot_v"][sixteen] == pytest.approx([-order * 4e-4] * len(table["temp_c"]), rel=1e-6)
    assert table["dvbe_v"][sixteen][1][hot] == pytest.approx(0.040016 + order * 1e-4, rel=1e-9)
    assert table["beta_l"][sixteen][2][hot] == pytest.approx(8.36, rel=1e-9)
    assert table["beta_h"][sixteen][2][hot] == pytest.approx(8.36 + order, rel=1e-9)
    assert table["beta_h"][0][0][0] == pytest.approx(8.01 + order, rel=1e-9)


def spoil(results, run, probe, index, factor):
    results[run]["temperature"][probe][index] *= factor
    return results


def drop(results, run, probes=None):
    if probes is None:
        del results[run]
    for probe in probes or []:
        del results[run]["temperature"][probe]
    return results


@pytest.mark.parametrize("change, message", [
    (lambda results: spoil(results, "pnp_beta_high", "scale", 3, 1.5), "run pnp_beta_high: sweep point 3 is at"),
    (lambda results: spoil(results, "pnp_beta_low", "i(vcl16)", 5, 1 + 2e-4), "run pnp_beta_low: side l16 carries"),
    (lambda results: spoil(results, "pnp_beta_nom", "i(vbh4)", 0, 0.0), "run pnp_beta_nom: side h4 carries"),
    (lambda results: drop(results, "pnp_beta_nom", characterise.beta_probes("h", 24)),
     "run pnp_beta_nom: the sweep has no v(eh24)"),
    (lambda results: drop(results, "pnp_beta_high", ["i(vbl2)"]), "run pnp_beta_high: the sweep has no i(vbl2)"),
    (lambda results: drop(results, "pnp_beta_low"), "run pnp_beta_low: no temperature sweep"),
])
def test_pnp_beta_table_refuses_bad_sweeps(change, message):
    with pytest.raises(characterise.SpiceFailed, match=re.escape(message)):
        characterise.pnp_beta_table(change(beta_results(1)), SCALES)


def test_pnp_beta_table_takes_a_small_current_error():
    results = spoil(beta_results(1), "pnp_beta_low", "i(vcl16)", 5, 1 + 5e-5)
    assert len(characterise.pnp_beta_table(results, SCALES)["dvbe_v"]) == len(characterise.BETA_UNITS)


def test_pnp_beta_feed_follows_the_resistor():
    scales = characterise.feed_scales({"spread_high_pct": 15.0, "spread_low_pct": -15.0})
    assert scales == pytest.approx({"nom": 1.0, "high": 1 / 1.15, "low": 1 / 0.85, "ss_cold": 1 / 1.15,
                                    "ff_hot": 1 / 0.85})
    cold = characterise.pnp_beta_run(sky130, "ss", "high", scales["ss_cold"], "ss_cold")
    assert (cold.name, cold.process, cold.res) == ("pnp_beta_ss_cold", "ss", "high")
    run = characterise.pnp_beta_run(sky130, "tt", "high", scales["high"])
    assert (run.process, run.res, run.mismatch) == ("tt", "high", False)
    assert run.bjt == 2 * sum(characterise.BETA_UNITS)
    assert f"bfh16 0 eh16 i = {8 * characterise.IP_300K / 1.15:.12g}*(temper+273.15)/300" in run.netlist
    assert run.sweeps[0].analysis == "dc temp -40 125 5" and run.sweeps[0].rows == 34


def test_unknown_kit_fails(tmp_path, capsys):
    out = tmp_path / "kit.toml"
    assert cli.main(["--kit", "nokit", "characterise", "--out", str(out)]) != 0
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert cli.main(["characterise", "--kit", "nokit", "--out", str(out)]) != 0
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not out.exists()


def test_header_keeps_res_and_cap_together():
    with pytest.raises(ValueError, match="moves res and cap together"):
        sky130.spice_header("tt", "high", "nom")
    with pytest.raises(ValueError, match="process corner"):
        sky130.spice_header("xx")
    header = sky130.spice_header("ss", "low", "low", mismatch=True, seed=7)
    assert ".param MC_MM_SWITCH=1" in header and "rescap/res_low__cap_low__lin.spice" in header
    assert header.rstrip().endswith("abstol=1e-15") and ".option seed=7 " in header


def test_ngspice_copies_differ_and_seed_repeats(tmp_path):
    def currents(name, seed):
        run = characterise.source_run(sky130, "mirror_2_8", "tt", seed, copies=20)
        run = dataclasses.replace(run, name=name, points=run.points[1:2])
        return characterise.simulate(sky130, [run], str(tmp_path))[name]["t27"]

    first, again, other = currents("first", 3), currents("again", 3), currents("other", 4)
    assert len(first) == 20 and all(value > 1.5e-7 for value in first.values())
    assert first == again
    assert len(set(first.values())) == 20
    assert all(first[probe] != other[probe] for probe in first)


def current_results(order):
    """Sweeps of the three pnp_current runs, beta rising with current; order flips the corners'."""
    results = {}
    for number, corner in enumerate(characterise.ROW_CORNERS):
        results[f"pnp_current_{corner}"] = {}
        for temp in characterise.TEMPERATURES:
            beta = [5 + index + order * number for index in range(len(characterise.BETA_CURRENTS))]
            results[f"pnp_current_{corner}"][f"sweep{temp}"] = {
                "scale": list(range(len(characterise.BETA_CURRENTS))),
                "v(es)": [0.6 + 0.01 * index for index in range(len(characterise.BETA_CURRENTS))],
                "i(vcs)": [current * b / (1 + b) for current, b in zip(characterise.BETA_CURRENTS, beta)],
                "i(vbs)": [current / (1 + b) for current, b in zip(characterise.BETA_CURRENTS, beta)]}
    return results


@pytest.mark.parametrize("order", [1, -1])
def test_beta_current_table(order):
    table = characterise.beta_current_table(current_results(order))
    assert table["corners"] == ["tt", "ss_cold", "ff_hot"]
    assert table["beta"][1][0][0] == pytest.approx(5 + order, rel=1e-9)
    assert table["beta"][2][2][-1] == pytest.approx(5 + 10 + 2 * order, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    (lambda results: results.pop("pnp_current_ss_cold"), "run pnp_current_ss_cold: no sweep at -40 C"),
    (lambda results: results["pnp_current_tt"]["sweep27"]["i(vbs)"].__setitem__(3, 0.0),
     "run pnp_current_tt: point 3 at 27 C"),
    (lambda results: results["pnp_current_ff_hot"]["sweep125"].pop("v(es)"), "the sweep has no v(es)"),
])
def test_beta_current_table_refuses_bad_sweeps(change, message):
    results = current_results(1)
    change(results)
    with pytest.raises(characterise.SpiceFailed, match=re.escape(message)):
        characterise.beta_current_table(results)


def headroom_results(share):
    results = {}
    for corner in characterise.MOS_CORNERS:
        points = {}
        for temp in characterise.TEMPERATURES:
            point = {}
            for name in characterise.UNIT_SOURCES:
                source = characterise.SOURCES[name]
                point[f"v(g{name})"] = 0.5
                for index in range(len(characterise.HEADROOM_DRAINS)):
                    point[f"i(vd{name}_{index})"] = source.current_at(temp) * share[index]
            points[f"t{temp}"] = point
        results[f"unit_headroom_{corner}"] = points
    return results


def test_headroom_table_reads_vsg_and_shares():
    tables = characterise.headroom_table(headroom_results([0.9, 0.97, 1.0]))
    table = tables[characterise.UNIT_SOURCES[0]]
    assert table["vsg_v"] == [[pytest.approx(1.3)] * 3] * 3
    assert table["current_share"].value[1][2] == pytest.approx([0.9, 0.97, 1.0])


def test_headroom_table_refuses_a_dead_copy_and_a_missing_run():
    with pytest.raises(characterise.SpiceFailed, match="carries no current"):
        characterise.headroom_table(headroom_results([0.0, 0.97, 1.0]))
    results = headroom_results([0.9, 0.97, 1.0])
    del results["unit_headroom_ss"]
    with pytest.raises(characterise.SpiceFailed, match="run unit_headroom_ss: no results"):
        characterise.headroom_table(results)
