# ==============================================================================
# envelope.py          envelope tracking and attack and release times
# ==============================================================================

import numpy as np

from .waveform import MeasurementError


def period_amplitudes(wave, frequency, start, stop):
    """Half the peak-to-peak value over each one-period window from `start` to
    `stop`, the windows sliding by half a period. Each is stamped midway between
    its two extremes, where the mean of two successive peaks stands for the
    envelope. Taking peak-to-peak keeps the output's DC offset out of the
    amplitude."""
    wave.require_span(start, stop)
    half = 0.5 / frequency
    count = int(np.floor((stop - start) / half + 1e-9)) - 1
    if count < 2:
        raise MeasurementError("span holds fewer than three half periods")
    times, amplitudes = [], []
    for k in range(count):
        low, high = start + k * half, start + (k + 2) * half
        inside = (wave.time >= low) & (wave.time < high)
        if np.count_nonzero(inside) < 6:
            raise MeasurementError(f"period from {low:.6g} s holds under six samples")
        segment = wave.value[inside]
        stamps = wave.time[inside]
        times.append(0.5 * (stamps[np.argmax(segment)] + stamps[np.argmin(segment)]))
        amplitudes.append(0.5 * (segment.max() - segment.min()))
    return np.array(times), np.array(amplitudes)


def time_to_stay_within(times, levels, event, final, tolerance_db=2.0):
    """Time after `event` from which every level stays within `tolerance_db` of
    `final`. The crossing into the band is interpolated linearly in dB between
    the last stamp outside and the first inside, so the result is not tied to
    the half-period grid of the stamps."""
    times = np.asarray(times, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if final <= 0 or np.any(levels <= 0):
        raise MeasurementError("levels must be positive")
    after = times >= event
    if np.count_nonzero(after) < 2:
        raise MeasurementError("no envelope samples after the event")
    stamps = times[after]
    error_db = 20.0 * np.log10(levels[after] / final)
    outside = np.nonzero(np.abs(error_db) > tolerance_db)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == error_db.size - 1:
        raise MeasurementError("envelope never stays within the tolerance")

    # edge of the band on the side where the envelope was last outside
    edge = np.copysign(tolerance_db, error_db[last])
    share = (error_db[last] - edge) / (error_db[last] - error_db[last + 1])
    return stamps[last] + share * (stamps[last + 1] - stamps[last]) - event
