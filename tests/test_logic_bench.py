# ==============================================================================
# test_logic_bench.py : logic bench output checks and one real run
# ==============================================================================
import os

import pytest

from corvid_ramp import logic_bench
from corvid_ramp.channel import SimulationError

CASES = os.path.join(os.path.dirname(__file__), "cases", "logic")


def _output(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ------------------------------------------------------------------ parser
def test_clean_output_reads_every_check_passed():
    assert logic_bench.parse(_output("bench_pass.log")) == (logic_bench.CHECKS, 0, [])


def test_fault_output_keeps_its_failed_checks():
    checks, failures, failed = logic_bench.parse(_output("bench_gray_swap.log"))
    assert (checks, failures) == (logic_bench.CHECKS, 13)
    assert failed[0].startswith("FAIL a cell 1 code")
    assert failed[-1].startswith("FAIL h forced pair code")


@pytest.mark.parametrize("name", ["bench_cut.log", "bench_no_checks.log", "bench_no_failures.log",
                                  "bench_garbled.log", "bench_short.log", "bench_fail_lines.log"])
def test_bad_output_fails(name):
    with pytest.raises(SimulationError):
        logic_bench.parse(_output(name))


def test_empty_output_fails():
    with pytest.raises(SimulationError):
        logic_bench.parse("")


def test_count_above_the_known_one_fails():
    with pytest.raises(SimulationError):
        logic_bench.parse(_output("bench_pass.log"), known=logic_bench.CHECKS - 1)


# ------------------------------------------------------------------ real run
def test_bench_passes_on_the_product_logic(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["failures = 0", f"checks = {logic_bench.CHECKS}"]
