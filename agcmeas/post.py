# ==============================================================================
# post.py              figures of the channel benches from their waveforms
# ==============================================================================
"""Run as `python3 -m agcmeas.post BENCH` after the bench's deck, in the project
root, with SIGNOFF_DIR naming the run folder (the current folder otherwise)."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from .envelope import period_amplitudes, time_to_stay_within
from .noise import integrate_density
# The model bench and the step plot import SCHEDULES and STEPS from here.
from .schedules import (CODE_HOLDS, CORE_STOP, EDGE_SETTINGS, EDGE_TIMES, FREQUENCY,  # noqa: F401
                        SCHEDULES, STEPS, STIMULI, WAKES)
from .tone import NotSettled, fundamental, settled_level, thd
from .waveform import MeasurementError, read_wrdata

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


def settled_outputs(wave, holds, frequency=FREQUENCY, periods=5, gap=5e-3):
    """Settled fundamental at the end of each hold, or None where it never settles."""
    outputs = []
    for amplitude, end in holds:
        try:
            outputs.append(settled_level(wave, frequency, end, periods, gap))
        except NotSettled as reason:
            note(f"{amplitude * 1e3:g} mVpk input: {reason}")
            outputs.append(None)
    return outputs


def settled(wave, stimulus):
    return settled_outputs(wave, stimulus.holds, stimulus.frequency, stimulus.periods, stimulus.gap)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def levels(folder, bench):
    stimulus = STIMULI[bench]
    wave = read_wrdata(folder / "out.dat", ["vout"])["vout"]
    outputs = settled(wave, stimulus)
    for (amplitude, _), output in zip(stimulus.holds, outputs):
        if output is not None:
            emit(f"out_{amplitude * 1e3:g}mv_mvpk", output * 1e3)
    emit("span_4to1_db", UNSETTLED if None in outputs else span_db(outputs))


def ratio(folder, bench):
    stimulus = STIMULI[bench]
    (low, _), (high, _) = stimulus.holds
    for mode in ("4to1", "2to1", "3to1"):
        wave = read_wrdata(folder / f"out_{mode}.dat", ["vout"])["vout"]
        outputs = settled(wave, stimulus)
        if None in outputs:
            emit(f"cr_{mode}", UNSETTLED)
            continue
        emit(f"out_10mv_{mode}_mvpk", outputs[0] * 1e3)
        emit(f"out_100mv_{mode}_mvpk", outputs[1] * 1e3)
        emit(f"cr_{mode}", compression_ratio(low, outputs[0], high, outputs[1]))


def gain(folder, bench):
    stimulus = STIMULI[bench]
    (amplitude, _), = stimulus.holds
    for mode in ("4to1", "2to1"):
        wave = read_wrdata(folder / f"out_{mode}.dat", ["vout"])["vout"]
        output, = settled(wave, stimulus)
        emit(f"gain_1mv_{mode}_db", -UNSETTLED if output is None else db(output / amplitude))


def distortion(folder, bench):
    stimulus = STIMULI[bench]
    span = stimulus.thd_periods / stimulus.frequency
    waves = read_wrdata(folder / "out.dat", ["vout", "vctl"])
    outputs = settled(waves["vout"], stimulus)
    for (amplitude, end), output in zip(stimulus.holds, outputs):
        name = f"thd_{amplitude * 1e3:g}mv_pct"
        if output is None:
            emit(name, UNSETTLED)
            continue
        emit(name, thd(waves["vout"], stimulus.frequency, end, periods=stimulus.thd_periods))
        window = waves["vctl"]
        window.require_span(end - span, end)
        inside = (window.time >= end - span) & (window.time <= end)
        ripple = window.value[inside].max() - window.value[inside].min()
        emit(f"ictl_ripple_{amplitude * 1e3:g}mv_mv", ripple * 1e3)


def step(folder, bench):
    stimulus = STIMULI[bench]
    wave = read_wrdata(folder / "out.dat", ["vout"])["vout"]
    times = {}
    for name, event, end in stimulus.steps:
        try:
            final = settled_level(wave, stimulus.frequency, end, stimulus.periods, stimulus.gap)
        except NotSettled as reason:
            note(f"{name}: {reason}")
            times[name] = None
            emit(name, UNSETTLED)
            continue
        stamps, amplitudes = period_amplitudes(wave, stimulus.frequency, event, end)
        times[name] = time_to_stay_within(stamps, amplitudes, event, final)
        emit(name, times[name] * 1e3)
    if "release_ms" not in times:
        return

    attack, release = times["attack_ms"], times["release_ms"]
    if attack is None or release is None:
        emit("release_ratio", 0.0)
    elif attack <= 0:
        raise MeasurementError("attack time is zero, so the ratio is undefined")
    else:
        emit("release_ratio", release / attack)


def recovery(wave, stimulus, name, event, end):
    """Time in ms from `event` until the envelope stays within 1 dB of its mean
    over the last periods before `end`, and the change in dB of that mean over
    the last `gap`, or the failing figure and None where either cannot be read.
    After a reset the holds overshoot a little and release for longer than the
    holds of these benches, so the level at `end` still creeps and no settling
    test is applied. The 1 dB band, half of the rows' 2 dB, leaves room for that
    creep. The envelope stands in for the fundamental, because the fixed-gain
    setting clips at 100 mVpk. An envelope of zero (the outputs at VMID in
    power-down) counts as far outside."""
    window = stimulus.periods / stimulus.frequency
    try:
        stamps, amplitudes = period_amplitudes(wave, stimulus.frequency, event, end)
        late = amplitudes[stamps >= end - window]
        early = amplitudes[(stamps >= end - stimulus.gap - window) & (stamps < end - stimulus.gap)]
        if late.size == 0 or early.size == 0 or early.mean() <= 0 or late.mean() <= 0:
            raise MeasurementError("no output at the hold's end")
        final = late.mean()
        time = time_to_stay_within(stamps, np.maximum(amplitudes, 1e-12), event, final, tolerance_db=1.0)
        return 1e3 * time, abs(db(final / early.mean()))
    except MeasurementError as reason:
        note(f"{name}: {reason}")
    return UNSETTLED, None


def codes(folder, bench):
    stimulus = STIMULI[bench]
    wave = read_wrdata(folder / "out.dat", ["vout"])["vout"]
    outputs = settled(wave, stimulus)
    gains = {}
    for (name, kind), (amplitude, end), output in zip(CODE_HOLDS, stimulus.holds, outputs):
        if kind == "gain":
            gains[name] = -UNSETTLED if output is None else db(output / amplitude)
            emit(name, gains[name])
        elif output is None:
            emit(name, UNSETTLED)
        else:
            emit(name, thd(wave, stimulus.frequency, end, periods=stimulus.thd_periods))
    codes = ("00", "01", "10", "11")
    for low, high in zip(codes, codes[1:]):
        emit(f"gain_step_{low}_{high}_db", gains[f"gain_code_{high}_db"] - gains[f"gain_code_{low}_db"])


def recoveries(wave, stimulus, edges, worst, creep):
    """Each edge's recovery, then the worst of them and the largest creep."""
    times, drifts = [], []
    for name, event, end in edges:
        time, drift = recovery(wave, stimulus, name, event, end)
        emit(name, time)
        times.append(time)
        drifts.append(drift)
    emit(worst, max(times))
    if None not in drifts:
        emit(creep, max(drifts))


def powerdown(folder, bench):
    stimulus = STIMULI[bench]
    wave = read_wrdata(folder / "out.dat", ["vout"])["vout"]
    outputs = settled(wave, stimulus)
    if outputs[0] is not None:
        emit("out_before_pd_mvpk", outputs[0] * 1e3)
    recoveries(wave, stimulus, WAKES, "wake_up_ms", "wake_drift_db")


def mode_edge(folder, bench):
    stimulus = STIMULI[bench]
    wave = read_wrdata(folder / "out.dat", ["vout"])["vout"]
    ends = EDGE_TIMES[1:] + (stimulus.holds[-1][1],)
    edges = []
    for index, (event, end) in enumerate(zip(EDGE_TIMES, ends)):
        before, after = EDGE_SETTINGS[index], EDGE_SETTINGS[index + 1]
        name = f"edge_{before}_{after}_ms" if index else f"edge_in_attack_{before}_{after}_ms"
        edges.append((name, event, end))
    recoveries(wave, stimulus, edges, "mode_edge_ms", "mode_edge_drift_db")


def core(folder, bench):
    wave = read_wrdata(folder / "core.dat", ["idiff"])["idiff"]
    emit("thd_30mv_pct", thd(wave, FREQUENCY, CORE_STOP, periods=10))
    emit("idiff_na", fundamental(wave, FREQUENCY, CORE_STOP, periods=10) * 1e9)


def noise(folder, bench):
    spectrum = read_wrdata(folder / "noise.dat", ["inoise_spectrum"])["inoise_spectrum"]
    total = integrate_density(spectrum.time, spectrum.value, 100.0, 8e3)
    emit("noise_uvrms", total * 1e6)


BENCHES = {
    "levels": levels, "levels_100hz": levels, "levels_8khz": levels, "levels_codes": levels,
    "ratio": ratio, "gain": gain, "thd": distortion, "thd_100hz": distortion,
    "step": step, "attack": step, "step_settings": step, "noise": noise, "core": core,
    "codes": codes, "powerdown": powerdown, "mode_edge": mode_edge,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m agcmeas.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[0]](folder, argv[0])
    except MeasurementError as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
