# ==============================================================================
# test_ramp.py : ramp fit, deviation and wrdata reader
# ==============================================================================
import numpy as np
import pytest

from corvid_ramp import rampfit
from corvid_ramp.waves import WaveError, read_wrdata

SLOPE = 3.125e6


def _bowed(bow, points=4000):
    # a parabola through both ends of 0.5 to 1.5 V, peaking at mid-scale
    time = np.linspace(0, 360e-9, points)
    line = 0.41 + SLOPE * time
    phase = np.clip((line - 0.5) / 1.0, 0, 1)
    return time, line + 4 * bow * phase * (1 - phase)


def test_straight_ramp_has_no_deviation():
    time, ramp = _bowed(0.0)
    slope, _, deviation = rampfit.fit(time, ramp, 0.0)
    assert slope == pytest.approx(SLOPE, rel=1e-6)
    assert deviation < 1e-9


def test_known_bow_is_measured():
    # a bow of b above the end-point line sits 2b/3 and b/3 from the best line
    time, ramp = _bowed(3e-3)
    _, _, deviation = rampfit.fit(time, ramp, 0.0)
    assert deviation == pytest.approx(2e-3, rel=0.03)


def test_bow_sign_does_not_matter():
    time, ramp = _bowed(-3e-3)
    _, _, deviation = rampfit.fit(time, ramp, 0.0)
    assert deviation == pytest.approx(2e-3, rel=0.03)


def test_full_scale_of_nominal_slope_is_one_volt():
    assert rampfit.full_scale(SLOPE) == pytest.approx(1.0)


def test_ramp_that_stops_short_fails():
    time, ramp = _bowed(0.0)
    with pytest.raises(WaveError):
        rampfit.fit(time, np.minimum(ramp, 1.2), 0.0)


def test_falling_ramp_fails():
    time, ramp = _bowed(0.0)
    with pytest.raises(WaveError):
        rampfit.fit(time, 2.0 - ramp, 0.0)


def test_start_up_edge_before_release_is_not_the_ramp():
    # a supply edge that rises through 0.5 to 1.5 V and falls back before the
    # release at 20 ns, then the ramp from 0.41 V
    time = np.linspace(0, 400e-9, 8000)
    ramp = 0.41 + SLOPE * np.clip(time - 20e-9, 0, None)
    edge = time < 10e-9
    ramp[edge] = 0.41 + 1.2 * (1 - np.abs(time[edge] - 5e-9) / 5e-9)
    slope, _, _ = rampfit.fit(time, ramp, 20e-9)
    assert slope == pytest.approx(SLOPE, rel=1e-6)
    with pytest.raises(WaveError):
        rampfit.fit(time, ramp, 4e-9)


def test_ramp_above_its_window_at_release_fails():
    time, ramp = _bowed(0.0)
    with pytest.raises(WaveError, match="when it is released"):
        rampfit.fit(time, ramp, 100e-9)


def test_release_outside_the_run_fails():
    time, ramp = _bowed(0.0)
    with pytest.raises(WaveError, match="outside the run"):
        rampfit.fit(time, ramp, 1e-6)


# ------------------------------------------------------------------ wrdata reader
def _write(path, rows):
    path.write_text("time v(ramp)\n" + "".join(f"{t:.6e} {v:.6e}\n" for t, v in rows))


def test_wrdata_reads_columns(tmp_path):
    table = tmp_path / "analog.txt"
    _write(table, [(0, 0.41), (1e-9, 0.42), (2e-9, 0.43)])
    columns = read_wrdata(str(table), ["time", "v(ramp)"])
    assert columns["v(ramp)"][2] == pytest.approx(0.43)


def test_truncated_wrdata_fails(tmp_path):
    table = tmp_path / "analog.txt"
    _write(table, [(0, 0.41), (1e-9, 0.42), (2e-9, 0.43)])
    text = table.read_text()
    table.write_text(text[: len(text) - 8])
    with pytest.raises(WaveError):
        read_wrdata(str(table))


def test_wrdata_short_of_its_run_fails(tmp_path):
    table = tmp_path / "analog.txt"
    _write(table, [(0, 0.41), (1e-9, 0.42), (2e-9, 0.43)])
    with pytest.raises(WaveError):
        read_wrdata(str(table), until=600e-9)


def test_garbled_wrdata_fails(tmp_path):
    table = tmp_path / "analog.txt"
    table.write_text("time v(ramp)\n0 0.41\n1e-9 nonsense\n")
    with pytest.raises(WaveError):
        read_wrdata(str(table))


def test_missing_column_fails(tmp_path):
    table = tmp_path / "analog.txt"
    _write(table, [(0, 0.41), (1e-9, 0.42)])
    with pytest.raises(WaveError):
        read_wrdata(str(table), ["time", "i(vavdd)"])


def test_nan_in_wrdata_fails(tmp_path):
    table = tmp_path / "analog.txt"
    table.write_text("time v(ramp)\n0 0.41\n1e-9 nan\n2e-9 0.43\n")
    with pytest.raises(WaveError, match="not finite"):
        read_wrdata(str(table))


def test_infinite_time_in_wrdata_fails(tmp_path):
    table = tmp_path / "analog.txt"
    table.write_text("time v(ramp)\n0 0.41\ninf 0.42\n2e-9 0.43\n")
    with pytest.raises(WaveError, match="not finite"):
        read_wrdata(str(table))


def test_nan_ramp_gives_no_slope():
    time, ramp = _bowed(0.0)
    ramp = ramp.copy()
    ramp[len(ramp) // 2] = np.nan
    with pytest.raises(WaveError):
        rampfit.fit(time, ramp, 0.0)


def test_deviation_at_start_has_its_sign():
    # a ramp that lags its line by 1 mV at 0.5 V reads -1 mV there
    time, ramp = _bowed(0.0)
    slope, intercept, _ = rampfit.fit(time, ramp, 0.0)
    late = ramp - 1e-3 * (ramp < 0.52)
    assert rampfit.deviation_at(time, late, 0.5, slope, intercept, 0.0) == pytest.approx(
        -1e-3, rel=0.05)
    early = ramp + 1e-3 * (ramp < 0.52)
    assert rampfit.deviation_at(time, early, 0.5, slope, intercept, 0.0) == pytest.approx(
        1e-3, rel=0.05)
