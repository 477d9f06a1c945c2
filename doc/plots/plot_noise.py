#!/usr/bin/env python3
# ==============================================================================
# plot_noise.py        input-referred noise density of the channel
# ==============================================================================

import sys

import numpy as np
from matplotlib.ticker import FormatStrFormatter, LogLocator

# runfolder puts the project root on sys.path, so it is imported before agcmeas.
import runfolder
from agcmeas import MeasurementError, integrate_density, read_wrdata

SCRIPT = "plot_noise.py"
BAND_HZ = (100.0, 8e3)


def plot(folder, out):
    path = runfolder.required(folder, "noise.dat")
    spectrum = read_wrdata(path, ["inoise_spectrum"])["inoise_spectrum"]
    frequency, density = spectrum.time, spectrum.value
    if np.any(density <= 0):
        raise MeasurementError(f"{path}: density is not positive everywhere")
    try:
        total = integrate_density(frequency, density, *BAND_HZ)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None

    fig, axis = runfolder.figure()
    axis.axvspan(*BAND_HZ, color="C0", alpha=0.12, lw=0)
    axis.loglog(frequency, density * 1e9, color="C0", lw=1.4)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(density.min() * 1e9 / 1.5, density.max() * 1e9 * 1.5)

    # The density spans less than a decade, so ticks stand at 1, 2 and 5.
    axis.yaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(FormatStrFormatter(""))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz))")
    axis.grid(which="both", alpha=0.3)
    axis.text(0.03, 0.06, f"{total * 1e6:.2f} uVrms from {BAND_HZ[0]:g} Hz to {BAND_HZ[1] / 1e3:g} kHz",
              transform=axis.transAxes, fontsize=8)
    runfolder.save(fig, SCRIPT, folder, out)


if __name__ == "__main__":
    sys.exit(runfolder.run(SCRIPT, plot, sys.argv))
