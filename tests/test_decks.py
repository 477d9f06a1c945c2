# ==============================================================================
# test_decks.py        every deck runs ngspice on one thread
# ==============================================================================
"""ngspice runs its device loads on two OpenMP threads unless num_threads=1 is
set before its first analysis. The sign-off sets it for its own runs (in the
.spiceinit it writes, and OMP_NUM_THREADS=1), but a run folder's deck rerun by
hand, as its run.log.cmd gives, gets neither. So each deck sets it itself, and
eight such reruns side by side do not put two busy threads on each core
(design notes, section 8)."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ANALYSES = re.compile(r"(?i)\s*(op|tran|ac|dc|noise|pz|tf|sens|disto)(\s|$)")


def one_thread_first(text):
    """True when the control section sets num_threads=1 before any analysis."""
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
    except StopIteration:
        return False
    for line in lines[start + 1:]:
        if re.fullmatch(r"(?i)\s*set\s+num_threads\s*=\s*1\s*", line):
            return True
        if ANALYSES.match(line) or line.strip().lower() == ".endc":
            return False
    return False


def configured_decks():
    names = set()
    for config in list((ROOT / "signoff").glob("*.toml")) + list((ROOT / "sweeps").glob("*.toml")):
        benches = tomllib.loads(config.read_text()).get("bench", [])
        names.update(bench["deck"] for bench in benches if "deck" in bench)
    return sorted(names)


def test_configurations_name_decks():
    assert len(configured_decks()) >= 20


@pytest.mark.parametrize("deck", configured_decks())
def test_deck_sets_one_thread(deck):
    assert one_thread_first((ROOT / deck).read_text()), deck


def test_model_decks_set_one_thread():
    from model import spice
    assert "set num_threads=1" in spice.SPICEINIT.splitlines()


def test_two_threads_case_is_caught():
    assert not one_thread_first((CASES / "two_threads.sp").read_text())
