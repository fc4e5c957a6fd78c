# ==============================================================================
# test_deck_guards.py : block decks fed stand-in blocks
# ==============================================================================
import os
import re

import pytest
from conftest import run_ngspice

from corvid_ramp import design

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "offset")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(KIT, "libs.tech", "ngspice", "models")
OSDI = os.path.join(KIT, "libs.tech", "ngspice", "osdi")
STDCELLS = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

STUCK_HIGH = os.path.join(CASES, "stuck_high.spice")
EARLY_PULSE = os.path.join(CASES, "early_pulse.spice")
IDEAL = os.path.join(CASES, "ideal.spice")

NEVER_TRACKS = """.subckt storage_cell avdd vss vin smp smp_b cell
RLEAK  cell  vss  1g
CHOLD  cell  vss  1p
.ends storage_cell
"""

NEVER_HOLDS = """.subckt storage_cell avdd vss vin smp smp_b cell
RSW    vin   cell  1k
CHOLD  cell  vss   1p
.ends storage_cell
"""

# high for 2 ns at power-up, then the input delayed by about 1 ns
GLITCH_SHIFTER = """.subckt level_up avdd dvdd vss in out out_b
BLATCH latch   vss  V = V(avdd, vss) * u(V(in, vss) - V(dvdd, vss) / 2)
BLATB  latch_b vss  V = V(avdd, vss) - V(latch, vss)
BPULSE pulse   vss  V = V(avdd, vss) * u(time - 1n) * u(3n - time)
BOUT   drive   vss  V = max(V(latched, vss), V(pulse, vss))
BOUTB  drive_b vss  V = V(avdd, vss) - V(latched, vss)
RLAT   latch   latched  1k
CLAT   latched vss      1p
ROUT   drive   out      10
ROUTB  drive_b out_b    10
.ends level_up
"""


def run_deck(folder, bench, cells):
    """A bench deck at tt without mismatch, on the given cell netlists."""
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as handle:
        title, _, body = handle.read().partition("\n")
    header = [f".lib {MODELS}/cornerMOSlv.lib mos_tt",
              f".lib {MODELS}/cornerMOShv.lib mos_tt",
              f".lib {MODELS}/cornerRES.lib res_typ",
              f".lib {MODELS}/cornerCAP.lib cap_typ",
              ".param vdd=3.3",
              ".param dvdd=1.2",
              f".include {STDCELLS}"] + design.spice_params()
    for number, cell in enumerate(cells):
        if cell.startswith(".subckt"):
            path = folder / f"stand_in{number}.spice"
            path.write_text(cell)
            cell = str(path)
        elif not os.path.isabs(cell):
            cell = os.path.join(ROOT, "spice", cell + ".spice")
        header.append(f".include {cell}")
    (folder / "run.sp").write_text("\n".join([title] + header + [body]))
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        + "".join(f"osdi {OSDI}/{name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi",
                                                        "r3_cmc.osdi", "mosvar.osdi")))
    return run_ngspice(folder)


# ------------------------------------------------------------------ comparator offset and delay
# a comparator high before the ramp, and one that rises only before it
REFUSALS = [
    ("comparator_offset", STUCK_HIGH, "out is high before the ramp starts", "offset_mv"),
    ("comparator_offset", EARLY_PULSE, "out did not rise while the ramp climbed", "offset_mv"),
    ("comparator_delay", STUCK_HIGH, "an output is high before the ramp starts", "spread_ns"),
    ("comparator_delay", EARLY_PULSE, "an output did not rise while the ramp climbed",
     "spread_ns"),
]


@pytest.mark.parametrize("bench, stand_in, message, figure", REFUSALS)
def test_comparator_edge_outside_the_ramp_is_refused(tmp_path, bench, stand_in, message, figure):
    code, output, figures = run_deck(tmp_path, bench, ["bias_ref", "storage_cell", stand_in])
    assert code != 0
    assert message in output
    assert figure not in figures


def test_offset_of_ideal_comparator_is_near_zero(tmp_path):
    code, output, figures = run_deck(tmp_path, "comparator_offset",
                                     ["bias_ref", "storage_cell", IDEAL])
    assert code == 0, output[-2000:]
    assert figures["offset_mv"] == pytest.approx(0, abs=0.5)


def test_offset_of_comparator_at_tt_is_taken_inside_the_ramp(tmp_path):
    code, output, figures = run_deck(tmp_path, "comparator_offset",
                                     ["bias_ref", "storage_cell", "comparator"])
    assert code == 0, output[-2000:]
    assert abs(figures["offset_mv"]) < 5
    trip = float(re.search(r"^trip\s*=\s*(\S+)", output, re.MULTILINE).group(1))
    assert 200e-9 < trip < 1000e-9


# ------------------------------------------------------------------ comparator delay
def test_delay_of_ideal_comparators_is_the_ramp_lag(tmp_path):
    code, output, figures = run_deck(tmp_path, "comparator_delay",
                                     ["bias_ref", "storage_cell", IDEAL])
    assert code == 0, output[-2000:]
    assert 0 < figures["delay_ns_1p00"] < 1
    assert figures["spread_ns"] < 0.1


# ------------------------------------------------------------------ storage
@pytest.mark.parametrize("stand_in, message", [
    (NEVER_TRACKS, "more than 20 mV from its input"),
    (NEVER_HOLDS, "cell11 followed its input"),
], ids=["never_tracks", "never_holds"])
def test_cell_that_does_not_sample_is_refused(tmp_path, stand_in, message):
    code, output, figures = run_deck(tmp_path, "storage", ["level_up", stand_in, IDEAL])
    assert code != 0
    assert message in output
    assert "step_residual_lsb" not in figures


# ------------------------------------------------------------------ level shifter
def test_shifter_delays_skip_a_power_up_edge(tmp_path):
    code, output, figures = run_deck(tmp_path, "level_up",
                                     [GLITCH_SHIFTER, "storage_cell"])
    assert code == 0, output[-2000:]
    for name in ("rise_ns", "fall_ns"):
        assert 0.3 < figures[name] < 3, name


# ------------------------------------------------------------------ reference start-up
# iramp and vbp_ota follow en at once; vbp_cmp stays at avdd, so no tail starts
CMP_BIAS_DEAD = """.subckt bias_ref avdd vss en en_b iramp vbp_ota vbp_cmp
BIRAMP avdd  iramp I = 5u * u(V(en, vss) - 1.5)
BOTA   vbp_ota vss V = V(avdd, vss) - 1.2 * u(V(en, vss) - 1.5)
RCMP   vbp_cmp avdd 1k
.ends bias_ref
"""


def test_startup_gives_no_tail_time_for_a_tail_that_never_starts(tmp_path):
    # the deck goes on, so that the reference's own start-up is still judged
    code, output, figures = run_deck(tmp_path, "startup", [CMP_BIAS_DEAD])
    assert "comparator tail never started" in output
    assert "cmp_tail_ns" not in figures
    assert "start_en_ns" in figures
