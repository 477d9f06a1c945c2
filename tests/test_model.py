# ==============================================================================
# test_model.py        tests of the behavioural channel model
# ==============================================================================

import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from model import bench, decks, fit, records, spice
from model.blocks import (Bias, Detector, FixedGain, GainComputer, MaxGain, ModelError, Noise,
                          Vga, tanh_fundamental)
from model.channel import (Channel, Setting, channel_from_parameters, channel_to_parameters,
                           schedule_of)

IREF = 20e-9
CEILING = 44e-9
CORNER = 18.0
HANG = 20.0
SEED = 20240611


def db(ratio):
    return 20 * math.log10(ratio)


# ------------------------------------------------------------------------------
# Channels built from known block parameters
# ------------------------------------------------------------------------------
def ideal_vga(linear_range=100.0):
    return Vga(gain_ref=21.0, current_ref=CEILING, exponent=1.0,
               linear_range_ref=linear_range, linear_range_slope=0.0)


def linear_detector(attack=4.0, boost=28.0, gap=5.0, release=0.5, corner=CORNER):
    return Detector(per_volt=5.4e-7, compression=1e3, idle=0.0, attack_rate=attack,
                    boost_rate=boost, boost_gap=gap, release_rate=release,
                    droop_rate=release, hang=HANG, coupling_corner=corner)


# iMAX and iSCALE at GAIN 00 to 11 in units of 1/16 of a 50 nA core, fitted at GAIN 10
UNIT = 50e-9 / 16
KNOWN_BIAS = Bias(max_current=[7 * UNIT, 10 * UNIT, 14 * UNIT, 20 * UNIT],
                  scale_current=[2 * UNIT, 8 * UNIT, 14 * UNIT, 14 * UNIT], reference=2)


def known_channel(vga=None, detector=None, sharpness=16.0):
    return Channel(
        vga=vga or ideal_vga(),
        detector=detector or linear_detector(),
        gain_computer={
            "4to1": GainComputer(exponent=3.0, scale=48.6e-9, reference=IREF, floor=1e-12),
            "3to1": GainComputer(exponent=2.0, scale=55.0e-9, reference=IREF, floor=1e-12),
            "2to1": GainComputer(exponent=1.0, scale=69.2e-9, reference=IREF, floor=1e-12)},
        max_gain=MaxGain(ceiling=CEILING, ratio=1.03, sharpness=sharpness),
        fixed_gain=FixedGain(control=CEILING * 1.01),
        bias=KNOWN_BIAS,
        noise=Noise(white=95e-9, corner=90.0))


RATE = 64e3


def tone(amplitude, duration, frequency=1e3):
    times = np.arange(int(round(duration * RATE))) / RATE
    return times, amplitude * np.sin(2 * np.pi * frequency * times)


# ------------------------------------------------------------------------------
# Gain law
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("exponent, scale, floor", [(3.0, 48.6e-9, 8e-9), (2.0, 55.0e-9, 6e-9),
                                                   (1.0, 69.2e-9, 5e-9)])
def test_gain_law_recovered(exponent, scale, floor):
    rng = np.random.default_rng(SEED)
    ied = 1e-9 * 10 ** np.linspace(0, 2.6, 81)
    igain = scale * (IREF / np.maximum(ied, floor)) ** exponent
    igain *= 1 + 1e-4 * rng.standard_normal(ied.size)

    result = fit.fit_gain_computer(ied, igain, IREF, 1.1 * IREF, 6.0 * IREF)
    assert result.exponent == pytest.approx(exponent, rel=1e-3)
    assert result.scale == pytest.approx(scale, rel=1e-3)
    assert result.floor == pytest.approx(floor, rel=1e-3)
    assert result.reference == IREF


# ------------------------------------------------------------------------------
# Knee and compression ratio of the settled loop
# ------------------------------------------------------------------------------
def one_db_point(channel, mode, maximum_gain):
    def drop(log_amplitude):
        gain = channel.settled(math.exp(log_amplitude), mode)["gain"]
        return db(gain / maximum_gain) + 1.0

    return math.exp(brentq(drop, math.log(1e-5), math.log(0.1), xtol=1e-10))


@pytest.mark.parametrize("mode, ratio", [("4to1", 4.0), ("3to1", 3.0), ("2to1", 2.0)])
def test_compression_ratio_of_ideal_channel(mode, ratio):
    channel = known_channel()
    low, high = channel.level_curve([10e-3, 100e-3], mode)
    assert db(0.1 / 10e-3) / db(high / low) == pytest.approx(ratio, rel=0.01)


@pytest.mark.parametrize("mode", ["4to1", "3to1", "2to1"])
def test_knee_where_the_analysis_puts_it(mode):
    channel = known_channel()
    computer = channel.gain_computer[mode]
    n = computer.exponent
    per_volt = channel.detector.per_volt
    ratio, ceiling, sharpness = (channel.max_gain.ratio, channel.max_gain.ceiling,
                                 channel.max_gain.sharpness)

    # corner of the two asymptotes
    maximum_gain = float(channel.vga.gain(ceiling))
    ied_corner = computer.reference * (ratio * computer.scale / ceiling) ** (1 / n)
    corner = ied_corner / per_volt / maximum_gain

    # Above the corner the gain falls as input^(-n/(n+1)), so a hard minimum
    # loses 1 dB at (n+1)/n dB past the corner. The smooth minimum passes
    # 1 dB less gain at a control current q times the ceiling.
    hard = corner * 10 ** ((n + 1) / n / 20)
    loss = 10 ** (-1 / 20)
    q = loss / (1 - loss ** sharpness) ** (1 / sharpness)
    ied_knee = computer.reference * (ratio * computer.scale / (q * ceiling)) ** (1 / n)
    smooth = ied_knee / per_volt / (maximum_gain * loss)

    knee = one_db_point(channel, mode, maximum_gain)
    assert db(knee / smooth) == pytest.approx(0.0, abs=0.01)
    assert db(knee / hard) == pytest.approx(0.0, abs=0.15)
    assert channel.settled(1e-5, mode)["gain"] == pytest.approx(maximum_gain, rel=1e-3)


@pytest.mark.parametrize("mode", ["4to1", "3to1", "2to1"])
def test_coupling_scales_the_detector_crest(mode):
    channel = known_channel(detector=linear_detector(corner=100.0))
    near, far = 120.0, 1e3
    share = float(channel.detector.coupling(near) / channel.detector.coupling(far))

    # The linear VGA at a given iCTL, so a crest |H| lower is a lower input.
    at_near = channel.settled(0.1, mode, frequency=near)
    as_far = channel.settled(0.1 * share, mode, frequency=far)
    assert at_near["ictl"] == pytest.approx(as_far["ictl"], rel=1e-6)
    assert at_near["output"] == pytest.approx(as_far["output"] / share, rel=1e-6)

    # Well above the knee the detector settles lower by |H|^(1/(n+1)).
    at_far = channel.settled(0.1, mode, frequency=far)
    n = channel.gain_computer[mode].exponent
    drop = db(at_near["coupling"] * at_near["crest"] / (at_far["coupling"] * at_far["crest"]))
    assert drop == pytest.approx(db(share) / (n + 1), abs=0.02)
    assert drop < -0.5


def test_settled_refuses_zero_frequency():
    with pytest.raises(ModelError):
        known_channel().settled(0.03, "4to1", frequency=0.0)


# ------------------------------------------------------------------------------
# Fixed gain
# ------------------------------------------------------------------------------
FIXED = Setting(mode="fixed")


def test_fixed_gain_holds_the_control_current_at_every_level():
    channel = known_channel()
    for amplitude in (1e-5, 3e-3, 30e-3, 100e-3):
        assert channel.settled(amplitude, FIXED)["ictl"] == pytest.approx(1.01 * CEILING, rel=1e-12)
    low, high = channel.level_curve([10e-3, 100e-3], FIXED)
    assert high / low == pytest.approx(10.0, rel=1e-5)
    assert low == pytest.approx(21.0 * 1.01 * 10e-3, rel=1e-5)


@pytest.mark.parametrize("share", [0.5, 2.0])
def test_fixed_gain_output_is_the_tanh_fundamental(share):
    linear_range = 20e-3
    channel = known_channel(vga=ideal_vga(linear_range))
    amplitude = share * linear_range
    gain = 21.0 * 1.01
    result = channel.settled(amplitude, FIXED)
    assert result["crest"] == pytest.approx(gain * linear_range * math.tanh(share), rel=1e-9)
    assert result["output"] == pytest.approx(gain * amplitude * tanh_fundamental(share), rel=1e-9)
    assert result["output"] < 0.95 * gain * amplitude


def test_fixed_gain_simulation_keeps_the_loop_open():
    channel = known_channel()
    times, vin = tone(100e-3, 30e-3)
    output, control = channel.simulate(vin, RATE, FIXED)
    assert np.all(control == 1.01 * CEILING)
    assert output == pytest.approx(channel.vga.output(vin, 1.01 * CEILING), rel=1e-12, abs=1e-15)


# ------------------------------------------------------------------------------
# GAIN codes
# ------------------------------------------------------------------------------
MAX_UNITS = (7, 10, 14, 20)
SCALE_UNITS = (2, 8, 14, 14)


@pytest.mark.parametrize("code", [0, 1, 2, 3])
@pytest.mark.parametrize("mode", ["4to1", "3to1", "2to1", "fixed"])
def test_maximum_gain_follows_imax(mode, code):
    channel = known_channel()
    gain = channel.settled(1e-6, Setting(mode, code))["gain"]
    reference = channel.settled(1e-6, Setting(mode, 2))["gain"]
    assert db(gain / reference) == pytest.approx(db(MAX_UNITS[code] / 14), abs=0.01)


@pytest.mark.parametrize("mode, n", [("4to1", 3), ("3to1", 2), ("2to1", 1)])
def test_compressed_level_follows_iscale(mode, n):
    # Far above the knee out^(n+1) goes as iSCALE times the input, whatever iMAX.
    channel = known_channel()
    at_00 = channel.settled(0.1, Setting(mode, 0))["output"]
    at_10 = channel.settled(0.1, Setting(mode, 2))["output"]
    at_11 = channel.settled(0.1, Setting(mode, 3))["output"]
    assert db(at_00 / at_10) == pytest.approx(db(2 / 14) / (n + 1), abs=0.05)
    assert db(at_11 / at_10) == pytest.approx(0.0, abs=0.05)


def test_bias_fit_recovered_in_any_order():
    points = [(code, MAX_UNITS[code] * UNIT, SCALE_UNITS[code] * UNIT) for code in (3, 1, 0, 2)]
    result = fit.fit_bias(points, 2)
    assert result.max_current == pytest.approx(KNOWN_BIAS.max_current, rel=1e-12)
    assert result.scale_current == pytest.approx(KNOWN_BIAS.scale_current, rel=1e-12)
    assert result.max_share(0) == pytest.approx(0.5, rel=1e-12)
    assert result.scale_share(0) == pytest.approx(1 / 7, rel=1e-12)


def known_bias_points():
    return [(code, MAX_UNITS[code] * UNIT, SCALE_UNITS[code] * UNIT) for code in range(4)]


def bad_bias_points():
    points = known_bias_points()
    return {
        "missing code": points[:3],
        "repeated code": points[:3] + [(2, points[3][1], points[3][2])],
        "code out of range": points[:3] + [(4, points[3][1], points[3][2])],
        "nan": points[:3] + [(3, float("nan"), points[3][2])],
        "zero": points[:3] + [(3, points[3][1], 0.0)],
        "negative": [(code, -imax, -iscale) for code, imax, iscale in points],
        "imax not rising": [(code, points[3 - code][1], iscale) for code, _, iscale in points],
    }


@pytest.mark.parametrize("name", list(bad_bias_points()))
def test_bad_bias_points_fail(name):
    with pytest.raises(fit.FitError):
        fit.fit_bias(bad_bias_points()[name], 2)


# ------------------------------------------------------------------------------
# Power-down and configuration changes
# ------------------------------------------------------------------------------
def idling_channel():
    """Known channel whose detector idles at 0.5 nA, as the circuit's does."""
    detector = Detector(**dict(linear_detector().to_dict(), idle=0.5e-9))
    return known_channel(detector=detector)


def test_power_down_silences_and_wakes_from_maximum_gain():
    channel = idling_channel()
    running, down = Setting("4to1"), Setting("4to1", power_down=True)
    times, vin = tone(30e-3, 80e-3)
    output, control = channel.simulate(vin, RATE, [(0.0, running), (20e-3, down), (40e-3, running)],
                                       settled_at=30e-3)
    off = (times >= 20e-3) & (times < 40e-3)
    assert np.all(output[off] == 0.0)
    assert np.all(control[off] == 0.0)

    settled = channel.settled(30e-3, running)["ictl"]
    assert settled < CEILING / 4
    wake = int(round(40e-3 * RATE))
    assert control[wake:wake + 16] == pytest.approx(CEILING, rel=1e-3)
    assert output[wake + 4] == pytest.approx(float(channel.vga.output(vin[wake + 4], CEILING)),
                                             rel=1e-3)
    assert control[-1] == pytest.approx(settled, rel=0.1)


@pytest.mark.parametrize("before, after", [("4to1", "2to1"), ("2to1", "3to1"),
                                           ("3to1", "fixed"), ("fixed", "4to1")])
def test_mode_edge_resets_the_holds(before, after):
    channel = idling_channel()
    times, vin = tone(100e-3, 40e-3)
    _, control = channel.simulate(vin, RATE, [(0.0, before), (20e-3, after)], settled_at=100e-3)
    edge = int(round(20e-3 * RATE))
    assert control[edge:edge + 16] == pytest.approx(channel.ceiling(after), rel=1e-3)
    if after != "fixed":
        assert control[-1] < channel.ceiling(after) / 4


def test_mode_edge_resumes_as_from_an_onset():
    channel = idling_channel()
    times, vin = tone(30e-3, 40e-3)
    edge = int(round(20e-3 * RATE))
    _, changed = channel.simulate(vin, RATE, [(0.0, "2to1"), (20e-3, "4to1")], settled_at=30e-3)
    _, onset = channel.simulate(vin[edge:], RATE, "4to1")
    assert db(changed[edge + 64] / onset[64]) == pytest.approx(0.0, abs=0.5)
    assert db(changed[-1] / onset[-1]) == pytest.approx(0.0, abs=0.1)


def test_gain_edge_keeps_the_holds():
    channel = idling_channel()
    times, vin = tone(100e-3, 40e-3)
    _, control = channel.simulate(vin, RATE, [(0.0, Setting("4to1", 2)), (20e-3, Setting("4to1", 3))],
                                  settled_at=100e-3)
    edge = int(round(20e-3 * RATE))
    assert control[edge] == pytest.approx(control[edge - 1], rel=0.02)
    assert control[edge] < channel.ceiling(Setting("4to1", 3)) / 4


def test_one_setting_equals_a_schedule_of_one():
    channel = idling_channel()
    _, vin = tone(30e-3, 10e-3)
    alone = channel.simulate(vin, RATE, "3to1")
    scheduled = channel.simulate(vin, RATE, [(0.0, Setting("3to1"))])
    assert np.array_equal(alone[0], scheduled[0])
    assert np.array_equal(alone[1], scheduled[1])


def test_power_down_settles_to_vmid():
    result = known_channel().settled(30e-3, Setting("4to1", power_down=True))
    assert result["output"] == 0.0 and result["ictl"] == 0.0


@pytest.mark.parametrize("mode, gain, power_down", [("5to1", 2, False), ("4:1", 2, False),
                                                    ("4to1", 4, False), ("4to1", -1, False),
                                                    ("4to1", True, False), ("4to1", 2.0, False),
                                                    ("4to1", 2, 1), ("4to1", 2, "no")])
def test_bad_setting_fails(mode, gain, power_down):
    with pytest.raises(ModelError):
        Setting(mode, gain, power_down)


@pytest.mark.parametrize("schedule", [
    [], [(10e-3, "4to1")], [(0.0, "4to1"), (0.0, "2to1")], [(0.0, "4to1"), (-1e-3, "2to1")],
    [(0.0, "4to1"), (float("nan"), "2to1")], [(0.0, 3)], ["4to1"], [(0.0,)], 7,
    [(0.0, "4to1"), (10e-3, "loud")]])
def test_bad_schedule_fails(schedule):
    with pytest.raises(ModelError):
        schedule_of(schedule)
    with pytest.raises(ModelError):
        known_channel().simulate(np.zeros(64), RATE, schedule)


# ------------------------------------------------------------------------------
# Block fits on synthetic data
# ------------------------------------------------------------------------------
def test_vga_fit_recovered():
    known = Vga(gain_ref=7.2, current_ref=15e-9, exponent=0.95,
                linear_range_ref=0.109, linear_range_slope=-0.032)
    currents = np.array([1e-9, 1.5e-9, 2.2e-9, 3.3e-9, 4.7e-9, 6.8e-9, 10e-9, 15e-9,
                         22e-9, 33e-9, 47e-9, 68e-9])
    vin = np.linspace(-0.3, 0.3, 121)
    transfers = [(current, vin, known.output(vin, current) + 2e-3)
                 for current in (4.7e-9, 15e-9, 47e-9)]

    result = fit.fit_vga(currents, known.gain(currents), transfers)
    assert result.gain_ref == pytest.approx(known.gain_ref, rel=1e-6)
    assert result.exponent == pytest.approx(known.exponent, rel=1e-6)
    assert result.linear_range_ref == pytest.approx(known.linear_range_ref, rel=1e-3)
    assert result.linear_range_slope == pytest.approx(known.linear_range_slope, rel=1e-2)


CRESTS = np.array([5e-3, 10e-3, 20e-3, 30e-3, 45e-3, 65e-3, 90e-3, 130e-3, 190e-3,
                   270e-3, 390e-3])
DETECTOR = (0.53e-9, 5.4e-7, 0.5)


def static_currents(crests):
    idle, per_volt, compression = DETECTOR
    return idle + per_volt * compression * np.tanh(crests / compression)


def test_detector_static_fit_recovered():
    idle, per_volt, compression = fit.fit_detector_static(CRESTS, static_currents(CRESTS))
    assert idle == pytest.approx(DETECTOR[0], rel=1e-2)
    assert per_volt == pytest.approx(DETECTOR[1], rel=1e-3)
    assert compression == pytest.approx(DETECTOR[2], rel=1e-2)


def max_gain_data(known, ascending=True):
    igain = known.ceiling * 10 ** np.linspace(-2, 1, 61)
    if not ascending:
        igain = igain[::-1]
    return igain, known.current(igain)


@pytest.mark.parametrize("sharpness", [6.0, 16.0])
def test_max_gain_fit_recovered(sharpness):
    known = MaxGain(ceiling=CEILING, ratio=1.03, sharpness=sharpness)
    result = fit.fit_max_gain(*max_gain_data(known), CEILING)
    assert result.ratio == pytest.approx(known.ratio, rel=1e-3)
    assert result.sharpness == pytest.approx(sharpness, rel=2e-2)
    assert result.ceiling == CEILING


def test_noise_fit_recovered():
    known = Noise(white=95e-9, corner=90.0)
    frequency = 10 ** np.linspace(1, 5, 81)
    result = fit.fit_noise(frequency, known.density(frequency))
    assert result.white == pytest.approx(known.white, rel=1e-6)
    assert result.corner == pytest.approx(known.corner, rel=1e-6)
    assert result.rms() == pytest.approx(known.rms(), rel=1e-6)


def coupling_data(corner, passband=0.218, source_pole=38e3):
    """|V(AP) - V(AN)| over the source, with the source's own pole above the band."""
    frequency = 10 ** np.linspace(0, 5, 51)
    ratio = frequency / corner
    gain = passband * ratio / np.sqrt(1 + ratio ** 2) / np.sqrt(1 + (frequency / source_pole) ** 2)
    return frequency, gain


@pytest.mark.parametrize("corner", [10.0, 18.0, 30.0, 250.0])
def test_coupling_fit_recovered(corner):
    result, passband, error_db = fit.fit_coupling(*coupling_data(corner))
    assert result == pytest.approx(corner, rel=0.02)
    assert passband == pytest.approx(0.218, rel=0.01)
    assert error_db < 0.1


def test_coupling_fit_ignores_data_order():
    frequency, gain = coupling_data(18.0)
    assert fit.fit_coupling(frequency[::-1], gain[::-1]) == pytest.approx(
        fit.fit_coupling(frequency, gain), rel=1e-9)


@pytest.mark.parametrize("corner", [18.0, 150.0])
def test_coupling_step_passes_its_own_corner(corner):
    detector = linear_detector(corner=corner)
    rate = 64e3
    times = np.arange(int(20 / corner * rate)) / rate
    output, last_sample, last_output = [], 0.0, 0.0
    for sample in np.sin(2 * np.pi * corner * times):
        last_output = detector.coupling_step(sample, last_sample, last_output, 1 / rate)
        last_sample = sample
        output.append(last_output)
    late = times > 10 / corner
    assert np.max(np.abs(np.array(output)[late])) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert detector.coupling(corner) == pytest.approx(1 / math.sqrt(2), rel=1e-12)


def test_parameters_round_trip():
    channel = known_channel()
    again = channel_from_parameters(channel_to_parameters(channel))
    assert channel_to_parameters(again) == channel_to_parameters(channel)


# ------------------------------------------------------------------------------
# Attack and release
# ------------------------------------------------------------------------------
def hold_trace(detector, start, target, duration, rate=64e3):
    hold = start
    trace = [hold]
    for _ in range(int(duration * rate)):
        hold = detector.hold_step(hold, target, 1 / rate)
        trace.append(hold)
    return np.arange(len(trace)) / rate * 1e3, 20 * np.log10(trace)


def test_hold_climbs_at_boost_then_attack_rate():
    detector = linear_detector(attack=4.0, boost=28.0, gap=5.0)
    times, level = hold_trace(detector, 1e-9, 10e-9, 8e-3)
    lead = db(10e-9) - level
    boosting = lead > detector.boost_gap + 0.5
    attacking = (lead < detector.boost_gap - 0.5) & (lead > 0.5)
    assert np.polyfit(times[boosting], level[boosting], 1)[0] == pytest.approx(28.0, rel=0.02)
    assert np.polyfit(times[attacking], level[attacking], 1)[0] == pytest.approx(4.0, rel=0.02)
    assert level[-1] == pytest.approx(db(10e-9), abs=1e-9)


def test_open_loop_falls_at_release_rate():
    detector = Detector(per_volt=5.4e-7, compression=0.5, idle=0.5e-9, attack_rate=4.0,
                        boost_rate=28.0, boost_gap=5.0, release_rate=0.25,
                        droop_rate=0.25, hang=HANG, coupling_corner=CORNER)
    step_down = 30e-3
    times, currents = fit.detector_open_loop(
        detector, lambda time: 0.3 if time < step_down else 0.03, 64e3, 60e-3, 0.3)
    level = 20 * np.log10(currents)
    window = (times > step_down + 5e-3) & (times < step_down + 25e-3)
    slope = np.polyfit(times[window] * 1e3, level[window], 1)[0]
    assert -slope == pytest.approx(0.25, rel=0.03)


def test_open_loop_rise_bounded_by_the_rates():
    detector = Detector(per_volt=5.4e-7, compression=0.5, idle=0.5e-9, attack_rate=4.0,
                        boost_rate=28.0, boost_gap=5.0, release_rate=0.05,
                        droop_rate=0.05, hang=HANG, coupling_corner=CORNER)
    step_up = 5e-3
    times, currents = fit.detector_open_loop(
        detector, lambda time: 0.3 if time >= step_up else 0.03, 64e3, 40e-3, 0.03)
    level = 20 * np.log10(currents)
    per_period = np.diff(level[::64])
    final = 20 * math.log10(float(detector.current(0.3)))

    # never faster than the boost, and only the attack inside the gap
    assert per_period.max() <= detector.boost_rate
    inside = level[::64][:-1] > final - detector.boost_gap + 0.5
    assert per_period[inside].max() <= detector.attack_rate
    assert per_period.max() > detector.attack_rate
    assert level[-1] == pytest.approx(final, abs=0.5)


STEP_LOW, STEP_HIGH, STEP_UP, STEP_DOWN = 33.1e-3, 331e-3, 20e-3, 40e-3


def known_step(release_rate, droop_rate, duration):
    """A known detector and its open-loop response to a 20 dB step up and down."""
    known = Detector(per_volt=5.4e-7, compression=0.5, idle=0.53e-9, attack_rate=4.0,
                     boost_rate=28.0, boost_gap=5.0, release_rate=release_rate,
                     droop_rate=droop_rate, hang=HANG, coupling_corner=CORNER)
    times, currents = fit.detector_open_loop(
        known, lambda time: STEP_HIGH if STEP_UP <= time < STEP_DOWN else STEP_LOW,
        64e3, duration, 0.0)
    return known, times, currents


@pytest.fixture(scope="module")
def known_step_fit():
    known, times, currents = known_step(0.05, 0.05, 100e-3)
    low, high, step_up, step_down = STEP_LOW, STEP_HIGH, STEP_UP, STEP_DOWN
    result, error_db = fit.fit_detector(CRESTS, known.current(CRESTS), times, currents,
                                        low, high, step_up, step_down, CORNER)
    return known, result, error_db


def test_detector_rates_recovered_from_a_step(known_step_fit):
    known, result, _ = known_step_fit
    assert result.release_rate == pytest.approx(known.release_rate, rel=0.03)
    assert result.attack_rate == pytest.approx(known.attack_rate, rel=0.05)
    assert result.boost_rate == pytest.approx(known.boost_rate, rel=0.05)


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: the simplex stops on the steps of the rate residual, about 0.2 dB from "
    "the known rates, which leave under 0.01 dB"))
def test_detector_rate_fit_reaches_the_known_rates(known_step_fit):
    _, _, error_db = known_step_fit
    assert error_db < 0.1


def test_droop_hang_and_release_recovered_from_a_step():
    _, times, currents = known_step(0.04, 0.004, 90e-3)
    step_down = STEP_DOWN
    level = 20 * np.log10(currents)
    hanging = (times > step_down + 2e-3) & (times < step_down + 15e-3)
    assert -np.polyfit(times[hanging] * 1e3, level[hanging], 1)[0] == pytest.approx(0.004, rel=0.02)

    droop, hang, release = fit.fit_release(times[times > step_down + 1e-3],
                                           level[times > step_down + 1e-3])
    assert droop == pytest.approx(0.004, rel=0.05)
    assert release == pytest.approx(0.04, rel=0.03)
    assert hang + 1.0 == pytest.approx(HANG, abs=1.5)


def test_hang_past_the_window_fails():
    times = np.arange(2800) / 64e3
    levels = -140 - 0.004 * times * 1e3 - 0.04 * np.maximum(times * 1e3 - 41.0, 0.0)
    with pytest.raises(fit.FitError):
        fit.fit_release(times, levels)


def test_step_response_releases_slower_than_it_attacks():
    channel = known_channel(detector=linear_detector(attack=4.0, boost=28.0, release=0.5))
    times, _ = channel.step_response("4to1")
    assert 0 < times["attack"] < times["release"]


# ------------------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("share", [0.15, 0.25])
def test_thd_of_tanh_vga_with_pinned_loop(share):
    linear_range = 2e-3
    channel = known_channel(vga=ideal_vga(linear_range))
    amplitude = share * linear_range
    assert channel.settled(amplitude, "4to1")["ictl"] == pytest.approx(CEILING, rel=1e-6)
    expected = 100 * share ** 2 / 12
    assert channel.thd(amplitude, "4to1") == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("frequency", [100.0, 250.0, 1e3, 4e3, 8e3])
def test_thd_across_the_speech_band(frequency):
    channel = known_channel(detector=linear_detector(release=0.15))
    value = channel.thd(30e-3, "4to1", frequency=frequency)
    assert math.isfinite(value) and 0 < value < 50


def test_droop_between_crests_raises_thd_at_100hz():
    fast = known_channel(detector=linear_detector(release=0.5))
    slow = known_channel(detector=linear_detector(release=0.5 / 3.5))
    at_100hz = fast.thd(30e-3, "4to1", frequency=100.0)
    assert at_100hz > 3 * fast.thd(30e-3, "4to1", frequency=1e3)
    assert slow.thd(30e-3, "4to1", frequency=100.0) < at_100hz / 2


def test_steady_tone_droops_at_the_droop_rate():
    slow = linear_detector(release=0.5 / 3.5)
    hanging = Detector(**dict(slow.to_dict(), release_rate=0.5))
    assert known_channel(detector=hanging).thd(30e-3, "4to1", frequency=100.0) == pytest.approx(
        known_channel(detector=slow).thd(30e-3, "4to1", frequency=100.0), rel=1e-6)


@pytest.mark.parametrize("x", [0.05, 0.3, 1.0, 2.0, 5.0])
def test_tanh_fundamental_matches_fourier_integral(x):
    integral, _ = quad(lambda t: math.tanh(x * math.sin(t)) * math.sin(t), 0, 2 * math.pi,
                       limit=200)
    assert tanh_fundamental(x) == pytest.approx(integral / math.pi / x, rel=1e-6)


# ------------------------------------------------------------------------------
# Missing and garbled results
# ------------------------------------------------------------------------------
GOOD_TABLE = "time v(out)\n0 1.0\n1e-6 1.1\n2e-6 1.2\n"

BAD_TABLES = {
    "empty": "",
    "header only": "time v(out)\n",
    "one row": "time v(out)\n0 1.0\n",
    "garbled": "time v(out)\n0 1.0\n1e-6 abc\n2e-6 1.2\n",
    "ragged": "time v(out)\n0 1.0\n1e-6\n2e-6 1.2\n",
    "extra field": "time v(out)\n0 1.0\n1e-6 1.1 7\n2e-6 1.2\n",
    "nan": "time v(out)\n0 1.0\n1e-6 nan\n2e-6 1.2\n",
    "infinite": "time v(out)\n0 1.0\n1e-6 inf\n2e-6 1.2\n",
    "missing column": "time v(in)\n0 1.0\n1e-6 1.1\n2e-6 1.2\n",
}


def test_good_table_reads(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(GOOD_TABLE)
    table = spice.read_table(path, ["v(out)"])
    assert table["v(out)"] == pytest.approx([1.0, 1.1, 1.2])
    assert table["scale"] == pytest.approx([0, 1e-6, 2e-6])


def test_missing_table_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.dat", ["v(out)"])


@pytest.mark.parametrize("name", list(BAD_TABLES))
def test_bad_table_fails(tmp_path, name):
    path = tmp_path / "bad.dat"
    path.write_text(BAD_TABLES[name])
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["v(out)"])


def gain_law_points(count=81):
    ied = 1e-9 * 10 ** np.linspace(0, 2.6, count)
    return ied, 48.6e-9 * (IREF / np.maximum(ied, 8e-9)) ** 3


def with_nan(values):
    values = np.array(values, dtype=float)
    values[len(values) // 2] = np.nan
    return values


def bad_fits():
    ied, igain = gain_law_points()
    sparse_ied, sparse_igain = gain_law_points(8)
    max_igain, max_ictl = max_gain_data(MaxGain(ceiling=CEILING, ratio=1.03, sharpness=16.0))
    frequency = 10 ** np.linspace(1, 5, 81)
    density = Noise(white=95e-9, corner=90.0).density(frequency)
    vga_currents = np.array([4.7e-9, 15e-9, 47e-9])
    vin = np.linspace(-0.3, 0.3, 61)
    transfer = [(15e-9, vin, 0.8 * np.tanh(vin / 0.1)), (47e-9, vin, 0.8 * np.tanh(vin / 0.07))]
    low, high = 1.1 * IREF, 6 * IREF
    ac_frequency, ac_gain = coupling_data(18.0)
    return {
        "coupling nan": lambda: fit.fit_coupling(ac_frequency, with_nan(ac_gain)),
        "coupling empty": lambda: fit.fit_coupling([], []),
        "coupling flat": lambda: fit.fit_coupling(ac_frequency, np.full(ac_frequency.size, 0.218)),
        "coupling corner below the sweep": lambda: fit.fit_coupling(*coupling_data(0.2)),
        "coupling sparse": lambda: fit.fit_coupling(ac_frequency[::10], ac_gain[::10]),
        "coupling unequal": lambda: fit.fit_coupling(ac_frequency, ac_gain[:-1]),
        "coupling negative": lambda: fit.fit_coupling(ac_frequency, -ac_gain),
        "gain computer nan": lambda: fit.fit_gain_computer(with_nan(ied), igain, IREF, low, high),
        "gain computer sparse": lambda: fit.fit_gain_computer(sparse_ied, sparse_igain, IREF,
                                                              low, high),
        "gain computer empty": lambda: fit.fit_gain_computer([], [], IREF, low, high),
        "gain computer rising": lambda: fit.fit_gain_computer(ied, 1 / igain, IREF, low, high),
        "max gain nan": lambda: fit.fit_max_gain(max_igain, with_nan(max_ictl), CEILING),
        "max gain sparse": lambda: fit.fit_max_gain(max_igain[::15], max_ictl[::15], CEILING),
        "noise nan": lambda: fit.fit_noise(frequency, with_nan(density)),
        "noise sparse": lambda: fit.fit_noise(frequency[::20], density[::20]),
        "detector nan": lambda: fit.fit_detector_static(CRESTS, with_nan(static_currents(CRESTS))),
        "detector sparse": lambda: fit.fit_detector_static(CRESTS[:3], static_currents(CRESTS[:3])),
        "vga nan": lambda: fit.fit_vga(vga_currents, with_nan([1.0, 2.0, 4.0]), transfer),
        "vga sparse": lambda: fit.fit_vga(vga_currents[:2], [1.0, 2.0], transfer),
        "vga one transfer": lambda: fit.fit_vga(vga_currents, [1.0, 2.0, 4.0], transfer[:1]),
        "vga nan transfer": lambda: fit.fit_vga(
            vga_currents, [1.0, 2.0, 4.0], [(15e-9, vin, with_nan(vin)), transfer[1]]),
    }


@pytest.mark.parametrize("name", list(bad_fits()))
def test_bad_fit_data_fails(name):
    with pytest.raises(fit.FitError):
        bad_fits()[name]()


def test_detector_step_with_nan_fails():
    times = np.arange(6400) / 64e3
    currents = with_nan(np.full(times.size, 20e-9))
    with pytest.raises(fit.FitError):
        fit.fit_detector(CRESTS, static_currents(CRESTS), times, currents,
                         33.1e-3, 331e-3, 20e-3, 40e-3, CORNER)


@pytest.mark.parametrize("corner", [0.0, 1e3, 5e3, float("nan")])
def test_detector_fit_refuses_a_corner_at_or_above_the_tone(corner):
    times = np.arange(6400) / 64e3
    with pytest.raises(fit.FitError):
        fit.fit_detector(CRESTS, static_currents(CRESTS), times, np.full(times.size, 20e-9),
                         33.1e-3, 331e-3, 20e-3, 40e-3, corner)


def test_release_window_past_the_low_level_fails():
    known = Detector(per_volt=5.4e-7, compression=0.5, idle=0.53e-9, attack_rate=4.0,
                     boost_rate=28.0, boost_gap=5.0, release_rate=1.0, droop_rate=1.0,
                     hang=HANG, coupling_corner=CORNER)
    low, high, step_up, step_down = 33.1e-3, 331e-3, 20e-3, 40e-3
    times, currents = fit.detector_open_loop(
        known, lambda time: high if step_up <= time < step_down else low, 64e3, 100e-3, 0.0)
    with pytest.raises(fit.FitError):
        fit.fit_detector(CRESTS, known.current(CRESTS), times, currents,
                         low, high, step_up, step_down, CORNER)


def test_missing_block_fails():
    parameters = channel_to_parameters(known_channel())
    del parameters["detector"]
    with pytest.raises(ModelError):
        channel_from_parameters(parameters)


@pytest.mark.parametrize("mode", ["4to1", "3to1", "2to1"])
def test_missing_mode_fails(mode):
    parameters = channel_to_parameters(known_channel())
    del parameters["gain_computer"][mode]
    with pytest.raises(ModelError):
        channel_from_parameters(parameters)


@pytest.mark.parametrize("block", ["bias", "fixed_gain"])
def test_missing_setting_block_fails(block):
    parameters = channel_to_parameters(known_channel())
    del parameters[block]
    with pytest.raises(ModelError):
        channel_from_parameters(parameters)


@pytest.mark.parametrize("change", [
    {"max_current": KNOWN_BIAS.max_current[:3]},
    {"scale_current": KNOWN_BIAS.scale_current + [1e-9]},
    {"max_current": [1e-9, 2e-9, float("nan"), 4e-9]},
    {"scale_current": [1e-9, 0.0, 3e-9, 4e-9]},
    {"max_current": [1e-9, 2e-9, -3e-9, 4e-9]},
    {"max_current": ["a", 2e-9, 3e-9, 4e-9]},
    {"max_current": 4e-8},
    {"reference": 4},
    {"reference": "2"},
    {"reference": 2.0},
    {"reference": True}])
def test_garbled_bias_fails(change):
    parameters = channel_to_parameters(known_channel())
    parameters["bias"].update(change)
    with pytest.raises(ModelError):
        channel_from_parameters(parameters)


@pytest.mark.parametrize("value", [0.0, -1e-9, float("nan"), "big"])
def test_garbled_fixed_gain_fails(value):
    parameters = channel_to_parameters(known_channel())
    parameters["fixed_gain"]["control"] = value
    with pytest.raises(ModelError):
        channel_from_parameters(parameters)


@pytest.mark.parametrize("line", ["bias_point 0 abc 1e-9", "bias_point 0 1e-9",
                                  "bias_point 0 1e-9 2e-9 3e-9"])
def test_garbled_log_point_fails(tmp_path, line):
    log = tmp_path / "bias.log"
    log.write_text(f"Note: no compatibility mode selected\n{line}\n")
    with pytest.raises(spice.SimulationError):
        bench.log_points(log, "bias_point", 3)


def test_control_deck_sweeps_each_setting_and_reads_fixed_gain():
    deck = decks.control_deck("header.spice", "cells.spice")
    sweeps = [line for line in deck.splitlines() if line.startswith("alterparam mcode")]
    assert sweeps == ["alterparam mcode = 3", "alterparam mcode = 2", "alterparam mcode = 1",
                      "alterparam mcode = 0"]
    for mode in ("4to1", "3to1", "2to1"):
        assert f"wrdata control_{mode}.dat" in deck
    assert "{vdd*1}" in deck and "{vdd*0}" in deck


def test_level_sweep_deck_sets_the_mode_pins():
    assert "alterparam mcode = 2\nreset" in decks.channel_deck("h", "n", "3to1")
    assert "alterparam mcode = 3\nreset" in decks.channel_deck("h", "n", "4to1")


@pytest.mark.parametrize("block, key", [("vga", "exponent"), ("detector", "release_rate"),
                                        ("detector", "coupling_corner"),
                                        ("max_gain", "ceiling"), ("noise", "corner")])
def test_missing_key_fails(block, key):
    parameters = channel_to_parameters(known_channel())
    del parameters[block][key]
    with pytest.raises(ModelError):
        channel_from_parameters(parameters)


@pytest.mark.parametrize("block, key", [("vga", "gain_ref"), ("vga", "linear_range_ref"),
                                        ("detector", "per_volt"), ("detector", "attack_rate"),
                                        ("detector", "coupling_corner"),
                                        ("max_gain", "sharpness"), ("noise", "white")])
@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_parameter_not_positive_fails(block, key, value):
    parameters = channel_to_parameters(known_channel())
    parameters[block][key] = value
    with pytest.raises(ModelError):
        channel_from_parameters(parameters)


def test_gain_computer_not_positive_fails():
    for key in ("exponent", "scale", "reference", "floor"):
        values = GainComputer(exponent=3.0, scale=48.6e-9, reference=IREF, floor=8e-9).to_dict()
        values[key] = 0.0
        with pytest.raises(ModelError):
            GainComputer.from_dict(values)
        values[key] = -1e-9
        with pytest.raises(ModelError):
            GainComputer.from_dict(values)


def test_negative_detector_idle_fails():
    with pytest.raises(ModelError):
        Detector(per_volt=5.4e-7, compression=0.5, idle=-1e-12, attack_rate=4.0,
                 boost_rate=28.0, boost_gap=5.0, release_rate=0.05,
                 droop_rate=0.05, hang=HANG, coupling_corner=CORNER)


def test_settled_refuses_zero_input():
    with pytest.raises(ModelError):
        known_channel().settled(0.0, "4to1")


# ------------------------------------------------------------------------------
# Worst cases in either order
# ------------------------------------------------------------------------------
LEVELS = [0.1, 0.2, 0.3, 0.4]


@pytest.mark.parametrize("errors_db, worst", [
    ([0.0, 0.1, -0.3, 2.0], 2.0),
    ([2.0, 0.1, -0.3, 0.0], 2.0),
    ([0.0, 0.1, 0.3, -2.0], 2.0),
    ([-2.0, 0.1, 0.3, 0.0], 2.0),
    ([-0.5, -0.2, -0.1, -0.7], 0.7),
    ([0.7, 0.5, 0.2, 0.1], 0.7),
])
def test_worst_level_error_in_either_order(errors_db, worst):
    model = [level * 10 ** (error / 20) for level, error in zip(LEVELS, errors_db)]
    assert bench.worst_level_error_db(model, LEVELS) == pytest.approx(worst, rel=1e-9)
    assert bench.worst_level_error_db(LEVELS, model) == pytest.approx(worst, rel=1e-9)
    assert bench.worst_level_error_db(model[::-1], LEVELS[::-1]) == pytest.approx(worst, rel=1e-9)


@pytest.mark.parametrize("model, transistors", [([], []), ([0.1, 0.2], [0.1]),
                                                ([0.1, 0.0], [0.1, 0.2]),
                                                ([0.1, 0.2], [0.1, -0.2])])
def test_worst_level_error_refuses_bad_lists(model, transistors):
    with pytest.raises(ModelError):
        bench.worst_level_error_db(model, transistors)


@pytest.mark.parametrize("exponent, floor", [(3.0, 8e-9), (1.0, 5e-9)])
def test_gain_law_fit_ignores_data_order(exponent, floor):
    ied = 1e-9 * 10 ** np.linspace(0, 2.6, 81)
    igain = 48.6e-9 * (IREF / np.maximum(ied, floor)) ** exponent
    forward = fit.fit_gain_computer(ied, igain, IREF, 1.1 * IREF, 6 * IREF)
    backward = fit.fit_gain_computer(ied[::-1], igain[::-1], IREF, 1.1 * IREF, 6 * IREF)
    assert backward.to_dict() == pytest.approx(forward.to_dict(), rel=1e-9)
    assert backward.floor == pytest.approx(floor, rel=1e-6)


def test_max_gain_fit_ignores_data_order():
    known = MaxGain(ceiling=CEILING, ratio=1.03, sharpness=12.0)
    forward = fit.fit_max_gain(*max_gain_data(known), CEILING)
    backward = fit.fit_max_gain(*max_gain_data(known, ascending=False), CEILING)
    assert backward.to_dict() == pytest.approx(forward.to_dict(), rel=1e-6)


def test_detector_static_fit_ignores_data_order():
    forward = fit.fit_detector_static(CRESTS, static_currents(CRESTS))
    backward = fit.fit_detector_static(CRESTS[::-1], static_currents(CRESTS[::-1]))
    assert backward == pytest.approx(forward, rel=1e-3)


# ------------------------------------------------------------------------------
# Settings table of the records
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("mode, ratio", [("4to1", 4.0), ("3to1", 3.0), ("2to1", 2.0)])
def test_setting_figures_of_ideal_channel(mode, ratio):
    channel = known_channel()
    setting = Setting(mode)
    figures = records.setting_figures(channel, setting, records.sweep_levels())

    maximum = channel.settled(0.3e-3, setting)["gain"]
    assert figures["max_gain_db"] == pytest.approx(db(maximum), abs=1e-9)
    assert figures["ratio"] == pytest.approx(ratio, rel=0.01)
    assert db(figures["knee"] / one_db_point(channel, mode, maximum)) == pytest.approx(0, abs=0.01)
    assert figures["output_30mv"] == pytest.approx(channel.settled(30e-3, setting)["output"])


def test_setting_figures_of_fixed_gain_have_no_knee_or_ratio():
    channel = known_channel()
    figures = records.setting_figures(channel, Setting("fixed", 3), records.sweep_levels())
    assert figures["knee"] is None and figures["ratio"] is None
    assert figures["output_30mv"] == pytest.approx(
        channel.settled(30e-3, Setting("fixed", 3))["output"])


def test_runs_text_names_each_commit_and_change(tmp_path):
    sources = {corner: tmp_path / corner / "spec" / "model" / corner / "parameters.json"
               for corner in ("tt", "slow_cold", "fast_hot")}
    states = {"tt": {"commit": "abc1234", "changed": ["model/bench.py"]},
              "slow_cold": {"commit": "abc1234", "changed": ["model/bench.py"]},
              "fast_hot": None}
    text = records.runs_text(sources, states)
    assert (f"The fits in {tmp_path / 'tt'} and {tmp_path / 'slow_cold'} were made on commit "
            "abc1234 with uncommitted changes to model/bench.py.") in text
    assert f"The fits in {tmp_path / 'fast_hot'} did not record their commit." in text


def test_source_state_outside_a_repository(tmp_path):
    assert bench.source_state(tmp_path) == {"commit": None, "changed": []}


def test_source_state_read_back(tmp_path):
    path = tmp_path / "parameters.json"
    assert records.load_source(path) is None
    (tmp_path / "source.json").write_text('{"commit": "abc1234", "changed": ["README.md"]}')
    assert records.load_source(path) == {"commit": "abc1234", "changed": ["README.md"]}
