# ==============================================================================
# conversion.py : trim search, offset calibration and the sixteen-level run
# ==============================================================================
"""Command bench `conversion` at one corner.

The trim code comes from the ramp alone, vramp0 is centred so that a 1.0 V
cell reads 127.5, two offset runs at 1.0 V half an LSB apart give each cell's
offset, and the sixteen-level run is judged against one channel line.
"""
import os
import sys

import numpy as np

from . import calibration, channel, codes, rampfit

TRIM_DECK = os.path.join(channel.ROOT, "benches", "trim.sp")
LEVELS = 0.52 + 0.064 * np.arange(codes.CELLS)
CENTRE_CODE = 127.5
START_VRAMP0 = 0.41


def trim_search(corner):
    """Trim code and full scale (V) from the ramp bench, nearest 1 V."""
    folder = channel.simulate(corner, "trim", {}, TRIM_DECK, logic=None)
    found = channel.figures(folder)
    if "trim_code" not in found:
        raise channel.SimulationError(f"{folder}: the ramp bench printed no trim_code")
    code = int(found["trim_code"])
    key = f"fs_code{code}"
    if key not in found:
        raise channel.SimulationError(f"{folder}: no {key}")
    return code, found[key]


def centre(corner, trim, lsb):
    """vramp0 that puts a 1.0 V cell at code 127.5, from one run at 1.0 V."""
    first = channel.convert(corner, "centre", [1.0] * codes.CELLS, START_VRAMP0, trim)
    if not first.fired.all():
        raise channel.SimulationError(
            f"centring run: cells {list(np.nonzero(~first.fired)[0])} never fired")
    print(f"centre_mean_code = {first.codes.mean():.3f}")
    return START_VRAMP0 + (first.codes.mean() - CENTRE_CODE) * lsb


def main():
    corner = channel.Corner()
    trim, full_scale = trim_search(corner)
    lsb = full_scale / channel.COUNTS
    print(f"trim_code = {trim}")
    print(f"full_scale_v = {full_scale:.4f}")

    vramp0 = centre(corner, trim, lsb)
    print(f"vramp0_v = {vramp0:.5f}")

    # two offset runs half an LSB apart
    low = channel.convert(corner, "offset_a", [1.0] * codes.CELLS, vramp0 - lsb / 4, trim)
    high = channel.convert(corner, "offset_b", [1.0] * codes.CELLS, vramp0 + lsb / 4, trim)
    offsets = calibration.offsets(low.codes, high.codes)
    print(f"offset_mean_code = {(low.codes.mean() + high.codes.mean()) / 2:.3f}")
    print(f"offset_spread_lsb = {offsets.max() - offsets.min():.3f}")

    # sixteen levels
    run = channel.convert(corner, "levels", LEVELS, vramp0, trim)
    residuals, gain, intercept = calibration.code_error(LEVELS, run.codes, offsets)
    worst_cell, worst_error = codes.worst(residuals)
    done = codes.converted(run.codes, run.fired)
    for cell in range(codes.CELLS):
        print(f"level_cell{cell} = {LEVELS[cell]:.3f}")
        print(f"code_cell{cell} = {run.codes[cell]}")
        print(f"offset_cell{cell} = {offsets[cell]:.3f}")
    print(f"gain_codes_per_v = {gain:.3f}")
    print(f"intercept_codes = {intercept:.3f}")
    print(f"worst_cell = {worst_cell}")
    print(f"code_error_lsb = {abs(worst_error):.3f}")
    print(f"cells_converted = {int(done.sum())}")
    print(f"clearance_low_lsb = {int(run.codes.min())}")
    print(f"clearance_high_lsb = {codes.FULL_SCALE - int(run.codes.max())}")

    # the sixteen levels again with the trim one code low
    if trim > 0:
        slow = channel.convert(corner, "levels_trim_low", LEVELS, vramp0, trim - 1)
        print(f"cells_converted_trim_low = {int(codes.converted(slow.codes, slow.fired).sum())}")

    # at tt, cell 0 alone at 1.0 V against all 16 at 1.0 V
    if corner.name == "tt":
        kick_check(corner, low, vramp0 - lsb / 4, trim, lsb)
    return 0


def kick_check(corner, together, vramp0, trim, lsb):
    """Shift of cell 0's decision when the other 15 fire with it, and the ramp dip."""
    threshold = float(os.environ.get("SIGNOFF_DVDD", "1.2")) / 2
    levels = [1.0] + [LEVELS[0]] * (codes.CELLS - 1)
    alone = channel.convert(corner, "offset_alone", levels, vramp0, trim)
    slope, _, _ = rampfit.fit(together.time, together.ramp)
    shift = (together.first_fire(threshold) - alone.first_fire(threshold)) * slope / lsb
    print(f"kick_shift_lsb = {shift:.3f}")
    dip = ramp_dip(together, alone, together.first_fire(threshold))
    print(f"ramp_dip_mv = {dip * 1e3:.3f}")


def ramp_dip(together, alone, fire, span=40e-9):
    """Largest difference of the two ramps near the firing, less their earlier offset."""
    other = np.interp(together.time, alone.time, alone.ramp)
    difference = together.ramp - other
    before = (together.time >= fire - 3 * span) & (together.time < fire - span)
    near = (together.time >= fire - span) & (together.time <= fire + span)
    if before.sum() < 10 or near.sum() < 10:
        raise channel.SimulationError("too few ramp samples around the firing")
    return float(np.max(np.abs(difference[near] - np.median(difference[before]))))


if __name__ == "__main__":
    sys.exit(main())
