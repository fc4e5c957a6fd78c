# ==============================================================================
# wakeup.py : en to a settled ramp with every comparator biased
# ==============================================================================
"""Command bench `wakeup`: the channel with its reset phase held for 1.5 us,
simulated to 0.7 us.

The ramp's start level is its own settled reset level (taken over the last
100 ns of the run), so the OTA offset does not count. A comparator is taken
as ready when vbp_cmp is within 5 mV of its final value, which is under 5% of
the tail current for a tail device at gm/ID below 10.
"""
import sys

import numpy as np

from . import channel, codes, settling

EN_TIME = 20.1e-9
# In the 1.3 us runs of the clean-clone run of 4906162 the ramp and vbp_cmp
# moved by under 2 uV from 500 to 600 ns to the last 100 ns, so 0.7 us ends
# the run well after both have settled.
STOP = 0.7e-6
RAMP_BAND = 1e-3
BIAS_BAND = 5e-3
TRIM = 15
VRAMP0 = 0.41


def main():
    corner = channel.Corner()
    folder = channel.simulate(corner, "wakeup",
                              channel.params([1.0] * codes.CELLS, VRAMP0, TRIM, STOP),
                              logic=channel.LONG_SETTLE)
    run = channel.AnalogRun(folder, STOP)
    tail = run.time >= STOP - 100e-9
    held = (run.reset[tail] > 0.5 * run.reset.max()) & (run.powered[tail] > 0.5 * run.powered.max())
    if not held.all():
        raise channel.SimulationError("the channel was not powered and in reset at the end "
                                      "of the wake-up run")
    ramp_final = float(run.ramp[tail].mean())
    bias_final = float(run.vbp_cmp[tail].mean())

    ramp_ready = settling.settle_time(run.time, run.ramp, EN_TIME, ramp_final, RAMP_BAND)
    bias_ready = settling.settle_time(run.time, run.vbp_cmp, EN_TIME, bias_final, BIAS_BAND)

    print(f"trim_code = {TRIM}")
    print(f"ramp_reset_v = {ramp_final:.5f}")
    print(f"ramp_offset_mv = {(ramp_final - VRAMP0) * 1e3:.3f}")
    print(f"vbp_cmp_v = {bias_final:.4f}")
    print(f"wake_ramp_ns = {(ramp_ready - EN_TIME) * 1e9:.2f}")
    print(f"wake_comparators_ns = {(bias_ready - EN_TIME) * 1e9:.2f}")
    print(f"wake_ns = {(max(ramp_ready, bias_ready) - EN_TIME) * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
