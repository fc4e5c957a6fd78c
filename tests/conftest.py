# ==============================================================================
# conftest.py : test paths and the logic-only dump
# ==============================================================================
import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
LOGIC = os.path.join(ROOT, "build", "rtl", "corvid_cosim.so")

sys.path.insert(0, os.path.join(ROOT, "python"))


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
