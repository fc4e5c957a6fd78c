# ==============================================================================
# test_typical.py : cell judgement and worst input of the typical bench
# ==============================================================================
import numpy as np
import pytest

from corvid_ramp import codes, conversion, typical
from corvid_ramp.typical import ConversionFault, ideal_code, judge, report

CELLS = codes.CELLS


def _figures(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)


# ------------------------------------------------------------------ good input
def test_typical_input_converts_every_cell():
    read = np.array([63] * 15 + [66])
    lines, done = report(read, [True] * CELLS, ideal_code(0.75))
    found = _figures(lines)
    assert done.all()
    assert found["cells_converted"] == "16"
    assert found["converted_cell15"] == "1"
    assert found["worst_cell"] == "15"
    assert found["code_error_lsb"] == "2.000"
    assert not any(line.startswith("over_range") for line in lines)


# ------------------------------------------------------------------ faults
def test_unfired_cell_below_the_top_is_refused():
    # the preset reads 255, within 4 LSB of ideal 251 to 254
    read = np.array([250] * 15 + [255])
    fired = [True] * 15 + [False]
    with pytest.raises(ConversionFault, match="cell 15 never fired at ideal code 250"):
        report(read, fired, 250)


def test_cell_read_zero_above_the_bottom_is_refused():
    # a comparator high when the captures are armed reads 0
    read = np.array([0] + [5] * 15)
    with pytest.raises(ConversionFault, match="cell 0 reads 0 at ideal code 5"):
        report(read, [True] * CELLS, 5)


def test_unfired_cell_off_the_preset_is_refused():
    read = np.array([64] * CELLS)
    fired = [True] * 8 + [False] + [True] * 7
    with pytest.raises(ConversionFault, match="cell 8 reads 64 without firing"):
        judge(read, fired, 64)


def test_every_faulty_cell_is_named():
    read = np.array([0] + [255] + [40] * 14)
    fired = [True, False] + [True] * 14
    with pytest.raises(ConversionFault) as caught:
        judge(read, fired, 40)
    assert "cell 0 reads 0" in str(caught.value)
    assert "cell 1 never fired" in str(caught.value)


# ------------------------------------------------------------------ over range
def test_top_of_the_range_is_over_range_not_a_fault():
    # VIN = 1.5 V: no cell fires and the preset reads 255
    lines, done = report(np.full(CELLS, 255), [False] * CELLS, ideal_code(1.5))
    found = _figures(lines)
    assert not done.any()
    assert found["cells_over_range_high"] == "16"
    assert found["cells_converted"] == "0"
    assert "over_range: high, every cell reads 255" in lines
    assert "code_error_lsb" not in found


def test_bottom_of_the_range_is_over_range_not_a_fault():
    lines, done = report(np.full(CELLS, 0), [True] * CELLS, ideal_code(0.5))
    found = _figures(lines)
    assert not done.any()
    assert found["cells_over_range_low"] == "16"
    assert "code_error_lsb" not in found


def test_mixed_end_counts_only_the_converted_cells():
    read = np.array([255] * 4 + [253] * 12)
    fired = [False] * 4 + [True] * 12
    lines, done = report(read, fired, 255)
    found = _figures(lines)
    assert done.sum() == 12
    assert found["cells_over_range_high"] == "4"
    assert "over_range: high, cells [0, 1, 2, 3]" in lines
    assert found["code_error_lsb"] == "2.000"


def test_fired_top_code_below_ideal_top_is_a_conversion():
    states = judge(np.array([255] * CELLS), [True] * CELLS, 253)
    assert (states == typical.CONVERTED).all()


# ------------------------------------------------------------------ worst input
def test_worst_level_is_the_lowest_conversion_level():
    assert typical.WORST_LEVEL == conversion.LOWEST_LEVEL == conversion.LEVELS[0] == 0.52
    assert ideal_code(typical.WORST_LEVEL) == 5


def test_worst_input_run_needs_every_early_decision():
    assert typical.worst_input_fault(np.full(CELLS, 5), [True] * CELLS) is None
    unfired = np.array([5] * 15 + [255])
    assert "cell 15 never fired" in typical.worst_input_fault(unfired, [True] * 15 + [False])
    late = np.array([5] * 14 + [40, 255])
    assert "cells [14, 15]" in typical.worst_input_fault(late, [True] * CELLS)


def test_input_outside_the_range_is_refused():
    with pytest.raises(ValueError):
        ideal_code(1.51)
    with pytest.raises(ValueError):
        ideal_code(0.49)
