# ==============================================================================
# test_layout_arrays.py : unit placement of the drawn DAC mirrors
# ==============================================================================
import importlib.util
import os

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SPEC = importlib.util.spec_from_file_location("ramp_layout", os.path.join(ROOT, "layout", "ramp.py"))
ramp = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ramp)


def centroid(grid, name):
    places = [(column, row) for row, units in enumerate(grid) for column, unit in enumerate(units) if unit == name]
    width, rows = len(grid[0]), len(grid)
    return (sum(p[0] for p in places) / len(places) - (width - 1) / 2,
            sum(p[1] for p in places) / len(places) - (rows - 1) / 2)


ARRAYS = [
    ([("XMA0", ramp.FIRST_DIODE), ("XMA1", ramp.FIRST_BASE), ("XMA2", ramp.FIRST_BIT0)], ramp.FIRST_ROWS),
    ([("XMD0", ramp.MIDDLE_DIODE), ("XMD3", ramp.MIDDLE_BIT3), ("XMD1", ramp.MIDDLE_BASE),
      ("XMD2", ramp.MIDDLE_BIT2)], ramp.MIDDLE_ROWS),
    ([("XME0", ramp.LAST_DIODE), ("XME1", ramp.LAST_BASE), ("XME2", ramp.LAST_BIT1)], ramp.LAST_ROWS),
]


@pytest.mark.parametrize("counts, rows", ARRAYS)
def test_every_unit_is_placed_once(counts, rows):
    grid = ramp.centroid_array(counts, rows)
    flat = [unit for units in grid for unit in units]
    for name, count in counts:
        assert flat.count(name) == count
    assert len(flat) - sum(count for name, count in counts) <= 2 * rows


@pytest.mark.parametrize("counts, rows", ARRAYS)
def test_every_device_is_centred(counts, rows):
    grid = ramp.centroid_array(counts, rows)
    for name, count in counts:
        x, y = centroid(grid, name)
        assert abs(x) < 1e-9 and abs(y) < 1e-9, (name, x, y)


def test_a_short_row_is_searched_whole():
    grid = ramp.centroid_array([("A", 4), ("B", 2), ("C", 3)], 1)
    for name in "ABC":
        assert abs(centroid(grid, name)[0]) < 1e-9
