# ==============================================================================
# tone.py              fundamental, THD and settled level of a tone
# ==============================================================================

import numpy as np

from .waveform import MeasurementError

POINTS_PER_PERIOD = 256


class NotSettled(MeasurementError):
    """Two windows a gap apart differ by more than the settling tolerance."""


def _harmonic_amplitudes(wave, frequency, stop, periods, orders):
    if frequency <= 0 or periods < 1:
        raise MeasurementError("frequency and period count must be positive")
    start = stop - periods / frequency
    points = POINTS_PER_PERIOD * periods
    grid, samples = wave.uniform(start, stop, points)
    samples = samples - samples.mean()
    spectrum = np.fft.rfft(samples) * 2.0 / points
    amplitudes = {}
    for order in orders:
        index = order * periods
        if index >= spectrum.size:
            raise MeasurementError(f"harmonic {order} lies above the resampled band")
        amplitudes[order] = abs(spectrum[index])
    return amplitudes


def fundamental(wave, frequency, stop, periods=5):
    """Amplitude of the fundamental over whole periods that end at `stop`."""
    return _harmonic_amplitudes(wave, frequency, stop, periods, [1])[1]


def thd(wave, frequency, stop, periods=10, highest=10):
    """THD in percent over harmonics 2 to `highest`, whole periods ending at `stop`."""
    amplitudes = _harmonic_amplitudes(wave, frequency, stop, periods, range(1, highest + 1))
    if amplitudes[1] <= 0:
        raise MeasurementError("no fundamental")
    distortion = np.sqrt(sum(amplitudes[k] ** 2 for k in range(2, highest + 1)))
    return 100.0 * distortion / amplitudes[1]


def settled_level(wave, frequency, stop, periods=5, gap=5e-3, tolerance_db=0.05):
    """Fundamental at `stop`, once the window `gap` earlier agrees within `tolerance_db`."""
    late = fundamental(wave, frequency, stop, periods)
    early = fundamental(wave, frequency, stop - gap, periods)
    if late <= 0 or early <= 0:
        raise NotSettled("a window holds no fundamental")
    change = 20.0 * np.log10(late / early)
    if abs(change) >= tolerance_db:
        raise NotSettled(f"level moved {change:+.3f} dB over the last {gap * 1e3:.1f} ms")
    return late
