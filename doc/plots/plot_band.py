#!/usr/bin/env python3
# ==============================================================================
# plot_band.py         4:1 level curves at 100 Hz, 1 kHz and 8 kHz
# ==============================================================================

import sys

import numpy as np
from matplotlib.ticker import FormatStrFormatter

# runfolder puts the project root on sys.path, so it is imported before model.
import runfolder
from agcmeas import printed_figures
from plot_levels import model

SCRIPT = "plot_band.py"
CORNER = "tt"
BENCHES = {100.0: "levels_100hz", 1e3: "levels", 8e3: "levels_8khz"}
COLOURS = {100.0: "C2", 1e3: "C0", 8e3: "C4"}
SWEEP = np.logspace(np.log10(1e-3), np.log10(200e-3), 31)
LEVELS = (3, 10, 30, 100)


def plot(run, out):
    fig, axis = runfolder.figure()
    channel = model(run, CORNER)
    for frequency, bench in BENCHES.items():
        label = f"{frequency:g} Hz"
        curve = channel.level_curve(SWEEP, "4to1", frequency)
        axis.plot(SWEEP * 1e3, 20 * np.log10(curve / 1e-3), color=COLOURS[frequency], lw=1.2,
                  label=f"{label}, model")
        printed = printed_figures(run / "spec" / bench / CORNER)
        points = [(level, printed[f"out_{level}mv_mvpk"]) for level in LEVELS
                  if f"out_{level}mv_mvpk" in printed]
        if not points:
            raise runfolder.PlotError(f"{run}: the {bench} bench printed no level at {CORNER}")
        inputs, outputs = np.array(points).T
        axis.plot(inputs, 20 * np.log10(outputs), "o", ms=4, mfc="none",
                  color=COLOURS[frequency], label=f"{label}, transistors")
    axis.set_xscale("log")
    axis.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.axvspan(3, 100, color="0.9", lw=0, zorder=0)
    axis.set_xlabel("input (mVpk), 4:1, settled")
    axis.set_ylabel("output (dB re 1 mVpk)")
    axis.grid(True, which="both", lw=0.3, color="0.85")
    axis.legend(fontsize=6, loc="lower right")
    runfolder.save(fig, SCRIPT, run, out, where=CORNER)


if __name__ == "__main__":
    sys.exit(runfolder.run(SCRIPT, plot, sys.argv))
