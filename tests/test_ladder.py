# ==============================================================================
# test_ladder.py : trim DAC ratios read from the ramp_gen netlist
# ==============================================================================
import os
import shutil
import subprocess

import pytest

from corvid_ramp import ladder

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases", "ladder")
FAULT = os.path.join(ROOT, "tests", "faults", "trim_segment_weight.patch")

# untrimmed ramp at the passive corners, relative to typical
FASTEST = 1.312
SLOWEST = 0.781

# each segment is sized for a 3.8% step; the trim bench holds the simulated
# steps to 4% at every corner (row trim_largest_step)
DESIGNED_STEP = 1.038
STEP_TOLERANCE = 0.001


def case(name):
    return os.path.join(CASES, name)


def steps(ratios):
    return [after / before for before, after in zip(ratios, ratios[1:])]


# ------------------------------------------------------------------ design
def test_every_designed_step_rises_near_the_design_step():
    for step in steps(ladder.designed_ratios()):
        assert step == pytest.approx(DESIGNED_STEP, abs=STEP_TOLERANCE)


def test_ladder_spans_both_passive_corners():
    ratios = ladder.designed_ratios()
    assert ratios[-1] / ratios[0] >= FASTEST / SLOWEST


def test_nearest_code_leaves_under_two_percent_anywhere_inside():
    ratios = ladder.designed_ratios()
    for index in range(len(ratios) - 1):
        middle = (ratios[index] * ratios[index + 1]) ** 0.5
        assert middle / ratios[index] - 1 < 0.02


def test_each_code_leaves_the_segments_above_it_in_the_diode():
    devices = ladder.read_devices()
    for code in range(ladder.CODES):
        diode, output = ladder.sides(devices, code)
        assert sorted(device.name for device in diode) == sorted(
            ["XD0"] + [f"XD{segment}" for segment in range(code + 1, 16)])
        assert [device.name for device in output] == ["XO"]


def test_code_out_of_range_is_refused():
    with pytest.raises(ValueError):
        ladder.designed_ratio(16)


# ------------------------------------------------------------------ reading
def test_segment_widths_set_the_ratios():
    ratios = ladder.designed_ratios(case("unit_segments.spice"))
    for code in range(ladder.CODES):
        assert ratios[code] == pytest.approx(25 / (25 - code))
    assert ladder.designed_ratio(15, case("unit_segments.spice")) == 25 / 10


def test_outputs_switched_in_by_the_bits_are_read():
    ratios = ladder.designed_ratios(case("output_bits.spice"))
    for code in range(ladder.CODES):
        assert ratios[code] == pytest.approx((8 + code) / 8)


def test_wrong_link_breaks_the_rising_order():
    with pytest.raises(ladder.LadderError, match="rising order"):
        ladder.designed_ratios(case("wrong_link.spice"))


def test_segment_that_reaches_nowhere_fails():
    with pytest.raises(ladder.LadderError, match="XD5: drain reaches neither"):
        ladder.designed_ratios(case("segment_nowhere.spice"))


def test_mixed_lengths_fail():
    with pytest.raises(ladder.LadderError, match="mixes lengths"):
        ladder.designed_ratios(case("mixed_length.spice"))


def test_undriven_complement_fails():
    with pytest.raises(ladder.LadderError, match="trim1_b"):
        ladder.designed_ratios(case("complement_missing.spice"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ladder.LadderError, match="missing"):
        ladder.designed_ratios(str(tmp_path / "absent.spice"))


# ------------------------------------------------------------------ planted fault
def test_planted_fault_widens_the_step_into_code_8(tmp_path):
    os.makedirs(tmp_path / "spice")
    shutil.copy(ladder.NETLIST, tmp_path / "spice" / "ramp_gen.spice")
    subprocess.run(["git", "apply", FAULT], cwd=tmp_path, check=True)
    faulty = steps(ladder.designed_ratios(str(tmp_path / "spice" / "ramp_gen.spice")))
    assert faulty[7] == pytest.approx(1.075, abs=0.002)
    assert max(faulty[:7] + faulty[8:]) < 1.04
