# ==============================================================================
# crossing.py : comparator decision delay from its waveforms
# ==============================================================================
import numpy as np

from .waves import WaveError


def _first_rise(time, values, level, after):
    above = values >= level
    for index in np.nonzero(above[1:] & ~above[:-1])[0] + 1:
        if time[index] >= after:
            return float(np.interp(level, values[index - 1:index + 1], time[index - 1:index + 1]))
    return None


def decision_delay(time, ramp, cell, out, threshold):
    """Delay from the ramp passing the cell to out rising through threshold.

    out must be low when the ramp passes the cell and rise after it. An out
    that is already high, or that only falls, means the inputs are swapped.
    """
    time = np.asarray(time, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    cell = np.asarray(cell, dtype=float)
    out = np.asarray(out, dtype=float)
    difference = ramp - cell
    passed = _first_rise(time, difference, 0.0, time[0])
    if passed is None:
        raise WaveError("the ramp never passes the cell")
    if np.interp(passed, time, out) >= threshold:
        raise WaveError(f"out is high when the ramp passes the cell at {passed:.4g} s "
                        "(swapped comparator edge)")
    rise = _first_rise(time, out, threshold, passed)
    if rise is None:
        raise WaveError(f"out never rises after the ramp passes the cell at {passed:.4g} s")
    return rise - passed
