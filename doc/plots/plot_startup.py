#!/usr/bin/env python3
# ==============================================================================
# plot_startup.py      bias start-up after both supply ramps
# ==============================================================================

import sys

# runfolder puts the project root on sys.path, so it is imported before agcmeas.
import runfolder
from agcmeas import read_wrdata

SCRIPT = "plot_startup.py"

# title, supply, suffix of the sensing sources, end of ramp (s), printed figure,
# time unit, span shown (s)
RAMPS = [
    ("10 us ramp", "VDDF", "F", 10e-6, "fast_settle_us", ("us", 1e6), 80e-6),
    ("5 ms ramp",  "VDDS", "S", 5e-3,  "slow_settle_us", ("ms", 1e3), 7e-3),
]
OUTPUTS = [
    ("IMAX", "Vimax", "C0"),
    ("ISCL", "Visc",  "C1"),
    ("IBED", "Vibed", "C2"),
    ("IBGC", "Vibgc", "C3"),
]


def plot(folder, out):
    path = runfolder.required(folder, "startup.dat")
    columns = []
    for _, supply, suffix, *_ in RAMPS:
        columns.append(f"v({supply})")
        columns += [f"i({source}{suffix})" for _, source, _ in OUTPUTS]
    waves = read_wrdata(path, columns)

    fig, axes = runfolder.figure(columns=2)
    for axis, (title, supply, suffix, ramp_end, settle_figure, (unit, scale), span) in zip(axes, RAMPS):
        time = waves[f"v({supply})"].time
        shown = time <= span
        finals, peaks = [], []
        for label, source, colour in OUTPUTS:
            current = waves[f"i({source}{suffix})"].value * 1e9
            axis.plot(time[shown] * scale, current[shown], color=colour, lw=1.2, label=label)
            finals.append(current[-1])
            peaks.append(abs(current[shown]).max())

        # The first microseconds of the fast ramp overshoot many times the final
        # currents, so the axis is clipped to keep the settling visible.
        top = max(2.5 * max(finals), 20.0)
        axis.set_ylim(-0.2 * top, top)
        if max(peaks) > top:
            axis.text(0.97, 0.95, f"clipped, peak {max(peaks):.0f} nA", transform=axis.transAxes,
                      ha="right", va="top", fontsize=7)
        axis.set_xlim(0, span * scale)
        axis.set_xlabel(f"time ({unit})")
        axis.set_title(title, fontsize=9)
        axis.grid(alpha=0.3)

        supply_axis = axis.twinx()
        supply_axis.plot(time[shown] * scale, waves[f"v({supply})"].value[shown], color="0.5", ls="--", lw=1.0)
        supply_axis.set_ylim(0, 2.2)
        supply_axis.tick_params(labelsize=7)

        # settling as the bench printed it
        settle_us = runfolder.printed(folder, settle_figure)
        if settle_us is not None and settle_us < 1e6:
            settled = ramp_end + settle_us * 1e-6
            left = settled > 0.6 * span
            axis.axvline(settled * scale, color="k", lw=0.8, ls=":")
            axis.annotate(f"settled {settle_us:.3g} us\nafter ramp", (settled * scale, 0.05),
                          xycoords=("data", "axes fraction"), xytext=(-4 if left else 4, 0),
                          textcoords="offset points", ha="right" if left else "left", fontsize=7)
        elif settle_us is not None:
            axis.text(0.5, 0.5, "no start", transform=axis.transAxes, ha="center", color="r")

    supply_axis.set_ylabel("supply (V, dashed)", fontsize=8)
    axes[0].set_ylabel("output current (nA)")
    axes[0].legend(fontsize=7, loc="center right")
    runfolder.save(fig, SCRIPT, folder, out)


if __name__ == "__main__":
    sys.exit(runfolder.run(SCRIPT, plot, sys.argv))
