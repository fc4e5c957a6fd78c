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


def _edited(tmp_path, pattern, replacement):
    with open(ladder.NETLIST) as handle:
        text = handle.read()
    changed, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / "ramp_gen.spice"
    path.write_text(changed)
    return str(path)


# ------------------------------------------------------------------ design
def test_every_step_rises_by_at_most_four_percent():
    ratios = ladder.designed_ratios()
    steps = [after / before for before, after in zip(ratios, ratios[1:])]
    assert min(steps) > 1.0
    assert max(steps) <= 1.04


def test_ladder_spans_both_passive_corners():
    ratios = ladder.designed_ratios()
    assert ratios[-1] / ratios[0] >= FASTEST / SLOWEST


def test_nearest_code_leaves_under_two_percent_anywhere_inside():
    ratios = ladder.designed_ratios()
    for index in range(len(ratios) - 1):
        middle = (ratios[index] * ratios[index + 1]) ** 0.5
        assert middle / ratios[index] - 1 < 0.02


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
    assert stages == [(4, 4, {0: 1, 1: 2}), (5, 5, {2: 1}), (2, 2, {3: 1})]
    ratios = ladder.designed_ratios(str(path))
    assert ratios[1] == pytest.approx(5 / 4)
    assert ratios[2] == pytest.approx(6 / 4)
    assert ratios[4] == pytest.approx(6 / 5)
    assert ratios[8] == pytest.approx(3 / 2)
    assert ratios[15] == pytest.approx(7 / 4 * 6 / 5 * 3 / 2)


def test_netlist_change_moves_the_ratios(tmp_path):
    # bit 0 given two units instead of one
    path = _edited(tmp_path, r"^(XMA2\s.*?)w=1u(\s+l=2u\s+)ng=1", r"\1w=2u\2ng=2")
    before = ladder.designed_ratios()
    after = ladder.designed_ratios(path)
    assert after[1] / after[0] == pytest.approx(2 * (before[1] / before[0] - 1) + 1)
    assert after[8] == pytest.approx(before[8])


def test_copies_count_as_units(tmp_path):
    path = _edited(tmp_path, r"^(XMD2\s.*?ng=3)", r"\1 m=2")
    ratios = ladder.designed_ratios(path)
    assert ratios[4] == pytest.approx((19 + 6) / 19)


def test_mixed_finger_sizes_fail(tmp_path):
    path = _edited(tmp_path, r"^(XMA3\s.*?)w=2u", r"\1w=3u")
    with pytest.raises(ladder.LadderError, match="finger"):
        ladder.designed_ratios(path)


def test_missing_trim_switch_fails(tmp_path):
    path = _edited(tmp_path, r"^XSE3\s.*$", "")
    with pytest.raises(ladder.LadderError):
        ladder.designed_ratios(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ladder.LadderError, match="missing"):
        ladder.designed_ratios(str(tmp_path / "absent.spice"))


def test_netlist_in_use_is_read():
    assert os.path.isfile(ladder.NETLIST)
    stages = ladder.mirrors(ladder.read_devices())
    assert len(stages) == 3
