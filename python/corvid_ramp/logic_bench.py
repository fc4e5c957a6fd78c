# ==============================================================================
# logic_bench.py : self-checking logic bench around the channel model
# ==============================================================================
"""Command bench `logic_bench`: benches/logic_bench.sv with the real-number
model and the product logic, built by Verilator and run once.
"""
import os
import re
import sys

from . import channel, verilated
from .channel import ROOT, SimulationError

BENCH = os.path.join(ROOT, "benches", "logic_bench.sv")
TOP = "logic_bench"
# case a 17, b 7, c 5, d 9, e to h 10
CHECKS = 48

SUMMARY = re.compile(r"(checks|failures) = (\d+)")


def parse(text, known=CHECKS):
    """(checks, failures, failed lines) from the bench's output.

    The bench's last two lines must be its check and failure counts, and the
    failure count must match its FAIL lines. Verilator's own report after
    $finish (lines starting with "- ") is set aside first.
    """
    lines = [line.rstrip() for line in text.splitlines()]
    while lines and (not lines[-1] or lines[-1].startswith("- ")):
        lines.pop()
    if len(lines) < 2:
        raise SimulationError("logic bench output is cut: no check and failure counts")
    found = [SUMMARY.fullmatch(line) for line in lines[-2:]]
    if not all(found) or [match[1] for match in found] != ["checks", "failures"]:
        raise SimulationError("logic bench output does not end with 'checks = N' and "
                              f"'failures = M': {lines[-2:]!r}")
    checks, failures = (int(match[2]) for match in found)
    failed = [line for line in lines[:-2] if line.startswith("FAIL ")]
    if failures != len(failed) or failures > checks:
        raise SimulationError(f"logic bench reports {failures} failures of {checks} checks "
                              f"and prints {len(failed)} FAIL lines")
    if checks != known:
        raise SimulationError(f"logic bench made {checks} checks, expected {known}")
    return checks, failures, failed


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR")
                             or os.path.join(ROOT, "build", "logic_bench"))
    try:
        binary = verilated.build(folder, TOP, [*verilated.MODEL, BENCH],
                                 {**verilated.PERIOD, "COUNTS": channel.COUNTS})
        checks, failures, failed = parse(verilated.run(binary, [], folder, TOP))
    except SimulationError as problem:
        print(f"logic_bench: {problem}", file=sys.stderr)
        return 1

    for line in failed:
        print(line)
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
