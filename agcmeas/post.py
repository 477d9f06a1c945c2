# ==============================================================================
# post.py              figures of the channel benches from their waveforms
# ==============================================================================
"""Run as `python3 -m agcmeas.post BENCH` after the bench's deck, in the project
root, with SIGNOFF_DIR naming the run folder (the current folder otherwise)."""

import math
import os
import sys
from pathlib import Path

from .envelope import period_amplitudes, time_to_stay_within
from .noise import integrate_density
from .tone import NotSettled, fundamental, settled_level, thd
from .waveform import MeasurementError, read_wrdata

FREQUENCY = 1e3

# ------------------------------------------------------------------------------
# Stimulus schedules, as written in the decks' amplitude sources
# ------------------------------------------------------------------------------
# Each entry is (input amplitude in V, end of its settled hold in s).
SCHEDULES = {
    "levels": [(3e-3, 40e-3), (10e-3, 80e-3), (30e-3, 120e-3), (100e-3, 160e-3)],
    "ratio": [(10e-3, 40e-3), (100e-3, 80e-3)],
    "gain": [(1e-3, 35e-3)],
    "thd": [(30e-3, 50e-3), (100e-3, 100e-3)],
}
# The core bench has no loop, so it is settled after 2 ms; its window is the
# ten periods that end its 12 ms run.
CORE_STOP = 12e-3

# Each step is (figure, time of the step, end of the hold that follows it).
STEPS = [
    ("attack_1to10_ms", 30e-3, 80e-3),
    ("attack_ms", 80e-3, 120e-3),
    ("release_ms", 120e-3, 280e-3),
]

# A failing figure stands in when no settled window exists.
UNSETTLED = 999.0


def emit(name, value):
    print(f"{name} = {value:.6g}")


def note(text):
    print(f"note: {text}")


def db(ratio):
    return 20.0 * math.log10(ratio)


def span_db(levels):
    """Spread of output levels in dB, whatever their order."""
    if len(levels) < 2 or min(levels) <= 0:
        raise MeasurementError("span needs at least two positive levels")
    return db(max(levels) / min(levels))


def compression_ratio(input_low, output_low, input_high, output_high):
    """Input level change over output level change, in dB over dB."""
    change_in = db(input_high / input_low)
    change_out = db(output_high / output_low)
    if change_in <= 0 or change_out <= 0:
        raise MeasurementError("levels do not rise with the input")
    return change_in / change_out


def settled_outputs(wave, schedule):
    """Settled fundamental at the end of each hold, or None where it never settles."""
    outputs = []
    for amplitude, end in schedule:
        try:
            outputs.append(settled_level(wave, FREQUENCY, end))
        except NotSettled as reason:
            note(f"{amplitude * 1e3:g} mVpk input: {reason}")
            outputs.append(None)
    return outputs


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def levels(folder):
    wave = read_wrdata(folder / "out.dat", ["vout"])["vout"]
    outputs = settled_outputs(wave, SCHEDULES["levels"])
    for (amplitude, _), output in zip(SCHEDULES["levels"], outputs):
        if output is not None:
            emit(f"out_{amplitude * 1e3:g}mv_mvpk", output * 1e3)
    emit("span_4to1_db", UNSETTLED if None in outputs else span_db(outputs))


def ratio(folder):
    (low, _), (high, _) = SCHEDULES["ratio"]
    for mode in ("4to1", "2to1"):
        wave = read_wrdata(folder / f"out_{mode}.dat", ["vout"])["vout"]
        outputs = settled_outputs(wave, SCHEDULES["ratio"])
        if None in outputs:
            emit(f"cr_{mode}", UNSETTLED)
            continue
        emit(f"out_10mv_{mode}_mvpk", outputs[0] * 1e3)
        emit(f"out_100mv_{mode}_mvpk", outputs[1] * 1e3)
        emit(f"cr_{mode}", compression_ratio(low, outputs[0], high, outputs[1]))


def gain(folder):
    (amplitude, _), = SCHEDULES["gain"]
    for mode in ("4to1", "2to1"):
        wave = read_wrdata(folder / f"out_{mode}.dat", ["vout"])["vout"]
        output, = settled_outputs(wave, SCHEDULES["gain"])
        emit(f"gain_1mv_{mode}_db", -UNSETTLED if output is None else db(output / amplitude))


def distortion(folder):
    waves = read_wrdata(folder / "out.dat", ["vout", "vctl"])
    outputs = settled_outputs(waves["vout"], SCHEDULES["thd"])
    for (amplitude, end), output in zip(SCHEDULES["thd"], outputs):
        name = f"thd_{amplitude * 1e3:g}mv_pct"
        if output is None:
            emit(name, UNSETTLED)
            continue
        emit(name, thd(waves["vout"], FREQUENCY, end, periods=10))
        window = waves["vctl"]
        inside = (window.time >= end - 10e-3) & (window.time <= end)
        ripple = window.value[inside].max() - window.value[inside].min()
        emit(f"ictl_ripple_{amplitude * 1e3:g}mv_mv", ripple * 1e3)


def step(folder):
    wave = read_wrdata(folder / "out.dat", ["vout"])["vout"]
    times = {}
    for name, event, end in STEPS:
        try:
            final = settled_level(wave, FREQUENCY, end)
        except NotSettled as reason:
            note(f"{name}: {reason}")
            times[name] = None
            emit(name, UNSETTLED)
            continue
        stamps, amplitudes = period_amplitudes(wave, FREQUENCY, event, end)
        times[name] = time_to_stay_within(stamps, amplitudes, event, final)
        emit(name, times[name] * 1e3)

    attack, release = times["attack_ms"], times["release_ms"]
    if attack is None or release is None:
        emit("release_ratio", 0.0)
    elif attack <= 0:
        raise MeasurementError("attack time is zero, so the ratio is undefined")
    else:
        emit("release_ratio", release / attack)


def core(folder):
    wave = read_wrdata(folder / "core.dat", ["idiff"])["idiff"]
    emit("thd_30mv_pct", thd(wave, FREQUENCY, CORE_STOP, periods=10))
    emit("idiff_na", fundamental(wave, FREQUENCY, CORE_STOP, periods=10) * 1e9)


def noise(folder):
    spectrum = read_wrdata(folder / "noise.dat", ["inoise_spectrum"])["inoise_spectrum"]
    total = integrate_density(spectrum.time, spectrum.value, 100.0, 8e3)
    emit("noise_uvrms", total * 1e6)


BENCHES = {
    "levels": levels, "ratio": ratio, "gain": gain, "thd": distortion,
    "step": step, "noise": noise, "core": core,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m agcmeas.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[0]](folder)
    except MeasurementError as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
