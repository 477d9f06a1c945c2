# ==============================================================================
# Makefile             AGC channel benches, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/agc.toml

.PHONY: all sweep test signoff check cases attack-seeds clean

all: check

# ------------------------------------------------------------------------------
# Main job: level sweep of the channel at typical
# ------------------------------------------------------------------------------
sweep:
	signoff sim $(CONFIG) levels --corner tt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: test signoff

# generated measurement test inputs
cases:
	$(PYTHON) tests/cases/make_cases.py

# ------------------------------------------------------------------------------
# Long sweeps, outside CI
# ------------------------------------------------------------------------------
# Only the spec check runs, because this configuration includes no locked limits
# for the lock check to compare. The table is written even when the row fails,
# and the target then fails too.
attack-seeds:
	signoff run sweeps/attack_seeds.toml --only spec -j 3 --out build/attack_seeds; \
	status=$$?; \
	$(PYTHON) sweeps/attack_seeds_table.py build/attack_seeds doc/attack_seeds.md || exit 1; \
	exit $$status

clean:
	rm -rf build
