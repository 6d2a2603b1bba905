import pytest

from reify_trim.sizing import LAYOUT_FACTOR

from signoff_rows import DESIGN, row, toml


@pytest.mark.parametrize("name, cells", [
    ("own_opamp_area", ["tsense_opamp"]),
    ("own_bias_area", ["tsense_bias", "tsense_opamp"]),
])
def test_area_rows_are_the_design_footprint_times_the_layout_factor(name, cells):
    area = toml(DESIGN)["area"]
    footprint = sum(area[cell]["devices_um2"] for cell in cells)
    spec = row(name)
    assert spec["figure"] == f"{cells[0]}.area_um2"
    assert spec["max"] == pytest.approx(LAYOUT_FACTOR * footprint, abs=0.1)
    assert "min" not in spec
