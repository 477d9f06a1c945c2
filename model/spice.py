# ==============================================================================
# spice.py             block decks of the model bench and their runs
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Levels above the leaf cells are not in signoff's netlist, so the decks take
# their bodies from the schematics with the cell includes dropped.
LEVELS_ABOVE = ["vga", "agc_channel"]

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    """A block deck that failed to run or left no usable result."""


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------
def level_above(name):
    text = (ROOT / "circuits" / f"{name}.sp").read_text()
    return "\n".join(line for line in text.splitlines()
                     if not line.lower().startswith(".include"))


def assemble(title, body, header, netlist):
    parts = [f"{title}",
             f".include {header}",
             f".include {netlist}",
             f".include {ROOT / 'benches' / 'fixture.sp'}"]
    parts += [level_above(name) for name in LEVELS_ABOVE]
    parts.append(body)
    parts.append(".end")
    return "\n".join(parts) + "\n"


def fill(template, **values):
    """Replace @KEY@ markers, leaving SPICE braces and $ alone."""
    def value(match):
        key = match.group(1).lower()
        if key not in values:
            raise KeyError(f"no value for @{match.group(1)}@")
        return str(values[key])
    return re.sub(r"@([A-Z0-9_]+)@", value, template)


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------
def run(name, deck, folder, timeout=1800):
    """Run one deck in its own folder and return the folder."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / f"{name}.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                    stdout=log, stderr=subprocess.STDOUT,
                                    env=environment, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {folder / name}.log")
    for marker in ("Error:", "error:", "Fatal", "doAnalyses: TRAN:  Timestep too small",
                   "simulation(s) aborted"):
        if marker in text:
            raise SimulationError(f"{name}: '{marker}' in {folder / name}.log")
    return folder


def read_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such result")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path}: fewer than two rows")
    header = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise SimulationError(f"{path}: unparsed row") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: NaN or infinite values")
    table = {"scale": data[:, 0]}
    for column in columns:
        if column.lower() not in header:
            raise SimulationError(f"{path}: no column {column!r}")
        table[column] = data[:, header.index(column.lower())]
    return table
