# ==============================================================================
# test_ladder.py : trim ladder read from the ramp_gen netlist
# ==============================================================================
import os
import re

import pytest

from corvid_ramp import ladder

# untrimmed ramp at the passive corners, relative to typical
FASTEST = 1.312
SLOWEST = 0.781

# The circuit gives 0.1% (bits 0 and 2) to 1% (bit 3) less than the unit
# ratios, so the counts are set above 4% per code; the trim bench holds the
# simulated steps to 4% at every corner (row trim_largest_step).
DESIGNED_STEP = 1.045


def _edited(tmp_path, pattern, replacement):
    with open(ladder.NETLIST) as handle:
        text = handle.read()
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / "ramp_gen.spice"
    path.write_text(changed)
    return str(path)


# ------------------------------------------------------------------ design
def test_every_designed_step_rises_and_stays_near_four_percent():
    ratios = ladder.designed_ratios()
    steps = [after / before for before, after in zip(ratios, ratios[1:])]
    assert min(steps) > 1.035
    assert max(steps) <= DESIGNED_STEP


def test_ladder_spans_both_passive_corners():
    ratios = ladder.designed_ratios()
    assert ratios[-1] / ratios[0] >= FASTEST / SLOWEST


def test_nearest_code_leaves_under_two_percent_anywhere_inside():
    ratios = ladder.designed_ratios()
    for index in range(len(ratios) - 1):
        middle = (ratios[index] * ratios[index + 1]) ** 0.5
        assert middle / ratios[index] - 1 < DESIGNED_STEP ** 0.5 - 1


def test_code_out_of_range_is_refused():
    with pytest.raises(ValueError):
        ladder.designed_ratio(16)


# ------------------------------------------------------------------ reading
def test_known_ladder_is_read(tmp_path):
    # three mirrors of 4, 5 and 2 diode units, bits 0 and 1 switched at the
    # source, bits 2 and 3 at the drain
    path = tmp_path / "ramp_gen.spice"
    path.write_text("""\
.subckt ramp_gen avdd vss trim_hv0 trim_hv1 trim_hv2 trim_hv3 iramp out
XA0 iramp iramp vss vss sg13_hv_nmos w=4u l=2u ng=4
XA1 mid iramp vss vss sg13_hv_nmos w=4u l=2u ng=4
XA2 mid iramp s0 vss sg13_hv_nmos w=1u l=2u ng=1
XA3 mid iramp s1 vss sg13_hv_nmos w=1u l=2u ng=1 m=2
XS0 s0 trim_hv0 vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XS1 s1 trim_hv1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XB0 mid mid avdd avdd sg13_hv_pmos w=5u l=1u ng=5
XB1 low mid avdd avdd sg13_hv_pmos w=5u l=1u ng=5
XB2 c2 mid avdd avdd sg13_hv_pmos w=1u l=1u ng=1
XS2 c2 trim_hv2 low vss sg13_hv_nmos w=1u l=0.6u ng=1
XC0 low low vss vss sg13_hv_nmos w=4u l=2u ng=2
XC1 out low vss vss sg13_hv_nmos w=4u l=2u
+ ng=2
XC2 c3 low vss vss sg13_hv_nmos w=2u l=2u ng=1 $ one unit
XS3 c3 trim_hv3 out vss sg13_hv_nmos w=1u l=0.6u ng=1
XRUN out run inv vss sg13_hv_nmos w=1u l=0.6u ng=1
.ends ramp_gen
""")
    stages = ladder.mirrors(ladder.read_devices(str(path)))
    assert stages == [(4, {}, 4, {0: 1, 1: 2}), (5, {}, 5, {2: 1}), (2, {}, 2, {3: 1})]
    ratios = ladder.designed_ratios(str(path))
    assert ratios[1] == pytest.approx(5 / 4)
    assert ratios[2] == pytest.approx(6 / 4)
    assert ratios[4] == pytest.approx(6 / 5)
    assert ratios[8] == pytest.approx(3 / 2)
    assert ratios[15] == pytest.approx(7 / 4 * 6 / 5 * 3 / 2)


def test_stacked_diodes_cascodes_and_removed_units_are_read(tmp_path):
    # one NMOS mirror under a stacked diode with a cascoded output, then a
    # PMOS mirror whose bit 1 takes two of its six diode units away
    path = tmp_path / "ramp_gen.spice"
    path.write_text("""\
.subckt ramp_gen avdd vss en trim_hv0 trim_hv1 trim_hv2 trim_hv3 iramp out
XA0 dio dio vss vss sg13_hv_nmos w=4u l=2u ng=4
XA0C iramp iramp dio vss sg13_hv_nmos w=2u l=1u ng=1
XA1 aout dio on0 vss sg13_hv_nmos w=4u l=2u ng=4
XSON on0 en vss vss sg13_hv_nmos w=4u l=0.6u ng=1
XA2 aout dio s0 vss sg13_hv_nmos w=1u l=2u ng=1
XS0 s0 trim_hv0 vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XAC mid iramp aout vss sg13_hv_nmos w=2u l=1u ng=1
XB0 mid mid avdd avdd sg13_hv_pmos w=4u l=1u ng=4
XB3 mid mid c1 avdd sg13_hv_pmos w=2u l=1u ng=2
XS1 c1 trim_hv1 avdd avdd sg13_hv_pmos w=4u l=0.5u ng=1
XH1 c1 trim1_b mid avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XI1 trim1_b trim_hv1 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XB1 low mid avdd avdd sg13_hv_pmos w=3u l=1u ng=3
XB2 c2 mid avdd avdd sg13_hv_pmos w=1u l=1u ng=1
XS2 c2 trim_hv2 low vss sg13_hv_nmos w=1u l=0.6u ng=1
XC0 low low vss vss sg13_hv_nmos w=4u l=2u ng=2
XC1 out low vss vss sg13_hv_nmos w=4u l=2u ng=2
XC2 out low c3 vss sg13_hv_nmos w=2u l=2u ng=1
XS3 c3 trim_hv3 vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XRUN out run inv vss sg13_hv_nmos w=1u l=0.6u ng=1
.ends ramp_gen
""")
    stages = ladder.mirrors(ladder.read_devices(str(path)))
    assert stages == [(4, {}, 4, {0: 1}), (6, {1: 2}, 3, {2: 1}), (2, {}, 2, {3: 1})]
    ratios = ladder.designed_ratios(str(path))
    assert ratios[1] == pytest.approx(5 / 4)
    assert ratios[2] == pytest.approx(6 / 4)
    assert ratios[4] == pytest.approx(4 / 3)
    assert ratios[8] == pytest.approx(3 / 2)


def test_netlist_change_moves_the_ratios(tmp_path):
    # bit 0 given four units instead of two
    path = _edited(tmp_path, r"^(XMA2\s.*?)w=2u(\s+l=2u\s+)ng=2", r"\1w=4u\2ng=4")
    before = ladder.designed_ratios()
    after = ladder.designed_ratios(path)
    assert after[1] / after[0] == pytest.approx(2 * (before[1] / before[0] - 1) + 1)
    assert after[8] == pytest.approx(before[8])


def test_removed_diode_units_set_bit_three(tmp_path):
    path = _edited(tmp_path, r"^(XMD3\s.*?)w=17u(\s+l=1u\s+)ng=17", r"\1w=10u\2ng=10")
    ratios = ladder.designed_ratios(path)
    assert ratios[8] == pytest.approx(55 / 45)


def test_copies_count_as_units(tmp_path):
    path = _edited(tmp_path, r"^(XMD2\s.*?ng=5)", r"\1 m=2")
    ratios = ladder.designed_ratios(path)
    assert ratios[4] == pytest.approx((29 + 10) / 29)


def test_mixed_finger_sizes_fail(tmp_path):
    path = _edited(tmp_path, r"^(XMA2\s.*?)w=2u", r"\1w=3u")
    with pytest.raises(ladder.LadderError, match="finger"):
        ladder.designed_ratios(path)


def test_missing_trim_switch_fails(tmp_path):
    path = _edited(tmp_path, r"^XSE1\s.*$", "")
    with pytest.raises(ladder.LadderError):
        ladder.designed_ratios(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ladder.LadderError, match="missing"):
        ladder.designed_ratios(str(tmp_path / "absent.spice"))


def test_netlist_in_use_is_read():
    assert os.path.isfile(ladder.NETLIST)
    stages = ladder.mirrors(ladder.read_devices())
    assert len(stages) == 3
