# ==============================================================================
# model.py : real-number model from block runs, against the transistors
# ==============================================================================
"""Command bench `model` at one corner.

The parameters of model/corvid_analog.sv come from block runs at the corner:
the trim sweep on the stand-in load gives the slope of every code, the ramp
at the chosen code on its real load (released through its shifter) gives the
start level, the lag and the stand-in's difference, the comparator decks give
offset, hysteresis, delay and the cell shift at the decision, and the storage
deck gives the held step. The model then picks the trim code nearest 1 V and
the vramp0 at which a 1.0 V cell reads 127.5, and the model and the channel's
transistors convert the sixteen levels with that setting.
"""
import os
import re
import sys

import numpy as np

from . import channel, codes, conversion, rampfit, trim, verilated
from .waves import WaveError, read_wrdata

RAMP_DECK = os.path.join(channel.ROOT, "benches", "model_ramp.sp")
TRIP_DECK = os.path.join(channel.ROOT, "benches", "model_comparator.sp")
DELAY_DECK = os.path.join(channel.ROOT, "benches", "comparator_delay.sp")
STORAGE_DECK = os.path.join(channel.ROOT, "benches", "storage.sp")
RUNNER = os.path.join(channel.ROOT, "model", "model_run.sv")

# the setting of the conversion bench, so the model is judged where the channel is used
LEVELS = conversion.LEVELS
SEARCH_VRAMP0 = conversion.SEARCH_VRAMP0
CENTRE_LEVEL = conversion.SEARCH_LEVEL
CENTRE_CODE = conversion.CENTRE_CODE
# ramp_rst leaves the logic at this time in benches/model_ramp.sp
RELEASE_EDGE = channel.deck_params(RAMP_DECK, ["trel"])["trel"]
# the ramp of benches/comparator_delay.sp
_DELAY_RAMP = channel.deck_params(DELAY_DECK, ["ramp_low", "ramp_high", "ramp_start", "ramp_end"])
DELAY_DECK_SLOPE = ((_DELAY_RAMP["ramp_high"] - _DELAY_RAMP["ramp_low"])
                    / (_DELAY_RAMP["ramp_end"] - _DELAY_RAMP["ramp_start"]))
DELAY_TAGS = ["0p50", "0p75", "1p00", "1p25", "1p50"]
SHIFT_TAGS = ["0p50", "1p00", "1p50"]
STEP_TAGS = ["0p5", "0p6", "0p7", "0p8", "0p9", "1p0", "1p1", "1p2", "1p3", "1p4", "1p5"]
# vramp0 grid of the centring, in LSB about the first estimate
CENTRE_SPAN = 1.5
CENTRE_POINTS = 49


def level_of(tag):
    return float(tag.replace("p", "."))


# ------------------------------------------------------------------ block runs
def ramp_run(corner, code, vramp0=SEARCH_VRAMP0):
    """Start offset, lag and slope of the ramp at one code on its real load."""
    params = {"trim_code": str(code), "vramp0_level": f"{vramp0:.6f}"}
    params.update({f"vin{cell}_level": f"{level:.6f}" for cell, level in enumerate(LEVELS)})
    folder = channel.simulate(corner, f"ramp_code{code}", params, RAMP_DECK, logic=None)
    wave = read_wrdata(os.path.join(folder, "ramp.txt"), ["time", "v(ramp)"], until=600e-9)
    return ramp_figures(wave["time"], wave["v(ramp)"], vramp0)


def ramp_figures(time, ramp, vramp0, release=RELEASE_EDGE):
    """(start offset in V, lag in ns, slope in V/ns) of one released ramp.

    The start level is the mean over the 20 ns before the release edge, which
    must be flat within 1 mV; the lag is the time from the edge to where the
    line fitted over 0.5 to 1.5 V meets that level.
    """
    time = np.asarray(time, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    before = (time >= release - 20e-9) & (time <= release)
    if before.sum() < 5:
        raise WaveError(f"only {before.sum()} samples before the release")
    if np.ptp(ramp[before]) > 1e-3:
        raise WaveError(f"ramp moves {np.ptp(ramp[before]) * 1e3:.2f} mV before the release")
    start = float(ramp[before].mean())
    slope, intercept, _ = rampfit.fit(time, ramp, release)
    lag = (start - intercept) / slope - release
    if not 0 < lag < 40e-9:
        raise WaveError(f"ramp lag {lag * 1e9:.2f} ns is outside 0 to 40 ns")
    return start - vramp0, lag * 1e9, slope * 1e-9


def comparator_runs(corner):
    """Offset, hysteresis, delay table and cell shift of one comparator."""
    trips = channel.figures(channel.simulate(corner, "comparator_trips", {}, TRIP_DECK, logic=None),
                            ["offset_mv", "hysteresis_mv"])
    delays = channel.figures(channel.simulate(corner, "comparator_delay", {}, DELAY_DECK,
                                              logic=None),
                             [f"delay_ns_{tag}" for tag in DELAY_TAGS]
                             + [f"cell_shift_mv_{tag}" for tag in SHIFT_TAGS])
    return comparator_figures(trips, delays)


def comparator_figures(trips, delays, slope=DELAY_DECK_SLOPE):
    """Model parameters of the comparator from the two decks' figures.

    The delay deck times the output from the ramp meeting the cell, so the
    time the ramp takes from the cell to the upward trip (the offset) is
    taken off each delay.
    """
    offset = trips["offset_mv"] * 1e-3
    hysteresis = trips["hysteresis_mv"] * 1e-3
    if hysteresis < 0:
        raise WaveError(f"hysteresis {hysteresis * 1e3:.3f} mV is negative")
    trip_time = offset / slope * 1e9
    found = {"offset_v": offset, "hysteresis_v": hysteresis}
    for index, tag in enumerate(DELAY_TAGS):
        delay = delays[f"delay_ns_{tag}"] - trip_time
        if not 0 < delay < 20:
            raise WaveError(f"decision delay {delay:.3f} ns at {tag} V is outside 0 to 20 ns")
        found[f"delay_level_v_{index}"] = level_of(tag)
        found[f"delay_ns_{index}"] = delay
    found["fall_delay_ns"] = found[f"delay_ns_{DELAY_TAGS.index('1p00')}"]
    found["cell_shift"] = ([level_of(tag) for tag in SHIFT_TAGS],
                           [delays[f"cell_shift_mv_{tag}"] * 1e-3 for tag in SHIFT_TAGS])
    return found


def storage_run(corner):
    """Held step (held cell less vin) at 0.5 to 1.5 V through the real shifter."""
    printed = channel.figures(channel.simulate(corner, "storage", {}, STORAGE_DECK, logic=None),
                              [f"step_mv_{tag}" for tag in STEP_TAGS])
    return [level_of(tag) for tag in STEP_TAGS], [printed[f"step_mv_{tag}"] * 1e-3
                                                  for tag in STEP_TAGS]


def held_table(step, shift):
    """Held step plus the cell shift at the decision, on the step's levels."""
    levels, steps = step
    shift_levels, shifts = shift
    total = np.asarray(steps) + np.interp(levels, shift_levels, shifts)
    return {**{f"held_level_v_{index}": level for index, level in enumerate(levels)},
            **{f"held_shift_v_{index}": value for index, value in enumerate(total)}}


# ------------------------------------------------------------------ parameters
COUNT_NS = channel.COUNTS * channel.CLOCK_PERIOD * 1e9


def slope_table(scales, loaded_slope, code):
    """Slope in V/ns of every code: the sweep's, scaled by the real load at one code."""
    ratio = loaded_slope * COUNT_NS / scales[code]
    return [scale * ratio / COUNT_NS for scale in scales]


def nearest_code(slopes):
    return int(np.argmin([abs(slope * COUNT_NS - 1) for slope in slopes]))


def write_parameters(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} {value:.9g}\n")


# ------------------------------------------------------------------ model runs
RESULT = re.compile(r"^result (\d+)((?: [0-9a-f]{2}){16}) ([0-9a-f]{4})$")


def parse_results(text, expected):
    """Binary codes and fired bits of each conversion that model_run printed.

    The output must hold exactly `expected` result lines in order and end
    with the count line, so a run cut short fails.
    """
    results = []
    count = None
    for line in text.splitlines():
        if line.startswith("result"):
            match = RESULT.match(line.strip())
            if not match:
                raise WaveError(f"garbled model line {line!r}")
            if int(match.group(1)) != len(results):
                raise WaveError(f"model result {match.group(1)} out of order")
            words = [int(word, 16) for word in match.group(2).split()]
            fired_bits = int(match.group(3), 16)
            results.append((np.array([codes.gray_to_binary(word) for word in words]),
                            np.array([bool(fired_bits >> cell & 1) for cell in range(codes.CELLS)])))
        elif line.startswith("conversions "):
            count = int(line.split()[1])
    if count is None:
        raise WaveError("model output has no conversion count")
    if count != expected or len(results) != expected:
        raise WaveError(f"model gave {len(results)} results of {expected}")
    return results


class Model:
    """A built model_run binary with one parameter file."""

    def __init__(self, binary, parameters, folder):
        self.binary = binary
        self.parameters = parameters
        self.folder = folder
        self.runs = 0

    def convert(self, settings):
        """Codes and fired bits for each (trim, vramp0, levels) in settings."""
        path = os.path.join(self.folder, f"conversions{self.runs}.txt")
        with open(path, "w") as handle:
            for code, vramp0, levels in settings:
                handle.write(f"{code} {vramp0:.7f} " + " ".join(f"{level:.7f}" for level in levels)
                             + "\n")
        output = verilated.run(self.binary, [f"+parameters={self.parameters}",
                                             f"+conversions={path}"],
                               self.folder, f"model_run{self.runs}")
        self.runs += 1
        return parse_results(output, len(settings))

    def centre(self, code, lsb):
        """vramp0 at which a 1.0 V cell sits on the step from code 127 to 128."""
        first = self.convert([(code, SEARCH_VRAMP0, [CENTRE_LEVEL] * codes.CELLS)])[0][0]
        estimate = SEARCH_VRAMP0 + (first.mean() - CENTRE_CODE) * lsb
        grid = estimate + lsb * np.linspace(-CENTRE_SPAN, CENTRE_SPAN, CENTRE_POINTS)
        results = self.convert([(code, value, [CENTRE_LEVEL] * codes.CELLS) for value in grid])
        means = np.array([result[0].mean() for result in results])
        return centre_of(grid, means)


def centre_of(grid, means, target=CENTRE_CODE):
    """vramp0 where the mean code falls through target, between grid points.

    The code falls as vramp0 rises; the grid must hold the crossing once.
    """
    above = means > target
    if not above[0] or above[-1]:
        raise WaveError(f"centring grid reads {means[0]:.2f} to {means[-1]:.2f}, "
                        f"not across {target}")
    edge = int(np.nonzero(~above)[0][0])
    if above[edge:].any():
        raise WaveError("the code does not fall once across the centring grid")
    return float((grid[edge - 1] + grid[edge]) / 2)


# ------------------------------------------------------------------ bench
def agreement(model_codes, transistor_codes):
    """Largest code difference between the model and the transistors."""
    model_codes = np.asarray(model_codes)
    transistor_codes = np.asarray(transistor_codes)
    if model_codes.shape != (codes.CELLS,) or transistor_codes.shape != (codes.CELLS,):
        raise ValueError("agreement needs one code per cell from each")
    return int(np.max(np.abs(model_codes - transistor_codes)))


def main():
    corner = channel.Corner()

    def build():
        return verilated.build(corner.folder, "model_run", [RUNNER, *verilated.MODEL])

    sweep, comparator, storage, binary = channel.run_all(corner, [
        (trim.sweep, (corner, "sweep")),
        (comparator_runs, (corner,)),
        (storage_run, (corner,)),
        (build, ())])
    scales, sweep_code = sweep
    start_offset, lag, loaded_slope = ramp_run(corner, sweep_code)
    slopes = slope_table(scales, loaded_slope, sweep_code)
    code = nearest_code(slopes)

    values = {f"slope_v_per_ns_{index}": slope for index, slope in enumerate(slopes)}
    values.update({"start_offset_v": start_offset, "lag_ns": lag})
    values.update({name: value for name, value in comparator.items()
                   if name not in ("offset_v", "cell_shift")})
    values.update({f"offset_v_{cell}": comparator["offset_v"] for cell in range(codes.CELLS)})
    values.update(held_table(storage, comparator["cell_shift"]))
    parameters = os.path.join(corner.folder, "model_parameters.txt")
    write_parameters(parameters, values)

    model = Model(binary, parameters, corner.folder)
    full_scale = slopes[code] * COUNT_NS
    vramp0 = model.centre(code, full_scale / channel.COUNTS)
    model_codes, model_fired = model.convert([(code, vramp0, LEVELS)])[0]
    run = channel.convert(corner, "levels", LEVELS, vramp0, code)

    print(f"sweep_code = {sweep_code}")
    print(f"trim_code = {code}")
    print(f"vramp0_v = {vramp0:.5f}")
    print(f"start_offset_mv = {start_offset * 1e3:.3f}")
    print(f"lag_ns = {lag:.3f}")
    print(f"standin_difference_pct = {100 * (scales[sweep_code] / (loaded_slope * COUNT_NS) - 1):.3f}")
    print(f"offset_mv = {comparator['offset_v'] * 1e3:.3f}")
    print(f"hysteresis_mv = {comparator['hysteresis_v'] * 1e3:.3f}")
    for index in range(len(DELAY_TAGS)):
        print(f"delay_ns_{DELAY_TAGS[index]} = {comparator[f'delay_ns_{index}']:.4f}")
    print("model codes: " + " ".join(str(value) for value in model_codes))
    print("transistor codes: " + " ".join(str(value) for value in run.codes))
    for cell in range(codes.CELLS):
        print(f"model_code_cell{cell} = {model_codes[cell]}")
        print(f"transistor_code_cell{cell} = {run.codes[cell]}")
    model_done = codes.converted(model_codes, model_fired)
    transistor_done = codes.converted(run.codes, run.fired)
    print(f"model_cells_converted = {int(model_done.sum())}")
    print(f"transistor_cells_converted = {int(transistor_done.sum())}")
    for index, slope in enumerate(slopes):
        print(f"fs_code{index} = {slope * COUNT_NS:.5f}")
    steps = [slopes[index + 1] / slopes[index] - 1 for index in range(len(slopes) - 1)]
    print(f"largest_step_pct = {100 * max(steps):.3f}")
    print(f"full_scale_v = {full_scale:.5f}")
    for line in channel.cpu_report():
        print(line)
    if not (model_done.all() and transistor_done.all()):
        print("model: a cell did not convert, so no agreement is given", file=sys.stderr)
        return 1
    print(f"agreement_lsb = {agreement(model_codes, run.codes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
