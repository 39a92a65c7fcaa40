# ----------------------------------------------------------------------------
# Makefile   Build, test and bench targets of Colvane
# ----------------------------------------------------------------------------

CONFIG  := signoff/colvane.toml
LINE    := signoff/colvane_line.toml
CORNER  ?= tt_027C_1v80
SIGNOFF ?= signoff

include mk/measure.mk
include mk/rtl.mk
include mk/model.mk
include mk/logic.mk
include mk/flow.mk

.PHONY: all check loop quick quick-parameters signoff layout layout-plot behavioural review plots pending clean

all: build/bin/colvane-measure build/bin/colvane-model

# ----------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------
loop: all
	$(SIGNOFF) sim $(CONFIG) acquisition --corner $(CORNER)

# The two runs at 250 MHz at ff, outside the whole run
.PHONY: loop-250-ff
loop-250-ff: all
	$(SIGNOFF) sim $(CONFIG) loop_250_ff --corner ff_n40C_1v89

# Block benches and the loop at the four range crossings, outside CI
.PHONY: crossings
crossings: all layout
	SIGNOFF=$(SIGNOFF) scripts/crossings.sh

# Model lock map at the typical corner from the committed parameter file
QUICK_PARAMS := model/corners/tt_027C_1v80.txt

quick: build/bin/colvane-model
	build/bin/colvane-model sweep $(QUICK_PARAMS)

# Writes QUICK_PARAMS again from the block benches at the typical corner
quick-parameters: all
	$(SIGNOFF) sim $(CONFIG) characterise --corner tt_027C_1v80 --out build/quick-parameters
	scripts/parameters_header.sh build/quick-parameters/spec/characterise/tt_027C_1v80/params.txt > $(QUICK_PARAMS)

check: all test-measure test-model signoff pending

# The drawn line's configuration runs beside the main one, and its output is
# printed after it. Either run's failure fails the target.
signoff: all layout
	$(SIGNOFF) run $(LINE) > build/signoff-line.log 2>&1 & line=$$!; \
	$(SIGNOFF) run $(CONFIG); config_status=$$?; \
	wait $$line; line_status=$$?; \
	echo "Output of $(SIGNOFF) run $(LINE), run beside it:"; \
	cat build/signoff-line.log; \
	test $$config_status -eq 0 && test $$line_status -eq 0

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Layout of the delay line
# ----------------------------------------------------------------------------
# Magic reports a script error and still exits 0, so the GDS is removed
# first and its absence fails the target.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build/layout
	rm -f build/layout/delay_line.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/delay_line.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s build/layout/delay_line.gds

layout-plot: layout
	$(PYTHON_EXE) scripts/layout_png.py

# ----------------------------------------------------------------------------
# Design benches, never sign-off figures
# ----------------------------------------------------------------------------
behavioural: all
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/behavioural_loop.sp > behavioural_loop.log
	build/bin/colvane-measure latency build/behavioural/behavioural_loop.txt \
	    --ref "v(ref_in)" --out "v(spine_fb)" --threshold 0.9 --period 2e-9 --from 340e-9 --to 400e-9

REVIEW_BENCHES := delay_line in_buffer charge_pump first_down edge_detect

review: all
	for bench in $(REVIEW_BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# ----------------------------------------------------------------------------
# Plots of the datasheet
# ----------------------------------------------------------------------------
# Runs already in PLOT_RUNS are read as they are, and the missing ones run
# side by side. Each run's commit is written beside it for the plots' titles.
PLOT_VENV    := build/venv
PLOT_PYTHON  := $(PLOT_VENV)/bin/python
PLOT_RUNS    := build/plots
PLOT_JOBS    ?= 5
PLOT_CORNERS := tt_027C_1v80 ss_125C_1v71 ff_n40C_1v89
LINE_RUNS    := $(PLOT_CORNERS:%=$(PLOT_RUNS)/delay_line/%)
PARAMS_RUNS  := $(PLOT_CORNERS:%=$(PLOT_RUNS)/characterise/%)
RUN_COMMIT    = commit=$$(git rev-parse --short HEAD) && \
                if git status --porcelain -- circuits benches layout | grep -q .; then \
                    commit="$$commit with uncommitted circuit, bench or layout changes"; fi

# The lock transient is drawn from the first of these that holds a run, and
# is kept as it is when none does.
TRANSIENT_RUNS := build/signoff/colvane.sim.acquisition/spec/acquisition/tt_027C_1v80 \
                  build/signoff/colvane.sim.loop/spec/loop/tt_027C_1v80/settling \
                  build/signoff/colvane/spec/loop/tt_027C_1v80/settling

.PHONY: plot-runs
plots: all layout $(PLOT_VENV)/installed
	$(MAKE) --no-print-directory -j$(PLOT_JOBS) plot-runs
	$(PLOT_PYTHON) scripts/plots.py tuning doc/plots/tuning_curve.png $(LINE_RUNS)
	$(PLOT_PYTHON) scripts/plots.py map doc/plots/lock_map.png $(PARAMS_RUNS)
	$(PLOT_PYTHON) scripts/plots.py transient doc/plots/lock_transient.png $(TRANSIENT_RUNS)

plot-runs: $(LINE_RUNS:%=%/commit.txt) $(PARAMS_RUNS:%=%/commit.txt)

# A run folder is PLOT_RUNS/BENCH/CORNER
$(PLOT_RUNS)/%/commit.txt:
	$(RUN_COMMIT) && \
	$(SIGNOFF) sim $(CONFIG) $(firstword $(subst /, ,$*)) --corner $(notdir $*) --out $(@D) && \
	echo "$$commit" > $@

# matplotlib from PyPI, at the versions pinned in the requirements
$(PLOT_VENV)/installed: scripts/plots_requirements.txt
	rm -rf $(PLOT_VENV)
	python3 -m venv $(PLOT_VENV)
	$(PLOT_PYTHON) -m pip install --no-input --quiet -r scripts/plots_requirements.txt
	touch $@

# Estimated phase noise of the spine by source, from the tt jitter bench
.PHONY: phase-noise-plot
phase-noise-plot: all
	$(SIGNOFF) sim $(CONFIG) jitter --corner tt_027C_1v80 --out build/jitter
	$(PYTHON_EXE) scripts/phase_noise_png.py build/jitter/spec/jitter/tt_027C_1v80/phase_noise.txt doc/plots/phase_noise.png

clean:
	rm -rf build
