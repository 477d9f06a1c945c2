# ==============================================================================
# bench.py             model bench: fit the blocks, compare with transistors
# ==============================================================================
"""Run as `python3 -m model.bench` from the project root, by signoff's command
bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set."""

import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from agcmeas import post
from agcmeas.post import SCHEDULES, settled_outputs
from agcmeas.waveform import MeasurementError, read_wrdata

from . import decks
from .blocks import FixedGain, ModelError
from .channel import MODES, Channel, Setting, channel_to_parameters
from .fit import (fit_bias, fit_coupling, fit_detector, fit_gain_computer, fit_max_gain,
                  fit_noise, fit_vga)
from .spice import SimulationError, read_table, run

# gain-law fit ranges in iED, as multiples of iREF
# The 3:1 range is that of blk_gc, 24 to 120 nA. Below it the floor at iREF/2
# still rounds the law, and the loop at 3:1 stays under 120 nA up to 100 mVpk.
GC_RANGES = {"4to1": (1.1, 6.0), "3to1": (1.2, 6.0), "2to1": (1.1, 20.0)}

# settings whose settled levels are compared with a transistor level sweep
COMPARED = {"4to1": "level_error_db", "3to1": "level_error_3to1_db"}


def emit(name, value):
    if not math.isfinite(value):
        raise ModelError(f"figure {name} is {value}")
    post.emit(name, value)


def worst_level_error_db(model_levels, transistor_levels):
    """Largest absolute difference in dB between matching levels."""
    if len(model_levels) != len(transistor_levels) or not model_levels:
        raise ModelError("level lists are empty or of unequal length")
    errors = []
    for model, circuit in zip(model_levels, transistor_levels):
        if not (model > 0 and circuit > 0):
            raise ModelError(f"level {model!r} or {circuit!r} is not positive")
        errors.append(abs(20 * math.log10(model / circuit)))
    return max(errors)


# ------------------------------------------------------------------------------
# Block decks and fits
# ------------------------------------------------------------------------------
def log_points(log, label, fields):
    """Values of the lines that start with `label` in an ngspice log."""
    points = []
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith(label):
            try:
                values = [float(field) for field in line.split()[1:]]
            except ValueError:
                raise SimulationError(f"{log}: unparsed line {line!r}") from None
            if len(values) != fields:
                raise SimulationError(f"{log}: expected {fields} values in {line!r}")
            points.append(values)
    return points


def control_path(header, netlist, folder):
    result = run("control", decks.control_deck(header, netlist), folder)
    columns = ["i(vieda)", "i(vgaina)", "i(vctla)", "i(vctlb)", "i(vimaxb)"]
    tables = {mode: read_table(result / f"control_{mode}.dat", columns) for mode in MODES}
    gain_computer = {}
    for mode, (low, high) in GC_RANGES.items():
        table = tables[mode]
        gain_computer[mode] = fit_gain_computer(table["i(vieda)"], table["i(vgaina)"], decks.IREF,
                                                low * decks.IREF, high * decks.IREF)
    table = tables["4to1"]
    ceiling = float(table["i(vctlb)"][0])
    max_gain = fit_max_gain(table["i(vgaina)"], table["i(vctlb)"], ceiling)
    imax = float(np.median(table["i(vimaxb)"]))
    fixed = log_points(result / "control.log", "fixed_point", 1)
    if len(fixed) != 1:
        raise SimulationError(f"control: {len(fixed)} fixed-gain points of 1")
    return gain_computer, max_gain, FixedGain(control=fixed[0][0]), imax


def bias_block(header, netlist, folder):
    result = run("bias", decks.bias_deck(header, netlist), folder)
    points = log_points(result / "bias.log", "bias_point", 3)
    return fit_bias([(int(code), imax, iscale) for code, imax, iscale in points],
                    decks.GAIN_REFERENCE)


def vga_block(header, netlist, folder, noise_current):
    result = run("vga", decks.vga_deck(header, netlist, noise_current), folder)
    points = log_points(result / "vga.log", "vga_point", 2)
    if len(points) != len(decks.VGA_CURRENTS):
        raise SimulationError(f"vga: {len(points)} gain points of {len(decks.VGA_CURRENTS)}")
    currents, gains = np.array(points).T
    transfers = []
    for index, current in enumerate(decks.VGA_TRANSFER_CURRENTS):
        table = read_table(result / f"vga_transfer_{index}.dat", ["vout"])
        transfers.append((current, table["scale"], table["vout"]))
    vga = fit_vga(currents, gains, transfers)
    table = read_table(result / "vga_noise.dat", ["inoise_spectrum"])
    noise = fit_noise(table["scale"], table["inoise_spectrum"])
    return vga, noise


def coupling_block(header, netlist, folder):
    result = run("coupling", decks.coupling_deck(header, netlist), folder)
    table = read_table(result / "coupling.dat", ["gain"])
    return fit_coupling(table["scale"], table["gain"], top=decks.COUPLING_FIT_TOP)


def detector_run(header, netlist, folder):
    result = run("detector", decks.detector_deck(header, netlist), folder)
    return read_table(result / "detector.dat", ["ied_static", "ied_step"])


def detector_block(table, coupling_corner):
    times = table["scale"]
    static = []
    for index, _ in enumerate(decks.ED_LEVELS):
        end = (index + 1) * decks.ED_HOLD
        window = (times > end - 2e-3) & (times <= end)
        if window.sum() < 10:
            raise SimulationError("detector: a staircase window holds too few points")
        static.append(float(np.mean(table["ied_static"][window])))
    return fit_detector(decks.ED_LEVELS, static, times, table["ied_step"],
                        decks.ED_STEP_LOW, decks.ED_STEP_HIGH,
                        decks.ED_STEP_UP, decks.ED_STEP_DOWN, coupling_corner,
                        frequency=decks.FREQUENCY, release_window=decks.ED_RELEASE_WINDOW)


def transistor_levels(header, netlist, folder, mode):
    name = "channel" if mode == "4to1" else f"channel_{mode}"
    result = run(name, decks.channel_deck(header, netlist, mode), folder)
    wave = read_wrdata(result / "out.dat", ["vout"])["vout"]
    outputs = settled_outputs(wave, SCHEDULES["levels"])
    if None in outputs:
        raise SimulationError(f"{name}: a level of the {mode} sweep did not settle")
    return outputs


def source_state(root=decks.ROOT):
    """Commit of the tree the fit ran on, and the tracked files changed since it."""
    def git(*arguments):
        return subprocess.run(["git", "-C", str(root), *arguments], capture_output=True,
                              text=True, check=True).stdout

    try:
        commit = git("rev-parse", "--short", "HEAD").strip()
        changed = [line[3:] for line in git("status", "--porcelain",
                                            "--untracked-files=no").splitlines()]
    except (OSError, subprocess.CalledProcessError):
        return {"commit": None, "changed": []}
    return {"commit": commit, "changed": changed}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    source = source_state()

    # Every deck runs in the pool, two at a time. The four long runs (control,
    # detector and the two level sweeps) take about as long as one another, so
    # they go first and pair up. The VGA's noise is read at the ceiling, so its
    # deck waits for the control deck.
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            control = pool.submit(control_path, header, netlist, folder)
            sweeps = {"4to1": pool.submit(transistor_levels, header, netlist, folder, "4to1")}
            detector_table = pool.submit(detector_run, header, netlist, folder)
            sweeps["3to1"] = pool.submit(transistor_levels, header, netlist, folder, "3to1")
            vga = pool.submit(lambda: vga_block(header, netlist, folder,
                                                control.result()[1].ceiling))
            bias = pool.submit(bias_block, header, netlist, folder)
            coupling = pool.submit(coupling_block, header, netlist, folder)

            gain_computer, max_gain, fixed_gain, imax = control.result()
            vga, noise = vga.result()
            coupling_corner, coupling_passband, coupling_error = coupling.result()
            detector, rate_error = detector_block(detector_table.result(), coupling_corner)
            measured = {mode: sweep.result() for mode, sweep in sweeps.items()}
            bias = bias.result()
        channel = Channel(vga=vga, detector=detector, gain_computer=gain_computer,
                          max_gain=max_gain, fixed_gain=fixed_gain, bias=bias, noise=noise)
        amplitudes = [amplitude for amplitude, _ in SCHEDULES["levels"]]
        predicted = {mode: channel.level_curve(amplitudes, Setting(mode=mode,
                                                                   gain=decks.GAIN_REFERENCE))
                     for mode in COMPARED}
    except (SimulationError, MeasurementError, ModelError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    parameters = channel_to_parameters(channel)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
    (folder / "source.json").write_text(json.dumps(source, indent=2) + "\n")

    for mode, figure in COMPARED.items():
        suffix = "" if mode == "4to1" else f"_{mode}"
        for amplitude, circuit, model in zip(amplitudes, measured[mode], predicted[mode]):
            emit(f"out_{amplitude * 1e3:g}mv{suffix}_transistors_mvpk", circuit * 1e3)
            emit(f"out_{amplitude * 1e3:g}mv{suffix}_model_mvpk", model * 1e3)
        emit(figure, worst_level_error_db(list(predicted[mode]), measured[mode]))

    emit("vga_gain_15na", vga.gain_ref)
    emit("vga_exponent", vga.exponent)
    emit("vga_linear_range_mv", vga.linear_range_ref * 1e3)
    emit("vga_linear_range_slope_mv", vga.linear_range_slope * 1e3)
    emit("ed_per_volt_na_per_v", detector.per_volt * 1e9)
    emit("ed_compression_mv", detector.compression * 1e3)
    emit("ed_idle_na", detector.idle * 1e9)
    emit("ed_attack_db_per_ms", detector.attack_rate)
    emit("ed_boost_db_per_ms", detector.boost_rate)
    emit("ed_boost_gap_db", detector.boost_gap)
    emit("ed_release_db_per_ms", detector.release_rate)
    emit("ed_droop_db_per_ms", detector.droop_rate)
    emit("ed_hang_ms", detector.hang)
    emit("ed_rate_fit_error_db", rate_error)
    emit("coupling_corner_hz", coupling_corner)
    emit("coupling_passband_db", 20 * math.log10(coupling_passband))
    emit("coupling_fit_error_db", coupling_error)
    for mode in MODES:
        emit(f"gc_exponent_{mode}", gain_computer[mode].exponent)
        emit(f"gc_scale_{mode}_na", gain_computer[mode].scale * 1e9)
        emit(f"gc_floor_{mode}_na", gain_computer[mode].floor * 1e9)
    emit("imax_na", imax * 1e9)
    emit("fixed_ictl_na", fixed_gain.control * 1e9)
    for code in range(4):
        emit(f"imax_{code:02b}_na", bias.max_current[code] * 1e9)
        emit(f"iscale_{code:02b}_na", bias.scale_current[code] * 1e9)
    emit("mg_ceiling_na", max_gain.ceiling * 1e9)
    emit("mg_ratio", max_gain.ratio)
    emit("mg_sharpness", max_gain.sharpness)
    emit("noise_white_nv", noise.white * 1e9)
    emit("noise_corner_hz", noise.corner)
    emit("noise_uvrms", noise.rms() * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
