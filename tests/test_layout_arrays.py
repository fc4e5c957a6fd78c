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


def counts(*names):
    return [(name, ramp.units(name)) for name in names]


ARRAYS = [
    (counts("XMA0", "XMA1", "XMA2"), ramp.FIRST_ROWS),
    (counts("XMD0", "XMD3", "XMD1", "XMD2"), ramp.MIDDLE_ROWS),
    (counts("XME0", "XME1", "XME2"), ramp.LAST_ROWS),
]


def test_unit_counts_are_the_schematic_fingers():
    devices = ramp.ladder.read_devices()
    for name in ("XMA0", "XMD3", "XME1"):
        assert ramp.units(name) == devices[name].units


def test_a_unit_the_rows_do_not_place_is_refused(monkeypatch):
    kind, width, length, units, per_unit, *nets = ramp.DEVICES["XM0"]
    monkeypatch.setitem(ramp.DEVICES, "XM0", (kind, width, length, units + 1, per_unit, *nets))
    with pytest.raises(ramp.ladder.LadderError, match="XM0"):
        ramp.build_rows()


def test_a_device_on_a_row_of_another_body_is_refused(monkeypatch):
    monkeypatch.setitem(ramp.BODIES, "XM1", "avdd")
    with pytest.raises(ramp.ladder.LadderError, match="XM1"):
        ramp.build_rows()


def test_a_rectangular_capacitor_is_refused(tmp_path):
    netlist = tmp_path / "ramp_gen.spice"
    netlist.write_text(".subckt ramp_gen a b\nXC a b cap_cmim w=20u l=10u\n"
                       "XR a b rppd w=1u l=2u\n.ends\n")
    with pytest.raises(ramp.ladder.LadderError, match="square"):
        ramp.read_schematic(str(netlist))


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
