# ==============================================================================
# test_wakeup.py : wake-up judgement on crafted traces
# ==============================================================================
import numpy as np
import pytest

from corvid_ramp import wakeup
from corvid_ramp.channel import SimulationError

VDD = 3.3
EN = wakeup.EN_TIME
VRAMP0 = wakeup.VRAMP0
TIME = np.linspace(0, wakeup.STOP, 3501)


def step(at, level):
    return np.where(TIME >= at, level, 0.0)


def woken(**changes):
    """Traces shaped like the tt run: controls up 5 ns after en, the ramp
    settling from 0 V with 20 ns, vbp_cmp dipping and settling at 2.21 V."""
    since = np.clip(TIME - EN - 5e-9, 0, None)
    started = TIME >= EN + 5e-9
    traces = {
        "powered": step(EN + 5e-9, VDD),
        "reset": step(5e-9, VDD),
        "ramp": np.where(started, VRAMP0 * (1 - np.exp(-since / 20e-9)), 0.0),
        "vbp_cmp": np.where(started, 2.21 + (VDD - 2.21) * np.exp(-since / 3e-9)
                            - 0.6 * (1 - np.exp(-since / 3e-9)) * np.exp(-since / 30e-9), VDD),
    }
    traces.update(changes)
    return traces


def judge(traces):
    return wakeup.judge(TIME, traces["powered"], traces["reset"], traces["ramp"],
                        traces["vbp_cmp"], VDD, EN, VRAMP0)


# ------------------------------------------------------------------ accepted run
def test_woken_channel_gives_its_wake_time():
    found = judge(woken())
    assert found["ramp_offset_mv"] == pytest.approx(0, abs=1e-3)
    assert found["vbp_cmp_v"] == pytest.approx(2.21, abs=1e-4)
    assert found["wake_ramp_ns"] == pytest.approx(5 + 20 * np.log(VRAMP0 / wakeup.RAMP_BAND),
                                                  abs=0.5)
    assert found["wake_ns"] == max(found["wake_ramp_ns"], found["wake_comparators_ns"])


def test_ramp_inside_its_offset_limit_is_accepted():
    traces = woken()
    found = judge(woken(ramp=traces["ramp"] * (VRAMP0 + 0.015) / VRAMP0))
    assert found["ramp_offset_mv"] == pytest.approx(15, abs=1e-3)


# ------------------------------------------------------------------ refused runs
def test_dead_channel_is_refused():
    dead = woken(powered=step(25e-9, VDD), reset=step(25e-9, VDD),
                 ramp=np.zeros_like(TIME), vbp_cmp=np.full_like(TIME, VDD))
    with pytest.raises(SimulationError, match="-410.0 mV from vramp0"):
        judge(dead)


@pytest.mark.parametrize("name", ["powered", "reset"])
def test_control_stuck_low_is_refused(name):
    with pytest.raises(SimulationError, match="never reached 1.650 V"):
        judge(woken(**{name: step(25e-9, 0.2)}))


def test_control_at_its_own_half_is_not_high():
    # 1.2 V is above half its own maximum, and below half of avdd
    with pytest.raises(SimulationError, match="pwr never reached"):
        judge(woken(powered=step(25e-9, 1.2)))


def test_channel_powered_before_en_is_refused():
    with pytest.raises(SimulationError, match="before en"):
        judge(woken(powered=np.full_like(TIME, VDD)))


@pytest.mark.parametrize("name", ["powered", "reset"])
def test_control_falling_during_the_run_is_refused(name):
    traces = woken()
    broken = np.where((TIME > 400e-9) & (TIME < 410e-9), 0.0, traces[name])
    with pytest.raises(SimulationError, match="fell below"):
        judge(woken(**{name: broken}))


@pytest.mark.parametrize("offset", [-0.41, -0.025, 0.025])
def test_ramp_away_from_vramp0_is_refused(offset):
    traces = woken()
    with pytest.raises(SimulationError, match="from vramp0"):
        judge(woken(ramp=traces["ramp"] * (VRAMP0 + offset) / VRAMP0))


def test_bias_left_at_avdd_is_refused():
    with pytest.raises(SimulationError, match="not biased"):
        judge(woken(vbp_cmp=np.full_like(TIME, VDD)))


def test_bias_returning_to_avdd_is_refused():
    dip = VDD - 1.5 * ((TIME > 40e-9) & (TIME < 80e-9))
    with pytest.raises(SimulationError, match="not biased"):
        judge(woken(vbp_cmp=dip))


def test_ramp_settled_before_en_is_refused():
    with pytest.raises(SimulationError, match="ramp was at its settled level already"):
        judge(woken(ramp=np.full_like(TIME, VRAMP0)))


# ------------------------------------------------------------------ DAC settling
def dac_gate(final=1.0, tau=15e-9, delay=60e-9):
    """The DAC gate rising from 0 V once the reference has started."""
    since = np.clip(TIME - EN - delay, 0, None)
    return np.where(TIME >= EN + delay, final * (1 - np.exp(-since / tau)), 0.0)


def test_settling_dac_gives_its_margin_to_the_count():
    found = wakeup.judge_dac(TIME, dac_gate(), EN)
    expected = 60 + 15 * np.log(1.0 / wakeup.DAC_BAND)
    assert found["dac_settle_ns"] == pytest.approx(expected, abs=0.5)
    assert found["dac_margin_ns"] == pytest.approx(wakeup.COUNT_OPEN * 1e9 - expected, abs=0.5)


def test_count_opens_after_settle_and_runup():
    assert wakeup.COUNT_OPEN == pytest.approx((160 + 32) * 1.25e-9)


def test_dac_carrying_no_current_is_refused():
    with pytest.raises(SimulationError, match="carries no current"):
        wakeup.judge_dac(TIME, np.zeros_like(TIME), EN)


def test_dac_settled_before_en_is_refused():
    with pytest.raises(SimulationError, match="already at en"):
        wakeup.judge_dac(TIME, np.full_like(TIME, 1.0), EN)


def test_dac_gate_still_moving_at_the_end_is_refused():
    with pytest.raises(Exception, match="final value at the end"):
        wakeup.judge_dac(TIME, dac_gate(tau=400e-9), EN)
