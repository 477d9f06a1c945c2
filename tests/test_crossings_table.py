# ==============================================================================
# test_crossings_table.py  tests of the crossed-corner table generator
# ==============================================================================

import importlib.util
import json
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("crossings_table", ROOT / "sweeps" / "crossings_table.py")
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)

CONFIG = """
[[corner]]
name = "hot"
process = "fs"
vdd = 1.98
temp = 70

[[corner]]
name = "cold"
process = "sf"
vdd = 1.62
temp = 0

[[bench]]
name = "levels"
deck = "levels.sp"

[[bench]]
name = "quiet"
deck = "quiet.sp"

[[spec]]
name = "span"
figure = "levels.span_4to1_db"
max = 10
unit = "dB"

[[spec]]
name = "gain"
figure = "levels.gain_db"
min = 24
max = 28
"""


def make_run(tmp_path, values, report=True, status="pass"):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{corner},{value},,schematic" for row, corner, value in values]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    if report:
        items = [{"name": "span", "status": status}, {"name": "gain", "status": "pass"}]
        (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {"spec": {"items": items}}}))
    return config, folder


def rows(text):
    return [line.split(" | ") for line in text.splitlines() if line.startswith("| hot |") or line.startswith("| cold |")]


def result(text, corner, figure):
    for cells in rows(text):
        if cells[0] == f"| {corner}" and cells[2] == figure:
            return cells[5].rstrip(" |")
    raise AssertionError(f"no line for {corner} {figure}")


def test_values_either_side_of_limits(tmp_path):
    config, folder = make_run(tmp_path, [("span", "hot", 9.7), ("span", "cold", 10.3),
                                         ("gain", "hot", 23.9), ("gain", "cold", 26.0)])
    text = table.write(config, folder)
    assert result(text, "hot", "span_4to1_db") == "met"
    assert result(text, "cold", "span_4to1_db") == "missed"
    assert result(text, "hot", "gain_db") == "missed"
    assert result(text, "cold", "gain_db") == "met"


def test_missing_figure_fails(tmp_path):
    config, folder = make_run(tmp_path, [("span", "hot", 9.7), ("gain", "hot", 26.0), ("gain", "cold", 26.0)])
    text = table.write(config, folder)
    assert result(text, "cold", "span_4to1_db") == "failed: no figure"


def test_bench_without_row_fails(tmp_path):
    config, folder = make_run(tmp_path, [("span", "hot", 9.7)])
    text = table.write(config, folder)
    assert "| hot | quiet | none | none | none | failed: no row runs this bench |" in text


def test_run_without_report_fails_everywhere(tmp_path):
    config, folder = make_run(tmp_path, [], report=False)
    text = table.write(config, folder)
    results = [cells[5].rstrip(" |") for cells in rows(text) if len(cells) == 6]
    assert results and all(entry.startswith("failed") for entry in results)
    assert "the run did not finish" in text


def test_row_failed_by_the_run_is_not_shown_as_met(tmp_path):
    config, folder = make_run(tmp_path, [("span", "hot", 9.7), ("span", "cold", 9.8)], status="fail")
    text = table.write(config, folder)
    assert result(text, "hot", "span_4to1_db") == "failed: row failed in the run"


def test_garbled_value_counts_as_missing(tmp_path):
    config, folder = make_run(tmp_path, [("span", "hot", "abc"), ("span", "cold", 9.0)])
    text = table.write(config, folder)
    assert result(text, "hot", "span_4to1_db") == "failed: no figure"
