# ==============================================================================
# test_design.py : the shared numbers against the RTL and the top netlist
# ==============================================================================
import os
import re

import pytest

from corvid_ramp import design


def test_cell_count_is_the_logic_parameter():
    assert design.logic_parameter("CELLS") == design.CELLS


def test_top_netlist_has_one_input_per_cell():
    with open(os.path.join(design.ROOT, "spice", "corvid_ramp.spice")) as handle:
        text = handle.read()
    header = re.search(r"^\.subckt corvid_ramp\b(.*?)^(?!\+)", text, re.MULTILINE | re.DOTALL)
    ports = header.group(1).replace("+", " ").split()
    assert [port for port in ports if re.fullmatch(r"vin\d+", port)] == \
        [f"vin{cell}" for cell in range(design.CELLS)]


def test_lsb_spans_the_input_range_in_counts():
    assert design.LSB_VOLTS * design.COUNTS == pytest.approx(design.INPUT_HIGH - design.INPUT_LOW)
    assert design.COUNT_WINDOW == pytest.approx(320e-9)


def test_spice_lines_carry_the_count_window():
    lines = dict(re.match(r"\.param (\w+)\s*= (\S+)", line).groups()
                 for line in design.spice_params())
    assert int(lines["counts"]) == design.COUNTS
    assert float(lines["count_window"]) == pytest.approx(design.COUNT_WINDOW)


def test_missing_logic_parameter_fails(tmp_path):
    logic = tmp_path / "logic.sv"
    logic.write_text("module corvid_logic #(parameter int CELLS = 16) ();\nendmodule\n")
    with pytest.raises(ValueError, match="no parameter RUNUP_CYCLES"):
        design.logic_parameter("RUNUP_CYCLES", str(logic))
