# ==============================================================================
# Makefile             AGC channel benches, tests and sign-off
# ==============================================================================

PYTHON         ?= python3
PDK_ROOT       ?= /opt/pdk
CONFIG         := signoff/agc.toml
MAGIC          := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CROSSINGS      := sweeps/crossings.toml
CROSSINGS_JOBS ?= 3
CROSSINGS_OUT  ?= build/signoff/crossing_sweep
SEEDS_JOBS     ?= 3
EXTREMES_JOBS  ?= 8
EXTREMES_OUT   ?= build/extremes
EXTREMES_ROWS  := span_4to1,gain_1mv_4to1,thd_30mv,attack_offset_step,attack_samples
SETTINGS_OUT   ?= build/settings
SETTINGS_JOBS  ?= 8
MODEL_FIT      ?= build/model_fit
MODEL_CORNERS  := tt slow_cold fast_hot
RUN            ?= build/signoff/agc

.PHONY: all sweep test layout plot signoff check cases attack-seeds gain-seeds crossings mismatch-extremes mismatch-extremes-table settings-corners model-records datasheet-plots clean

all: check

# ------------------------------------------------------------------------------
# Main job: level sweep of the channel at typical
# ------------------------------------------------------------------------------
# The sweep reads the drawn core, so a fresh clone draws it first. It runs the
# nominal typical corner alone, without the span row's mismatch samples.
sweep: layout
	signoff sim $(CONFIG) levels --corner tt --samples 0

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
# Magic takes about 2 s. The GDS is a file target, redrawn when its script
# changes, so that targets run side by side after one `make layout` read one
# drawing and none redraws it under another.
GDS := build/gds/vga_core.gds

layout: $(GDS)

$(GDS): layout/vga_core.tcl
	$(MAGIC) layout/vga_core.tcl

plot: layout
	$${PYTHON_EXE:-$(PYTHON)} doc/plot_layout.py build/gds/vga_core.gds doc/vga_core_layout.png

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when another fails. The core's and the
# crossings' sign-offs run beside the channel's, whose last benches and fault
# reruns leave cores idle, and their logs are printed once all have ended. A
# missing status file counts as a failure.
BESIDE := vga_core crossings

signoff: layout
	@mkdir -p build/signoff && rm -f build/signoff/*.status
	status=0; \
	for name in $(BESIDE); do \
	  { signoff run signoff/$$name.toml > build/signoff/$$name.run.log 2>&1; \
	    echo $$? > build/signoff/$$name.status; } & \
	done; \
	signoff run $(CONFIG) || status=1; \
	wait; \
	for name in $(BESIDE); do \
	  cat build/signoff/$$name.run.log; \
	  [ "$$(cat build/signoff/$$name.status)" = 0 ] || status=1; \
	done; \
	exit $$status

check: test signoff

# ------------------------------------------------------------------------------
# Crossed corners, outside CI
# ------------------------------------------------------------------------------
# The table is written whatever the verdict, and the target then exits with the
# sign-off's status, so a failing crossing fails the target too.
crossings: layout
	@mkdir -p $(dir $(CROSSINGS_OUT))
	git describe --always --dirty > $(CROSSINGS_OUT).source
	{ signoff run $(CROSSINGS) -j $(CROSSINGS_JOBS) --out $(CROSSINGS_OUT) 2>&1; \
	  echo $$? > $(CROSSINGS_OUT).status; } | tee $(CROSSINGS_OUT).log
	$(PYTHON) sweeps/crossings_table.py $(CROSSINGS) $(CROSSINGS_OUT) $(CROSSINGS_OUT).source > doc/crossings.md.new && mv doc/crossings.md.new doc/crossings.md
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
# A seed sweep runs its configuration's spec check alone and writes its table
# whatever the verdict. The target fails if either fails.
ATTACK_SEEDS_TITLE := Attack after a 1 to 10 mVpk step, 30 samples at slow_cold
GAIN_SEEDS_TITLE   := Maximum gain and span, 30 samples at slow_cold and fast_hot

define seed_sweep
	signoff run sweeps/$(1).toml --only spec -j $(SEEDS_JOBS) --out build/$(1); \
	status=$$?; \
	$(PYTHON) sweeps/seeds_table.py sweeps/$(1).toml build/$(1) doc/$(1).md "$(2)" "make $(3)"; \
	table=$$?; [ $$table -le 1 ] || exit 1; \
	[ $$status = 0 ] && [ $$table = 0 ]
endef

attack-seeds: layout
	$(call seed_sweep,attack_seeds,$(ATTACK_SEEDS_TITLE),attack-seeds)

# The maximum gain and the span over 30 seeds at slow_cold and fast_hot.
gain-seeds: layout
	$(call seed_sweep,gain_seeds,$(GAIN_SEEDS_TITLE),gain-seeds)

# The sign-off's sampled rows, each with its 8 fixed seeds, at slow_cold and
# fast_hot in place of typical. The table is written whatever the verdict.
mismatch-extremes: layout
	@mkdir -p $(EXTREMES_OUT)
	{ signoff sim $(CONFIG) levels gain thd attack --corner slow_cold,fast_hot \
	    -j $(EXTREMES_JOBS) --out $(EXTREMES_OUT)/agc 2>&1; \
	  echo $$? > $(EXTREMES_OUT)/status; } | tee $(EXTREMES_OUT)/run.log
	$(MAKE) --no-print-directory mismatch-extremes-table
	@exit $$(cat $(EXTREMES_OUT)/status)

# The table alone, from the last run's output, for a change of EXTREMES_ROWS.
mismatch-extremes-table:
	{ echo "# Mismatch samples at the extreme corners"; echo; \
	  echo "This file is generated by \`make mismatch-extremes\` (doc/results_table.py) from"; \
	  echo "one run of \`signoff sim signoff/agc.toml levels gain thd attack --corner"; \
	  echo "slow_cold,fast_hot\`, finished $$(date -u -r $(EXTREMES_OUT)/agc/spec/values.csv '+%Y-%m-%d %H:%M UTC'),"; \
	  echo "with exit status $$(cat $(EXTREMES_OUT)/status). The VGA core is simulated from its"; \
	  echo "extracted layout and the other blocks from their schematics. Each row's"; \
	  echo "8 fixed-seed samples are listed by corner, failures too."; echo; \
	  $(PYTHON) doc/results_table.py $(CONFIG) --build $(EXTREMES_OUT) --rows $(EXTREMES_ROWS) --by-corner; \
	} > doc/mismatch_extremes.md.new && mv doc/mismatch_extremes.md.new doc/mismatch_extremes.md

# The settings rows that CI runs at tt alone, at slow_cold and fast_hot (about
# 21 runs). The table is written whatever the verdict.
settings-corners: layout
	@mkdir -p $(SETTINGS_OUT)
	{ signoff run sweeps/settings_corners.toml --only spec -j $(SETTINGS_JOBS) --out $(SETTINGS_OUT)/settings_corners 2>&1; \
	  echo $$? > $(SETTINGS_OUT)/status; } | tee $(SETTINGS_OUT)/run.log
	{ echo "# Settings rows at slow_cold and fast_hot"; echo; \
	  echo "This file is generated by \`make settings-corners\` (doc/results_table.py) from"; \
	  echo "one run of \`signoff run sweeps/settings_corners.toml\` on commit $$(git describe --always --dirty),"; \
	  echo "with exit status $$(cat $(SETTINGS_OUT)/status). The VGA core is simulated from its"; \
	  echo "extracted layout and the other blocks from their schematics."; echo; \
	  $(PYTHON) doc/results_table.py sweeps/settings_corners.toml --build $(SETTINGS_OUT) --by-corner; \
	} > doc/settings_corners.md.new && mv doc/settings_corners.md.new doc/settings_corners.md
	@exit $$(cat $(SETTINGS_OUT)/status)

# ------------------------------------------------------------------------------
# Model records and datasheet plots, outside CI
# ------------------------------------------------------------------------------
# One model fit per corner, each its own target so that `make -j2` runs two at
# once. The fit targets are not phony, because make skips its pattern rules for
# phony targets.
model-fit-%: layout
	signoff sim $(CONFIG) model --corner $* --out $(MODEL_FIT)/$*

model-records: $(addprefix model-fit-,$(MODEL_CORNERS))
	$(PYTHON) -m model.records doc \
	  $(foreach corner,$(MODEL_CORNERS),--corner $(corner)=$(MODEL_FIT)/$(corner)/spec/model/$(corner)/parameters.json)

# Plots of the datasheet from the run folders of one full sign-off run (RUN).
datasheet-plots:
	$(PYTHON) doc/plots/plot_step.py $(RUN)/spec/step/tt doc/step_response.png
	$(PYTHON) doc/plots/plot_startup.py $(RUN)/spec/startup/tt doc/bias_startup.png
	$(PYTHON) doc/plots/plot_noise.py $(RUN)/spec/noise/tt doc/noise_density.png
	$(PYTHON) doc/plots/plot_levels.py $(RUN) doc/level_curves.png
	$(PYTHON) doc/plots/plot_thd.py $(RUN) doc/thd_levels.png
	$(PYTHON) doc/plots/plot_band.py $(RUN) doc/band_levels.png

clean:
	rm -rf build
