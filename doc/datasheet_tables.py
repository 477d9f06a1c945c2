#!/usr/bin/env python3
# ==============================================================================
# datasheet_tables.py  datasheet tables from one sign-off run
# ==============================================================================
"""Writes the generated tables of doc/datasheet.md from the run folder of one
`signoff run signoff/agc.toml` (RUN, normally build/signoff/agc): every row's
figure by corner, the model's fitted parameters and the power of each block.
Each table stands between its own markers; rerun this script rather than
editing them."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from agcmeas.figures import printed_figures  # noqa: E402
from results_table import limit_text, load_rows, load_values, read_pending, within  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]

# fitted parameters of the model bench, with their units as printed
MODEL_FIGURES = [
    ("level_error_db", "worst settled-level error, model against transistors", "dB"),
    ("vga_gain_15na", "VGA gain at 15 nA of iCTL", ""),
    ("vga_exponent", "VGA gain exponent in iCTL", ""),
    ("vga_linear_range_mv", "VGA linear range at 15 nA", "mV"),
    ("ed_per_volt_na_per_v", "detector current per volt of crest", "nA/V"),
    ("ed_compression_mv", "detector compression crest", "mV"),
    ("ed_idle_na", "detector idle current", "nA"),
    ("ed_attack_db_per_ms", "hold attack rate", "dB/ms"),
    ("ed_boost_db_per_ms", "hold boost rate", "dB/ms"),
    ("ed_boost_gap_db", "boost gap", "dB"),
    ("ed_release_db_per_ms", "hold release rate", "dB/ms"),
    ("coupling_corner_hz", "detector coupling corner", "Hz"),
    ("ed_rate_fit_error_db", "worst error of the rate fit", "dB"),
    ("gc_exponent_4to1", "gain computer exponent, 4:1", ""),
    ("gc_scale_4to1_na", "iGain at iED = iREF, 4:1", "nA"),
    ("gc_exponent_2to1", "gain computer exponent, 2:1", ""),
    ("gc_scale_2to1_na", "iGain at iED = iREF, 2:1", "nA"),
    ("mg_ceiling_na", "iCTL ceiling", "nA"),
    ("mg_ratio", "max_gain ratio below the knee", ""),
    ("mg_sharpness", "sharpness of the minimum", ""),
    ("noise_white_nv", "input noise floor", "nV/rtHz"),
    ("noise_corner_hz", "1/f corner of the input noise", "Hz"),
    ("noise_uvrms", "model input noise, 100 Hz to 8 kHz", "uVrms"),
]

# block power rows of signoff/agc.toml, each on its block bench at typical
POWER_ROWS = [
    ("vga", "vga_power_budget", "at maximum gain, inputs at VMID"),
    ("envelope detector", "ed_power_budget", "worst of 20 and 331 mVpk crests"),
    ("gain computer", "gc_power_budget", "worst over its iED sweep and silence"),
    ("maximum gain", "mg_power_budget", "worst of three iGain cases up to 8 times iMAX"),
    ("bias", "bias_power_budget", "start-up included"),
]


def figure(number):
    return f"{number:.4g}"


def characteristics(config, run, pending):
    values = load_values(run / "spec" / "values.csv")
    lines = ["| row | limit | tt | slow_cold | fast_hot | samples (corner) | result |",
             "|---|---|---|---|---|---|---|"]
    for row in load_rows(config):
        mine = [v for v in values if v["row"] == row["name"]]
        if not mine:
            key = f"agc:spec:{row['name']}"
            lines.append(f"| {row['name']} | {limit_text(row)} | | | | | "
                         f"{'pending' if key in pending else 'not in the run'} |")
            continue
        cells = []
        for corner in CORNERS:
            found = [float(v["value"]) for v in mine if v["where"] == corner]
            cells.append(figure(found[0]) if found else "")
        sampled = [v for v in mine if " sample " in v["where"]]
        if sampled:
            low = min(float(v["value"]) for v in sampled)
            high = max(float(v["value"]) for v in sampled)
            where = re.sub(r" sample \d+$", "", sampled[0]["where"])
            cells.append(f"{figure(low)} to {figure(high)} ({len(sampled)}, {where})")
        else:
            cells.append("")
        missed = sum(1 for v in mine if not within(row, float(v["value"])))
        result = "met" if missed == 0 else f"unmet in {missed} of {len(mine)}"
        if row.get("stretch"):
            result += ", stretch"
        lines.append(f"| {row['name']} | {limit_text(row)} | {' | '.join(cells)} | {result} |")
    return "\n".join(lines)


def model_parameters(run):
    found = {corner: printed_figures(run / "spec" / "model" / corner) for corner in CORNERS}
    lines = ["| parameter | unit | tt | slow_cold | fast_hot |", "|---|---|---|---|---|"]
    for name, meaning, unit in MODEL_FIGURES:
        cells = [figure(found[corner][name]) if name in found[corner] else "missing"
                 for corner in CORNERS]
        lines.append(f"| {meaning} (`{name}`) | {unit} | {' | '.join(cells)} |")
    return "\n".join(lines)


def block_power(config, run):
    rows = {row["name"]: row for row in load_rows(config)}
    lines = ["| block | power at tt (uW) | budget (uW) | condition |", "|---|---|---|---|"]
    for block, name, condition in POWER_ROWS:
        if name not in rows:
            raise SystemExit(f"datasheet_tables: {config} has no row {name}")
        bench, figure_name = rows[name]["figure"].split(".")
        value = printed_figures(run / "spec" / bench / "tt").get(figure_name)
        shown = figure(value) if value is not None else "missing"
        lines.append(f"| {block} | {shown} | {rows[name]['max']:g} | {condition} |")
    return "\n".join(lines)


def replace(text, marker, table):
    begin = f"<!-- {marker}: generated by doc/datasheet_tables.py -->"
    end = f"<!-- end of {marker} -->"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise SystemExit(f"datasheet_tables: the datasheet lacks the markers of {marker}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{table}\n{end}{tail}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of signoff run signoff/agc.toml")
    parser.add_argument("--config", type=Path, default=Path("signoff/agc.toml"))
    parser.add_argument("--datasheet", type=Path, default=Path("doc/datasheet.md"))
    arguments = parser.parse_args()

    pending = read_pending(Path("signoff/pending"))
    text = arguments.datasheet.read_text()
    text = replace(text, "characteristics", characteristics(arguments.config, arguments.run, pending))
    text = replace(text, "model parameters", model_parameters(arguments.run))
    text = replace(text, "block power", block_power(arguments.config, arguments.run))
    arguments.datasheet.write_text(text)
    if "| missing |" in text or "not in the run" in text:
        print("datasheet_tables: a figure is missing from the run", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
