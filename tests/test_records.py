# ==============================================================================
# test_records.py : iramp spread, probe copy and record tables
# ==============================================================================
import os

import numpy as np
import pytest

from corvid_ramp import channel, records_dvdd_absent, records_iramp, records_tables
from corvid_ramp.waves import WaveError


# ------------------------------------------------------------------ iramp spread
def test_spread_of_known_ripple():
    time = np.linspace(0, 400e-9, 40001)
    current = 5e-6 * (1 + 0.001 * np.sin(2 * np.pi * time / 40e-9))
    mean, spread = records_iramp.spread(time, current, 50e-9, 370e-9)
    assert mean == pytest.approx(5e-6, rel=1e-5)
    assert spread == pytest.approx(0.002, rel=1e-3)


def test_spread_ignores_outside_the_window():
    time = np.linspace(0, 400e-9, 4001)
    current = np.full_like(time, 5e-6)
    current[time < 40e-9] = 10e-6
    current[time > 380e-9] = 1e-6
    _, spread = records_iramp.spread(time, current, 50e-9, 370e-9)
    assert spread == pytest.approx(0.0, abs=1e-12)


def test_spread_of_reversed_probe_fails():
    time = np.linspace(0, 400e-9, 4001)
    with pytest.raises(WaveError):
        records_iramp.spread(time, np.full_like(time, -5e-6), 50e-9, 370e-9)


def test_spread_of_empty_window_fails():
    time = np.linspace(0, 400e-9, 4001)
    with pytest.raises(WaveError):
        records_iramp.spread(time, np.full_like(time, 5e-6), 500e-9, 600e-9)


# ------------------------------------------------------------------ probed copy of the top
def test_probe_top_splits_iramp_once(tmp_path):
    path = tmp_path / "probe.spice"
    records_iramp.probe_top(str(path))
    text = path.read_text()
    ramp_line = next(line for line in text.splitlines() if line.startswith("XRAMP"))
    bias_line = next(line for line in text.splitlines() if line.startswith("XBIAS"))
    assert " iramp_dac " in ramp_line and " iramp " not in ramp_line
    assert " iramp " in bias_line
    assert "VPROBE iramp iramp_dac 0" in text
    assert ".subckt corvid_ramp_probe " in text and ".ends corvid_ramp_probe" in text


def test_probe_template_saves_the_probe(tmp_path):
    path = tmp_path / "template.sp"
    records_iramp.probe_template(str(path), "probe.spice")
    text = path.read_text()
    assert text.splitlines()[1] == ".include probe.spice"
    assert text.count(records_iramp.PROBE_COLUMN) == 2
    assert "\n+ corvid_ramp_probe\n" in text


def test_probe_of_changed_top_fails(tmp_path, monkeypatch):
    top = tmp_path / "top.spice"
    top.write_text(".subckt corvid_ramp a b\nXRAMP a b ramp_gen\n.ends corvid_ramp\n")
    monkeypatch.setattr(channel, "TOP", str(top))
    with pytest.raises(channel.SimulationError):
        records_iramp.probe_top(str(tmp_path / "probe.spice"))


# ------------------------------------------------------------------ figures of a run
def _run_log(out, bench, point, text, name="run.log"):
    folder = os.path.join(out, "spec", bench, point)
    os.makedirs(folder)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


def test_figures_read_from_log(tmp_path):
    _run_log(str(tmp_path), "storage", "tt", "noise\nstep_residual_lsb = 0.0139\ntrack_ns = 34.4\n")
    found = records_tables.figures(str(tmp_path), "storage", "tt",
                                   ["step_residual_lsb", "track_ns"])
    assert found == {"step_residual_lsb": 0.0139, "track_ns": 34.4}


def test_figure_printed_twice_fails(tmp_path):
    _run_log(str(tmp_path), "storage", "tt", "track_ns = 34.4\ntrack_ns = 35.0\n")
    with pytest.raises(records_tables.RecordError, match="printed twice"):
        records_tables.figures(str(tmp_path), "storage", "tt", ["track_ns"])


def test_missing_run_fails(tmp_path):
    with pytest.raises(records_tables.RecordError):
        records_tables.figures(str(tmp_path), "storage", "tt", ["track_ns"])


def test_missing_figure_fails(tmp_path):
    _run_log(str(tmp_path), "iramp_probe", "tt", "trim_code = 8\niramp_spread_pct = \n",
             name="command.log")
    with pytest.raises(records_tables.RecordError, match="no iramp_spread_pct"):
        records_tables.figures(str(tmp_path), "iramp_probe", "tt",
                               ["trim_code", "iramp_spread_pct"])


def test_table_not_written_without_runs(tmp_path):
    output = tmp_path / "iramp.md"
    status = records_tables.main(["iramp", str(output), f"iramp_probe={tmp_path}"])
    assert status == 1
    assert not output.exists()


def test_commit_of_the_runs(tmp_path):
    path = tmp_path / "runs.commit"
    path.write_text("255c71b\n")
    assert records_tables.commit(str(path)) == "255c71b"
    path.write_text("fatal: not a git repository\n")
    with pytest.raises(records_tables.RecordError):
        records_tables.commit(str(path))
    with pytest.raises(records_tables.RecordError):
        records_tables.commit(str(tmp_path / "none.commit"))


# ------------------------------------------------------------------ powered-down state
def test_powered_down_needs_both_rails():
    found = {"avdd_v": 3.63, "pwr_v": 1e-6, "pwr_b_v": 3.63}
    assert records_dvdd_absent.powered_down(found)
    assert not records_dvdd_absent.powered_down({**found, "pwr_v": 3.63, "pwr_b_v": 1e-6})
    assert not records_dvdd_absent.powered_down({**found, "pwr_b_v": 1.8})
