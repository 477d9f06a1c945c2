#!/usr/bin/env python3
# ==============================================================================
# plot_thd.py          THD against input level, transistors and model
# ==============================================================================

import sys

import numpy as np
from matplotlib.ticker import FormatStrFormatter

# runfolder puts the project root on sys.path, so it is imported before model.
import runfolder
from agcmeas import printed_figures
from plot_levels import COLOURS, CORNERS, model

SCRIPT = "plot_thd.py"
LEVELS = np.array([3e-3, 5e-3, 10e-3, 20e-3, 30e-3, 50e-3, 70e-3, 100e-3])


def plot(run, out):
    fig, axis = runfolder.figure()
    for corner in CORNERS:
        channel = model(run, corner)
        curve = [channel.thd(level, "4to1") for level in LEVELS]
        axis.plot(LEVELS * 1e3, curve, color=COLOURS[corner], lw=1.2, label=f"{corner}, model")
        printed = printed_figures(run / "spec" / "thd" / corner)
        points = [(level, printed[f"thd_{level}mv_pct"]) for level in (30, 100)
                  if f"thd_{level}mv_pct" in printed]
        if not points:
            raise runfolder.PlotError(f"{run}: the thd bench printed nothing at {corner}")
        inputs, values = np.array(points).T
        axis.plot(inputs, values, "o", ms=4, mfc="none", color=COLOURS[corner],
                  label=f"{corner}, transistors")
    axis.axhline(1.0, color="0.4", lw=0.8, ls="--")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.xaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axis.set_xlabel("input (mVpk), 1 kHz, 4:1, settled")
    axis.set_ylabel("THD, harmonics 2 to 10 (%)")
    axis.grid(True, which="both", lw=0.3, color="0.85")
    axis.legend(fontsize=6, loc="upper left")
    runfolder.save(fig, SCRIPT, run, out, where="three corners")


if __name__ == "__main__":
    sys.exit(runfolder.run(SCRIPT, plot, sys.argv))
