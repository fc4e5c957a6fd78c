# ==============================================================================
# rampfit.py : ramp line fit, deviation and start lag
# ==============================================================================
import numpy as np

from . import design
from .waves import WaveError


def window(time, ramp, after, low=0.5, high=1.5):
    """Samples of the first rise of the ramp from low to high after its release.

    A ramp already at low when it is released is refused, so a start-up edge
    or a ramp that never left its reset level cannot stand for the rise.
    """
    time = np.asarray(time, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(ramp))):
        raise WaveError("ramp samples are not all finite")
    if not time[0] <= after < time[-1]:
        raise WaveError(f"release at {after:.4g} s lies outside the run")
    if np.interp(after, time, ramp) >= low:
        raise WaveError(f"ramp is at or above {low} V when it is released at {after:.4g} s")
    above = np.nonzero((ramp >= low) & (time >= after))[0]
    if above.size == 0:
        raise WaveError(f"ramp never reaches {low} V")
    start = above[0]
    past = np.nonzero(ramp[start:] >= high)[0]
    if past.size == 0:
        raise WaveError(f"ramp never reaches {high} V (peak {ramp.max():.3f} V)")
    stop = start + past[0]
    if stop - start < 20:
        raise WaveError(f"only {stop - start} samples between {low} and {high} V")
    return time[start:stop + 1], ramp[start:stop + 1]


def fit(time, ramp, after, low=0.5, high=1.5):
    """Least-squares line through the ramp between low and high, after its release.

    Returns (slope in V/s, intercept in V, deviation in V), the deviation
    being the largest distance of the ramp from that line. The samples are
    resampled on an even time grid first, so the step control of the
    simulator does not weight the fit.
    """
    time, ramp = window(time, ramp, after, low, high)
    grid = np.linspace(time[0], time[-1], 2001)
    values = np.interp(grid, time, ramp)
    slope, intercept = np.polyfit(grid, values, 1)
    residual = values - (slope * grid + intercept)
    if not slope > 0:
        raise WaveError(f"ramp slope {slope:.3g} V/s is not positive")
    return slope, intercept, float(np.max(np.abs(residual)))


def deviation_at(time, ramp, level, slope, intercept, after):
    """Distance of the ramp from the fitted line where it crosses level after its release."""
    time = np.asarray(time, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    above = np.nonzero((ramp >= level) & (time >= after))[0]
    if above.size == 0 or above[0] == 0 or ramp[above[0] - 1] >= level:
        raise WaveError(f"ramp does not cross {level} V after {after:.4g} s")
    index = above[0]
    crossing = np.interp(level, ramp[index - 1:index + 1], time[index - 1:index + 1])
    deviation = float(level - (slope * crossing + intercept))
    if not np.isfinite(deviation):
        raise WaveError(f"deviation at {level} V is not finite")
    return deviation


def full_scale(slope):
    """Ramp travel over the count window, in volts."""
    return slope * design.COUNT_WINDOW
