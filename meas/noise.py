# ==============================================================================
# noise.py    integrated noise from a density
# ==============================================================================

import numpy as np

from spicedata import DataError


def integrated_rms(frequency, density, low, high):
    """RMS over [low, high] of a density in units/sqrt(Hz), interpolated
    log-log between points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise DataError("frequency must increase")
    if np.any(density <= 0):
        raise DataError("noise density must be positive")
    if low >= high or low < frequency[0] or high > frequency[-1]:
        raise DataError(f"band {low:g} to {high:g} Hz is outside the sweep")
    grid = np.logspace(np.log10(low), np.log10(high), 4001)
    power = 10 ** np.interp(np.log10(grid), np.log10(frequency), 2 * np.log10(density))
    return float(np.sqrt(np.trapezoid(power, grid)))
