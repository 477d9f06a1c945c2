#!/usr/bin/env python3
# ==============================================================================
# make_cases.py        writes the measurement test cases
# ==============================================================================
"""Writes every *.dat file in this folder. The files are generated; rerun this
script rather than editing them."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
FREQUENCY = 1e3


def jittered_time(stop, points_per_period, seed):
    """Uneven time steps, as a simulator writes them."""
    rng = np.random.default_rng(seed)
    steps = (1.0 / FREQUENCY / points_per_period) * rng.uniform(0.6, 1.0, int(stop * FREQUENCY * points_per_period * 1.4))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    return np.append(time, stop)


def write(name, header, columns):
    lines = [" ".join(header)]
    for row in zip(*columns):
        lines.append(" ".join(f"{x:.7e}" for x in row))
    (HERE / name).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Tones with known THD
# ------------------------------------------------------------------------------
def tone(time, amplitude, harmonics):
    value = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    for order, share in harmonics.items():
        value += share * amplitude * np.sin(2 * np.pi * order * FREQUENCY * time + 0.3 * order)
    return value


def tones():
    time = jittered_time(0.02, 100, seed=1)
    # 0.6 % second and 0.8 % third harmonic: THD 1.0 %
    write("tone_thd_1pct.dat", ["time", "vout"], [time, tone(time, 0.1, {2: 0.006, 3: 0.008})])
    # 0.5 % tenth harmonic counts, 3 % eleventh does not: THD 0.5 %
    write("tone_h10_h11.dat", ["time", "vout"], [time, tone(time, 0.1, {10: 0.005, 11: 0.03})])


# ------------------------------------------------------------------------------
# Known envelope: 20 dB up at 20 ms, attack tau 0.5 ms; 20 dB down at 60 ms,
# release tau 10 ms
# ------------------------------------------------------------------------------
ATTACK_TAU, RELEASE_TAU = 0.5e-3, 10e-3
STEP_UP, STEP_DOWN, STOP = 20e-3, 60e-3, 140e-3
LOW, HIGH = 0.05, 0.1


def envelope(time):
    """Output amplitude: jumps with the input, then the gain settles exponentially."""
    level = np.full_like(time, LOW)
    up = (time >= STEP_UP) & (time < STEP_DOWN)
    # the output overshoots to 10 x LOW and decays to HIGH
    level[up] = HIGH + (10 * LOW - HIGH) * np.exp(-(time[up] - STEP_UP) / ATTACK_TAU)
    down = time >= STEP_DOWN
    # the output drops to HIGH / 10 and recovers to LOW
    level[down] = LOW + (HIGH / 10 - LOW) * np.exp(-(time[down] - STEP_DOWN) / RELEASE_TAU)
    return level


def envelopes():
    time = jittered_time(STOP, 60, seed=2)
    write("envelope_steps.dat", ["time", "vout"], [time, envelope(time) * np.sin(2 * np.pi * FREQUENCY * time)])


# ------------------------------------------------------------------------------
# Noise spectrum: flat 100 nV/sqrt(Hz)
# ------------------------------------------------------------------------------
def spectra():
    frequency = np.geomspace(10, 1e5, 161)
    write("noise_flat_100nv.dat", ["frequency", "inoise_spectrum"], [frequency, np.full_like(frequency, 100e-9)])


# ------------------------------------------------------------------------------
# Broken files
# ------------------------------------------------------------------------------
def broken():
    good = (HERE / "tone_thd_1pct.dat").read_text().splitlines()
    (HERE / "truncated.dat").write_text("\n".join(good[: len(good) // 3]) + "\n")
    garbled = good[:50] + ["1.0e-03 simulation interrupted"] + good[51:]
    (HERE / "garbled.dat").write_text("\n".join(garbled) + "\n")
    with_nan = good[:80] + [good[80].split()[0] + " nan"] + good[81:]
    (HERE / "nan.dat").write_text("\n".join(with_nan) + "\n")
    (HERE / "empty.dat").write_text("")
    (HERE / "no_header.dat").write_text("\n".join(good[1:]) + "\n")


if __name__ == "__main__":
    tones()
    envelopes()
    spectra()
    broken()
