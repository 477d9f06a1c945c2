# ==============================================================================
# Makefile             AGC channel benches, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/agc.toml

.PHONY: all sweep test signoff check cases clean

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

clean:
	rm -rf build
