# ==============================================================================
# logic_reset.py : reset test of the conversion logic in Icarus
# ==============================================================================
"""Command bench `logic_reset`: rtl/corvid_logic.sv alone with
benches/logic_reset.sv, compiled by iverilog and run by vvp.
"""
import os
import shutil
import subprocess
import sys

from .channel import ROOT, SimulationError, parse_figures
from .verilated import PERIOD, RTL, overrides

BENCH = os.path.join(ROOT, "benches", "logic_reset.sv")
TOP = "logic_reset"
TOOLS = ("iverilog", "vvp")
# pwr_en, ramp_rst, eoc, 16 fired bits and 16 codes of 8 bits
OUTPUT_BITS = 3 + 16 + 16 * 8

FIGURES = ["output_bits", "unknown_in_reset", "unknown_after_release", "unknown_outputs"]


def simulate(folder, sources=(RTL, BENCH), tools=TOOLS, environ=None):
    """Output of one vvp run of the reset bench, compiled in folder."""
    environ = dict(os.environ if environ is None else environ)
    for tool in tools:
        if shutil.which(tool, path=environ.get("PATH", "")) is None:
            raise SimulationError(f"{tool} is not on PATH")
    for path in sources:
        if not os.path.isfile(path):
            raise SimulationError(f"{path}: missing")
    compiler, runner = tools
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, f"{TOP}.vvp")
    if os.path.exists(image):
        os.remove(image)

    built = subprocess.run([compiler, "-g2012", "-s", TOP, "-o", image,
                            *overrides(PERIOD, f"-P{TOP}."), *sources], cwd=folder,
                           capture_output=True, text=True, env=environ)
    with open(os.path.join(folder, "iverilog.log"), "w") as handle:
        handle.write(built.stdout + built.stderr)
    if built.returncode != 0 or not os.path.isfile(image):
        raise SimulationError(f"iverilog failed (exit {built.returncode}):\n"
                              f"{(built.stdout + built.stderr)[-2000:]}")

    run = subprocess.run([runner, "-n", image], cwd=folder, capture_output=True, text=True,
                         env=environ)
    with open(os.path.join(folder, f"{TOP}.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SimulationError(f"vvp stopped (exit {run.returncode}):\n"
                              f"{(run.stdout + run.stderr)[-2000:]}")
    return run.stdout


def parse(text):
    """Unknown output bits after reset, from the bench's figures.

    Every figure must be printed exactly once with a whole number, so a run
    that stopped before its survey or printed a garbled count fails.
    """
    try:
        found = parse_figures(text, "reset test", FIGURES)
    except SimulationError as problem:
        raise SimulationError(f"reset test stopped early or printed a garbled figure: "
                              f"{problem}") from None
    values = {}
    for name in FIGURES:
        if not found[name].is_integer() or found[name] < 0:
            raise SimulationError(f"reset test prints {name} = {found[name]}")
        values[name] = int(found[name])
    if values["output_bits"] != OUTPUT_BITS:
        raise SimulationError(f"reset test surveyed {values['output_bits']} output bits, "
                              f"expected {OUTPUT_BITS}")
    if not max(values["unknown_in_reset"], values["unknown_after_release"]) \
            <= values["unknown_outputs"] <= OUTPUT_BITS:
        raise SimulationError(f"reset test counts do not add up: {values}")
    return values["unknown_outputs"]


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR")
                             or os.path.join(ROOT, "build", "logic_reset"))
    try:
        output = simulate(folder)
        unknown = parse(output)
    except SimulationError as problem:
        print(f"logic_reset: {problem}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith("unknown bit "):
            print(line)
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
