# ==============================================================================
# records.py           speech records and level sweeps of the model
# ==============================================================================
"""Run as `python3 -m model.records PARAMS_DIR OUT_DIR`, with one
PARAMS_DIR/CORNER/parameters.json per corner, or as
`python3 -m model.records OUT_DIR --corner CORNER=PATH ...` with a file per
corner named on the command line. The records cover the corners given."""

import argparse
import json
import math
import os
import sys
import textwrap
import time
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np
from scipy.ndimage import maximum_filter1d
from scipy.optimize import brentq

from .blocks import GAIN_CODES, ModelError
from .channel import SETTINGS, Setting, channel_from_parameters

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
RATIOS  = {"4to1": "4:1", "3to1": "3:1", "2to1": "2:1", "fixed": "fixed"}
COLORS  = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
MODE_COLORS = {"4to1": "tab:blue", "3to1": "tab:purple", "2to1": "tab:green",
               "fixed": "tab:gray"}
CODE_STYLES = {0: ":", 1: "-.", 2: "-", 3: "--"}
REFERENCE_CODE = 2             # GAIN 10, the code of the locked rows

RATE            = 32e3         # Hz, speech records
DURATION        = 1.0          # s
HARMONICS       = 20
F0_RANGE        = (100.0, 250.0)
SYLLABLE_RANGE  = (0.140, 0.220)
PAUSE_RANGE     = (0.100, 0.300)
LEAD_IN         = 0.020        # s of silence before the first syllable
ENVELOPE_WINDOW = 10e-3        # s, one period of the lowest fundamental
ENVELOPE_STEP   = 1e-3         # s
OVERSHOOT_BAND  = 2.0          # dB above the settled level, as in the attack time
RECOVERY_BAND   = 1.0          # dB below the maximum gain
STEADY_LEVEL    = 30e-3        # V, steady voice for the reference offset

SWEEP_LOW, SWEEP_HIGH = 0.3e-3, 300e-3
THD_LEVELS  = (3e-3, 10e-3, 30e-3, 60e-3, 100e-3)
SPEECH_PLOT = ("jump", "tt", "4to1")
FAMILY_PLOT = "tt"

SUMMARY_SETTINGS = (Setting("4to1", 2), Setting("3to1", 2), Setting("2to1", 2),
                    Setting("4to1", 0), Setting("4to1", 1), Setting("4to1", 3),
                    Setting("fixed", 0), Setting("fixed", 1), Setting("fixed", 2),
                    Setting("fixed", 3))
QUIET_LEVEL   = 0.3e-3         # V, maximum gain
KNEE_DROP     = 1.0            # dB below the maximum-gain line
RATIO_LEVELS  = (10e-3, 100e-3)
OUTPUT_LEVEL  = 30e-3          # V

BAND_FREQUENCIES = (100.0, 250.0, 1e3, 4e3, 8e3)
BAND_THD_LEVEL   = 30e-3       # V
BAND_SPAN        = (3e-3, 100e-3)


@dataclass
class Record:
    name: str
    about: str
    seed: int
    peaks: tuple               # syllable peak levels, V, cycled in order
    spread_db: float = 0.0     # syllables drawn this far below the peak


RECORDS = (
    Record("speech_3mv", "every syllable within 6 dB below 3 mVpk", 1103, (3e-3,), 6.0),
    Record("speech_10mv", "every syllable within 6 dB below 10 mVpk", 1110, (10e-3,), 6.0),
    Record("speech_30mv", "every syllable within 6 dB below 30 mVpk", 1130, (30e-3,), 6.0),
    Record("speech_100mv", "every syllable within 6 dB below 100 mVpk", 1200, (100e-3,), 6.0),
    Record("jump", "syllables alternate between 3 and 100 mVpk", 1303, (3e-3, 100e-3)),
)


def db(value):
    return 20 * np.log10(value)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------
class RecordsError(Exception):
    """A parameter file that is missing, unreadable or not a parameter set."""


def parameter_paths(arguments):
    folders = arguments.folders
    if len(folders) not in (1, 2):
        raise RecordsError("give PARAMS_DIR OUT_DIR, or OUT_DIR with --corner CORNER=PATH")
    paths = {}
    if len(folders) == 2:
        paths = {corner: Path(folders[0]) / corner / "parameters.json" for corner in CORNERS}
    for entry in arguments.corner:
        name, _, path = entry.partition("=")
        if name not in CORNERS or not path:
            raise RecordsError(f"--corner {entry!r}: expected CORNER=PATH, CORNER one of "
                               f"{', '.join(CORNERS)}")
        paths[name] = Path(path)
    if not paths:
        raise RecordsError("no parameter file given")
    return {corner: paths[corner] for corner in CORNERS if corner in paths}, Path(folders[-1])


def run_folder(path, corner):
    """Folder of the signoff run that wrote `path`, or the file's own folder."""
    parts = path.parts
    if parts[-4:-1] == ("spec", "model", corner):
        return Path(*parts[:-4])
    return path.parent


def load_source(path):
    """Commit and changed files of the fit that wrote `path`, from its source.json."""
    try:
        source = json.loads((path.parent / "source.json").read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError):
        return None
    if not isinstance(source, dict) or not source.get("commit"):
        return None
    return {"commit": str(source["commit"]),
            "changed": [str(name) for name in source.get("changed") or []]}


def load_channel(path):
    try:
        parameters = json.loads(path.read_text())
    except OSError as failure:
        raise RecordsError(f"{path}: cannot be read ({failure.strerror or failure})") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as failure:
        raise RecordsError(f"{path}: not valid JSON ({failure})") from None
    if not isinstance(parameters, dict):
        raise RecordsError(f"{path}: expected an object of block parameters")
    try:
        return channel_from_parameters(parameters)
    except (ValueError, TypeError) as failure:
        raise RecordsError(f"{path}: {failure}") from None


# ------------------------------------------------------------------------------
# Static figures
# ------------------------------------------------------------------------------
def sweep_levels():
    steps = int(round(db(SWEEP_HIGH / SWEEP_LOW)))
    return SWEEP_LOW * 10 ** (np.arange(steps + 1) / 20)


def every_setting():
    return [Setting(mode, code) for mode in SETTINGS for code in GAIN_CODES]


def reference_settings():
    return [Setting(mode, REFERENCE_CODE) for mode in SETTINGS]


def setting_label(setting):
    return f"{RATIOS[setting.mode]}, GAIN {setting.gain:02b}"


def gain_db(channel, amplitude, setting):
    return db(channel.settled(amplitude, setting)["gain"])


def static_figures(channel, setting, amplitudes):
    outputs = np.array([channel.settled(amplitude, setting)["output"]
                        for amplitude in amplitudes])
    gains = db(outputs / amplitudes)
    figures = {"outputs": outputs}

    def output(amplitude):
        return channel.settled(amplitude, setting)["output"]

    figures["span_db"] = db(output(100e-3) / output(3e-3))
    figures["ratio"] = 20 / db(output(100e-3) / output(10e-3))
    figures["gain_1mv_db"] = gain_db(channel, 1e-3, setting)

    # knee, refined between the grid points around the 1 dB drop
    maximum = gains.max()
    below = np.nonzero(gains <= maximum - 1)[0]
    below = below[below > np.argmax(gains)]
    if below.size:
        high = below[0]
        figures["knee"] = math.exp(brentq(
            lambda log_amplitude: gain_db(channel, math.exp(log_amplitude), setting) - maximum + 1,
            math.log(amplitudes[high - 1]), math.log(amplitudes[high]), xtol=1e-6))
    else:
        figures["knee"] = None
    figures["max_gain_db"] = maximum

    falling = np.nonzero(np.diff(outputs) <= 0)[0]
    figures["turn"] = amplitudes[falling[0]] if falling.size else None
    return figures


def setting_figures(channel, setting, amplitudes):
    """Maximum gain, knee, ratio and output at 30 mVpk of one setting.

    The knee is where the settled output falls 1 dB below the line of the
    gain at 0.3 mVpk. The fixed setting has no knee or ratio."""
    def gain(amplitude):
        return gain_db(channel, amplitude, setting)

    maximum = gain(QUIET_LEVEL)
    low, high = RATIO_LEVELS
    figures = {"max_gain_db": maximum, "knee": None, "ratio": None,
               "output_30mv": channel.settled(OUTPUT_LEVEL, setting)["output"]}
    if setting.mode == "fixed":
        return figures

    figures["ratio"] = db(high / low) / db(channel.settled(high, setting)["output"]
                                           / channel.settled(low, setting)["output"])
    grid = amplitudes[amplitudes > QUIET_LEVEL]
    drops = np.array([maximum - gain(amplitude) for amplitude in grid])
    past = np.nonzero(drops >= KNEE_DROP)[0]
    if past.size:
        index = past[0]
        start = grid[index - 1] if index else QUIET_LEVEL
        figures["knee"] = math.exp(brentq(
            lambda log_amplitude: maximum - gain(math.exp(log_amplitude)) - KNEE_DROP,
            math.log(start), math.log(grid[index]), xtol=1e-6))
    return figures


def thd_figures(channel):
    return [channel.thd(amplitude, "4to1") for amplitude in THD_LEVELS]


def band_figures(channel):
    """Coupling, settled span and THD at 4:1 at each frequency of the speech band."""
    rows = []
    low, high = BAND_SPAN
    for frequency in BAND_FREQUENCIES:
        outputs = channel.level_curve([low, high], "4to1", frequency)
        rows.append({"frequency": frequency,
                     "coupling_db": float(db(channel.detector.coupling(frequency))),
                     "span_db": float(db(outputs[1] / outputs[0])),
                     "thd": float(channel.thd(BAND_THD_LEVEL, "4to1", frequency=frequency))})
    return rows


# ------------------------------------------------------------------------------
# Synthetic speech
# ------------------------------------------------------------------------------
def raised_cosine(count):
    return 0.5 - 0.5 * np.cos(np.pi * np.arange(count) / max(count, 1))


def syllable_plan(generator):
    """Start and stop times of each syllable, in groups of one or two with a
    pause after each group."""
    plan, now = [], LEAD_IN
    while True:
        for _ in range(generator.integers(1, 3)):
            length = generator.uniform(*SYLLABLE_RANGE)
            if now + length > DURATION - 0.01:
                return plan
            plan.append((now, now + length))
            now += length
        now += generator.uniform(*PAUSE_RANGE)


def voice(generator, count):
    """Harmonic complex falling 6 dB per octave, its fundamental gliding
    through random knots every 100 to 200 ms."""
    times = np.arange(count) / RATE
    length = count / RATE
    knots = np.cumsum(generator.uniform(0.1, 0.2, int(length / 0.1) + 2))
    knots = np.concatenate([[0.0], knots[knots < length], [length]])
    fundamental = np.interp(times, knots, generator.uniform(*F0_RANGE, knots.size))
    phase = 2 * np.pi * np.cumsum(fundamental) / RATE
    offsets = generator.uniform(0, 2 * np.pi, HARMONICS)
    samples = np.zeros(count)
    for order, offset in enumerate(offsets, start=1):
        samples += np.sin(order * phase + offset) / order
    return times, samples


def synthesize(record):
    """Input samples, syllable times and syllable peak levels of one record."""
    generator = np.random.default_rng(record.seed)
    count = int(round(DURATION * RATE))
    times, carrier = voice(generator, count)

    plan = syllable_plan(generator)
    signal = np.zeros(count)
    peaks = []
    for index, (start, stop) in enumerate(plan):
        first, last = int(round(start * RATE)), int(round(stop * RATE))
        length = last - first
        rise = int(generator.uniform(0.010, 0.030) * RATE)
        fall = int(generator.uniform(0.030, 0.060) * RATE)
        shape = 10 ** (-generator.uniform(3, 8) / 20 * np.arange(length) / length)
        shape[:rise] *= raised_cosine(rise)
        shape[length - fall:] *= raised_cosine(fall)[::-1]
        segment = carrier[first:last] * shape
        level = record.peaks[index % len(record.peaks)]
        level *= 10 ** (-generator.uniform(0, record.spread_db) / 20)
        signal[first:last] = segment * level / np.max(np.abs(segment))
        peaks.append(level)

    # loudest syllable exactly at the record's peak level
    scale = max(record.peaks) / max(peaks)
    return times, signal * scale, plan, [peak * scale for peak in peaks]


def envelope(samples):
    """Running peak over one window, taken every envelope step."""
    window = int(round(ENVELOPE_WINDOW * RATE))
    step = int(round(ENVELOPE_STEP * RATE))
    peaks = maximum_filter1d(np.abs(samples), size=window, mode="nearest")
    return peaks[::step]


# ------------------------------------------------------------------------------
# Speech figures
# ------------------------------------------------------------------------------
def crest_table(channel, setting):
    """Settled output crest against input crest, both in dB re 1 V."""
    levels = 10 ** (np.arange(-90, -4, 0.25) / 20)
    crests = [channel.settled(level, setting)["crest"] for level in levels]
    return db(levels), db(np.array(crests))


def speech_figures(channel, setting, synthesis, table):
    times, signal, plan, _ = synthesis
    output, control = channel.simulate(signal, RATE, setting)
    step = int(round(ENVELOPE_STEP * RATE))
    stamps = times[::step]
    envelope_in, envelope_out = envelope(signal), envelope(output)
    speech = np.zeros(stamps.size, bool)
    for start, stop in plan:
        speech |= (stamps >= start) & (stamps < stop)

    figures = {"stamps": stamps, "in_db": db(np.maximum(envelope_in, 1e-9)),
               "out_db": db(np.maximum(envelope_out, 1e-9))}
    for side, values in (("in", envelope_in), ("out", envelope_out)):
        low, high = np.percentile(values[speech], [10, 90])
        figures[f"{side}_p10"], figures[f"{side}_p90"] = low, high
        figures[f"{side}_spread_db"] = db(high / low)
    figures["out_peaks"] = []
    for start, stop in plan:
        inside = (times >= start) & (times < stop)
        figures["out_peaks"].append(np.max(np.abs(output[inside])))

    # output over the settled crest for the same input envelope, per onset
    settled_db = np.interp(db(np.maximum(envelope_in, 1e-9)), *table)
    excess = figures["out_db"] - settled_db
    worst = (-np.inf, 0.0, 0.0)
    for start, stop in plan:
        inside = speech & (stamps >= start) & (stamps < stop)
        peak = excess[inside].max()
        if peak > worst[0]:
            above = np.count_nonzero(excess[inside] > OVERSHOOT_BAND) * ENVELOPE_STEP
            worst = (peak, above, start)
    figures["overshoot_db"], figures["overshoot_s"], figures["overshoot_at"] = worst

    # gain regained over the longest pause
    gain = db(channel.vga.gain(control))
    ceiling = db(float(channel.vga.gain(channel.control(channel.detector.idle, setting))))
    pauses = [(stop, start) for (_, stop), (start, _) in zip(plan, plan[1:]) if start > stop]
    figures["pause"] = None
    if pauses:
        begin, end = max(pauses, key=lambda pause: pause[1] - pause[0])
        first, last = int(round(begin * RATE)) - 1, int(round(end * RATE)) - 1
        near = np.nonzero(gain[first:last + 1] >= ceiling - RECOVERY_BAND)[0]
        recovery = near[0] / RATE if near.size else None
        figures["pause"] = (end - begin, gain[last] - gain[first], recovery)
    return figures


def steady_offset(channel, setting, table, length=0.3, seed=1000):
    """Envelope of a steady voice over the settled sine crest, dB, once settled.

    The narrow crests of the harmonic complex charge the holds less than a sine
    does, so the loop settles slightly above the sine's crest."""
    _, samples = voice(np.random.default_rng(seed), int(round(length * RATE)))
    samples *= STEADY_LEVEL / np.max(np.abs(samples))
    output, _ = channel.simulate(samples, RATE, setting, settled_at=STEADY_LEVEL)
    late = slice(int(round(0.1 / ENVELOPE_STEP)), None)
    excess = db(envelope(output)) - np.interp(db(envelope(samples)), *table)
    return float(np.mean(excess[late]))


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def new_figure(height=3.5):
    return plt.subplots(figsize=(6, height), dpi=100)


def finish(figure, axes, path, footnote):
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    figure.text(0.01, 0.01, footnote, fontsize=6.5, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def plot_sweep(path, amplitudes, static, footnote, corner):
    figure, axes = new_figure(height=4.5)
    for setting in every_setting():
        axes.semilogx(amplitudes * 1e3, static[corner][setting]["outputs"] * 1e3,
                      CODE_STYLES[setting.gain], color=MODE_COLORS[setting.mode], linewidth=1.1,
                      label=setting_label(setting))
    axes.set_yscale("log")
    axes.set_xlabel("input level (mVpk, 1 kHz)")
    axes.set_ylabel("output level (mVpk)")
    axes.set_title(f"Settled level curves of the model at every setting, {corner}", fontsize=10)
    axes.legend(fontsize=5.5, ncol=4, loc="upper left")
    finish(figure, axes, path, footnote + f", corner {corner}")


def plot_speech(path, synthesis, figures, footnote, plotted):
    figure, axes = new_figure()
    _, _, plan, _ = synthesis
    stamps = figures["stamps"] * 1e3
    for start, stop in plan:
        axes.axvspan(start * 1e3, stop * 1e3, color="0.93", linewidth=0)
    axes.plot(stamps, figures["in_db"], color="tab:gray", linewidth=1.0, label="input")
    axes.plot(stamps, figures["out_db"], color="tab:blue", linewidth=1.2, label="output")
    axes.set_ylim(-70, -5)
    axes.set_xlim(0, DURATION * 1e3)
    axes.set_xlabel("time (ms), syllables shaded")
    axes.set_ylabel("envelope (dB re 1 Vpk)")
    name, corner, setting = plotted
    axes.set_title(f"Record {name} through the model, {setting_label(setting)}", fontsize=10)
    axes.legend(fontsize=7, loc="lower right")
    finish(figure, axes, path, footnote + f", corner {corner}")


def plot_thd(path, thd, footnote):
    figure, axes = new_figure()
    levels = np.array(THD_LEVELS) * 1e3
    for corner in thd:
        axes.loglog(levels, thd[corner], "o-", color=COLORS[corner], linewidth=1.2,
                    markersize=4, label=corner)
    axes.set_xticks(levels, [f"{level:g}" for level in levels])
    axes.set_xticks([], minor=True)
    values = [value for corner in thd for value in thd[corner]]
    ticks = [tick for tick in (0.05, 0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50)
             if min(values) / 2 <= tick <= max(values) * 2]
    axes.set_yticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.yaxis.set_minor_formatter(FormatStrFormatter(""))
    axes.set_xlabel("input level (mVpk, 1 kHz)")
    axes.set_ylabel("THD (%)")
    axes.set_title("THD of the model at 4:1", fontsize=10)
    axes.legend(fontsize=7, loc="upper left")
    finish(figure, axes, path, footnote + ", corners " + ", ".join(thd))


def plot_band(path, band, footnote):
    figure, axes = new_figure()
    frequencies = np.array(BAND_FREQUENCIES)
    for corner in band:
        axes.loglog(frequencies, [figures["thd"] for figures in band[corner]], "o-",
                    color=COLORS[corner], linewidth=1.2, markersize=4, label=corner)
    axes.set_xticks(frequencies, [f"{frequency:g}" for frequency in frequencies])
    axes.set_xticks([], minor=True)
    values = [figures["thd"] for corner in band for figures in band[corner]]
    ticks = [tick for tick in (0.05, 0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50)
             if min(values) / 2 <= tick <= max(values) * 2]
    axes.set_yticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.yaxis.set_minor_formatter(FormatStrFormatter(""))
    axes.set_xlabel(f"frequency (Hz), {mv(BAND_THD_LEVEL)} mVpk input")
    axes.set_ylabel("THD (%)")
    axes.set_title("THD of the model at 4:1 across the speech band", fontsize=10)
    axes.legend(fontsize=7, loc="upper right")
    finish(figure, axes, path, footnote + ", corners " + ", ".join(band))


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def mv(value):
    return f"{value * 1e3:.3g}"


def level_range(values):
    return f"{mv(min(values))} to {mv(max(values))}"


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=80).splitlines() + [""]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines + [""]


def speech_plot(corners):
    """Record, corner and setting of the speech plot, at the first corner if tt is absent."""
    name, corner, mode = SPEECH_PLOT
    return name, corner if corner in corners else corners[0], Setting(mode, REFERENCE_CODE)


def family_corner(corners):
    return FAMILY_PLOT if FAMILY_PLOT in corners else corners[0]


def speech_results(speech):
    """Record, setting, corner and figures of every speech run at GAIN 10, in table order."""
    for record in RECORDS:
        for setting in reference_settings():
            for corner in speech[record.name]:
                yield record, setting, corner, speech[record.name][corner][setting]


def listing(names):
    return " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)


def runs_text(sources, source_states):
    """Sentences naming the run folders of the fits and the tree each ran on."""
    groups = {}
    for corner, path in sources.items():
        state = source_states.get(corner)
        key = (state["commit"], tuple(state["changed"])) if state else None
        groups.setdefault(key, []).append(str(run_folder(path, corner)))
    sentences = []
    for key, folders in groups.items():
        fits = f"The fits in {listing(folders)}"
        if key is None:
            sentences.append(f"{fits} did not record their commit.")
        elif not key[1]:
            sentences.append(f"{fits} were made on commit {key[0]} with a clean tree.")
        else:
            sentences.append(f"{fits} were made on commit {key[0]} with uncommitted changes "
                             f"to {listing(list(key[1]))}.")
    return " ".join(sentences)


def document(sources, amplitudes, static, thd, band, channels, synthesized, speech, offsets,
             summary, source_states):
    corners = list(sources)
    lines = ["# Model records of the AGC channel", ""]
    lines += paragraph(
        "This file is generated by `make model-records` from model/records.py. Every "
        "figure in it comes from the behavioural model of the channel (model/), whose "
        "parameters the model bench of signoff/agc.toml fitted at each corner, and none "
        "comes from transistors. The parameter files and their run folders are listed "
        "below.")
    lines += table(["corner", "parameter file", "run folder"],
                   [[corner, sources[corner], run_folder(sources[corner], corner)]
                    for corner in corners])

    # level curve
    lines += ["## 1. Level curves", ""]
    lines += paragraph(
        f"The settled output of a 1 kHz sine (Channel.settled()) is swept from "
        f"{mv(SWEEP_LOW)} to {mv(SWEEP_HIGH)} mVpk in steps of 1 dB ({len(amplitudes)} "
        "levels) at every setting of the MODE pins (4:1, 3:1, 2:1 and fixed gain) and "
        "every GAIN code. At the fixed setting the loop is open and the output is the "
        "VGA's at its maximum gain, tanh transfer included. The span is taken from 3 to "
        "100 mVpk, the compression ratio from 10 to 100 mVpk, and the knee is the input "
        "at which the gain has fallen 1 dB below its maximum. The last column gives the "
        "input above which the output stops rising, if it does within the sweep. The "
        "figures of each corner are listed below.")
    rows = []
    for corner in corners:
        for setting in every_setting():
            figures = static[corner][setting]
            rows.append([
                corner, RATIOS[setting.mode], f"{setting.gain:02b}", f"{figures['span_db']:.2f}",
                f"{figures['ratio']:.2f}", f"{figures['gain_1mv_db']:.2f}",
                f"{figures['max_gain_db']:.2f}",
                mv(figures["knee"]) if figures["knee"] else "none",
                "rises throughout" if figures["turn"] is None else mv(figures["turn"])])
    lines += table(["corner", "setting", "GAIN", "span 3 to 100 mVpk (dB)",
                    "ratio 10 to 100 mVpk", "gain at 1 mVpk (dB)", "maximum gain (dB)",
                    "knee (mVpk)", "output stops rising (mVpk)"], rows)
    lines += paragraph(
        "Note that the model has no limit on the output swing. At the fixed setting its "
        "output follows the VGA's tanh transfer to beyond 1 Vpk, where the circuit's "
        "output branch has long left saturation, so the fixed-gain curves hold only up to "
        "the stated maximum input of each code.")
    lines += paragraph(f"The family of level curves at {family_corner(corners)} is shown "
                       "below.")
    lines += ["![Level curves](model_level_sweep.png)", ""]

    # settings summary
    lines += ["### 1.1 Settings", ""]
    lines += paragraph(
        f"The figures of each setting below are model figures, not transistor figures. "
        f"{runs_text(sources, source_states)} The maximum gain is the settled gain at "
        f"{mv(QUIET_LEVEL)} mVpk. The knee is the input at "
        f"which the settled output falls {KNEE_DROP:g} dB below the maximum-gain line, "
        f"the output that the maximum gain would give at the same input. The compression "
        f"ratio is the change of the input over the change of the output, both in dB, "
        f"from {mv(RATIO_LEVELS[0])} to {mv(RATIO_LEVELS[1])} mVpk. At the fixed setting "
        f"the loop is open, so the knee and the ratio do not apply. The figures at "
        f"every corner are listed below.")
    rows = []
    for setting in SUMMARY_SETTINGS:
        for corner in corners:
            figures = summary[corner][setting]
            if setting.mode == "fixed":
                knee = ratio = "n/a"
            else:
                knee = mv(figures["knee"]) if figures["knee"] else f"above {mv(SWEEP_HIGH)}"
                ratio = f"{figures['ratio']:.2f}"
            rows.append([RATIOS[setting.mode], f"{setting.gain:02b}", corner,
                         f"{figures['max_gain_db']:.2f}", knee, ratio,
                         f"{figures['output_30mv'] * 1e3:.1f}"])
    lines += table(["setting", "GAIN", "corner", f"maximum gain at {mv(QUIET_LEVEL)} mVpk (dB)",
                    "knee (mVpk)", f"ratio {mv(RATIO_LEVELS[0])} to {mv(RATIO_LEVELS[1])} mVpk",
                    f"output at {mv(OUTPUT_LEVEL)} mVpk (mVpk)"], rows)

    # speech inputs
    lines += ["## 2. Speech records", ""]
    lines += paragraph(
        f"Each record is one second of synthetic voice sampled at {RATE / 1e3:g} kHz and "
        f"drawn from a fixed seed. A harmonic complex of {HARMONICS} harmonics, falling "
        f"6 dB per octave, has a fundamental that glides between {F0_RANGE[0]:g} and "
        f"{F0_RANGE[1]:g} Hz. Syllables of {SYLLABLE_RANGE[0] * 1e3:g} to "
        f"{SYLLABLE_RANGE[1] * 1e3:g} ms rise in 10 to 30 ms, decay by 3 to 8 dB and fall "
        "in 30 to 60 ms. They come in groups of one or two, with pauses of "
        f"{PAUSE_RANGE[0] * 1e3:g} to {PAUSE_RANGE[1] * 1e3:g} ms between groups, which "
        "gives about four syllables per second. The peak of a syllable is its largest "
        "sample. Each record runs through Channel.simulate() from silence at every "
        "setting, GAIN code and corner, with the detector behind its coupling high-pass.")
    lines += paragraph(
        f"The envelope is the running peak over {ENVELOPE_WINDOW * 1e3:g} ms, taken every "
        f"{ENVELOPE_STEP * 1e3:g} ms. Its 10th and 90th percentiles and the spread "
        "between them cover the syllables, not the pauses. The inputs are listed below.")
    rows = []
    for record in RECORDS:
        _, _, plan, peaks = synthesized[record.name]
        figures = speech[record.name][corners[0]][Setting(SETTINGS[0], REFERENCE_CODE)]
        rows.append([record.name, record.seed, len(plan), level_range(peaks),
                     f"{mv(figures['in_p10'])} to {mv(figures['in_p90'])}",
                     f"{figures['in_spread_db']:.1f}", record.about])
    lines += table(["record", "seed", "syllables", "syllable peaks (mVpk)",
                    "envelope 10 % to 90 % (mVpk)", "spread (dB)", "content"], rows)

    # speech output levels
    lines += ["### 2.1 Output levels", ""]
    lines += paragraph(
        "The output levels at GAIN 10 are listed below. The last column is the input "
        "spread over the output spread, which a loop that followed every syllable at "
        "once would bring to the static compression ratio.")
    rows = []
    for record, setting, corner, figures in speech_results(speech):
        rows.append([record.name, RATIOS[setting.mode], corner,
                     level_range(figures["out_peaks"]),
                     f"{mv(figures['out_p10'])} to {mv(figures['out_p90'])}",
                     f"{figures['out_spread_db']:.1f}",
                     f"{figures['in_spread_db'] / figures['out_spread_db']:.2f}"])
    lines += table(["record", "setting", "corner", "syllable peaks (mVpk)",
                    "envelope 10 % to 90 % (mVpk)", "spread (dB)", "spread in over out"],
                   rows)

    # speech dynamics
    lowest, highest = min(offsets), max(offsets)
    lines += ["### 2.2 Overshoot and recovery", ""]
    lines += paragraph(
        "The overshoot is the largest excess of the output envelope over the settled "
        "output crest of a sine with the same crest as the input envelope "
        "(Channel.settled()), over all syllables. Its duration is the time for which "
        f"that syllable stays more than {OVERSHOOT_BAND:g} dB above it, and the onset "
        "is the start of that syllable. Note that a steady voice of "
        f"{mv(STEADY_LEVEL)} mVpk settles {lowest:.1f} to {highest:.1f} dB above this "
        "reference, because its narrow crests charge the holds less than a sine does.")
    lines += paragraph(
        "The recovery is taken over the longest pause of the record, from the end of "
        "one syllable to the onset of the next. It gives the VGA gain regained in the "
        f"pause and the time from the end of the syllable until the gain is within "
        f"{RECOVERY_BAND:g} dB of its maximum, or \"not reached\" where the pause ends "
        "first. The figures are listed below.")
    rows = []
    for record, setting, corner, figures in speech_results(speech):
        pause = figures["pause"]
        if pause is None:
            recovery = ["none", "", ""]
        else:
            recovery = [f"{pause[0] * 1e3:.0f}", f"{pause[1]:.1f}",
                        "not reached" if pause[2] is None else f"{pause[2] * 1e3:.0f}"]
        rows.append([record.name, RATIOS[setting.mode], corner,
                     f"{figures['overshoot_db']:.1f}",
                     f"{figures['overshoot_s'] * 1e3:.0f}",
                     f"{figures['overshoot_at'] * 1e3:.0f}"] + recovery)
    lines += table(["record", "setting", "corner", "overshoot (dB)",
                    f"above {OVERSHOOT_BAND:g} dB (ms)", "onset (ms)", "pause (ms)",
                    "regained (dB)", f"within {RECOVERY_BAND:g} dB of maximum (ms)"], rows)
    name, corner, setting = speech_plot(corners)
    lines += paragraph(f"The envelopes of record {name} at {setting_label(setting)} and "
                       f"{corner} are shown below.")
    lines += ["![Speech record](model_speech.png)", ""]

    # speech at each GAIN code
    lines += ["### 2.3 GAIN codes", ""]
    lines += paragraph(
        "The same records run at every GAIN code. The 90th percentile of the output "
        "envelope and the overshoot, taken as above, are listed below for each code.")
    codes = [f"{code:02b}" for code in GAIN_CODES]
    rows = []
    for record in RECORDS:
        for mode in SETTINGS:
            for corner in corners:
                runs = [speech[record.name][corner][Setting(mode, code)] for code in GAIN_CODES]
                rows.append([record.name, RATIOS[mode], corner]
                            + [mv(figures["out_p90"]) for figures in runs]
                            + [f"{figures['overshoot_db']:.1f}" for figures in runs])
    lines += table(["record", "setting", "corner"]
                   + [f"envelope 90 % at {code} (mVpk)" for code in codes]
                   + [f"overshoot at {code} (dB)" for code in codes], rows)

    # distortion
    lines += ["## 3. Distortion", ""]
    lines += paragraph(
        "THD (Channel.thd(), harmonics 2 to 10 over 10 periods of the settled loop) is "
        "taken at 1 kHz and 4:1 at each corner. The figures in percent are listed below.")
    lines += table(["corner"] + [f"{mv(level)} mVpk" for level in THD_LEVELS],
                   [[corner] + [f"{value:.3g}" for value in thd[corner]]
                    for corner in corners])
    lines += ["![THD](model_thd.png)", ""]

    # speech band
    lines += ["## 4. Speech band", ""]
    lines += paragraph(
        "The detector senses the output through a first-order high-pass, formed by its "
        "coupling capacitors and bias elements, whose corner the model bench fits from "
        "an AC deck of the detector alone. Between crests each hold droops at the "
        "droop rate for a whole period, and the gain computer raises that droop to "
        "the power n, so the ripple on the control current grows as the frequency "
        "falls. The model lets the holds fall at a separate release rate once no "
        "crest has reached either of them for the hang time. The channel's holds "
        "fall at one rate, so the fitted droop and release rates agree and the hang "
        "changes nothing. The fitted corners and rates are listed below, with the "
        "droop over one period at 100 Hz.")
    rows = []
    for corner in corners:
        detector = channels[corner].detector
        rows.append([corner, f"{detector.coupling_corner:.1f}", f"{detector.droop_rate:.4f}",
                     f"{detector.hang:.1f}", f"{detector.release_rate:.4f}",
                     f"{detector.droop_rate * 10:.3f}"])
    lines += table(["corner", "coupling corner (Hz)", "droop (dB/ms)", "hang (ms)",
                    "release (dB/ms)", "droop in 10 ms (dB)"], rows)
    low, high = BAND_SPAN
    lines += paragraph(
        f"The span from {mv(low)} to {mv(high)} mVpk is taken from the settled level "
        "(Channel.settled()), in which the high-pass scales the crest that the detector "
        f"sees. The THD at {mv(BAND_THD_LEVEL)} mVpk comes from Channel.thd(), whose "
        "holds droop between crests. Both are at 4:1, and the figures are listed below.")
    rows = []
    for corner in corners:
        for figures in band[corner]:
            rows.append([corner, f"{figures['frequency']:g}",
                         f"{round(figures['coupling_db'], 2) + 0.0:.2f}",
                         f"{figures['span_db']:.2f}", f"{figures['thd']:.3g}"])
    lines += table(["corner", "frequency (Hz)", "high-pass (dB)",
                    f"span {mv(low)} to {mv(high)} mVpk (dB)",
                    f"THD at {mv(BAND_THD_LEVEL)} mVpk (%)"], rows)
    lines += ["![THD across the speech band](model_band.png)"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("folders", nargs="+", metavar="PARAMS_DIR OUT_DIR")
    parser.add_argument("--corner", action="append", default=[], metavar="CORNER=PATH")
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    try:
        sources, out = parameter_paths(arguments)
        channels = {corner: load_channel(sources[corner]) for corner in sources}
        source_states = {corner: load_source(sources[corner]) for corner in sources}
    except RecordsError as failure:
        print(f"model.records: {failure}", file=sys.stderr)
        return 2

    try:
        amplitudes = sweep_levels()
        static = {corner: {setting: static_figures(channels[corner], setting, amplitudes)
                           for setting in every_setting()} for corner in channels}
        summary = {corner: {setting: setting_figures(channels[corner], setting, amplitudes)
                            for setting in SUMMARY_SETTINGS} for corner in channels}
        thd = {corner: thd_figures(channels[corner]) for corner in channels}
        band = {corner: band_figures(channels[corner]) for corner in channels}
        print(f"model.records: level sweep and THD in {time.monotonic() - started:.1f} s")

        synthesized = {record.name: synthesize(record) for record in RECORDS}
        tables = {corner: {setting: crest_table(channels[corner], setting)
                           for setting in every_setting()} for corner in channels}
        speech = {}
        for record in RECORDS:
            speech[record.name] = {}
            for corner in channels:
                speech[record.name][corner] = {}
                for setting in every_setting():
                    speech[record.name][corner][setting] = speech_figures(
                        channels[corner], setting, synthesized[record.name],
                        tables[corner][setting])
        offsets = [steady_offset(channels[corner], setting, tables[corner][setting])
                   for corner in channels for setting in reference_settings()
                   if setting.mode != "fixed"]
        print(f"model.records: speech records in {time.monotonic() - started:.1f} s")
    except (ModelError, ValueError) as failure:
        print(f"model.records: the model failed: {failure}", file=sys.stderr)
        return 1

    # footnotes name the common folder of the parameter files
    folders = [str(run_folder(sources[corner], corner)) for corner in sources]
    footnote = f"generated by model/records.py from {os.path.commonpath(folders)}"

    out.mkdir(parents=True, exist_ok=True)
    plot_sweep(out / "model_level_sweep.png", amplitudes, static, footnote,
               family_corner(list(sources)))
    plotted = speech_plot(list(sources))
    name, corner, setting = plotted
    plot_speech(out / "model_speech.png", synthesized[name], speech[name][corner][setting],
                footnote, plotted)
    plot_thd(out / "model_thd.png", thd, footnote)
    plot_band(out / "model_band.png", band, footnote)
    text = document(sources, amplitudes, static, thd, band, channels, synthesized, speech,
                    offsets, summary, source_states)
    (out / "model_records.md").write_text(text)
    print(f"model.records: wrote {out / 'model_records.md'} and four plots "
          f"in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
