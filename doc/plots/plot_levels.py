#!/usr/bin/env python3
# ==============================================================================
# plot_levels.py       settled level curves, transistors against the model
# ==============================================================================

import json
import sys

import numpy as np
from matplotlib.ticker import FormatStrFormatter

# runfolder puts the project root on sys.path, so it is imported before model.
import runfolder
from agcmeas import printed_figures
from model.blocks import ModelError
from model.channel import channel_from_parameters

SCRIPT = "plot_levels.py"
CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "C0", "slow_cold": "C1", "fast_hot": "C3"}
SWEEP = np.logspace(np.log10(0.3e-3), np.log10(300e-3), 61)


def model(run, corner):
    path = runfolder.required(run / "spec" / "model" / corner, "parameters.json")
    try:
        return channel_from_parameters(json.loads(path.read_text()))
    except (ValueError, ModelError) as error:
        raise runfolder.PlotError(f"{path}: {error}") from None


def transistor_points(run, corner, mode):
    """Input and output amplitudes in V that the channel benches printed."""
    points = []
    gain = printed_figures(run / "spec" / "gain" / corner).get(f"gain_1mv_{mode}_db")
    if gain is not None:
        points.append((1e-3, 1e-3 * 10 ** (gain / 20)))
    if mode == "4to1":
        levels = printed_figures(run / "spec" / "levels" / corner)
        points += [(amplitude * 1e-3, levels[f"out_{amplitude}mv_mvpk"] * 1e-3)
                   for amplitude in (3, 10, 30, 100) if f"out_{amplitude}mv_mvpk" in levels]
    ratio = printed_figures(run / "spec" / "ratio" / corner)
    points += [(amplitude * 1e-3, ratio[f"out_{amplitude}mv_{mode}_mvpk"] * 1e-3)
               for amplitude in (10, 100) if f"out_{amplitude}mv_{mode}_mvpk" in ratio]
    return sorted(set(points))


def plot(run, out):
    fig, axes = runfolder.figure(columns=2)
    for axis, mode, title in zip(axes, ("4to1", "2to1"), ("4:1", "2:1")):
        for corner in CORNERS:
            channel = model(run, corner)
            curve = channel.level_curve(SWEEP, mode)
            axis.plot(SWEEP * 1e3, 20 * np.log10(curve / 1e-3), color=COLOURS[corner], lw=1.2,
                      label=f"{corner}, model")
            points = transistor_points(run, corner, mode)
            if not points:
                raise runfolder.PlotError(f"{run}: no transistor level at {corner}, {title}")
            inputs, outputs = np.array(points).T
            axis.plot(inputs * 1e3, 20 * np.log10(outputs / 1e-3), "o", ms=4, mfc="none",
                      color=COLOURS[corner], label=f"{corner}, transistors")
        axis.set_xscale("log")
        axis.xaxis.set_major_formatter(FormatStrFormatter("%g"))
        axis.axvspan(3, 100, color="0.9", lw=0, zorder=0)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("input (mVpk)")
        axis.grid(True, which="both", lw=0.3, color="0.85")
    axes[0].set_ylabel("settled output (dB re 1 mVpk)")
    axes[1].legend(fontsize=6, loc="lower right")
    runfolder.save(fig, SCRIPT, run, out, where="three corners")


if __name__ == "__main__":
    sys.exit(runfolder.run(SCRIPT, plot, sys.argv))
