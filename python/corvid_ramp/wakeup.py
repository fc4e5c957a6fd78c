# ==============================================================================
# wakeup.py : en to a settled ramp with every comparator biased
# ==============================================================================
"""Command bench `wakeup`: the channel with its reset phase held for 1.5 us,
simulated to 0.7 us.

The ramp's start level is its own settled reset level (taken over the last
100 ns of the run), so the OTA offset does not count. A comparator is taken
as ready when vbp_cmp is within 5 mV of its final value, which is under 5% of
the tail current for a tail device at gm/ID below 10.

The trim DAC sinks its current from the ramp through the whole reset phase,
so a slow DAC would not show in the ramp. A second run at code 0, where the
DAC's diode is widest and slowest, gives the time at which the DAC's gate
(iramp) stays within 0.1 mV of its final level, which is 0.1% of the DAC
current for gm/ID below 10. It must come before the count opens in the
logic's own timing, SETTLE_CYCLES and RUNUP_CYCLES clocks after en.
"""
import os
import sys

import numpy as np

from . import channel, codes, design, settling
from .waves import read_wrdata

EN_TIME = 20.1e-9
# In the 1.3 us runs of the clean-clone run of 4906162 the ramp and vbp_cmp
# moved by under 2 uV from 500 to 600 ns to the last 100 ns, so 0.7 us ends
# the run well after both have settled.
STOP = 0.7e-6
TAIL = 100e-9
RAMP_BAND = 1e-3
BIAS_BAND = 5e-3
TRIM = 15
VRAMP0 = 0.41
DAC_TRIM = 0
DAC_BAND = 1e-4
COUNT_OPEN = (design.logic_parameter("SETTLE_CYCLES")
              + design.logic_parameter("RUNUP_CYCLES")) * design.CLOCK_PERIOD

# refusal limits
LOGIC_HIGH = 0.5
RAMP_OFFSET_LIMIT = 20e-3
# With under 0.5 V of gate drive an hv PMOS tail carries below 25 nA even at
# ff, against its 10 uA, so the comparators would be off.
BIAS_DROP = 0.5
# the DAC's diode sits near 1 V when it carries its current
DAC_GATE_LOW = 0.5


def judge(time, powered, reset, ramp, vbp_cmp, vdd, en_time, vramp0):
    """Wake-up figures of one run, as a dict.

    Raises SimulationError for a run in which the channel was not powered down
    before en, did not stay powered and in reset after it, or whose ramp or
    comparator bias did not come up.
    """
    time = np.asarray(time, dtype=float)
    traces = {"pwr": powered, "rst": reset, "ramp": ramp, "vbp_cmp": vbp_cmp}
    traces = {name: np.asarray(values, dtype=float) for name, values in traces.items()}
    for name, values in traces.items():
        if values.shape != time.shape:
            raise channel.SimulationError(f"{name} has {values.size} samples, time has {time.size}")
        if not np.all(np.isfinite(values)):
            raise channel.SimulationError(f"{name} samples are not all finite")
    before = time < en_time
    after = time >= en_time
    tail = time >= time[-1] - TAIL
    if not before.any() or after.sum() < 2:
        raise channel.SimulationError(f"the run does not span en at {en_time * 1e9:.1f} ns")

    # controls, against the corner's avdd
    high = LOGIC_HIGH * vdd
    if traces["pwr"][before].max() >= high:
        raise channel.SimulationError(f"pwr is above {high:.3f} V before en, so the channel "
                                      "was not powered down")
    for name in ("pwr", "rst"):
        values = traces[name][after]
        above = np.nonzero(values >= high)[0]
        if above.size == 0:
            raise channel.SimulationError(f"{name} never reached {high:.3f} V after en "
                                          f"(largest {values.max():.3f} V)")
        dropped = np.nonzero(values[above[0]:] < high)[0]
        if dropped.size:
            at = time[after][above[0] + dropped[0]]
            raise channel.SimulationError(f"{name} fell below {high:.3f} V at {at * 1e9:.1f} ns, "
                                          "before the end of the held reset phase")

    # settled levels
    ramp_final = float(traces["ramp"][tail].mean())
    bias_final = float(traces["vbp_cmp"][tail].mean())
    ramp_offset = ramp_final - vramp0
    if abs(ramp_offset) > RAMP_OFFSET_LIMIT:
        raise channel.SimulationError(f"the ramp settled at {ramp_final:.4f} V, "
                                      f"{ramp_offset * 1e3:+.1f} mV from vramp0 = {vramp0} V")
    if vdd - bias_final < BIAS_DROP:
        raise channel.SimulationError(f"vbp_cmp settled at {bias_final:.4f} V, within "
                                      f"{BIAS_DROP} V of avdd, so the comparators are not biased")

    # wake times; a signal already settled at en was never powered down
    ramp_ready = settling.settle_time(time, traces["ramp"], en_time, ramp_final, RAMP_BAND)
    bias_ready = settling.settle_time(time, traces["vbp_cmp"], en_time, bias_final, BIAS_BAND)
    for name, ready in (("ramp", ramp_ready), ("vbp_cmp", bias_ready)):
        if ready <= en_time:
            raise channel.SimulationError(f"{name} was at its settled level already at en")

    return {"ramp_reset_v": ramp_final,
            "ramp_offset_mv": ramp_offset * 1e3,
            "vbp_cmp_v": bias_final,
            "wake_ramp_ns": (ramp_ready - en_time) * 1e9,
            "wake_comparators_ns": (bias_ready - en_time) * 1e9,
            "wake_ns": (max(ramp_ready, bias_ready) - en_time) * 1e9}


def judge_dac(time, gate, en_time, count_open=COUNT_OPEN):
    """DAC settling figures of one run, as a dict.

    Raises SimulationError for a gate that never carried current or was
    already at its final level at en.
    """
    time = np.asarray(time, dtype=float)
    gate = np.asarray(gate, dtype=float)
    if gate.shape != time.shape or not np.all(np.isfinite(gate)):
        raise channel.SimulationError("the DAC gate trace does not match the time axis")
    tail = time >= time[-1] - TAIL
    final = float(gate[tail].mean())
    if final < DAC_GATE_LOW:
        raise channel.SimulationError(f"the DAC gate settled at {final:.4f} V, below "
                                      f"{DAC_GATE_LOW} V, so the DAC carries no current")
    ready = settling.settle_time(time, gate, en_time, final, DAC_BAND)
    if ready <= en_time:
        raise channel.SimulationError("the DAC gate was at its settled level already at en")
    settle = ready - en_time
    return {"dac_gate_v": final,
            "dac_settle_ns": settle * 1e9,
            "count_open_ns": count_open * 1e9,
            "dac_margin_ns": (count_open - settle) * 1e9}


def wake_run(corner, name, trim):
    folder = channel.simulate(corner, name,
                              channel.params([1.0] * codes.CELLS, VRAMP0, trim, STOP),
                              logic=channel.LONG_SETTLE)
    return folder


def main():
    corner = channel.Corner()
    folder, dac_folder = channel.run_all(corner, [(wake_run, (corner, "wakeup", TRIM)),
                                                  (wake_run, (corner, "wakeup_dac", DAC_TRIM))])
    run = channel.AnalogRun(folder, STOP)
    found = judge(run.time, run.powered, run.reset, run.ramp, run.vbp_cmp,
                  corner.vdd, EN_TIME, VRAMP0)
    dac = read_wrdata(os.path.join(dac_folder, "dac.txt"), ["time", "v(xdut.iramp)"], until=STOP)
    settled = judge_dac(dac["time"], dac["v(xdut.iramp)"], EN_TIME)

    print(f"trim_code = {TRIM}")
    print(f"ramp_reset_v = {found['ramp_reset_v']:.5f}")
    print(f"ramp_offset_mv = {found['ramp_offset_mv']:.3f}")
    print(f"vbp_cmp_v = {found['vbp_cmp_v']:.4f}")
    print(f"wake_ramp_ns = {found['wake_ramp_ns']:.2f}")
    print(f"wake_comparators_ns = {found['wake_comparators_ns']:.2f}")
    print(f"wake_ns = {found['wake_ns']:.2f}")
    print(f"dac_trim_code = {DAC_TRIM}")
    print(f"dac_gate_v = {settled['dac_gate_v']:.5f}")
    print(f"dac_settle_ns = {settled['dac_settle_ns']:.2f}")
    print(f"count_open_ns = {settled['count_open_ns']:.2f}")
    print(f"dac_margin_ns = {settled['dac_margin_ns']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
