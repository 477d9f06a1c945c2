# ==============================================================================
# noise.py             integration of noise spectra
# ==============================================================================

import numpy as np

from .waveform import MeasurementError


def integrate_density(frequency, density, low, high):
    """RMS of an amplitude density (V/sqrt(Hz)) from `low` to `high` in Hz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("spectrum is empty or ragged")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("spectrum holds NaN or infinite values")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasurementError("spectrum is not increasing in frequency or has negative density")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise MeasurementError(f"band {low:g} to {high:g} Hz lies outside the spectrum")

    # log-spaced points: integrate the power density on a fine log grid
    grid = np.geomspace(low, high, 4000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(np.sqrt(np.trapezoid(power, grid)))
