# ==============================================================================
# Makefile             AGC channel benches, tests and sign-off
# ==============================================================================

PYTHON         ?= python3
CONFIG         := signoff/agc.toml
CROSSINGS      := sweeps/crossings.toml
CROSSINGS_JOBS ?= 3
CROSSINGS_OUT  ?= build/signoff/crossing_sweep

.PHONY: all sweep test signoff check cases crossings clean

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
	signoff run signoff/crossings.toml

check: test signoff

# ------------------------------------------------------------------------------
# Crossed corners, outside CI
# ------------------------------------------------------------------------------
# The table is written whatever the verdict, and the target then exits with the
# sign-off's status, so a failing crossing fails the target too.
crossings:
	@mkdir -p $(dir $(CROSSINGS_OUT))
	{ signoff run $(CROSSINGS) -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT) 2>&1; \
	  echo $$? > $(CROSSINGS_OUT).status; } | tee $(CROSSINGS_OUT).log
	$(PYTHON) sweeps/crossings_table.py $(CROSSINGS) $(CROSSINGS_OUT) > doc/crossings.md.new && mv doc/crossings.md.new doc/crossings.md
	@exit $$(cat $(CROSSINGS_OUT).status)

# generated measurement test inputs
cases:
	$(PYTHON) tests/cases/make_cases.py

clean:
	rm -rf build
