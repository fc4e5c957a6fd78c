# ==============================================================================
# linearity.py : ramp deviation with sixteen comparators firing
# ==============================================================================
"""Command bench `ramp_linearity` at one corner.

The trim code and the centred vramp0 come from the search on the channel
deck, and the channel then converts the sixteen levels, so every comparator
fires during the ramp it loads and the ramp starts where it does in use.
"""
import sys

import numpy as np

from . import channel, codes, conversion, design, rampfit, settling


def missed_cells(read, fired):
    """Cells of the levels run that did not convert, and so never loaded the ramp."""
    return np.nonzero(~codes.converted(read, fired))[0].tolist()


def main():
    corner = channel.Corner()
    runup = design.logic_parameter("RUNUP_CYCLES") * design.CLOCK_PERIOD
    setting = conversion.trim_search(corner)
    run = channel.convert(corner, "levels", conversion.LEVELS, setting.vramp0, setting.trim)
    missed = missed_cells(run.codes, run.fired)
    if missed:
        print(f"levels run refused: cells {missed} did not convert, so the ramp was not "
              "loaded by sixteen decisions", file=sys.stderr)
        return 1
    release = run.count_open - runup
    slope, intercept, deviation = rampfit.fit(run.time, run.ramp, release)
    at_start = rampfit.deviation_at(run.time, run.ramp, 0.5, slope, intercept, release)
    tau, _, _, _ = settling.start_lag(run.time, run.ramp, release)

    for line in setting.report():
        print(line)
    print(f"slope_mv_per_ns = {slope * 1e-6:.4f}")
    print(f"levels_full_scale_v = {rampfit.full_scale(slope):.4f}")
    print(f"deviation_at_0p5_mv = {at_start * 1e3:.3f}")
    print(f"start_tau_ns = {tau * 1e9:.2f}")
    print(f"deviation_mv = {deviation * 1e3:.3f}")
    for line in channel.cpu_report():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
