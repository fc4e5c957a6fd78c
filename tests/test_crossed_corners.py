# ==============================================================================
# test_crossed_corners.py : rows that the crossings record judges
# ==============================================================================
import os

from corvid_ramp import crossed_corners, limits

CASES = os.path.join(os.path.dirname(__file__), "cases", "crossings")


def test_every_row_of_the_trim_bench_is_judged():
    judged = {name for name, *_ in crossed_corners.judged_rows()[0]}
    trim_rows = {row.name for row in limits.rows().values()
                 if row.figure.startswith("trim.") and not row.at}
    assert {"trim_largest_step", "trim_reach", "trim_full_scale"} <= trim_rows
    assert trim_rows <= judged


def test_configuration_carries_the_limits_of_the_specification():
    text = crossed_corners.config_text()
    step = limits.row("trim_largest_step")
    assert f'name = "trim_largest_step"\nfigure = "{step.figure}"\nmax = {step.high:g}' in text
    reach = limits.row("trim_reach")
    assert f'name = "trim_reach"\nfigure = "{reach.figure}"\nmin = {reach.low:g}' in text


def _sim_folder(tmp_path, table):
    os.makedirs(tmp_path / "spec")
    with open(os.path.join(CASES, table)) as source:
        (tmp_path / "spec" / "table.md").write_text(source.read())
    return str(tmp_path)


def test_a_sim_without_its_table_is_missed(tmp_path):
    assert crossed_corners.table_misses(str(tmp_path)) == ["no table"]


def test_a_step_above_its_limit_is_recorded_as_missed(tmp_path):
    misses = crossed_corners.table_misses(_sim_folder(tmp_path, "table_step_missed.md"))
    assert misses == ["trim_largest_step (missed by 0.054)"]

    values = {"untrimmed_error_pct": "-0.3", "trim_code": "3", "fs_error_pct": "1.2012",
              "largest_step_pct": "4.054", "reach_pct": "26.1",
              "standin_difference_pct": "0.25"}
    point = ("trim", "ff_wcs", 3.63, 1.32, True)
    lines, failures = crossed_corners.record_lines([(point, 1, {-40.0: values, 125.0: values},
                                                     misses)])
    assert failures == 1
    assert any(line.startswith("| ff_wcs | 3.63 | -40 |") and "trim_largest_step" in line
               for line in lines)
    summary = [line for line in lines if line.startswith("| trim_largest_step |")]
    assert summary == ["| trim_largest_step | at most 4 % | 2 | 1 | 1 | 4.054 "
                       "| ff_wcs, 3.63 V, -40 C |"]


def test_figures_are_read_with_the_one_parser(tmp_path):
    run = tmp_path / "spec" / "startup" / "ss_wcs_temp_-40"
    run.mkdir(parents=True)
    (run / "run.log").write_text("trip = 1e-7 targ= 2e-7\nstart_ns = 93.8\niramp_ua = 4.83\n"
                                 "other = word\n")
    twice = tmp_path / "spec" / "startup" / "ss_wcs_temp_125"
    twice.mkdir(parents=True)
    (twice / "run.log").write_text("start_ns = 93.8\nstart_ns = 95.1\niramp_ua = 4.83\n")
    found = crossed_corners.read_folder(str(tmp_path), "startup")
    assert found[-40.0] == {"start_ns": "93.8", "iramp_ua": "4.83"}
    assert found[125.0] == {}


def test_crossings_simulate_with_the_channel_settings():
    # the decks read the count window and LSB from the [spice] include
    text = crossed_corners.config_text()
    assert 'include = ["build/design.spice"]' in text
    assert 'options = "method=gear reltol=1e-4"' in text


def test_committed_crossings_configuration_is_the_generated_one():
    with open(os.path.join(crossed_corners.ROOT, crossed_corners.CONFIG)) as handle:
        assert handle.read() == crossed_corners.config_text() + "\n"


def test_conversion_at_code_0_is_read_without_its_trim_low_figure(tmp_path):
    # at code 0 there is no code below, so the bench prints no trim-low figure
    run = tmp_path / "spec" / "conversion" / "ff_bcs_dvdd_1.32_temp_-40.0_vdd_3.63"
    run.mkdir(parents=True)
    (run / "command.log").write_text("trim_code = 0\ncells_converted = 16\nclearance_low_lsb = 3\n"
                                     "clearance_high_lsb = 2\ncode_error_lsb = 0.45\n")
    found = crossed_corners.read_folder(str(tmp_path), "conversion")
    assert found[-40.0]["code_error_lsb"] == "0.45"
    assert "cells_converted_trim_low" not in found[-40.0]
    point = ("conversion", "ff_bcs", 3.63)
    lines, failures = crossed_corners.record_lines(
        [(point, 1, found, ["cells_converted_trim_low (not measured)"])])
    row = [line for line in lines if line.startswith("| ff_bcs | 3.63 | -40 |")]
    assert row and "not printed" in row[0] and "failed" not in row[0]
    assert failures == 1


def test_conversion_without_its_code_error_is_failed(tmp_path):
    run = tmp_path / "spec" / "conversion" / "ff_bcs_dvdd_1.32_temp_-40.0_vdd_3.63"
    run.mkdir(parents=True)
    (run / "command.log").write_text("trim_code = 0\ncells_converted = 16\n")
    found = crossed_corners.read_folder(str(tmp_path), "conversion")
    lines, _ = crossed_corners.record_lines([(("conversion", "ff_bcs", 3.63), 1, found, [])])
    assert any("failed (exit 1" in line for line in lines)
