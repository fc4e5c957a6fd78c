# ==============================================================================
# conftest.py : test paths, deck runs and the logic-only dump
# ==============================================================================
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
LOGIC = os.path.join(ROOT, "build", "rtl", "corvid_cosim.so")

sys.path.insert(0, os.path.join(ROOT, "python"))


def run_ngspice(folder, deck="run.sp"):
    """ngspice on a deck in folder: exit code, output and its "name = number" lines."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)
               if re.fullmatch(r"[-+0-9.eE]+", value)}
    return result.returncode, output, figures


@pytest.fixture(scope="session")
def logic_dump(tmp_path_factory):
    """Folder with the dumps of the logic-only deck, simulated afresh."""
    if not os.path.isfile(LOGIC):
        pytest.fail(f"{LOGIC} is missing: run make rtl first")
    folder = tmp_path_factory.mktemp("logic_dump")
    with open(os.path.join(CASES, "logic_dump", "logic_dump.sp")) as handle:
        deck = handle.read().replace('simulation="LOGIC"', f'simulation="{LOGIC}"')
    (folder / "logic_dump.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "logic_dump.sp"], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "digital.vcd").is_file():
        pytest.fail(f"logic_dump.sp failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return str(folder)
