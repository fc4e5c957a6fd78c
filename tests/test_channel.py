# ==============================================================================
# test_channel.py : run log figures, supply mean, corner settings, shared runs
# ==============================================================================
import os
import types

import numpy as np
import pytest

from corvid_ramp import channel, linearity, noise
from corvid_ramp.waves import WaveError

COLUMNS = ["time", "v(xdut.ramp)", "v(xdut.vbp_cmp)", "v(xdut.rst)", "v(xdut.pwr)",
           "v(xdut.cmp0)", "v(xdut.cell0)", "i(vavdd)"]


def _log(folder, text):
    (folder / "run.log").write_text(text)
    return str(folder)


# ------------------------------------------------------------------ figures
def test_figures_are_read(tmp_path):
    folder = _log(tmp_path, "Note: run\ntime_points = 2715\n  fs_code8 = 1.007e0 \n")
    assert channel.figures(folder, ["time_points"]) == {"time_points": 2715.0,
                                                        "fs_code8": 1.007}


def test_cut_log_fails(tmp_path):
    folder = _log(tmp_path, "time_points = 2715\nfs_code8 = 1.0")
    with pytest.raises(channel.SimulationError, match="cut"):
        channel.figures(folder)


def test_duplicated_name_fails(tmp_path):
    folder = _log(tmp_path, "fs_code8 = 1.007\nfs_code8 = 0.0\n")
    with pytest.raises(channel.SimulationError, match="twice"):
        channel.figures(folder)


def test_nan_figure_fails(tmp_path):
    folder = _log(tmp_path, "fs_code8 = nan\n")
    with pytest.raises(channel.SimulationError, match="not finite"):
        channel.figures(folder)


def test_garbled_figure_fails(tmp_path):
    folder = _log(tmp_path, "fs_code8 = 1.0x7\n")
    with pytest.raises(channel.SimulationError, match="not a number"):
        channel.figures(folder)


def test_missing_figure_fails(tmp_path):
    folder = _log(tmp_path, "fs_code8 = 1.007\n")
    with pytest.raises(channel.SimulationError, match="no time_points"):
        channel.figures(folder, ["time_points"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(channel.SimulationError, match="missing"):
        channel.figures(str(tmp_path))


# ------------------------------------------------------------------ supply mean
def _analog(folder, time, current, comparator=None):
    """An analog.txt of the channel deck: the given avdd current and comparator 0 output."""
    if comparator is None:
        comparator = np.zeros_like(time)
    rows = [[t, 0.41, 2.0, 0.0, 3.3, value, 1.0, i]
            for t, value, i in zip(time, comparator, current)]
    text = " ".join(COLUMNS) + "\n" + "".join(
        " ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)
    (folder / "analog.txt").write_text(text)
    return channel.AnalogRun(str(folder), time[-1])


def test_supply_mean_is_positive_for_current_drawn(tmp_path):
    # ngspice gives a source delivering current a negative branch current
    time = np.linspace(0, 600e-9, 1201)
    run = _analog(tmp_path, time, np.full_like(time, -0.5e-3))
    assert run.mean_supply(100e-9, 200e-9) == pytest.approx(0.5e-3, rel=1e-9)


def test_supply_mean_keeps_to_its_window(tmp_path):
    # 1 mA before 300 ns, 3 mA after, on an uneven grid
    time = np.sort(np.concatenate([np.linspace(0, 600e-9, 601), np.linspace(290e-9, 310e-9, 401)]))
    time = np.unique(time)
    current = np.where(time < 300e-9, -1e-3, -3e-3)
    run = _analog(tmp_path, time, current)
    assert run.mean_supply(100e-9, 280e-9) == pytest.approx(1e-3, rel=1e-6)
    assert run.mean_supply(320e-9, 500e-9) == pytest.approx(3e-3, rel=1e-6)
    assert run.mean_supply(200e-9, 400e-9) == pytest.approx(2e-3, rel=0.01)


def test_supply_mean_refuses_a_flat_supply(tmp_path):
    # a dead channel would pass the active power row with 0 mW
    time = np.linspace(0, 600e-9, 1201)
    run = _analog(tmp_path, time, np.zeros_like(time))
    with pytest.raises(WaveError, match="avdd delivers"):
        run.mean_supply(100e-9, 400e-9)


def test_supply_mean_refuses_an_empty_window(tmp_path):
    time = np.linspace(0, 600e-9, 61)
    run = _analog(tmp_path, time, np.full_like(time, -1e-3))
    with pytest.raises(WaveError):
        run.mean_supply(100e-9, 120e-9)


# ------------------------------------------------------------------ comparator 0 firing
def _comparator(folder, time, output):
    return _analog(folder, time, np.full_like(time, -1e-3), output)


def test_firing_skips_a_glitch_before_the_count(tmp_path):
    # a power-up glitch at 30 ns, the decision at 400 ns
    time = np.linspace(0, 600e-9, 6001)
    output = np.where((time > 30e-9) & (time < 32e-9), 1.2, 0.0)
    output = np.where(time > 400e-9, 1.2, output)
    run = _comparator(tmp_path, time, output)
    assert run.first_fire(0.6, 263e-9) == pytest.approx(400e-9, abs=0.2e-9)


def test_firing_refuses_a_comparator_high_when_the_count_opens(tmp_path):
    time = np.linspace(0, 600e-9, 6001)
    run = _comparator(tmp_path, time, np.where(time > 100e-9, 1.2, 0.0))
    with pytest.raises(WaveError, match="high at"):
        run.first_fire(0.6, 263e-9)


def test_firing_refuses_a_comparator_that_never_rises(tmp_path):
    time = np.linspace(0, 600e-9, 6001)
    run = _comparator(tmp_path, time, np.zeros_like(time))
    with pytest.raises(WaveError, match="never rose"):
        run.first_fire(0.6, 263e-9)


# ------------------------------------------------------------------ ramp linearity
def test_levels_run_with_an_unfired_cell_is_refused():
    read = np.array([5 + 16 * cell for cell in range(15)] + [255])
    fired = [True] * 15 + [False]
    assert linearity.missed_cells(read, fired) == [15]
    assert linearity.missed_cells(read[:15].tolist() + [250], [True] * 16) == []


# ------------------------------------------------------------------ noise
def test_noise_part_at_zero_is_refused():
    found = {name: 0.1 for name in noise.FIGURES}
    assert noise.checked(found) is found
    found["comparator_noise_mv"] = 0.0
    with pytest.raises(channel.SimulationError, match="comparator_noise_mv"):
        noise.checked(found)


# ------------------------------------------------------------------ corner
def _environment(tmp_path, **extra):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_VDD": "3.3", "SIGNOFF_DVDD": "1.2"}
    environ.update(extra)
    return {name: value for name, value in environ.items() if value is not None}


def test_corner_reads_its_supplies(tmp_path):
    corner = channel.Corner(_environment(tmp_path, SIGNOFF_DVDD="1.08"))
    assert corner.threshold == pytest.approx(0.54)
    assert corner.seed is None


def test_corner_without_dvdd_fails(tmp_path):
    with pytest.raises(channel.SimulationError, match="SIGNOFF_DVDD"):
        channel.Corner(_environment(tmp_path, SIGNOFF_DVDD=None))


def test_job_count_is_bounded(tmp_path):
    assert channel.Corner(_environment(tmp_path, CORVID_JOBS="2")).jobs == 2
    for wrong in ("0", "5", "two"):
        with pytest.raises(channel.SimulationError, match="CORVID_JOBS"):
            channel.Corner(_environment(tmp_path, CORVID_JOBS=wrong))


def test_failed_task_is_raised_after_the_others(tmp_path):
    corner = channel.Corner(_environment(tmp_path, CORVID_JOBS="2"))
    finished = []

    def task(number):
        if number == 1:
            raise channel.SimulationError("task 1 failed")
        finished.append(number)
        return number

    with pytest.raises(channel.SimulationError, match="task 1"):
        channel.run_all(corner, [(task, (number,)) for number in range(4)])
    assert sorted(finished) == [0, 2, 3]
    assert channel.run_all(corner, [(task, (number,)) for number in (3, 0, 2)]) == [3, 0, 2]


def test_fallback_of_a_failed_operating_point_voids_a_run():
    assert channel.FAILURES.search("Note: Transient op started")
    assert channel.FAILURES.search("Warning: source stepping failed")
    assert channel.FAILURES.search("Error: singular matrix:  check node xdut.xramp.comp")
    assert not channel.FAILURES.search("Warning: Dynamic gmin stepping failed")
    assert not channel.FAILURES.search("Note: Dynamic gmin stepping completed")


# ------------------------------------------------------------------ runs shared in one sign-off run
FAKE_NGSPICE = """#!/bin/sh
# stands in for ngspice: counts its runs and writes a log and an output file
echo run >> "$FAKE_COUNT"
[ -n "$FAKE_FAIL" ] && { echo "Error: fake failure"; exit 1; }
echo "figure = 1.5"
echo "output of $(pwd)" > analog.txt
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    count = tmp_path / "count"
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_COUNT", str(count))
    monkeypatch.delenv("FAKE_FAIL", raising=False)
    return lambda: len(count.read_text().split()) if count.exists() else 0


def _bench(tmp_path, bench, netlist_text="R1 a 0 1k\n", header_text="* corner\n.temp 27\n",
           under="run/spec"):
    folder = tmp_path / under / bench / "tt"
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(header_text)
    netlist = folder / "cells.spice"
    netlist.write_text(f"* The cells of bench {bench}\n" + netlist_text)
    return types.SimpleNamespace(folder=str(folder), header=str(header), netlist=str(netlist))


def _template(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title line\n.param level = 0\n.control\nrun\n.endc\n.end\n")
    return str(template)


def test_identical_run_of_another_bench_is_taken_from_the_store(tmp_path, fake_ngspice):
    template = _template(tmp_path)
    first = channel.simulate(_bench(tmp_path, "conversion"), "levels", {}, template, logic=None)
    second = channel.simulate(_bench(tmp_path, "ramp_linearity"), "levels", {}, template,
                              logic=None)
    assert fake_ngspice() == 1
    assert "figure = 1.5" in open(os.path.join(second, "run.log")).read()
    assert open(os.path.join(second, "analog.txt")).read() == f"output of {first}\n"
    assert open(os.path.join(second, "taken_from")).read().strip() == first


def test_other_leaves_parameters_or_corner_are_simulated(tmp_path, fake_ngspice):
    template = _template(tmp_path)
    channel.simulate(_bench(tmp_path, "a"), "levels", {}, template, logic=None)
    channel.simulate(_bench(tmp_path, "b", netlist_text="R1 a 0 2k\n"), "levels", {}, template,
                     logic=None)
    channel.simulate(_bench(tmp_path, "c"), "levels", {"level": 1}, template, logic=None)
    channel.simulate(_bench(tmp_path, "d", header_text="* corner\n.temp 125\n"), "levels", {},
                     template, logic=None)
    assert fake_ngspice() == 4


def test_runs_outside_a_sign_off_run_are_never_shared(tmp_path, fake_ngspice):
    template = _template(tmp_path)
    channel.simulate(_bench(tmp_path, "a", under="loose"), "levels", {}, template, logic=None)
    channel.simulate(_bench(tmp_path, "b", under="loose"), "levels", {}, template, logic=None)
    assert fake_ngspice() == 2


def test_failed_run_is_not_stored(tmp_path, fake_ngspice, monkeypatch):
    template = _template(tmp_path)
    monkeypatch.setenv("FAKE_FAIL", "1")
    with pytest.raises(channel.SimulationError, match="fake failure"):
        channel.simulate(_bench(tmp_path, "a"), "levels", {}, template, logic=None)
    monkeypatch.delenv("FAKE_FAIL")
    channel.simulate(_bench(tmp_path, "b"), "levels", {}, template, logic=None)
    assert fake_ngspice() == 2


def test_taken_runs_are_counted_apart():
    channel.LEDGER[:] = [("search", 30.0, False), ("levels", 0.0, True)]
    try:
        lines = channel.cpu_report()
    finally:
        channel.LEDGER.clear()
    assert "cpu_s_search = 30.0" in lines
    assert "taken_levels = 1" in lines
    assert "channel_runs = 1" in lines and "channel_runs_taken = 1" in lines
