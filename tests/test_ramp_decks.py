# ==============================================================================
# test_ramp_decks.py : ramp decks on crafted ramps, stand-in clamps
# ==============================================================================
import os
import re

import pytest
from conftest import run_ngspice

from corvid_ramp import design

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "ramp_alone")
BENCHES = os.path.join(ROOT, "benches")
SPICE = os.path.join(ROOT, "spice")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
OSDI = os.path.join(KIT, "libs.tech", "ngspice", "osdi")

RAILS = {"avdd": "avdd", "vss": "vss", "0": "vss"}


# ------------------------------------------------------------------ control section on a crafted ramp
def run(folder, text):
    title, _, body = text.partition("\n")
    (folder / "run.sp").write_text("\n".join([title] + design.spice_params() + [body]))
    return run_ngspice(folder)


def run_control(folder, bench, case):
    """The bench's own .control section, run on a crafted circuit."""
    with open(os.path.join(BENCHES, bench + ".sp")) as handle:
        deck = handle.read()
    with open(os.path.join(CASES, case)) as handle:
        circuit = handle.read()
    return run(folder, circuit + deck[deck.index("\n.control"):])


def run_bench(folder, bench, case):
    """The whole bench at tt, on crafted stand-ins of its blocks."""
    with open(os.path.join(BENCHES, bench + ".sp")) as handle:
        title, _, body = handle.read().partition("\n")
    header = [f".lib {MODELS}/cornerMOShv.lib mos_tt",
              f".lib {MODELS}/cornerRES.lib res_typ",
              f".lib {MODELS}/cornerCAP.lib cap_typ",
              ".param vdd=3.3",
              f".include {os.path.join(CASES, case)}"]
    (folder / ".spiceinit").write_text(
        "".join(f"osdi {OSDI}/{name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi",
                                                       "r3_cmc.osdi", "mosvar.osdi")))
    return run(folder, "\n".join([title] + header + [body]))


# a ramp that never leaves its start level, and stability loops that cannot be judged
REFUSALS = [
    (run_control, "ramp_alone", "flat_ramp.sp",
     "gave no ramp from 0.5 to 1.5 V after the release", "deviation_mv"),
    (run_control, "trim", "flat_ramp.sp", "a code left no full scale", "trim_code"),
    (run_bench, "stability", "stability_not_held.spice", "integrator not held",
     "phase_margin_deg"),
    (run_bench, "stability", "stability_no_gain.spice", "a loop gain never falls through 0 dB",
     "phase_margin_deg"),
]


@pytest.mark.parametrize("runner, bench, case, message, figure", REFUSALS)
def test_ramp_deck_refuses_a_run_that_did_nothing(tmp_path, runner, bench, case, message,
                                                   figure):
    code, output, figures = runner(tmp_path, bench, case)
    assert code != 0
    assert message in output
    assert figure not in figures


def test_ramp_alone_skips_the_startup_pulse(tmp_path):
    code, output, figures = run_control(tmp_path, "ramp_alone", "startup_edge.sp")
    assert code == 0, output[-2000:]
    assert figures["trim_code"] == 6
    assert figures["fs_error_pct"] == pytest.approx(1.23, abs=0.02)
    assert figures["deviation_mv"] < 0.05


def test_trim_sweep_skips_the_startup_pulse(tmp_path):
    code, output, figures = run_control(tmp_path, "trim", "startup_edge.sp")
    assert code == 0, output[-2000:]
    for step in range(16):
        assert figures[f"fs_code{step}"] == pytest.approx(0.8 * 1.04 ** step, rel=2e-3)
    assert figures["trim_code"] == 6
    assert figures["deviation_mv"] < 0.05


# ------------------------------------------------------------------ power-down clamps of the stand-ins
def devices(path):
    """Transistors of each subcircuit (None for the top): name, d, g, s, model."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    scopes = {None: []}
    scope = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            scope = words[1]
            scopes[scope] = []
        elif keyword == ".ends":
            scope = None
        elif keyword.startswith("x") and len(words) > 5 and "mos" in words[5]:
            scopes[scope].append((words[0], words[1], words[2], words[3], words[5]))
    return scopes


def clamps(found):
    """Nodes tied to a rail by a device that conducts only while powered down."""
    held = set()
    for _, drain, gate, source, model in found:
        if (gate, model) not in (("en", "sg13_hv_pmos"), ("en_b", "sg13_hv_nmos")):
            continue
        for node, other in ((drain, source), (source, drain)):
            if other in RAILS and node not in RAILS:
                held.add((node, gate, RAILS[other]))
    return held


def missing_clamps(block, block_scope, stand_in, stand_in_scope):
    """Clamps of the block on nodes that the stand-in has but leaves unclamped."""
    wanted = clamps(devices(block)[block_scope])
    found = devices(stand_in)[stand_in_scope]
    nodes = {node for device in found for node in device[1:4]}
    have = clamps(found)
    return {node for node, gate, rail in wanted
            if node in nodes and (node, gate, rail) not in have}


def test_comparator_loads_keep_the_comparator_clamps():
    assert missing_clamps(os.path.join(SPICE, "comparator.spice"), "comparator",
                          os.path.join(BENCHES, "ramp_alone.sp"), "cmp_input") == set()


def test_reference_branches_keep_the_bias_ref_clamps():
    assert missing_clamps(os.path.join(SPICE, "bias_ref.spice"), "bias_ref",
                          os.path.join(BENCHES, "ramp_alone.sp"), None) == set()


def test_unclamped_stand_ins_are_found():
    stand_in = os.path.join(CASES, "cmp_input_unclamped.sp")
    assert missing_clamps(os.path.join(SPICE, "comparator.spice"), "comparator",
                          stand_in, "cmp_input") == {"tail", "n1", "n2"}
    assert missing_clamps(os.path.join(SPICE, "bias_ref.spice"), "bias_ref",
                          stand_in, None) == {"p4"}
