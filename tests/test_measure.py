# ==============================================================================
# test_measure.py      tests of the measurement code
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from agcmeas import (MeasurementError, NotSettled, Waveform, fundamental, period_amplitudes,
                     integrate_density, read_wrdata, settled_level, thd, time_to_stay_within)
from agcmeas import post, printed_figures, schedules

CASES = Path(__file__).resolve().parent / "cases"
F0 = 1e3


def case(name):
    return read_wrdata(CASES / name, ["vout"])["vout"]


# ------------------------------------------------------------------------------
# Tones with known THD
# ------------------------------------------------------------------------------
def test_thd_of_known_tone():
    value = thd(case("tone_thd_1pct.dat"), F0, stop=0.02, periods=10)
    # a factor of two either way, or a dropped harmonic, lands far outside
    assert value == pytest.approx(1.0, abs=0.02)


def test_thd_counts_tenth_harmonic_and_not_eleventh():
    value = thd(case("tone_h10_h11.dat"), F0, stop=0.02, periods=10)
    assert value == pytest.approx(0.5, abs=0.02)


def test_fundamental_amplitude():
    assert fundamental(case("tone_thd_1pct.dat"), F0, stop=0.02) == pytest.approx(0.1, rel=1e-3)


def test_harmonic_order_is_not_swapped():
    time = np.linspace(0, 0.02, 8001)
    only_second = Waveform(time, np.sin(2e3 * np.pi * time) + 0.02 * np.sin(4e3 * np.pi * time))
    only_third = Waveform(time, np.sin(2e3 * np.pi * time) + 0.02 * np.sin(6e3 * np.pi * time))
    assert thd(only_second, F0, 0.02, highest=2) == pytest.approx(2.0, abs=0.01)
    assert thd(only_third, F0, 0.02, highest=2) == pytest.approx(0.0, abs=0.01)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def test_settled_level_on_steady_tone():
    time = np.linspace(0, 0.03, 6001)
    wave = Waveform(time, 0.05 * np.sin(2e3 * np.pi * time))
    assert settled_level(wave, F0, 0.03) == pytest.approx(0.05, rel=1e-3)


def test_settled_level_refuses_a_moving_level():
    time = np.linspace(0, 0.03, 6001)
    wave = Waveform(time, (0.05 + time) * np.sin(2e3 * np.pi * time))
    with pytest.raises(NotSettled):
        settled_level(wave, F0, 0.03)


# ------------------------------------------------------------------------------
# Envelope times: attack tau 0.5 ms, release tau 10 ms, to within 2 dB
# ------------------------------------------------------------------------------
def expected_time(start_ratio, tau):
    """Time for final * (1 + (r - 1) e^-t/tau) to come within 2 dB of final."""
    bound = 10 ** (2 / 20) if start_ratio > 1 else 10 ** (-2 / 20)
    return tau * math.log((start_ratio - 1) / (bound - 1))


def test_attack_and_release_of_known_envelope():
    from tests.cases.make_cases import ATTACK_TAU, HIGH, LOW, RELEASE_TAU, STEP_DOWN, STEP_UP, STOP

    wave = case("envelope_steps.dat")
    times, peaks = period_amplitudes(wave, F0, STEP_UP, STEP_DOWN)
    attack = time_to_stay_within(times, peaks, STEP_UP, HIGH)
    times, peaks = period_amplitudes(wave, F0, STEP_DOWN, STOP)
    release = time_to_stay_within(times, peaks, STEP_DOWN, LOW)

    # stamps are half a period apart, the crossing is interpolated between them
    assert attack == pytest.approx(expected_time(10 * LOW / HIGH, ATTACK_TAU), abs=0.1e-3)
    assert release == pytest.approx(expected_time(HIGH / 10 / LOW, RELEASE_TAU), abs=0.1e-3)
    # swapping the edges gives times that are far apart
    assert release > 5 * attack


def test_output_offset_is_not_amplitude_error():
    # 30 % DC offset on a steady tone: every amplitude is the tone's
    time = np.linspace(0, 0.02, 20001)
    wave = Waveform(time, 0.015 + 0.05 * np.sin(2e3 * np.pi * time))
    times, amplitudes = period_amplitudes(wave, F0, 0.0, 0.02)
    assert amplitudes == pytest.approx(np.full_like(amplitudes, 0.05), rel=1e-3)
    assert time_to_stay_within(times, amplitudes, 0.0, 0.05) == 0.0


def linear_db_envelope(start_db, rate_db_per_ms):
    """Stamps half a period apart and levels whose error from 1.0 shrinks linearly
    in dB to zero."""
    times = np.arange(12) * 0.5e-3
    error_db = np.sign(start_db) * np.maximum(abs(start_db) - rate_db_per_ms * times * 1e3, 0.0)
    return times, 10 ** (error_db / 20)


def test_crossing_between_stamps_from_above():
    # 5 dB falling at 4 dB/ms enters the 2 dB band at 0.75 ms, between stamps at 0.5 and 1.0 ms
    times, levels = linear_db_envelope(5.0, 4.0)
    assert time_to_stay_within(times, levels, 0.0, 1.0) == pytest.approx(0.75e-3, abs=1e-9)


def test_crossing_between_stamps_from_below():
    times, levels = linear_db_envelope(-5.0, 4.0)
    assert time_to_stay_within(times, levels, 0.0, 1.0) == pytest.approx(0.75e-3, abs=1e-9)


def test_crossing_through_overshoot_uses_the_side_it_left():
    # +3 dB at 1.0 ms, -1 dB at 1.5 ms: the +2 dB edge is passed a quarter of the way
    times = np.arange(6) * 0.5e-3
    levels = 10 ** (np.array([9.0, 6.0, 3.0, -1.0, -0.5, 0.0]) / 20)
    assert time_to_stay_within(times, levels, 0.0, 1.0) == pytest.approx(1.125e-3, abs=1e-9)


def test_crossing_with_the_edge_swapped_fails():
    # the same envelope in reverse order leaves the band instead of entering it
    times, levels = linear_db_envelope(5.0, 4.0)
    with pytest.raises(MeasurementError):
        time_to_stay_within(times, levels[::-1], 0.0, 1.0)


def test_envelope_that_never_settles_fails():
    times = np.arange(20) * 0.5e-3
    with pytest.raises(MeasurementError):
        time_to_stay_within(times, np.linspace(1, 3, 20), 0.0, 1.0)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def test_noise_integral_of_flat_density():
    spectrum = read_wrdata(CASES / "noise_flat_100nv.dat", ["inoise_spectrum"])["inoise_spectrum"]
    total = integrate_density(spectrum.time, spectrum.value, 100, 8e3)
    assert total == pytest.approx(100e-9 * math.sqrt(7900), rel=1e-3)


def test_noise_band_outside_spectrum_fails():
    with pytest.raises(MeasurementError):
        integrate_density([200, 1000, 4000], [1e-7] * 3, 100, 8e3)


# ------------------------------------------------------------------------------
# Spread and ratio, unequal values in both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("levels", [[0.042, 0.1, 0.074], [0.1, 0.074, 0.042]])
def test_span_in_any_order(levels):
    assert post.span_db(levels) == pytest.approx(20 * math.log10(0.1 / 0.042))


def test_compression_ratio_and_its_inverse():
    # 20 dB in, 5 dB out is 4:1; swapping the output levels must fail
    assert post.compression_ratio(0.01, 0.0562, 0.1, 0.1) == pytest.approx(4.0, rel=0.01)
    with pytest.raises(MeasurementError):
        post.compression_ratio(0.01, 0.1, 0.1, 0.0562)


# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["garbled.dat", "nan.dat", "empty.dat", "no_header.dat", "missing.dat"])
def test_broken_files_fail(name):
    with pytest.raises(MeasurementError):
        case(name)


def test_truncated_waveform_fails_the_window():
    with pytest.raises(MeasurementError):
        thd(case("truncated.dat"), F0, stop=0.02, periods=10)


def test_missing_column_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "tone_thd_1pct.dat", ["vctl"])


def test_post_fails_on_missing_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["levels"]) == 1
    assert "no such waveform file" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Core bench
# ------------------------------------------------------------------------------
BENCHES = Path(__file__).resolve().parent.parent / "benches"


def test_core_window_ends_with_the_deck():
    line = next(l for l in (BENCHES / "core.sp").read_text().splitlines() if l.startswith("tran"))
    stop = line.split()[2]
    assert float(stop.rstrip("m")) * 1e-3 == pytest.approx(schedules.CORE_STOP)


def test_core_reads_the_drain_current(tmp_path, monkeypatch, capsys):
    (tmp_path / "core.dat").write_text(
        (CASES / "tone_thd_1pct.dat").read_text().replace("vout", "idiff", 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["core"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["thd_30mv_pct"]) == pytest.approx(1.0, rel=0.02)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
def test_printed_figures_of_a_run_folder(tmp_path):
    (tmp_path / "run.log").write_text("gain_db = 25.9\nnote: gain_db = 3\nthd_pct = 0.5 %\n"
                                      "stale = 1\nstale = nan?\n")
    (tmp_path / "post.log").write_text("gain_db = 26.1\n")
    figures = printed_figures(tmp_path)
    assert figures == {"gain_db": 26.1}


def test_printed_figures_of_an_empty_folder(tmp_path):
    assert printed_figures(tmp_path) == {}
