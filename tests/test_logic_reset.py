# ==============================================================================
# test_logic_reset.py : reset test runner, parser and one real run
# ==============================================================================
import os

import pytest

from corvid_ramp import logic_reset
from corvid_ramp.channel import SimulationError

CASES = os.path.join(os.path.dirname(__file__), "cases", "logic")


def _output(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ------------------------------------------------------------------ parser
def test_clean_output_reads_no_unknown_bit():
    assert logic_reset.parse(_output("reset_pass.log")) == 0


@pytest.mark.parametrize("name", ["reset_no_figure.log", "reset_cut.log", "reset_garbled.log"])
def test_bad_output_fails(name):
    with pytest.raises(SimulationError):
        logic_reset.parse(_output(name))


def test_wrong_bit_count_fails():
    text = _output("reset_pass.log").replace("output_bits = 147", "output_bits = 19")
    with pytest.raises(SimulationError):
        logic_reset.parse(text)


# ------------------------------------------------------------------ runner
def test_absent_icarus_fails(tmp_path):
    with pytest.raises(SimulationError, match="not on PATH"):
        logic_reset.simulate(str(tmp_path), environ={"PATH": ""})
    with pytest.raises(SimulationError, match="iverilog_absent"):
        logic_reset.simulate(str(tmp_path), tools=("iverilog_absent", "vvp"))


def test_compile_failure_fails(tmp_path):
    with pytest.raises(SimulationError, match="iverilog failed"):
        logic_reset.simulate(str(tmp_path), sources=(os.path.join(CASES, "reset_broken.sv"),))


def test_stopped_run_fails(tmp_path):
    with pytest.raises(SimulationError, match="vvp stopped"):
        logic_reset.simulate(str(tmp_path), sources=(os.path.join(CASES, "reset_fatal.sv"),))


def test_run_without_figures_fails(tmp_path):
    output = logic_reset.simulate(str(tmp_path),
                                  sources=(os.path.join(CASES, "reset_silent.sv"),))
    with pytest.raises(SimulationError, match="stopped early"):
        logic_reset.parse(output)


# ------------------------------------------------------------------ real run
def test_reset_leaves_no_unknown_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_reset.main() == 0
    assert capsys.readouterr().out.splitlines() == ["unknown_outputs = 0"]
