import math
import pathlib
import re

import pytest

from reify_trim import trim, trim_study

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def good():
    return (CASES / "trim_good.txt").read_text()


def both(output, vbe_code=None):
    """A study printout: the output trim's figures and the same figures as the VBE trim's."""
    vbe = "\n".join(f"vt_{line}" if re.match(r"^\w+ = ", line) else line for line in output.splitlines())
    if vbe_code is not None:
        vbe = re.sub(r"(?m)^vt_code = .*$", f"vt_code = {vbe_code:.10e}", vbe)
        vbe = re.sub(r"(?m)^vt_code_below = .*$", f"vt_code_below = {vbe_code - 1:.10e}", vbe)
    return output + vbe + "\n"


def study(tmp_path, corners=("tt", "ss_cold", "ff_hot"), samples=2, broken=None):
    for corner in corners:
        for sample in range(1, samples + 1):
            folder = tmp_path / "spec" / "trim_study" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            text = both(good(), vbe_code=25 + sample)
            if (corner, sample) == broken:
                text = text.split("code = ")[0] + "Error: a point of the temperature sweep drew more than 100 uA\n"
            (folder / "run.log").write_text(text)
    return tmp_path


def test_band_is_the_mean_and_three_sigma_about_it():
    mean, sigma, high, low = trim_study.band([0.1, 0.3])
    assert mean == pytest.approx(0.2)
    assert sigma == pytest.approx(math.sqrt(0.02))
    assert high == pytest.approx(0.2 + 3 * math.sqrt(0.02))
    assert low == pytest.approx(0.2 - 3 * math.sqrt(0.02))
    with pytest.raises(trim_study.StudyError, match="two or more"):
        trim_study.band([0.1])


def test_summary_of_both_methods(tmp_path):
    result = trim_study.summarise(study(tmp_path))
    assert result["failed"] == []
    table = result["corners"]["tt"]
    assert table["samples"] == table["ended"] == 2
    assert table["output"]["codes"] == [27, 27]
    assert table["vbe"]["codes"] == [26, 27]
    assert table["same_code"] == 1
    assert sorted(table["output"]["at"]) == trim.grid()
    text = trim_study.report(result)
    assert "tt: 2 of 2 runs ended, 1 picked the same code by both methods" in text
    assert "VBE trim" in text and "output trim" in text


def test_a_run_that_did_not_end_is_listed(tmp_path):
    result = trim_study.summarise(study(tmp_path, samples=3, broken=("ss_cold", 2)))
    assert result["corners"]["ss_cold"]["ended"] == 2
    (line,) = result["failed"]
    assert line.startswith("ss_cold sample 2:") and "missing" in line
    assert "runs that did not end" in trim_study.report(result)


@pytest.mark.parametrize("make, message", [
    (lambda path: path, "no runs of the trim_study bench"),
    (lambda path: study(path, corners=("tt", "ss_cold")), "no run at corner ff_hot"),
    (lambda path: study(path, samples=1), "only 1 runs ended"),
])
def test_missing_runs_fail(tmp_path, make, message):
    with pytest.raises(trim_study.StudyError, match=message):
        trim_study.summarise(make(tmp_path))


def test_garbled_vbe_figure_fails_the_run(tmp_path):
    folder = study(tmp_path, samples=3)
    path = folder / "spec" / "trim_study" / "tt_sample_1" / "run.log"
    path.write_text(path.read_text().replace("vt_step_v = ", "vt_step_v = x", 1))
    result = trim_study.summarise(folder)
    assert result["corners"]["tt"]["ended"] == 2
    (line,) = result["failed"]
    assert line.startswith("tt sample 1:") and "VBE trim" in line and "not a number" in line


def synthetic(sigma_c):
    at = {-40.0: (0.0, sigma_c, 3 * sigma_c, -3 * sigma_c), 27.0: (0.0, 0.1, 0.3, -0.3),
          125.0: (0.0, 0.1, 0.3, -0.3)}
    entry = {"at": at}
    return {"corners": {"tt": {"output": entry, "vbe": entry}}, "failed": []}


@pytest.mark.parametrize("measured, predicted, ratio", [(0.3, 0.2, "x1.50"), (0.2, 0.3, "x0.67")])
def test_comparison_prints_the_ratio_in_both_orders(measured, predicted, ratio):
    predictions = {method: {-40: predicted, 27: 0.3, 125: 0.3} for method in trim_study.METHODS}
    text = trim_study.comparison(synthetic(measured / 3), predictions)
    (first, second) = text.splitlines()[1:3]
    assert first.startswith("tt") and f"{measured:.3f} / {predicted:.3f} {ratio}" in first
    assert "x1.00" in first


def test_comparison_needs_every_temperature():
    predictions = {method: {-40: 0.3, 27: 0.3, 125: 0.3, 130: 0.3} for method in trim_study.METHODS}
    with pytest.raises(trim_study.StudyError, match="no error at 130 C"):
        trim_study.comparison(synthetic(0.1), predictions)


def test_sigma_between_sweep_points_is_linear():
    result = synthetic(0.4)
    # -40 C holds 0.4 C and 27 C 0.1 C, so 10 C sits at (50/67) of the way
    assert trim_study.sigma_at(result, "tt", "output", 10.0) == pytest.approx(0.4 - 0.3 * 50 / 67)
    assert trim_study.sigma_at(result, "tt", "output", 27.0) == pytest.approx(0.1)


def test_comparison_refuses_a_prediction_of_nothing():
    predictions = {method: {-40: 0.0, 27: 0.3, 125: 0.3} for method in trim_study.METHODS}
    with pytest.raises(trim_study.StudyError, match="predicts 0.0 C at -40 C"):
        trim_study.comparison(synthetic(0.1), predictions)
