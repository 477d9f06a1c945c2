# ==============================================================================
# Makefile             AGC channel benches, tests and sign-off
# ==============================================================================

PYTHON         ?= python3
PDK_ROOT       ?= /opt/pdk
CONFIG         := signoff/agc.toml
CORE           := signoff/vga_core.toml
MAGIC          := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CROSSINGS      := sweeps/crossings.toml
CROSSINGS_JOBS ?= 3
CROSSINGS_OUT  ?= build/signoff/crossing_sweep

.PHONY: all sweep test layout plot signoff check cases attack-seeds crossings clean

all: check

# ------------------------------------------------------------------------------
# Main job: level sweep of the channel at typical
# ------------------------------------------------------------------------------
sweep:
	signoff sim $(CONFIG) levels --corner tt

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
# Magic takes about 2 s, so the GDS is always redrawn rather than tracked.
layout:
	$(MAGIC) layout/vga_core.tcl

plot: layout
	$${PYTHON_EXE:-$(PYTHON)} doc/plot_layout.py build/gds/vga_core.gds doc/vga_core_layout.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when an earlier one fails.
signoff: layout
	status=0; \
	signoff run $(CORE) || status=1; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/crossings.toml || status=1; \
	exit $$status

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
