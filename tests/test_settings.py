# ==============================================================================
# test_settings.py     figures of the codes, power-down and mode-edge benches
# ==============================================================================

import numpy as np
import pytest

from agcmeas import post
from agcmeas.schedules import CODE_HOLDS, EDGE_TIMES, STIMULI, WAKES

STEP = 10e-6


# ------------------------------------------------------------------------------
# Synthetic outputs
# ------------------------------------------------------------------------------
def write_envelope(folder, stop, envelope, frequency=1e3):
    """A tone whose amplitude is envelope(t), as the decks write it."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    vout = envelope(time) * np.sin(2 * np.pi * frequency * time)
    rows = "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, vout))
    (folder / "out.dat").write_text("time vout\n" + rows + "\n")


def run(bench, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert post.main([bench]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def piecewise(edges, levels):
    """Envelope that takes levels[k] from edges[k - 1] on."""
    return lambda time: np.asarray(levels)[np.searchsorted(edges, time, side="right")]


# ------------------------------------------------------------------------------
# GAIN codes
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("gains", [(20.0, 23.0, 26.0, 29.0), (29.0, 26.0, 23.0, 20.0)])
def test_codes_read_each_gain_and_step(gains, tmp_path, monkeypatch, capsys):
    stimulus = STIMULI["codes"]
    by_name = {f"gain_code_{code}_db": gain for code, gain in zip(("00", "01", "10", "11"), gains)}
    by_name.update({f"gain_fixed_{code}_db": gain - 1 for code, gain in zip(("00", "01", "10", "11"), gains)})
    levels, edges = [], []
    for (name, kind), (amplitude, end) in zip(CODE_HOLDS, stimulus.holds):
        gain = by_name.get(name, 0.0)
        levels.append(amplitude * 10 ** (gain / 20))
        edges.append(end)
    write_envelope(tmp_path, stimulus.holds[-1][1], piecewise(np.array(edges[:-1]) + 1e-3, levels))
    figures = run("codes", tmp_path, monkeypatch, capsys)
    for name, gain in by_name.items():
        assert figures[name] == pytest.approx(gain, abs=0.01)
    assert figures["gain_step_00_01_db"] == pytest.approx(gains[1] - gains[0], abs=0.01)
    assert figures["gain_step_10_11_db"] == pytest.approx(gains[3] - gains[2], abs=0.01)
    assert figures["thd_fixed_00_pct"] < 0.05


def test_codes_fail_an_unsettled_hold(tmp_path, monkeypatch, capsys):
    stimulus = STIMULI["codes"]
    end = stimulus.holds[-1][1]
    # the last hold creeps up 1 dB over its window
    write_envelope(tmp_path, end, lambda t: 0.3 * 10 ** (np.clip(t - (end - 10e-3), 0, None) / 10e-3 / 20))
    figures = run("codes", tmp_path, monkeypatch, capsys)
    assert figures["thd_fixed_11_pct"] == post.UNSETTLED


# ------------------------------------------------------------------------------
# Power-down and mode edges
# ------------------------------------------------------------------------------
def test_wake_up_counts_from_the_pd_edge(tmp_path, monkeypatch, capsys):
    (first, edge1, _), (second, edge2, _) = WAKES
    stop = STIMULI["powerdown"].holds[-1][1]
    # outputs at VMID in power-down, then 4 ms and 7 ms at a level 10 dB low
    envelope = piecewise([edge1 - 6e-3, edge1 + 4e-3, edge1 + 8e-3, edge2 - 6e-3, edge2 + 7e-3, edge2 + 9e-3],
                         [0.2, 0.0, 0.0316, 0.1, 0.0, 0.0316, 0.1])
    write_envelope(tmp_path, stop, envelope)
    figures = run("powerdown", tmp_path, monkeypatch, capsys)
    assert figures[first] == pytest.approx(8.0, abs=0.6)
    assert figures[second] == pytest.approx(9.0, abs=0.6)
    assert figures["wake_up_ms"] == figures[second]


def test_wake_up_fails_when_the_output_stays_at_vmid(tmp_path, monkeypatch, capsys):
    stop = STIMULI["powerdown"].holds[-1][1]
    edge = WAKES[1][1]
    write_envelope(tmp_path, stop, piecewise([edge - 6e-3], [0.1, 0.0]))
    figures = run("powerdown", tmp_path, monkeypatch, capsys)
    assert figures["wake_from_silence_ms"] == post.UNSETTLED
    assert figures["wake_up_ms"] == post.UNSETTLED


def test_mode_edge_takes_the_worst_edge(tmp_path, monkeypatch, capsys):
    stop = STIMULI["mode_edge"].holds[-1][1]
    # every edge dips 6 dB for 3 ms, the sixth for 12 ms
    edges, levels = [], [0.1]
    for index, event in enumerate(EDGE_TIMES):
        edges += [event, event + (12e-3 if index == 5 else 3e-3)]
        levels += [0.05, 0.1]
    write_envelope(tmp_path, stop, piecewise(edges, levels))
    figures = run("mode_edge", tmp_path, monkeypatch, capsys)
    assert figures["mode_edge_ms"] == pytest.approx(12.0, abs=0.6)
    assert figures["edge_in_attack_11_10_ms"] == pytest.approx(3.0, abs=0.6)
    assert sum(value > 6 for name, value in figures.items() if name.startswith("edge_")) == 1


def test_mode_edge_prints_the_creep_at_a_holds_end(tmp_path, monkeypatch, capsys):
    stop = STIMULI["mode_edge"].holds[-1][1]
    last = EDGE_TIMES[-1]

    # after the last edge the level creeps up 0.4 dB over the last 10 ms
    def envelope(time):
        creep = 10 ** (0.04 * np.clip(time - (stop - 10e-3), 0, None) / 1e-3 / 20)
        return np.where(time < last + 2e-3, 0.05, 0.1 * creep)

    write_envelope(tmp_path, stop, envelope)
    figures = run("mode_edge", tmp_path, monkeypatch, capsys)
    assert figures["mode_edge_drift_db"] == pytest.approx(0.2, abs=0.03)
    assert figures["edge_11_10_ms"] == pytest.approx(2.0, abs=0.6)


def test_mode_edge_fails_where_the_output_is_missing(tmp_path, monkeypatch, capsys):
    stop = STIMULI["mode_edge"].holds[-1][1]
    write_envelope(tmp_path, stop, lambda time: np.where(time < EDGE_TIMES[-1], 0.1, 0.0))
    figures = run("mode_edge", tmp_path, monkeypatch, capsys)
    assert figures["edge_11_10_ms"] == post.UNSETTLED
    assert figures["mode_edge_ms"] == post.UNSETTLED
