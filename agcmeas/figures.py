# ==============================================================================
# figures.py           figures that a run folder's logs printed
# ==============================================================================

import re
from pathlib import Path

LOGS = ("run.log", "post.log", "command.log")


def printed_figures(folder):
    """Every whole `name = number` line of a run folder's logs, the last one kept."""
    values = {}
    for log in LOGS:
        path = Path(folder) / log
        if not path.is_file():
            continue
        for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE):
            try:
                values[name] = float(value)
            except ValueError:
                values.pop(name, None)
    return values
