# ==============================================================================
# test_schedules.py    stimulus schedules against the decks' sources
# ==============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

from agcmeas import post
from agcmeas.schedules import STIMULI, Stimulus

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Amplitudes carry six digits. A step's 1 us edge is passed over with margin.
RELATIVE = 1e-4
EDGE = 10e-6


# ------------------------------------------------------------------------------
# Reading a deck's stimulus
# ------------------------------------------------------------------------------
def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def deck_stimulus(path):
    """The amplitude breakpoints, the tone's frequency and the earliest stop of
    the deck's transient runs."""
    text = Path(path).read_text().replace("\n+", " ")
    lines = text.splitlines()[1:]
    source = [line for line in lines if re.match(r"(?i)vamp\s", line)]
    tone = [line for line in lines if re.match(r"(?i)bsig\s", line)]
    tran = [line for line in lines if re.match(r"(?i)\s*tran\s", line)]
    if len(source) != 1 or len(tone) != 1 or not tran:
        raise ValueError(f"{path}: needs one Vamp line, one Bsig line and a tran line")

    pwl = re.search(r"(?i)pwl\s*\(([^)]*)\)", source[0])
    if not pwl:
        raise ValueError(f"{path}: Vamp is not a PWL source")
    values = [spice_number(field) for field in pwl[1].split()]
    if len(values) % 2 or len(values) < 4:
        raise ValueError(f"{path}: the PWL holds an odd or short list")
    times = np.array(values[0::2])
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{path}: PWL times do not rise")

    frequency = re.search(r"(?i)sin\(\s*2\s*\*\s*pi\s*\*\s*([^*\s]+)\s*\*\s*time\s*\)", tone[0])
    if not frequency:
        raise ValueError(f"{path}: Bsig holds no sin(2*pi*F*time)")
    stop = min(spice_number(line.split()[2]) for line in tran)
    return times, np.array(values[1::2]), spice_number(frequency[1]), stop


# ------------------------------------------------------------------------------
# Checking each hold
# ------------------------------------------------------------------------------
def schedule_faults(path, stimulus: Stimulus):
    """Every way in which the deck's stimulus departs from the schedule."""
    times, amplitudes, frequency, stop = deck_stimulus(path)
    faults = []
    if frequency != pytest.approx(stimulus.frequency, rel=1e-9):
        faults.append(f"tone is {frequency:g} Hz, schedule has {stimulus.frequency:g} Hz")
    last = max(end for _, end in stimulus.holds)
    if stop < last - 1e-12:
        faults.append(f"run stops at {stop * 1e3:g} ms, before the last hold ends at {last * 1e3:g} ms")

    def constant(level, start, end):
        inside = [start, *times[(times > start) & (times < end)], end]
        return all(value == pytest.approx(level, rel=RELATIVE) for value in np.interp(inside, times, amplitudes))

    for level, end in stimulus.holds:
        start = end - stimulus.window
        if not constant(level, start, end):
            faults.append(f"{level * 1e3:g} mVpk is not held from {start * 1e3:g} to {end * 1e3:g} ms")

    ends = [end for _, end in stimulus.holds]
    for figure, event, end in stimulus.steps:
        if not any(abs(event - other) < 1e-9 for other in ends) or not any(abs(end - other) < 1e-9 for other in ends):
            faults.append(f"{figure}: edge or end lies on no hold's end")
            continue
        level = next(level for level, other in stimulus.holds if abs(end - other) < 1e-9)
        if not constant(level, event + EDGE, end):
            faults.append(f"{figure}: {level * 1e3:g} mVpk is not held from the edge at {event * 1e3:g} ms")
    return faults


@pytest.mark.parametrize("bench", sorted(STIMULI))
def test_deck_holds_its_schedule(bench):
    assert schedule_faults(ROOT / "benches" / f"{bench}.sp", STIMULI[bench]) == []


@pytest.mark.parametrize("deck, bench, fault", [
    ("levels_short_hold.sp", "levels", "30 mVpk is not held"),
    ("levels_8khz_wrong_tone.sp", "levels_8khz", "tone is 1000 Hz"),
])
def test_checker_rejects_a_deck_off_its_schedule(deck, bench, fault):
    faults = schedule_faults(CASES / deck, STIMULI[bench])
    assert any(fault in text for text in faults), faults


def test_step_edges_lie_on_holds():
    stimulus = STIMULI["step"]
    shifted = Stimulus(stimulus.frequency, stimulus.holds,
                       steps=(("attack_ms", 81e-3, 120e-3),))
    assert schedule_faults(ROOT / "benches" / "step.sp", shifted) != []


# ------------------------------------------------------------------------------
# Figures of the benches at other tones
# ------------------------------------------------------------------------------
def write_tone(folder, stimulus, outputs, step):
    """A tone whose amplitude jumps to each output at the start of its hold."""
    time = np.arange(0.0, stimulus.holds[-1][1] + step / 2, step)
    amplitude = np.full_like(time, outputs[0])
    for (_, end), output in zip(stimulus.holds, outputs):
        amplitude[time > end - stimulus.window - 1e-3] = output
    vout = amplitude * np.sin(2 * np.pi * stimulus.frequency * time)
    rows = "\n".join(f"{t:.9e} {v:.9e} {v:.9e}" for t, v in zip(time, vout))
    (folder / "out.dat").write_text("time vout vctl\n" + rows + "\n")


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


@pytest.mark.parametrize("bench", ["levels_100hz", "levels_8khz"])
def test_span_at_other_tones(bench, tmp_path, monkeypatch, capsys):
    stimulus = STIMULI[bench]
    write_tone(tmp_path, stimulus, [0.1, 0.12, 0.15, 0.2], 1 / stimulus.frequency / 200)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([bench]) == 0
    assert printed(capsys)["span_4to1_db"] == pytest.approx(20 * np.log10(2), abs=0.01)


def test_thd_at_100hz_reads_ten_periods(tmp_path, monkeypatch, capsys):
    stimulus = STIMULI["thd_100hz"]
    write_tone(tmp_path, stimulus, [0.1], 50e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["thd_100hz"]) == 0
    figures = printed(capsys)
    assert figures["thd_30mv_pct"] < 0.05
    assert figures["ictl_ripple_30mv_mv"] == pytest.approx(200, rel=1e-3)


def test_attack_bench_prints_no_release(tmp_path, monkeypatch, capsys):
    write_tone(tmp_path, STIMULI["attack"], [0.1, 0.1, 0.1], 10e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["attack"]) == 0
    figures = printed(capsys)
    assert set(figures) == {"attack_1to10_ms", "attack_ms"}
