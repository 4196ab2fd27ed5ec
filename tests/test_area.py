import pytest

from meas import area
from meas.wrdata import MeasureError

CASE = "tests/cases/area_cells.spice"


def test_known_areas_through_hierarchy():
    cells, defaults = area.read_cells([CASE])
    totals = area.area_by_kind(cells, defaults, "top")
    assert totals["sg13_lv_nmos"] == pytest.approx(4.0)
    assert totals["rppd"] == pytest.approx(6.0 + 3.0)
    assert totals["cap_cmim"] == pytest.approx(100.0)
    assert totals["sg13_lv_pmos"] == pytest.approx(0.26)


def test_lengths_in_nanometres_and_micrometres():
    assert area.length_um("130n") == pytest.approx(0.13)
    assert area.length_um("2u") == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        area.length_um("2 meters")


def test_unknown_subcircuit_fails():
    cells, defaults = area.read_cells(["tests/cases/area_unknown_cell.spice"])
    with pytest.raises(MeasureError):
        area.area_by_kind(cells, defaults, "top")


def test_device_without_length_fails():
    cells, defaults = area.read_cells(["tests/cases/area_no_length.spice"])
    with pytest.raises(MeasureError):
        area.area_by_kind(cells, defaults, "top")
