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

# Plots from the tt runs of delay_line and loop; run make loop first
plots: all
	$(SIGNOFF) sim $(CONFIG) delay_line --corner tt_027C_1v80
	python3 scripts/plots.py

# Estimated phase noise of the spine by source, from the tt jitter bench
.PHONY: phase-noise-plot
phase-noise-plot: all
	$(SIGNOFF) sim $(CONFIG) jitter --corner tt_027C_1v80 --out build/jitter
	$(PYTHON_EXE) scripts/phase_noise_png.py build/jitter/spec/jitter/tt_027C_1v80/phase_noise.txt doc/plots/phase_noise.png

clean:
	rm -rf build
