# ==============================================================================
# settling.py          how soon each hold of a channel bench settles
# ==============================================================================
"""For each run folder of a channel bench, print how long after the start of
each hold (the end of the one before, ramp or step included) the fundamental
over the bench's window of whole periods comes and stays within 0.1, 0.03 and
0.01 dB of its value at the hold's end. The channel benches end each hold at
least the settling check's gap (5 ms) after the slowest run's 0.03 dB time
(design notes, section 11).

    python3 sweeps/settling.py BENCH RUN_FOLDER [RUN_FOLDER ...]

A run folder holds the bench's out.dat (out_4to1.dat for gain). Times are in
ms; a hold that never comes within a tolerance prints its whole length.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from agcmeas.schedules import STIMULI  # noqa: E402
from agcmeas.tone import fundamental  # noqa: E402
from agcmeas.waveform import read_wrdata  # noqa: E402

TOLERANCES_DB = (0.1, 0.03, 0.01)
STEP = 0.25e-3


def settling_times(wave, stimulus):
    """Per hold: (amplitude, [time to stay within each tolerance, from the hold's start])."""
    frequency, periods = stimulus.frequency, stimulus.periods
    window = periods / frequency
    rows, start = [], 0.0
    for amplitude, end in stimulus.holds:
        final = fundamental(wave, frequency, end, periods)
        stops = np.arange(start + window + STEP, end + 1e-9, STEP)
        error = np.array([abs(20 * np.log10(fundamental(wave, frequency, stop, periods) / final))
                          for stop in stops])
        times = []
        for tolerance in TOLERANCES_DB:
            outside = np.nonzero(error > tolerance)[0]
            if outside.size == 0:
                times.append(stops[0] - start)
            elif outside[-1] + 1 < stops.size:
                times.append(stops[outside[-1] + 1] - start)
            else:
                times.append(end - start)
        rows.append((amplitude, times))
        start = end
    return rows


def main(argv):
    if len(argv) < 2 or argv[0] not in STIMULI:
        print(__doc__, file=sys.stderr)
        return 2
    stimulus = STIMULI[argv[0]]
    name = "out_4to1.dat" if argv[0] == "gain" else "out.dat"
    print("run | " + " | ".join(f"{amplitude * 1e3:g} mVpk, hold ends {end * 1e3:g} ms"
                                for amplitude, end in stimulus.holds))
    for folder in argv[1:]:
        wave = read_wrdata(Path(folder) / name, ["vout"])["vout"]
        cells = [" / ".join(f"{time * 1e3:.1f}" for time in times)
                 for _, times in settling_times(wave, stimulus)]
        print(f"{Path(folder).name} | " + " | ".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
