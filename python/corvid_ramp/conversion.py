# ==============================================================================
# conversion.py : trim search, offset calibration and the sixteen-level run
# ==============================================================================
"""Command bench `conversion` at one corner.

The trim search runs the channel deck itself with every cell at 1.0 V, so a
mismatch sample sees the same draws in its search as in its conversion. The
search run at the chosen code also gives vramp0, centred so that a 1.0 V cell
reads 127.5, and is the first of the two offset runs; the second is made at
1.0 V with vramp0 half an LSB higher, and the two give each cell's offset.
The sixteen-level run is judged against one channel line.
"""
import math
import sys

import numpy as np

from . import calibration, channel, codes, design, ladder, rampfit, trim
from .waves import WaveError

LOWEST_LEVEL = design.LOWEST_LEVEL
LEVELS = np.array(design.LEVELS)
CENTRE_CODE = 127.5
SEARCH_LEVEL = 1.0
# The search starts near the centred value, so a ramp 4% slow still reaches
# 1.5 V and the full scale is read close to where the channel is used. The
# DAC's output device is long (L = 9 um), so it barely follows its drain. Moving
# vramp0 from 0.45 V to the centred 0.444 V changed the full scale by -0.027%
# (full_scale_centred_difference_pct of `signoff sim signoff/corvid_ramp.toml
# conversion --corner tt`, extracted ramp, commit f4704b0).
SEARCH_VRAMP0 = 0.45
# a ramp that misses 1.5 V is fitted up to here, only to predict a code
ROUGH_HIGH = 1.2
# A neighbour predicted within this much of the best code's error is run. Both
# margins were set on the earlier three-stage DAC, whose designed ratios were
# 0.4% off the channel's steps at tt and whose stand-in moved the full scale by
# 0.25 to 0.32%. The present DAC's designed steps (3.80%) and swept steps (3.84
# to 3.88% at tt from -40 to 125 C, `make trim-mismatch` at commit f4704b0,
# extracted ramp) differ by under 0.1%.
NEIGHBOUR_MARGIN = 0.01
SWEPT_MARGIN = 0.003


# ------------------------------------------------------------------ search
class SearchRun:
    """One channel run of the trim search, every cell at 1.0 V."""

    def __init__(self, run, code):
        self.run = run
        self.code = code
        try:
            slope, _, _ = rampfit.fit(run.time, run.ramp, run.release)
            self.full_scale = rampfit.full_scale(slope)
        except WaveError:
            self.full_scale = None
        if self.full_scale is None:
            slope, _, _ = rampfit.fit(run.time, run.ramp, run.release, high=ROUGH_HIGH)
        self.rough_full_scale = rampfit.full_scale(slope)


def predict(full_scale, code, ratios):
    """Code whose designed ratio brings full_scale, measured at code, nearest 1 V."""
    if not full_scale > 0:
        raise ValueError(f"full scale {full_scale} cannot predict a code")
    errors = [abs(full_scale * ratios[other] / ratios[code] - 1) for other in range(len(ratios))]
    return int(np.argmin(errors))


def best_code(full_scales):
    """Code nearest 1 V among those whose ramp reached 1.5 V, or None."""
    best, error = None, math.inf
    for code in sorted(full_scales):
        value = full_scales[code]
        if value is None or not math.isfinite(value):
            continue
        if abs(value - 1) < error:
            best, error = code, abs(value - 1)
    return best


def still_needed(full_scales, ratios, margin=NEIGHBOUR_MARGIN):
    """Codes to run before the best one is known to beat both its neighbours.

    A neighbour that ran is compared as measured. One that did not run is
    compared by the designed ladder ratio from the best code's full scale,
    and runs when that prediction comes within margin of the best.
    """
    best = best_code(full_scales)
    if best is None:
        top = max(full_scales)
        if top + 1 >= len(ratios):
            raise channel.SimulationError("no trim code brings the ramp to 1.5 V")
        return [top + 1]
    error = abs(full_scales[best] - 1)
    wanted = []
    for code in (best - 1, best + 1):
        if not 0 <= code < len(ratios) or code in full_scales:
            continue
        predicted = full_scales[best] * ratios[code] / ratios[best]
        if abs(predicted - 1) < error + margin:
            wanted.append(code)
    return wanted


def centred_vramp0(vramp0, mean_code, lsb):
    """vramp0 that moves a run's mean code at 1.0 V to 127.5.

    A higher code means the ramp reached the cells late, so vramp0 must rise.
    """
    return vramp0 + (mean_code - CENTRE_CODE) * lsb


class Setting:
    """Trim code, full scale and centred vramp0 of one corner or sample."""

    def __init__(self, searched, chosen):
        self.searched = searched
        self.trim = chosen.code
        self.full_scale = chosen.full_scale
        if self.full_scale is None or not self.full_scale > 0:
            raise channel.SimulationError(f"code {chosen.code} has no full scale")
        self.lsb = self.full_scale / channel.COUNTS
        run = chosen.run
        done = codes.converted(run.codes, run.fired)
        if not done.all():
            raise channel.SimulationError(
                f"search run at code {chosen.code}: cells {np.nonzero(~done)[0].tolist()} "
                "did not convert at 1.0 V")
        self.mean_code = float(run.codes.mean())
        self.vramp0 = centred_vramp0(SEARCH_VRAMP0, self.mean_code, self.lsb)

    def report(self):
        lines = [f"fs_code{code} = {self.searched[code].full_scale:.4f}"
                 for code in sorted(self.searched) if self.searched[code].full_scale]
        lines += [f"search_runs = {len(self.searched)}",
                  f"trim_code = {self.trim}",
                  f"full_scale_v = {self.full_scale:.4f}",
                  f"centre_mean_code = {self.mean_code:.3f}",
                  f"vramp0_v = {self.vramp0:.5f}"]
        return lines


def centred_full_scale(run, searched):
    """Full scale of a run made at the centred vramp0, and its difference in %
    from the full scale that the search measured at SEARCH_VRAMP0."""
    if run is None or getattr(run, "ramp", None) is None or len(run.ramp) == 0:
        raise channel.SimulationError("no ramp at the centred vramp0")
    try:
        slope, _, _ = rampfit.fit(run.time, run.ramp, run.release)
    except WaveError as problem:
        raise channel.SimulationError(f"ramp at the centred vramp0: {problem}") from None
    centred = rampfit.full_scale(slope)
    return centred, 100 * (centred / searched - 1)


def _search_run(corner, code):
    run = channel.convert(corner, f"search_code{code}", [SEARCH_LEVEL] * codes.CELLS,
                          SEARCH_VRAMP0, code)
    return SearchRun(run, code)


def swept_start(corner):
    """First code and ratios from the stand-in sweep with the corner's own ramp."""
    scales, code = trim.sweep(corner, name="search_sweep")
    print(f"search_sweep_code = {code}")
    return code, scales


def trim_search(corner, netlist=None):
    """Setting of the channel from a few search runs on its own deck.

    At a nominal corner the stand-in sweep of benches/trim.sp with the same
    ramp netlist picks the first code and gives the ratios between codes. A
    mismatch sample draws other values in that deck than in the channel's, so
    there code 8 runs first with the ladder's designed ratios. The code that
    the ratios predict nearest 1 V from the first run's full scale runs next,
    and a neighbour of the best code runs only while the ratios cannot rule it
    out.
    """
    if corner.seed is None:
        first, ratios = swept_start(corner)
        margin = SWEPT_MARGIN
    else:
        # the schematic's widths: an extracted netlist splits every device
        first, ratios = ladder.MIDDLE_CODE, ladder.designed_ratios(netlist or ladder.NETLIST)
        margin = NEIGHBOUR_MARGIN
    searched = {}
    start = _search_run(corner, first)
    searched[start.code] = start
    guess = predict(start.full_scale or start.rough_full_scale, start.code, ratios)
    wanted = [] if guess in searched else [guess]
    for _ in range(ladder.CODES):
        if not wanted:
            wanted = still_needed({code: run.full_scale for code, run in searched.items()},
                                  ratios, margin)
        if not wanted:
            break
        for result in channel.run_all(corner, [(_search_run, (corner, code)) for code in wanted]):
            searched[result.code] = result
        wanted = []
    full_scales = {code: run.full_scale for code, run in searched.items()}
    best = best_code(full_scales)
    if best is None or still_needed(full_scales, ratios, margin):
        raise channel.SimulationError(f"trim search ended without a code, runs {sorted(searched)}")
    return Setting(searched, searched[best])


# ------------------------------------------------------------------ bench
def offset_run(corner, name, vramp0, trim):
    """A run at 1.0 V for the offsets, refused unless every cell converted."""
    run = channel.convert(corner, name, [SEARCH_LEVEL] * codes.CELLS, vramp0, trim)
    done = codes.converted(run.codes, run.fired)
    if not done.all():
        raise channel.SimulationError(
            f"offset run {name}: cells {np.nonzero(~done)[0].tolist()} did not convert")
    return run


def main():
    corner = channel.Corner()
    setting = trim_search(corner)
    for line in setting.report():
        print(line)
    trim, vramp0, lsb = setting.trim, setting.vramp0, setting.lsb

    # the search run at the chosen code is the first offset run
    low = setting.searched[trim].run
    tasks = [(offset_run, (corner, "offset_b", SEARCH_VRAMP0 + lsb / 2, trim)),
             (channel.convert, (corner, "levels", LEVELS, vramp0, trim))]
    # the trim-low run serves a row of the nominal corners only
    trim_low = trim > 0 and corner.seed is None
    if trim_low:
        tasks.append((channel.convert, (corner, "levels_trim_low", LEVELS, vramp0, trim - 1)))
    results = channel.run_all(corner, tasks)
    high, run = results[:2]

    # offsets against the channel mean
    offsets = calibration.offsets(low.codes, high.codes)
    print(f"offset_mean_code = {(low.codes.mean() + high.codes.mean()) / 2:.3f}")
    print(f"offset_spread_lsb = {offsets.max() - offsets.min():.3f}")

    # sixteen levels
    lines, status = levels_report(run, offsets)
    for line in lines:
        print(line)
    if status:
        missed = np.nonzero(~codes.converted(run.codes, run.fired))[0].tolist()
        print(f"no code error: cells {missed} did not convert", file=sys.stderr)

    centred, difference = centred_full_scale(run, setting.full_scale)
    print(f"full_scale_centred_v = {centred:.4f}")
    print(f"full_scale_centred_difference_pct = {difference:.3f}")

    if trim_low:
        slow = results[2]
        print(f"cells_converted_trim_low = {int(codes.converted(slow.codes, slow.fired).sum())}")
    for line in channel.cpu_report():
        print(line)
    return status


def levels_report(run, offsets):
    """Lines of the sixteen-level run and 0, or 1 where a cell did not convert.

    A code error over the converted cells alone would hide the miss, so it is
    printed only when all sixteen converted.
    """
    done = codes.converted(run.codes, run.fired)
    lines = []
    for cell in range(codes.CELLS):
        lines += [f"level_cell{cell} = {LEVELS[cell]:.3f}",
                  f"code_cell{cell} = {run.codes[cell]}",
                  f"fired_cell{cell} = {int(run.fired[cell])}",
                  f"offset_cell{cell} = {offsets[cell]:.3f}"]
    lines += [f"cells_converted = {int(done.sum())}",
              f"clearance_low_lsb = {int(run.codes.min())}",
              f"clearance_high_lsb = {codes.FULL_SCALE - int(run.codes.max())}"]
    if not done.all():
        return lines, 1
    residuals, gain, intercept = calibration.code_error(LEVELS, run.codes, offsets)
    worst_cell, worst_error = codes.worst(residuals)
    lines += [f"gain_codes_per_v = {gain:.3f}",
              f"intercept_codes = {intercept:.3f}",
              f"worst_cell = {worst_cell}",
              f"code_error_lsb = {abs(worst_error):.3f}"]
    return lines, 0


def kick_check(corner, together, alone, lsb):
    """Shift of cell 0's decision when the other 15 fire with it, and the ramp dip."""
    threshold = corner.threshold
    slope, _, _ = rampfit.fit(together.time, together.ramp, together.release)
    fire = together.first_fire(threshold, together.count_open)
    shift = (fire - alone.first_fire(threshold, alone.count_open)) * slope / lsb
    print(f"kick_shift_lsb = {shift:.3f}")
    dip = ramp_dip(together, alone, fire)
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
