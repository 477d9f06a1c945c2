#!/usr/bin/env python3
# ==============================================================================
# crossings_table.py   crossed-corner table from one sign-off run
# ==============================================================================
"""Usage: crossings_table.py CONFIG RUN_FOLDER [SOURCE_FILE] > doc/crossings.md

SOURCE_FILE holds the commit that the run started from, as `git describe
--always --dirty` wrote it before the run (`make crossings` writes it); without
it the table says that the commit was not recorded.

Reads the configuration, the run's report.json and spec/values.csv. A figure
that the run did not print, a bench that no row runs and a run with no report
are written as failures."""

import csv
import datetime
import json
import sys
import tomllib
from pathlib import Path

TITLE = "# AGC channel at crossed corners"


def load_config(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    if not config.get("corner") or not config.get("spec"):
        raise SystemExit(f"error: {path} names no corners or no rows")
    return config


def load_report(folder):
    try:
        return json.loads((folder / "report.json").read_text())
    except (OSError, ValueError):
        return None


def load_values(folder):
    """(row, corner) -> (value, unit, netlist); unreadable lines are skipped."""
    values = {}
    try:
        with open(folder / "spec" / "values.csv", newline="") as handle:
            for line in csv.DictReader(handle):
                try:
                    value = float(line["value"])
                except (KeyError, TypeError, ValueError):
                    continue
                values[(line["row"], line["where"])] = (value, line.get("unit", ""), line.get("netlist", ""))
    except OSError:
        pass
    return values


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------
def number(value):
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {number(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {number(row['max'])}")
    unit = f" {row['unit']}" if row.get("unit") else ""
    return ", ".join(parts) + unit


def within(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


def passives(corner):
    if "res" in corner or "cap" in corner:
        return f"{corner.get('res', 'typical')} / {corner.get('cap', 'typical')}"
    return "typical"


def run_date(folder, report):
    if report is None:
        return "none (no report.json)"
    stamp = (folder / "report.json").stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def source_commit(source_file=None):
    """The commit that the run started from, as its source file recorded it."""
    if source_file is None:
        return "not recorded (no source file given)"
    text = Path(source_file).read_text().strip() if Path(source_file).is_file() else ""
    if not text:
        return f"unknown ({source_file} is missing or empty)"
    return text.replace("-dirty", ", with uncommitted changes")


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def results(config, report, values):
    """One entry per corner and row, with a result that is never blank."""
    statuses = {}
    if report is not None:
        for item in report.get("checks", {}).get("spec", {}).get("items", []):
            statuses[item["name"]] = item.get("status", "")

    entries = []
    for corner in config["corner"]:
        for row in config["spec"]:
            bench, figure = row["figure"].split(".", 1)
            found = values.get((row["name"], corner["name"]))
            if found is None:
                value, result = "none", "failed: no figure"
            else:
                value = number(found[0])
                if within(row, found[0]):
                    result = "met"
                elif row.get("stretch"):
                    result = "missed (stretch, gates nothing)"
                else:
                    result = "missed"
                if statuses.get(row["name"]) == "fail" and result == "met" and not row.get("stretch"):
                    result = "failed: row failed in the run"
            entries.append((corner["name"], bench, figure, limit_text(row), value, result))
    return entries


def unrun_benches(config):
    used = {row["figure"].split(".", 1)[0] for row in config["spec"]}
    return [bench["name"] for bench in config.get("bench", []) if bench["name"] not in used]


def netlists(config, values):
    """values.csv names the channel's netlist, so the drawn cells come from the configuration."""
    kinds = sorted({netlist for _, _, netlist in values.values() if netlist})
    if not kinds:
        return "none"
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if not drawn:
        return " and ".join(kinds)
    return f"{', '.join(drawn)} extracted from its layout, the other blocks from their schematics"


def write(config_path, folder, source_file=None):
    config = load_config(config_path)
    report = load_report(folder)
    values = load_values(folder)
    entries = results(config, report, values)
    unrun = unrun_benches(config)
    verdict = report.get("verdict", "none") if report else "none (the run did not finish)"

    lines = [
        TITLE,
        "",
        "This file is generated by sweeps/crossings_table.py from one sign-off run"
        " (`make crossings`). It is not edited by hand.",
        "",
        "## 1. Run",
        "",
        "The run that gave every figure below is described here.",
        "",
        "| item | value |",
        "|---|---|",
        f"| configuration | {config_path} |",
        f"| report written | {run_date(folder, report)} |",
        f"| commit | {source_commit(source_file)} |",
        f"| netlists | {netlists(config, values)} |",
        f"| sign-off verdict | {verdict} |",
        "",
        "Every row holds the limit of its namesake in the specification's rows of the"
        " sign-off, without mismatch samples. A figure that the run did not print counts"
        " as a failure.",
        "",
        "## 2. Corners",
        "",
        "The crossed corners and their failures are listed below.",
        "",
        "| crossing | process | supply (V) | temperature (C) | resistors / MIM | met | failed | stretch missed |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in config["corner"]:
        own = [entry[5] for entry in entries if entry[0] == corner["name"]]
        met = own.count("met")
        stretch = sum(result.startswith("missed (stretch") for result in own)
        failed = len(own) - met - stretch + len(unrun)
        lines.append(
            f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} "
            f"| {passives(corner)} | {met} | {failed} | {stretch} |"
        )

    lines += [
        "",
        "## 3. Figures",
        "",
        "Each figure at each crossing is listed below with its limit.",
        "",
        "| crossing | bench | figure | limit | value | result |",
        "|---|---|---|---|---|---|",
    ]
    for entry in entries:
        lines.append("| " + " | ".join(entry) + " |")
    for corner in config["corner"]:
        for bench in unrun:
            lines.append(f"| {corner['name']} | {bench} | none | none | none | failed: no row runs this bench |")
    lines.append("")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    sys.stdout.write(write(Path(argv[1]), Path(argv[2]), argv[3] if len(argv) == 4 else None))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
