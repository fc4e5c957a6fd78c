# ==============================================================================
# test_trim.py : trim bench's sample report and the netlist it names
# ==============================================================================
import types

import pytest

from corvid_ramp import channel, trim

# one die's sweep, from sample 4 of the trim bench at tt (five samples, seed order)
SCALES = [0.73613, 0.76351, 0.79321, 0.82273, 0.86129, 0.89323, 0.92812, 0.96254,
          1.00435, 1.04147, 1.08231, 1.12230, 1.17389, 1.21710, 1.26499, 1.31154]


def figures(lines):
    return dict((name.strip(), float(value)) for name, value in (line.split("=") for line in lines))


def test_sample_reports_its_own_sweep_at_the_chosen_code():
    found = figures(trim.sample_report(SCALES, 8))
    assert found["trim_code"] == 8
    assert found["fs_standin_v"] == 1.00435
    assert abs(found["sweep_error_pct"] - 0.435) < 1e-9
    assert abs(found["largest_step_pct"] - 4.687) < 1e-3


def test_sample_prints_no_real_load_figure():
    names = figures(trim.sample_report(SCALES, 8))
    assert "full_scale_v" not in names
    assert "fs_error_pct" not in names
    assert "standin_difference_pct" not in names


# ------------------------------------------------------------------ netlist named
def leaves(tmp_path, heading):
    path = tmp_path / "cells.spice"
    path.write_text(f"* The cells of bench trim\n{heading}\n"
                    ".subckt ramp_gen avdd vss ramp\n.ends ramp_gen\n")
    return types.SimpleNamespace(netlist=str(path))


def test_extracted_ramp_is_named(tmp_path):
    assert trim.ramp_netlist(leaves(tmp_path, "* ramp_gen, extracted by Magic")) == "extracted"


def test_schematic_ramp_is_named(tmp_path):
    assert trim.ramp_netlist(leaves(tmp_path, "* ramp_gen")) == "schematic"


def test_leaves_without_the_ramp_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench trim\n.subckt bias_ref a b\n.ends\n")
    with pytest.raises(channel.SimulationError, match="no ramp_gen"):
        trim.ramp_netlist(types.SimpleNamespace(netlist=str(path)))
