# ==============================================================================
# test_layout_arrays.py : unit placement of the drawn DAC mirror
# ==============================================================================
import importlib.util
import os

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SPEC = importlib.util.spec_from_file_location("ramp_layout", os.path.join(ROOT, "layout", "ramp.py"))
ramp = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ramp)


def offsets(grid, name):
    width, rows = len(grid[0]), len(grid)
    return [(column - (width - 1) / 2, row - (rows - 1) / 2)
            for row, units in enumerate(grid) for column, unit in enumerate(units) if unit == name]


def centroid(grid, name):
    places = offsets(grid, name)
    return (sum(p[0] for p in places) / len(places), sum(p[1] for p in places) / len(places))


def dac_grid():
    return ramp.dac_array(ramp.DAC_DIODE, ramp.DAC_OUTPUT, ramp.SEGMENTS, ramp.DAC_ROWS)


def with_units(monkeypatch, name, count):
    kind, width, length, units, per_unit, *nets = ramp.DEVICES[name]
    monkeypatch.setitem(ramp.DEVICES, name, (kind, width, length, count, per_unit, *nets))


# ------------------------------------------------------------------ schematic and rows
def test_unit_counts_are_the_schematic_fingers():
    devices = ramp.ladder.read_devices()
    for name in ("XD0", "XO", "XD1", "XL1_0", "XNP0a"):
        assert ramp.units(name) == devices[name].units


def test_the_dac_devices_are_found_by_name():
    assert ramp.SEGMENTS == [f"XD{k}" for k in range(1, 16)]
    assert len(ramp.LINKS) == 32 and ramp.LINKS[0] == "XL1_0" and ramp.LINKS[-1] == "XL15_3"
    assert len(ramp.NAND_P) == len(ramp.NAND_N) == 8


def test_a_unit_the_rows_do_not_place_is_refused(monkeypatch):
    with_units(monkeypatch, "XM0", ramp.units("XM0") + 1)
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


def test_dac_rows_end_in_dummies():
    rows = [row for row in ramp.build_rows() if row.group == "dac"]
    assert len(rows) == ramp.DAC_ROWS
    for row in rows:
        assert row.slots[0] == row.slots[-1] == ramp.DUMMY


def test_dac_output_track_keeps_the_rail_from_the_gate_and_segments():
    rows = [row for row in ramp.build_rows() if row.group == "dac"]
    checked = 0
    for row in rows:
        nets = ramp.row_nets(row)
        if "dac_out" in nets:
            assert nets[-2:] == ["vss", "dac_out"]
            assert nets[0] == "iramp"
            checked += 1
    assert checked > 0


# ------------------------------------------------------------------ mirror grid
def test_every_dac_unit_is_placed_once():
    grid = dac_grid()
    flat = [unit for units in grid for unit in units]
    for name in (ramp.DAC_DIODE, ramp.DAC_OUTPUT):
        assert flat.count(name) == ramp.units(name)
    for name in ramp.SEGMENTS:
        assert flat.count(name) == 1
    assert flat.count(ramp.DUMMY) == len(flat) - ramp.units("XD0") - ramp.units("XO") - len(ramp.SEGMENTS)
    assert flat.count(ramp.DUMMY) < len(grid)


def test_diode_and_output_are_centred():
    grid = dac_grid()
    for name in (ramp.DAC_DIODE, ramp.DAC_OUTPUT):
        x, y = centroid(grid, name)
        assert abs(x) < 1e-9 and abs(y) < 1e-9, (name, x, y)


def test_segments_stand_between_diode_units_in_the_middle_rows():
    grid = dac_grid()
    rows = [index for index, units in enumerate(grid) if any(unit in ramp.SEGMENTS for unit in units)]
    assert rows == list(range(rows[0], rows[-1] + 1))
    assert rows[0] + rows[-1] == len(grid) - 1
    for row in rows:
        units = grid[row]
        for column, unit in enumerate(units):
            if unit in ramp.SEGMENTS:
                beside = [units[c] for c in (column - 1, column + 1) if 0 <= c < len(units)]
                assert all(name == ramp.DAC_DIODE for name in beside), (unit, beside)


def test_segments_left_in_the_diode_balance_within_one_finger():
    """Code c takes out the first c segments. Those left are balanced about
    the centre, or off by the one segment whose partner has gone."""
    grid = dac_grid()
    place = {name: offsets(grid, name)[0] for name in ramp.SEGMENTS}
    assert place[ramp.SEGMENTS[-1]] == (0, 0)
    for code in range(len(ramp.SEGMENTS) + 1):
        left = ramp.SEGMENTS[code:]
        moment = (sum(place[name][0] for name in left), sum(place[name][1] for name in left))
        assert moment == (0, 0) or moment == place[left[0]], (code, moment)


@pytest.mark.parametrize("diode, output", [(20, 10), (22, 8), (18, 6)])
def test_other_counts_still_centre(monkeypatch, diode, output):
    with_units(monkeypatch, "XD0", diode)
    with_units(monkeypatch, "XO", output)
    grid = dac_grid()
    for name, count in ((ramp.DAC_DIODE, diode), (ramp.DAC_OUTPUT, output)):
        assert sum(units.count(name) for units in grid) == count
        x, y = centroid(grid, name)
        assert abs(x) < 1e-9 and abs(y) < 1e-9, (name, x, y)


def test_two_odd_counts_are_refused(monkeypatch):
    with_units(monkeypatch, "XO", 7)
    with pytest.raises(ramp.ladder.LadderError, match="odd"):
        dac_grid()
