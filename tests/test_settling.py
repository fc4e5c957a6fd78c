# ==============================================================================
# test_settling.py : settling time and start-lag fit
# ==============================================================================
import numpy as np
import pytest

from corvid_ramp import settling
from corvid_ramp.waves import WaveError


def test_exponential_settles_at_known_time():
    time = np.linspace(0, 1e-6, 20001)
    tau = 20e-9
    values = 0.41 - 0.3 * np.exp(-time / tau)
    found = settling.settle_time(time, values, 0.0, 0.41, 1e-3)
    assert found == pytest.approx(tau * np.log(0.3 / 1e-3), rel=1e-3)


def test_overshoot_counts_its_last_excursion():
    time = np.linspace(0, 1e-6, 20001)
    values = 1.0 + 0.05 * np.exp(-time / 50e-9) * np.cos(2 * np.pi * time / 100e-9)
    found = settling.settle_time(time, values, 0.0, 1.0, 1e-3)
    assert 150e-9 < found < 200e-9


def test_unsettled_signal_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(WaveError):
        settling.settle_time(time, time * 1e6, 0.0, 0.5, 1e-3)


def test_start_lag_of_known_integrator():
    time = np.linspace(0, 100e-9, 5001)
    tau, slope = 6e-9, 3.125e6
    ramp = 0.41 + slope * time - slope * tau * (1 - np.exp(-time / tau))
    found, found_slope, start, _ = settling.start_lag(time, ramp, 0.0)
    assert found == pytest.approx(tau, rel=0.02)
    assert found_slope == pytest.approx(slope, rel=1e-3)
    assert start == pytest.approx(0.41, abs=1e-4)


def test_nan_is_never_settled():
    time = np.linspace(0, 1e-6, 20001)
    values = 0.41 - 0.3 * np.exp(-time / 20e-9)
    values[15000] = np.nan
    with pytest.raises(WaveError, match="not all finite"):
        settling.settle_time(time, values, 0.0, 0.41, 1e-3)


def test_nan_ramp_has_no_start_lag():
    time = np.linspace(0, 100e-9, 5001)
    ramp = 0.41 + 3.125e6 * time
    ramp[100] = np.nan
    with pytest.raises(WaveError, match="not all finite"):
        settling.start_lag(time, ramp, 0.0)
