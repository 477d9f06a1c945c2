# ==============================================================================
# fit.py               block parameters from block simulation data
# ==============================================================================

import math

import numpy as np
from scipy.optimize import least_squares, minimize

from .blocks import (GAIN_CODES, Bias, Detector, GainComputer, MaxGain, ModelError, Noise, Vga,
                     high_pass)


class FitError(ModelError):
    """Block data that a fit cannot use, or a fit that did not converge."""


def _finite(name, *arrays):
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise FitError(f"{name}: empty, NaN or infinite data")


def _log_line(x, y):
    """Least-squares slope and intercept of ln y against ln x."""
    if np.any(np.asarray(x) <= 0) or np.any(np.asarray(y) <= 0):
        raise FitError("log fit of values that are not positive")
    slope, intercept = np.polyfit(np.log(x), np.log(y), 1)
    return slope, intercept


# ------------------------------------------------------------------------------
# VGA
# ------------------------------------------------------------------------------
def fit_vga(currents, gains, transfers, current_ref=15e-9):
    """Gain law from AC points, linear range from DC transfers.

    `transfers` is a list of (control current, input array, output array)."""
    currents, gains = np.asarray(currents, float), np.asarray(gains, float)
    _finite("vga gain points", currents, gains)
    if currents.size < 3:
        raise FitError("vga: fewer than three gain points")
    exponent, intercept = _log_line(currents / current_ref, gains)
    gain_ref = math.exp(intercept)

    ranges = []
    for current, vin, vout in transfers:
        vin, vout = np.asarray(vin, float), np.asarray(vout, float)
        _finite("vga transfer", vin, vout)
        small = np.abs(vin) < 0.02
        if small.sum() < 3:
            raise FitError("vga transfer: too few points near zero input")

        def residual(p):
            gain, range_, offset = p
            return gain * range_ * np.tanh(vin / range_) + offset - vout

        slope = np.polyfit(vin[small], vout[small], 1)[0]
        result = least_squares(residual, [slope, 0.13, 0.0],
                               bounds=([0, 0.01, -1], [1e3, 2.0, 1]))
        if not result.success:
            raise FitError(f"vga transfer at {current:g} A: {result.message}")
        ranges.append((current, result.x[1]))
    if len(ranges) < 2:
        raise FitError("vga: fewer than two transfer curves")
    range_currents, range_values = np.array(ranges).T
    slope, intercept = np.polyfit(np.log(range_currents / current_ref), range_values, 1)
    return Vga(gain_ref=gain_ref, current_ref=current_ref, exponent=exponent,
               linear_range_ref=intercept, linear_range_slope=slope)


# ------------------------------------------------------------------------------
# Envelope detector
# ------------------------------------------------------------------------------
def fit_detector_static(crests, currents):
    """i0, k and Vc of iED = i0 + k Vc tanh(A/Vc), in relative error."""
    crests, currents = np.asarray(crests, float), np.asarray(currents, float)
    _finite("detector static curve", crests, currents)
    if crests.size < 4 or np.any(currents <= 0):
        raise FitError("detector: fewer than four levels, or a level with no current")
    order = np.argsort(crests)
    crests, currents = crests[order], currents[order]

    def residual(p):
        idle, per_volt, compression = p
        model = idle + per_volt * compression * np.tanh(crests / compression)
        return np.log(model / currents)

    slope = np.polyfit(crests[:3], currents[:3], 1)[0]
    result = least_squares(residual, [currents.min() * 0.1, slope, 1.0],
                           bounds=([0, 0, 0.05], [currents.min(), 10 * slope, 100.0]))
    if not result.success:
        raise FitError(f"detector static curve: {result.message}")
    return result.x


def fit_coupling(frequency, gain, top=2e3, roll_off_db=10.0):
    """fc and passband a of |H| = a (f/fc) / sqrt(1 + (f/fc)^2), up to `top`.

    Returns the corner, the passband gain and the worst misfit in dB."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, float)
    _finite("coupling", frequency, gain)
    if frequency.shape != gain.shape:
        raise FitError("coupling: frequency and gain differ in length")
    band = (frequency > 0) & (frequency <= top)
    if band.sum() < 8:
        raise FitError(f"coupling: fewer than eight points up to {top:g} Hz")
    if np.any(gain[band] <= 0):
        raise FitError("coupling: a gain that is not positive")
    order = np.argsort(frequency[band])
    frequency, gain = frequency[band][order], gain[band][order]

    # The corner must lie well inside the sweep, or it is not measured.
    passband = float(gain.max())
    if 20 * math.log10(passband / gain[0]) < roll_off_db:
        raise FitError(f"coupling: less than {roll_off_db:g} dB of roll-off at "
                       f"{frequency[0]:g} Hz, no corner in the sweep")
    guess = float(np.interp(-3.0, 20 * np.log10(gain / passband), frequency))

    def residual(p):
        ratio = frequency / math.exp(p[0])
        return 20 * np.log10(math.exp(p[1]) * ratio / np.sqrt(1 + ratio ** 2) / gain)

    result = least_squares(residual, [math.log(guess), math.log(passband)])
    if not result.success:
        raise FitError(f"coupling: {result.message}")
    corner, passband = math.exp(result.x[0]), math.exp(result.x[1])
    worst = float(np.max(np.abs(residual(result.x))))
    if not frequency[0] < corner < top:
        raise FitError(f"coupling: corner {corner:g} Hz lies outside the fitted band")
    return corner, passband, worst


def refer_to_passband(idle, per_volt, compression, coupling):
    """k and Vc of a static curve read at a tone that the high-pass passes by `coupling`.

    k' Vc' tanh(A/Vc') with k = k'/h and Vc = h Vc' gives the same current for
    the crest h A behind the high-pass."""
    return idle, per_volt / coupling, compression * coupling


def detector_open_loop(detector, crest_of_time, rate, duration, start, frequency=1e3):
    """iED of the holds alone for a sine whose crest follows crest_of_time."""
    step = 1.0 / rate
    times = np.arange(int(duration * rate)) * step
    hold_pos = hold_neg = float(detector.current(start * detector.coupling(frequency))) / 2
    last_sample, coupled = detector.coupling_charged(crest_of_time(0.0), frequency, step)
    quiet = 0.0
    currents = np.empty_like(times)
    for index, time in enumerate(times):
        sample = crest_of_time(time) * math.sin(2 * math.pi * frequency * time)
        coupled = detector.coupling_step(sample, last_sample, coupled, step)
        last_sample = sample
        hold_pos, hold_neg, quiet = detector.holds_step(hold_pos, hold_neg, quiet, coupled, step)
        currents[index] = hold_pos + hold_neg
    return times, currents


def fit_release(times, levels, least_fast=5e-3):
    """Droop rate, hang and release rate in dB/ms and ms from a falling hold in dB.

    The fall is two lines that meet at the hang, fitted as a + b t + c max(t - th, 0)
    for every th on the sample grid. A fall that one line fits about as well is
    taken as one rate, with no hang."""
    times = np.asarray(times, float) * 1e3
    levels = np.asarray(levels, float)

    # one rate throughout, where a bend does not halve the misfit
    line = np.column_stack([np.ones_like(times), times])
    line_fit = np.linalg.lstsq(line, levels, rcond=None)[0]
    slope = line_fit[1]
    line_error = float(np.sum((line @ line_fit - levels) ** 2))

    best = None
    for hang in times[(times > times[0] + 1.0) & (times < times[-1] - least_fast * 1e3)]:
        basis = np.column_stack([np.ones_like(times), times, np.maximum(times - hang, 0.0)])
        coefficients, *_ = np.linalg.lstsq(basis, levels, rcond=None)
        error = float(np.sum((basis @ coefficients - levels) ** 2))
        if best is None or error < best[0]:
            best = (error, hang, coefficients)
    if best is None:
        raise FitError("detector step: release window too short for a hang")
    if best[0] > line_error / 2:
        if slope >= 0:
            raise FitError("detector step: the hold does not fall after the step down")
        return -slope, times[1] - times[0], -slope
    _, hang, (_, slope, bend) = best
    if hang > times[-1] - least_fast * 1e3 - 0.5:
        raise FitError("detector step: the hang outlasts the release window")
    droop, release = -slope, -(slope + bend)
    if droop <= 0 or release <= 0:
        raise FitError("detector step: the hold does not fall after the step down")
    return droop, hang - times[0], release


def fit_detector(crests, static_currents, step_times, step_currents, low, high,
                 step_up, step_down, coupling_corner, frequency=1e3, rate=64e3,
                 release_window=(1e-3, 45e-3)):
    """Static curve, then the attack, boost and release rates from a 20 dB step.

    The static curve is read at `frequency` and referred to the passband of
    the coupling high-pass. The rates are those of the hold while it charges,
    so they are fitted by running the model's own holds on the same stimulus
    and matching the rise in dB from the step to 10 ms after it."""
    if not (math.isfinite(coupling_corner) and 0 < coupling_corner < frequency):
        raise FitError(f"detector: coupling corner {coupling_corner!r} Hz is not below the tone")
    passed = float(high_pass(frequency, coupling_corner))
    idle, per_volt, compression = refer_to_passband(
        *fit_detector_static(crests, static_currents), passed)
    step_times, step_currents = np.asarray(step_times, float), np.asarray(step_currents, float)
    _finite("detector step", step_times, step_currents)
    if np.any(step_currents <= 0):
        raise FitError("detector step: a current that is not positive")

    # droop, hang and release from the fall in dB after the step down
    late = ((step_times > step_down + release_window[0])
            & (step_times <= step_down + release_window[1]))
    if late.sum() < 10:
        raise FitError("detector step: release window holds too few points")
    droop, hang, release = fit_release(step_times[late], 20 * np.log10(step_currents[late]))
    hang += release_window[0] * 1e3

    # A hold that reaches the low crest inside the window flattens the slope.
    low_level = idle + per_volt * compression * math.tanh(passed * low / compression)
    if step_currents[late][-1] < low_level * 10 ** (1 / 20):
        raise FitError("detector step: the hold comes within 1 dB of the low level before "
                       "the release window ends")

    window = (step_times > step_up) & (step_times <= step_up + 10e-3)
    target_times = step_times[window]
    target_db = 20 * np.log10(step_currents[window])

    def residual(p):
        attack, boost, gap = np.exp(p[0]), np.exp(p[1]), p[2]
        if not 0.1 < gap < 20:
            return np.full(target_times.size, 100.0)
        detector = Detector(per_volt=per_volt, compression=compression, idle=idle,
                            attack_rate=attack, boost_rate=boost, boost_gap=gap,
                            release_rate=release, droop_rate=droop, hang=hang,
                            coupling_corner=coupling_corner)
        times, currents = detector_open_loop(detector, lambda t: high if t >= step_up else low,
                                             rate, step_up + 10e-3, 0.0, frequency)
        return np.interp(target_times, times, 20 * np.log10(currents)) - target_db

    # The residual jumps where a hold crosses the boost gap, so a simplex
    # search is used, from a few gaps, rather than a gradient fit.
    best = None
    for gap in (3.0, 6.0, 10.0):
        result = minimize(lambda p: float(np.sum(residual(p) ** 2)), [math.log(4.0), math.log(25.0), gap],
                          method="Nelder-Mead", options={"xatol": 1e-3, "fatol": 1e-6, "maxiter": 400})
        if best is None or result.fun < best.fun:
            best = result
    attack, boost, gap = math.exp(best.x[0]), math.exp(best.x[1]), float(best.x[2])
    worst = float(np.max(np.abs(residual(best.x))))
    return Detector(per_volt=per_volt, compression=compression, idle=idle,
                    attack_rate=attack, boost_rate=boost, boost_gap=gap,
                    release_rate=release, droop_rate=droop, hang=hang,
                    coupling_corner=coupling_corner), worst


# ------------------------------------------------------------------------------
# Gain computer and minimum
# ------------------------------------------------------------------------------
def fit_gain_computer(ied, igain, reference, low, high):
    """n and iS of iGain = iS (iREF/iED)^n over [low, high], floor from the lowest iED."""
    ied, igain = np.asarray(ied, float), np.asarray(igain, float)
    _finite("gain computer", ied, igain)
    inside = (ied >= low) & (ied <= high)
    if inside.sum() < 5:
        raise FitError("gain computer: fewer than five points in the fit range")
    slope, intercept = _log_line(ied[inside] / reference, igain[inside])
    exponent = -slope
    if exponent <= 0:
        raise FitError("gain computer: iGain does not fall with iED")
    scale = math.exp(intercept)
    lowest = np.argmin(ied)
    floor = reference * (scale / igain[lowest]) ** (1 / exponent)
    return GainComputer(exponent=exponent, scale=scale, reference=reference, floor=floor)


def fit_max_gain(igain, ictl, ceiling):
    """Ratio well below the ceiling, then the sharpness of the knee.

    `ceiling` is iCTL with iGain far above iMAX."""
    igain, ictl = np.asarray(igain, float), np.asarray(ictl, float)
    _finite("max gain", igain, ictl)
    below = (igain > 0.03 * ceiling) & (igain < 0.3 * ceiling)
    if below.sum() < 3:
        raise FitError("max gain: fewer than three points below the knee")
    ratio = float(np.exp(np.mean(np.log(ictl[below] / igain[below]))))
    knee = (igain > 0.3 * ceiling) & (igain < 3 * ceiling)
    if knee.sum() < 3:
        raise FitError("max gain: fewer than three points around the knee")

    def residual(p):
        model = MaxGain(ceiling=ceiling, ratio=ratio, sharpness=p[0]).current(igain[knee])
        return np.log(model / ictl[knee])

    result = least_squares(residual, [4.0], bounds=([0.5], [50.0]))
    if not result.success:
        raise FitError(f"max gain: {result.message}")
    return MaxGain(ceiling=ceiling, ratio=ratio, sharpness=float(result.x[0]))


# ------------------------------------------------------------------------------
# Bias at each GAIN code
# ------------------------------------------------------------------------------
def fit_bias(points, reference):
    """iMAX and iSCALE per GAIN code from (code, iMAX, iSCALE) operating points.

    Every code must appear exactly once, and iMAX must rise with the code,
    since the code sets the maximum gain."""
    codes = [point[0] for point in points]
    if sorted(codes) != list(GAIN_CODES):
        raise FitError(f"bias: GAIN codes {sorted(codes)}, expected each of "
                       f"{', '.join(str(code) for code in GAIN_CODES)} once")
    by_code = {code: (imax, iscale) for code, imax, iscale in points}
    max_current = np.array([by_code[code][0] for code in GAIN_CODES], dtype=float)
    scale_current = np.array([by_code[code][1] for code in GAIN_CODES], dtype=float)
    _finite("bias", max_current, scale_current)
    if np.any(max_current <= 0) or np.any(scale_current <= 0):
        raise FitError("bias: a current that is not positive")
    if np.any(np.diff(max_current) <= 0):
        raise FitError("bias: iMAX does not rise with the GAIN code")
    return Bias(max_current=[float(value) for value in max_current],
                scale_current=[float(value) for value in scale_current],
                reference=reference)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def fit_noise(frequency, density, low=100.0, high=8e3):
    """ew and fc of e^2 = ew^2 (1 + fc/f), linear in 1/f."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    _finite("noise", frequency, density)
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 5:
        raise FitError("noise: fewer than five points in band")
    slope, intercept = np.polyfit(1 / frequency[band], density[band] ** 2, 1)
    if intercept <= 0:
        raise FitError("noise: no white floor")
    return Noise(white=math.sqrt(intercept), corner=max(slope / intercept, 1e-3))
