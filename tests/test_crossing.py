# ==============================================================================
# test_crossing.py : comparator decision delay and swapped edges
# ==============================================================================
import numpy as np
import pytest

from corvid_ramp.crossing import decision_delay
from corvid_ramp.waves import WaveError

TIME = np.linspace(0, 400e-9, 40001)
RAMP = 0.41 + 3.125e6 * TIME
CELL = np.full_like(TIME, 1.0)
PASS = (1.0 - 0.41) / 3.125e6


def _edge(at, rising=True, dvdd=1.2):
    step = np.clip((TIME - at) / 50e-12, 0, 1) * dvdd
    return step if rising else dvdd - step


def test_known_delay_is_measured():
    assert decision_delay(TIME, RAMP, CELL, _edge(PASS + 10e-9), 0.6) == pytest.approx(
        10e-9 + 25e-12, abs=20e-12)


def test_delay_scales_with_the_edge():
    short = decision_delay(TIME, RAMP, CELL, _edge(PASS + 5e-9), 0.6)
    long = decision_delay(TIME, RAMP, CELL, _edge(PASS + 10e-9), 0.6)
    assert long - short == pytest.approx(5e-9, abs=20e-12)


def test_swapped_edge_is_caught():
    with pytest.raises(WaveError, match=r"swapped comparator edge"):
        decision_delay(TIME, RAMP, CELL, _edge(PASS + 10e-9, rising=False), 0.6)


def test_swapped_inputs_are_caught():
    # ramp on inn and cell on inp: out is high from the start and falls once
    # the ramp has passed the cell
    with pytest.raises(WaveError, match=r"out is high when the ramp passes"):
        decision_delay(TIME, RAMP, CELL, _edge(PASS + 8.8e-9, rising=False), 0.6)


def test_edge_before_the_crossing_is_not_taken():
    early = _edge(PASS - 20e-9)
    with pytest.raises(WaveError, match=r"out is high when the ramp passes"):
        decision_delay(TIME, RAMP, CELL, early, 0.6)


def test_out_that_never_rises_fails():
    with pytest.raises(WaveError, match=r"out never rises"):
        decision_delay(TIME, RAMP, CELL, np.zeros_like(TIME), 0.6)


def test_ramp_that_never_passes_fails():
    with pytest.raises(WaveError, match=r"never passes the cell"):
        decision_delay(TIME, RAMP, np.full_like(TIME, 2.0), _edge(PASS), 0.6)
