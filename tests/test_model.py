# ==============================================================================
# test_model.py : model bench, model runs and model records
# ==============================================================================
import numpy as np
import pytest

from corvid_ramp import codes, design, model, model_records, verilated
from corvid_ramp.waves import WaveError

PERIOD_NS = 1.25


# ------------------------------------------------------------------ ramp figures
def released_ramp(start=0.45, slope=3.1e-3, lag=6e-9, release=model.RELEASE_EDGE):
    """A ramp held at start, then following its line with a first-order lag."""
    time = np.arange(0, 700e-9, 0.2e-9)
    since = np.clip(time - release, 0, None)
    ramp = start + slope * 1e9 * (since - lag * (1 - np.exp(-since / lag)))
    return time, ramp


def test_ramp_figures_recover_start_lag_and_slope():
    time, ramp = released_ramp(start=0.4512, slope=3.05e-3, lag=6e-9)
    offset, lag_ns, slope = model.ramp_figures(time, ramp, 0.45)
    assert offset == pytest.approx(1.2e-3, abs=1e-5)
    assert lag_ns == pytest.approx(6.0, abs=0.05)
    assert slope == pytest.approx(3.05e-3, rel=1e-4)


def test_ramp_moving_before_release_fails():
    time, ramp = released_ramp()
    ramp = ramp + np.where(time < model.RELEASE_EDGE, 0.5e-3 * time / 10e-9 % 2e-3, 0)
    with pytest.raises(WaveError, match="before the release"):
        model.ramp_figures(time, ramp, 0.45)


def test_flat_ramp_fails():
    time = np.arange(0, 700e-9, 0.2e-9)
    with pytest.raises(WaveError):
        model.ramp_figures(time, np.full(time.size, 0.45), 0.45)


# ------------------------------------------------------------------ comparator figures
def comparator_inputs(offset_mv=2.0, hysteresis_mv=55.0, delay_ns=10.0):
    trips = {"offset_mv": offset_mv, "hysteresis_mv": hysteresis_mv}
    delays = {f"delay_ns_{tag}": delay_ns + 0.01 * index
              for index, tag in enumerate(model.DELAY_TAGS)}
    delays.update({f"cell_shift_mv_{tag}": 3.0 + index
                   for index, tag in enumerate(model.SHIFT_TAGS)})
    return trips, delays


def test_comparator_delay_loses_the_trip_time():
    trips, delays = comparator_inputs(offset_mv=3.125)
    found = model.comparator_figures(trips, delays, slope=3.125e6)
    # 3.125 mV at 3.125 mV/ns is 1 ns of the measured delay
    assert found["delay_ns_0"] == pytest.approx(9.0)
    assert found["delay_ns_4"] == pytest.approx(9.04)
    assert found["offset_v"] == pytest.approx(3.125e-3)
    assert found["hysteresis_v"] == pytest.approx(55e-3)
    assert found["cell_shift"][1] == pytest.approx([3e-3, 4e-3, 5e-3])


def test_negative_hysteresis_fails():
    trips, delays = comparator_inputs(hysteresis_mv=-1.0)
    with pytest.raises(WaveError, match="negative"):
        model.comparator_figures(trips, delays)


def test_delay_outside_its_window_fails():
    trips, delays = comparator_inputs(offset_mv=40.0)
    with pytest.raises(WaveError, match="outside"):
        model.comparator_figures(trips, delays, slope=3.125e6)


# ------------------------------------------------------------------ tables
def test_slope_table_scales_every_code_by_the_real_load():
    scales = [0.9, 1.0, 1.1]
    slopes = model.slope_table(scales, 1.02 / model.COUNT_NS, 1)
    assert [slope * model.COUNT_NS for slope in slopes] == pytest.approx([0.918, 1.02, 1.122])
    assert model.nearest_code(slopes) == 1


def test_held_table_adds_the_shift_at_the_decision():
    table = model.held_table(([0.5, 1.0, 1.5], [0.010, 0.015, 0.020]),
                             ([0.5, 1.5], [0.002, 0.006]))
    assert table["held_shift_v_0"] == pytest.approx(0.012)
    assert table["held_shift_v_1"] == pytest.approx(0.019)
    assert table["held_shift_v_2"] == pytest.approx(0.026)


def test_centre_is_where_the_code_falls_through_127_5():
    grid = np.linspace(0.44, 0.46, 5)
    assert model.centre_of(grid, np.array([130, 129, 127, 126, 125])) == pytest.approx(0.4475)


def test_centre_outside_the_grid_fails():
    with pytest.raises(WaveError):
        model.centre_of(np.linspace(0.44, 0.46, 3), np.array([125, 124, 123]))
    with pytest.raises(WaveError):
        model.centre_of(np.linspace(0.44, 0.46, 4), np.array([130, 126, 129, 125]))


def test_agreement_is_the_largest_difference_either_way():
    model_codes = np.arange(codes.CELLS) * 16
    transistor_codes = model_codes.copy()
    transistor_codes[3] += 2
    transistor_codes[9] -= 1
    assert model.agreement(model_codes, transistor_codes) == 2
    assert model.agreement(transistor_codes, model_codes) == 2
    with pytest.raises(ValueError):
        model.agreement(model_codes[:15], transistor_codes[:15])


# ------------------------------------------------------------------ model output
def result_line(number, words, fired=0xFFFF):
    return f"result {number} " + " ".join(f"{word:02x}" for word in words) + f" {fired:04x}"


def test_results_decode_gray_and_fired_bits():
    binary = [0, 1, 2, 3, 127, 128, 200, 255] * 2
    words = [codes.binary_to_gray(value) for value in binary]
    text = result_line(0, words, 0x8001) + "\nconversions 1\n"
    (found, fired), = model.parse_results(text, 1)
    assert found.tolist() == binary
    assert fired[0] and fired[15] and not fired[1:15].any()


def test_cut_model_output_fails():
    line = result_line(0, [1] * codes.CELLS)
    with pytest.raises(WaveError, match="count"):
        model.parse_results(line + "\n", 1)
    with pytest.raises(WaveError, match="results"):
        model.parse_results(line + "\nconversions 2\n", 2)
    with pytest.raises(WaveError, match="garbled"):
        model.parse_results(line[:-6] + "\nconversions 1\n", 1)


# ------------------------------------------------------------------ records
def test_ideal_quantiser_has_no_dnl_or_inl():
    sweep = np.arange(0.49, 1.51, design.LSB_VOLTS / 16)
    gain, intercept = design.COUNTS, -design.COUNTS * design.INPUT_LOW
    table = np.clip(np.floor(gain * sweep + intercept + 0.5), 0, 255).astype(int)
    table = np.repeat(table[:, None], 2, axis=1)
    edges = model_records.transitions(sweep, table)
    dnl, inl = model_records.linearity(edges, [0.0, 0.0], gain, intercept)
    inside = slice(2, 254)
    assert np.nanmax(np.abs(dnl[inside])) < 1 / 16 + 1e-9
    assert np.nanmax(np.abs(inl[inside])) < 1 / 16 + 1e-9


def test_offset_and_bow_show_in_inl():
    sweep = np.arange(0.49, 1.51, design.LSB_VOLTS / 16)
    gain, intercept = design.COUNTS, -design.COUNTS * design.INPUT_LOW
    bow = 2.0 * (1 - ((sweep - 1.0) / 0.5) ** 2)
    straight = np.floor(gain * sweep + intercept + 0.5)
    table = np.stack([np.clip(straight + 3, 0, 255), np.clip(np.floor(gain * sweep + intercept
                                                                      + 0.5 + bow), 0, 255)],
                     axis=1).astype(int)
    edges = model_records.transitions(sweep, table)
    _, inl = model_records.linearity(edges, [0.0, 0.0], gain, intercept)
    # cell 0 reads 3 codes high, so its edges come 3 LSB early
    assert np.nanmedian(inl[2:254, 0]) == pytest.approx(-3, abs=0.1)
    assert np.nanmin(inl[2:254, 1]) == pytest.approx(-2, abs=0.15)
    _, corrected = model_records.linearity(edges, [3.0, 0.0], gain, intercept)
    assert np.nanmax(np.abs(corrected[2:254, 0])) < 0.1


def test_falling_transfer_fails():
    with pytest.raises(WaveError, match="falls"):
        model_records.transitions(np.array([0.5, 0.6, 0.7]), np.array([[3], [5], [4]]))


# ------------------------------------------------------------------ the model itself
@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_build")
    return verilated.build(str(folder), "model_run", [model.RUNNER, *verilated.MODEL]), folder


def ideal_parameters(path, offset=0.0, delay=2.0):
    """A ramp of exactly 1 V over the count, no lag to speak of, no held step."""
    values = {f"slope_v_per_ns_{code}": 1.0 / model.COUNT_NS * 1.04 ** (code - 8)
              for code in range(16)}
    values.update({"start_offset_v": 0.0, "lag_ns": 0.01, "fall_delay_ns": delay,
                   "hysteresis_v": 0.05})
    values.update({f"delay_ns_{index}": delay for index in range(5)})
    values.update({f"offset_v_{cell}": offset for cell in range(codes.CELLS)})
    model.write_parameters(path, values)


def expected_codes(levels, vramp0, delay, offset=0.0):
    """Codes of the ideal parameters, counted from the model's own sequence.

    The ramp is released when ramp_rst falls (the first edge of run-up) and
    the count opens 32 cycles later with Gray 0 on the bus; the capture of a
    decision at t takes the bus of the last clock edge before it.
    """
    slope = 1.0 / model.COUNT_NS
    fire = (np.asarray(levels) + offset - vramp0) / slope + delay
    return np.floor(fire / PERIOD_NS - 32).astype(int) + 1


def test_model_converts_an_ideal_ramp_as_its_equations_say(model_binary, tmp_path):
    binary, _ = model_binary
    parameters = str(tmp_path / "parameters.txt")
    ideal_parameters(parameters, delay=2.0)
    levels = 0.5117 + 0.0625 * np.arange(codes.CELLS)
    instance = model.Model(binary, parameters, str(tmp_path))
    found, fired = instance.convert([(8, 0.40, levels)])[0]
    assert fired.all()
    expected = np.clip(expected_codes(levels, 0.40, 2.0), 0, 255)
    assert np.max(np.abs(found - expected)) <= 1
    assert np.all(np.diff(found) > 0)


def test_model_offset_moves_codes_by_its_size(model_binary, tmp_path):
    binary, _ = model_binary
    plain, shifted = str(tmp_path / "plain.txt"), str(tmp_path / "shifted.txt")
    ideal_parameters(plain)
    ideal_parameters(shifted, offset=10 * design.LSB_VOLTS)
    levels = 0.6 + 0.05 * np.arange(codes.CELLS)
    base = model.Model(binary, plain, str(tmp_path)).convert([(8, 0.40, levels)])[0][0]
    moved = model.Model(binary, shifted, str(tmp_path)).convert([(8, 0.40, levels)])[0][0]
    assert np.all(moved - base == 10)


def test_unknown_parameter_stops_the_model(model_binary, tmp_path):
    binary, _ = model_binary
    parameters = tmp_path / "parameters.txt"
    parameters.write_text("slope_v_per_ns_16 0.003\n")
    instance = model.Model(binary, str(parameters), str(tmp_path))
    with pytest.raises(Exception, match="unknown parameter"):
        instance.convert([(8, 0.45, [1.0] * codes.CELLS)])
