# ==============================================================================
# calibration.py : per-cell offsets and the channel line fit
# ==============================================================================
import numpy as np


def offsets(*runs):
    """Per-cell offsets in LSB from one or more runs at one common level.

    Each run is the list of cell codes of one conversion at 1.0 V. The runs
    are averaged per cell, and the channel mean is taken away, so a common
    error stays in the line fit and not in the offsets.
    """
    if not runs:
        raise ValueError("no offset run")
    table = np.array(runs, dtype=float)
    if table.ndim != 2 or table.shape[1] < 2:
        raise ValueError("offset runs need one code per cell")
    per_cell = table.mean(axis=0)
    return per_cell - per_cell.mean()


def line_fit(levels, codes):
    """Gain (codes per volt) and intercept of the channel's best line."""
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels.shape != codes.shape or levels.size < 3:
        raise ValueError("line fit needs at least three levels with one code each")
    gain, intercept = np.polyfit(levels, codes, 1)
    return gain, intercept


def code_error(levels, codes, cell_offsets):
    """Residuals in LSB of the offset-corrected codes about the channel line.

    Returns (residuals, gain, intercept). The worst cell is the largest
    magnitude of the residuals.
    """
    corrected = np.asarray(codes, dtype=float) - np.asarray(cell_offsets, dtype=float)
    gain, intercept = line_fit(levels, corrected)
    residuals = corrected - (gain * np.asarray(levels, dtype=float) + intercept)
    return residuals, gain, intercept
