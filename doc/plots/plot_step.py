#!/usr/bin/env python3
# ==============================================================================
# plot_step.py         output envelope of the loop after input steps
# ==============================================================================

import inspect
import sys

import numpy as np

# runfolder puts the project root on sys.path, so it is imported before agcmeas.
import runfolder
from agcmeas import NotSettled, period_amplitudes, read_wrdata, settled_level, time_to_stay_within
from agcmeas.post import FREQUENCY, STEPS

SCRIPT = "plot_step.py"
# The band is read from the measurement's own default, so the plot follows it.
TOLERANCE_DB = inspect.signature(time_to_stay_within).parameters["tolerance_db"].default
ZOOM_STEP = "attack_ms"
ZOOM_SPAN = (-1e-3, 5e-3)

LABELS = {
    "attack_1to10_ms": "attack 1 to 10 mVpk",
    "attack_ms":       "attack 10 to 100 mVpk",
    "release_ms":      "release 100 to 10 mVpk",
}
COLOURS = {"attack_1to10_ms": "C1", "attack_ms": "C3", "release_ms": "C2"}


def measure(wave):
    """Each step as the step bench measures it, None where the level never settles."""
    steps = {}
    for name, event, end in STEPS:
        try:
            final = settled_level(wave, FREQUENCY, end)
        except NotSettled:
            steps[name] = (event, end, None, None)
            continue
        stamps, amplitudes = period_amplitudes(wave, FREQUENCY, event, end)
        steps[name] = (event, end, final, time_to_stay_within(stamps, amplitudes, event, final))
    return steps


def db(value):
    return 20.0 * np.log10(value)


def plot(folder, out):
    path = runfolder.required(folder, "out.dat")
    wave = read_wrdata(path, ["vout"])["vout"]
    steps = measure(wave)
    stamps, amplitudes = period_amplitudes(wave, FREQUENCY, wave.time[0], wave.time[-1])

    fig, (whole, zoom) = runfolder.figure(columns=2)

    # whole record
    whole.plot(stamps * 1e3, db(amplitudes), color="C0", lw=1.2)
    for name, (event, end, final, interval) in steps.items():
        if final is None:
            whole.axvline(event * 1e3, color=COLOURS[name], lw=0.8)
            whole.text(event * 1e3, db(amplitudes.max()), "not settled", fontsize=6, color=COLOURS[name])
            continue
        band = [db(final) - TOLERANCE_DB, db(final) + TOLERANCE_DB]
        whole.hlines(band, event * 1e3, end * 1e3, color="0.5", lw=0.6, ls="--",
                     label=None if name != STEPS[0][0] else f"settled level +-{TOLERANCE_DB:g} dB")
        whole.axvspan(event * 1e3, (event + interval) * 1e3, color=COLOURS[name], alpha=0.3, lw=0,
                      label=f"{LABELS[name]}: {interval * 1e3:.3g} ms")
    whole.set_xlim(0, wave.time[-1] * 1e3)
    whole.set_xlabel("time (ms)")
    whole.set_ylabel("output envelope (dBV peak)")
    whole.grid(alpha=0.3)
    whole.legend(fontsize=6, loc="lower right")

    # waveform and envelope around one step
    event, end, final, interval = steps[ZOOM_STEP]
    low, high = event + ZOOM_SPAN[0], event + ZOOM_SPAN[1]
    inside = (wave.time >= low) & (wave.time <= high)
    near = (stamps >= low) & (stamps <= high)
    zoom.plot(wave.time[inside] * 1e3, wave.value[inside] * 1e3, color="0.6", lw=0.6)
    zoom.plot(stamps[near] * 1e3, amplitudes[near] * 1e3, color="C0", lw=1.2, marker=".", ms=3)
    zoom.plot(stamps[near] * 1e3, -amplitudes[near] * 1e3, color="C0", lw=1.2, marker=".", ms=3)
    if final is not None:
        zoom.axvspan(event * 1e3, (event + interval) * 1e3, color=COLOURS[ZOOM_STEP], alpha=0.3, lw=0)
    zoom.set_xlim(low * 1e3, high * 1e3)
    zoom.set_xlabel("time (ms)")
    zoom.set_ylabel("output (mV)")
    zoom.set_title(LABELS[ZOOM_STEP], fontsize=8)
    zoom.grid(alpha=0.3)

    runfolder.save(fig, SCRIPT, folder, out)


if __name__ == "__main__":
    sys.exit(runfolder.run(SCRIPT, plot, sys.argv))
