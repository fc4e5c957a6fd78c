# ==============================================================================
# test_conversion.py : trim search steps, centring, ramp dip and ideal code
# ==============================================================================
import os
import types

import numpy as np
import pytest

from corvid_ramp import channel, conversion, design, ladder, limits
from corvid_ramp.typical import ideal_code

RATIOS = [1.037 ** code for code in range(16)]
CASES = os.path.join(os.path.dirname(__file__), "cases", "conversion")


# ------------------------------------------------------------------ trim search
def test_prediction_follows_the_ladder():
    assert conversion.predict(1.0, 8, RATIOS) == 8
    assert conversion.predict(1.0 / 1.037 ** 3, 8, RATIOS) == 11
    assert conversion.predict(1.037 ** 2, 8, RATIOS) == 6
    assert conversion.predict(1.037 ** 2, 5, RATIOS) == 3


def test_prediction_refuses_no_slope():
    with pytest.raises(ValueError):
        conversion.predict(float("nan"), 8, RATIOS)


def test_best_code_in_both_orders():
    measured = {7: 0.975, 8: 1.011, 9: 1.048}
    assert conversion.best_code(measured) == 8
    assert conversion.best_code(dict(reversed(list(measured.items())))) == 8
    assert conversion.best_code({6: 1.030, 5: 0.992}) == 5
    assert conversion.best_code({5: 0.992, 6: 1.030}) == 5


def test_code_that_misses_the_top_is_never_best():
    assert conversion.best_code({4: None, 5: 1.09}) == 5
    assert conversion.best_code({4: None, 5: float("nan")}) is None
    assert conversion.best_code({}) is None


def test_neighbour_runs_only_when_the_ladder_cannot_rule_it_out():
    # 1.0107 at code 8 leaves both neighbours 2.5% and 4.8% off by the ladder
    assert conversion.still_needed({8: 1.0107}, RATIOS) == []
    # 1.017 at code 8 puts code 7 at 0.981 by the ladder, inside the margin
    assert conversion.still_needed({8: 1.017}, RATIOS) == [7]
    assert conversion.still_needed({8: 0.983}, RATIOS) == [9]
    # a neighbour that ran is compared as measured, in either order
    assert conversion.still_needed({8: 0.983, 9: 1.016}, RATIOS) == []
    assert conversion.best_code({8: 0.983, 9: 1.016}) == 9
    assert conversion.best_code({9: 1.016, 8: 0.983}) == 9
    assert conversion.best_code({8: 0.983, 9: 1.019}) == 8
    assert conversion.best_code({9: 1.019, 8: 0.983}) == 8


def test_search_walks_on_when_the_best_sits_at_an_end():
    # the best code that ran is far from 1 V, so its neighbour must run
    assert conversion.still_needed({7: 1.06, 8: 1.10}, RATIOS) == [6]
    assert conversion.still_needed({0: 1.05}, RATIOS) == []
    assert conversion.still_needed({15: 0.95}, RATIOS) == []


def test_search_moves_up_from_ramps_that_miss_the_top():
    assert conversion.still_needed({8: None}, RATIOS) == [9]
    assert conversion.still_needed({8: None, 9: None}, RATIOS) == [10]
    with pytest.raises(channel.SimulationError):
        conversion.still_needed({14: None, 15: None}, RATIOS)


def test_search_runs_few_codes(monkeypatch):
    # a channel 6% slow at code 8 on an ideal 1.037 ladder
    ran = []

    def fake_run(corner, code):
        ran.append(code)
        full_scale = 0.94 * 1.037 ** (code - 8)
        run = types.SimpleNamespace(codes=np.full(16, 127), fired=np.ones(16, dtype=bool))
        return types.SimpleNamespace(code=code, full_scale=full_scale,
                                     rough_full_scale=full_scale, run=run)

    corner = types.SimpleNamespace(jobs=2, netlist=None, seed="1")
    monkeypatch.setattr(conversion, "_search_run", fake_run)
    monkeypatch.setattr(ladder, "designed_ratios", lambda path: RATIOS)
    setting = conversion.trim_search(corner, netlist="unused")
    assert setting.trim == 10
    assert setting.full_scale == pytest.approx(0.94 * 1.037 ** 2)
    assert ran[:2] == [8, 10]
    assert len(ran) <= 3


def test_nominal_search_starts_at_the_swept_code(monkeypatch):
    # the stand-in sweep puts code 13 nearest 1 V and the channel agrees
    ran = []
    swept = [0.61 * 1.04 ** code for code in range(16)]

    def fake_run(corner, code):
        ran.append(code)
        full_scale = 0.997 * swept[code]
        run = types.SimpleNamespace(codes=np.full(16, 127), fired=np.ones(16, dtype=bool))
        return types.SimpleNamespace(code=code, full_scale=full_scale,
                                     rough_full_scale=full_scale, run=run)

    corner = types.SimpleNamespace(jobs=2, netlist=None, seed=None)
    monkeypatch.setattr(conversion, "_search_run", fake_run)
    monkeypatch.setattr(conversion.trim, "sweep", lambda corner, name: (swept, 13))
    setting = conversion.trim_search(corner)
    assert ran == [13]
    assert setting.trim == 13


# ------------------------------------------------------------------ centring
def test_centring_raises_vramp0_for_a_late_channel():
    lsb = design.LSB_VOLTS
    assert conversion.centred_vramp0(0.44, 131.5, lsb) == pytest.approx(0.44 + 4 * lsb)
    assert conversion.centred_vramp0(0.44, 123.5, lsb) == pytest.approx(0.44 - 4 * lsb)
    assert conversion.centred_vramp0(0.44, 127.5, 2 * lsb) == pytest.approx(0.44)


def test_setting_refuses_a_cell_that_did_not_convert():
    codes = np.full(16, 128)
    fired = np.ones(16, dtype=bool)
    fired[3] = False
    run = types.SimpleNamespace(codes=codes, fired=fired)
    chosen = types.SimpleNamespace(code=8, full_scale=1.0, run=run)
    with pytest.raises(channel.SimulationError, match=r"cells \[3\]"):
        conversion.Setting({8: chosen}, chosen)


def test_setting_refuses_a_code_without_full_scale():
    run = types.SimpleNamespace(codes=np.full(16, 128), fired=np.ones(16, dtype=bool))
    chosen = types.SimpleNamespace(code=8, full_scale=None, run=run)
    with pytest.raises(channel.SimulationError, match="no full scale"):
        conversion.Setting({8: chosen}, chosen)


def test_setting_centres_from_its_own_run():
    codes = np.array([131, 132] * 8)
    run = types.SimpleNamespace(codes=codes, fired=np.ones(16, dtype=bool))
    chosen = types.SimpleNamespace(code=7, full_scale=0.98, run=run)
    setting = conversion.Setting({7: chosen}, chosen)
    assert setting.trim == 7
    assert setting.vramp0 == pytest.approx(conversion.SEARCH_VRAMP0 + 4 * 0.98 * design.LSB_VOLTS)


def test_middle_code_is_the_centre_of_the_netlist_ladder():
    ratios = ladder.designed_ratios()

    def reach(code):
        return min(1 - ratios[0] / ratios[code], ratios[-1] / ratios[code] - 1)

    assert max(range(ladder.CODES), key=reach) == ladder.MIDDLE_CODE
    assert 100 * reach(ladder.MIDDLE_CODE) >= limits.row("trim_reach").low


# ------------------------------------------------------------------ centred full scale
def _flat_run():
    time, ramp = np.loadtxt(os.path.join(CASES, "ramp_flat.txt"), unpack=True)
    return types.SimpleNamespace(time=time, ramp=ramp, release=223e-9)


def test_full_scale_at_the_centred_vramp0_is_fitted_from_its_release():
    time = np.linspace(200e-9, 600e-9, 4001)
    slope = 1.01 / design.COUNT_WINDOW
    ramp = np.where(time < 223e-9, 0.445, 0.445 + slope * (time - 223e-9))
    run = types.SimpleNamespace(time=time, ramp=ramp, release=223e-9)
    centred, difference = conversion.centred_full_scale(run, 1.0)
    assert centred == pytest.approx(1.01, rel=1e-4)
    assert difference == pytest.approx(1.0, abs=0.01)


def test_flat_ramp_at_the_centred_vramp0_fails():
    with pytest.raises(channel.SimulationError, match="ramp at the centred vramp0"):
        conversion.centred_full_scale(_flat_run(), 1.0)


def test_missing_ramp_at_the_centred_vramp0_fails():
    run = _flat_run()
    run.ramp = None
    with pytest.raises(channel.SimulationError, match="no ramp"):
        conversion.centred_full_scale(run, 1.0)
    with pytest.raises(channel.SimulationError, match="no ramp"):
        conversion.centred_full_scale(None, 1.0)


# ------------------------------------------------------------------ ramp dip
def _ramps(dip, offset=0.3e-3, fire=400e-9):
    time = np.linspace(250e-9, 580e-9, 6601)
    line = 0.44 + 3.125e6 * (time - 223e-9)
    alone = types.SimpleNamespace(time=time, ramp=line)
    shape = np.exp(-((time - fire - 3e-9) / 4e-9) ** 2)
    together = types.SimpleNamespace(time=time, ramp=line + offset - dip * shape)
    return together, alone, fire


def test_known_dip_is_measured_without_the_earlier_offset():
    together, alone, fire = _ramps(1.2e-3)
    assert conversion.ramp_dip(together, alone, fire) == pytest.approx(1.2e-3, rel=0.01)
    together, alone, fire = _ramps(0.6e-3)
    assert conversion.ramp_dip(together, alone, fire) == pytest.approx(0.6e-3, rel=0.01)


def test_dip_outside_the_window_is_not_seen():
    together, alone, _ = _ramps(1.2e-3, fire=400e-9)
    assert conversion.ramp_dip(together, alone, 500e-9) < 1e-6


def test_dip_without_samples_fails():
    together, alone, _ = _ramps(1.2e-3)
    with pytest.raises(channel.SimulationError):
        conversion.ramp_dip(together, alone, 260e-9)


# ------------------------------------------------------------------ ideal code
def test_ideal_code_stays_inside_eight_bits():
    assert ideal_code(0.75) == 64
    assert ideal_code(0.5) == 0
    assert ideal_code(1.0) == 128
    assert ideal_code(1.5) == 255
    assert ideal_code(1.4999) == 255


def test_ideal_code_refuses_inputs_outside_the_range():
    for vin in (0.49, 1.51, float("nan")):
        with pytest.raises(ValueError):
            ideal_code(vin)


# ------------------------------------------------------------------ refused runs
def _run(codes, fired):
    return types.SimpleNamespace(codes=np.asarray(codes), fired=np.asarray(fired, dtype=bool))


def test_offset_run_refuses_an_unfired_cell(monkeypatch):
    codes = np.full(16, 128)
    fired = np.ones(16, dtype=bool)
    fired[5] = False
    monkeypatch.setattr(channel, "convert", lambda *arguments: _run(codes, fired))
    with pytest.raises(channel.SimulationError, match=r"cells \[5\]"):
        conversion.offset_run(None, "offset_a", 0.44, 8)


def test_offset_run_refuses_a_cell_at_an_end(monkeypatch):
    codes = np.full(16, 128)
    codes[2] = 0
    monkeypatch.setattr(channel, "convert", lambda *arguments: _run(codes, np.ones(16)))
    with pytest.raises(channel.SimulationError, match=r"cells \[2\]"):
        conversion.offset_run(None, "offset_b", 0.44, 8)


def _levels(miss=None):
    codes = np.floor((conversion.LEVELS - design.INPUT_LOW) * design.COUNTS).astype(int) + 2
    fired = np.ones(16, dtype=bool)
    if miss is not None:
        codes[miss] = 255
        fired[miss] = False
    return _run(codes, fired)


def test_code_error_needs_every_cell_converted():
    lines, status = conversion.levels_report(_levels(), np.zeros(16))
    assert status == 0
    assert any(line.startswith("code_error_lsb = ") for line in lines)
    lines, status = conversion.levels_report(_levels(miss=15), np.zeros(16))
    assert status == 1
    assert not any(line.startswith("code_error_lsb") for line in lines)
    assert "cells_converted = 15" in lines
    assert "fired_cell15 = 0" in lines
