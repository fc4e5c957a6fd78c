# ==============================================================================
# test_ladder.py : spacing and reach of the geometric trim ladder
# ==============================================================================
import pytest

from corvid_ramp.ladder import designed_ratio, designed_ratios

# untrimmed ramp at the passive corners, relative to typical
FASTEST = 1.312
SLOWEST = 0.781


def test_every_step_rises_by_at_most_four_percent():
    ratios = designed_ratios()
    steps = [after / before for before, after in zip(ratios, ratios[1:])]
    assert min(steps) > 1.0
    assert max(steps) <= 1.04


def test_ladder_spans_both_passive_corners():
    ratios = designed_ratios()
    assert ratios[-1] / ratios[0] >= FASTEST / SLOWEST


def test_nearest_code_leaves_under_two_percent_anywhere_inside():
    ratios = designed_ratios()
    for index in range(len(ratios) - 1):
        middle = (ratios[index] * ratios[index + 1]) ** 0.5
        assert middle / ratios[index] - 1 < 0.02


def test_code_out_of_range_is_refused():
    with pytest.raises(ValueError):
        designed_ratio(16)
