# ==============================================================================
# test_calibration.py : offset runs and the channel line fit
# ==============================================================================
import numpy as np
import pytest

from corvid_ramp import calibration, design

LSB = design.LSB_VOLTS
LEVELS = np.asarray(design.LEVELS)


def _convert(levels, true_offsets, common):
    return np.floor((np.asarray(levels) - 0.5) / LSB + common + true_offsets)


def _worst(runs, true_offsets, common):
    codes = _convert(LEVELS, true_offsets, common)
    residuals, _, _ = calibration.code_error(LEVELS, codes, calibration.offsets(*runs))
    return np.max(np.abs(residuals))


def test_offsets_take_the_channel_mean_away():
    offsets = calibration.offsets([128, 130, 126, 128])
    assert list(offsets) == [0, 2, -2, 0]


def test_gain_and_offset_come_back_exactly():
    true_offsets = np.linspace(-2, 2, 16)
    codes = 250.0 * LEVELS - 120.0 + true_offsets
    residuals, gain, intercept = calibration.code_error(LEVELS, codes, true_offsets)
    assert gain == pytest.approx(250.0)
    assert intercept == pytest.approx(-120.0)
    assert np.max(np.abs(residuals)) < 1e-9


def test_second_offset_run_halves_the_offset_rounding():
    # cells alternate +0.54 and -0.44 LSB, and 1.0 V sits 0.45 LSB above a
    # code edge, so one offset run rounds neighbouring cells a whole code apart
    true_offsets = np.where(np.arange(16) % 2, 0.54, -0.44)
    common = 0.45
    at_one_volt = 128 + common + true_offsets
    single = _worst([np.floor(at_one_volt)], true_offsets, common)
    double = _worst([np.floor(at_one_volt), np.floor(at_one_volt + 0.5)], true_offsets, common)
    assert single == pytest.approx(0.95, abs=0.05)
    assert double <= 0.75


def test_line_fit_refuses_mismatched_lists():
    with pytest.raises(ValueError):
        calibration.line_fit([0.5, 1.0, 1.5], [1, 2])


def test_no_offset_run_is_refused():
    with pytest.raises(ValueError):
        calibration.offsets()
