# ==============================================================================
# settling.py : settling times and the integrator's start lag
# ==============================================================================
import numpy as np

from .waves import WaveError


def settle_time(time, values, start, final, band):
    """Last time after start at which values lie outside final +- band.

    Returns start itself if the signal never leaves the band. The signal must
    end inside the band, or the run was too short to say.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise WaveError("samples are not all finite")
    after = time >= start
    if after.sum() < 2:
        raise WaveError(f"no samples after {start:.4g} s")
    outside = np.abs(values[after] - final) > band
    if outside[-1]:
        raise WaveError(f"still {values[after][-1] - final:+.4g} from its final value at the end")
    if not outside.any():
        return start
    last = np.nonzero(outside)[0][-1]
    return float(time[after][last + 1])


def start_lag(time, ramp, release, span=60e-9, taus=np.linspace(0.2e-9, 40e-9, 399)):
    """Time constant with which the ramp joins its line after release.

    Fits ramp = v0 + s * (t - release) - s * tau * (1 - exp(-(t - release) / tau))
    over span after release, by least squares in v0 and s for each tau on the
    grid. Returns (tau, slope, v0, rms residual).
    """
    time = np.asarray(time, dtype=float)
    ramp = np.asarray(ramp, dtype=float)
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(ramp))):
        raise WaveError("ramp samples are not all finite")
    inside = (time >= release) & (time <= release + span)
    if inside.sum() < 20:
        raise WaveError(f"only {inside.sum()} samples in the first {span * 1e9:.0f} ns")
    grid = np.linspace(release, release + span, 601)
    values = np.interp(grid, time[inside], ramp[inside])
    elapsed = grid - release
    best = None
    for tau in taus:
        shape = elapsed - tau * (1 - np.exp(-elapsed / tau))
        design = np.column_stack([np.ones_like(elapsed), shape])
        solution, _, _, _ = np.linalg.lstsq(design, values, rcond=None)
        rms = float(np.sqrt(np.mean((design @ solution - values) ** 2)))
        if best is None or rms < best[3]:
            best = (float(tau), float(solution[1]), float(solution[0]), rms)
    if best[0] in (taus[0], taus[-1]):
        raise WaveError(f"start lag {best[0] * 1e9:.2f} ns is at the edge of the search")
    return best
