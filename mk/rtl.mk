# ============================================================================
# rtl.mk   Lint, synthesis check and reset test of the logic
# ============================================================================

# Paths are relative to the repository root, where make must be started.

# Leave the default goal to a makefile that includes this one, even when the
# include comes before its first target.
RTL_PARENTS   := $(filter-out $(lastword $(MAKEFILE_LIST)),$(MAKEFILE_LIST))
RTL_GOAL      := $(.DEFAULT_GOAL)

RTL_TOP       := colvane_logic
RTL_FILE_LIST := rtl/files.f
RTL_SOURCES   := $(shell cat $(RTL_FILE_LIST))
RTL_BUILD     := build/rtl

VERILATOR     ?= verilator
IVERILOG      ?= iverilog
VVP           ?= vvp
YOSYS         ?= yosys

.PHONY: rtl-lint rtl-synth logic-reset logic-smoke rtl-check clean-rtl

rtl-check: rtl-lint rtl-synth logic-reset logic-smoke

# ----------------------------------------------------------------------------
# Lint and synthesis
# ----------------------------------------------------------------------------

rtl-lint: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(VERILATOR) --lint-only -Wall --top-module $(RTL_TOP) -f $(RTL_FILE_LIST) \
	    > $(RTL_BUILD)/lint.log 2>&1; status=$$?; cat $(RTL_BUILD)/lint.log; \
	    test $$status = 0 && ! grep -q '^%' $(RTL_BUILD)/lint.log

# Any latch left after synthesis fails the check, as does any problem that
# yosys' check pass reports.
rtl-synth: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -p "read_slang -f $(RTL_FILE_LIST) --top $(RTL_TOP); \
	    synth -top $(RTL_TOP); check -assert; select -assert-none t:\$$_DLATCH* t:\$$_SR_* t:\$$_DLATCHSR*; \
	    stat; write_verilog -noattr $(RTL_BUILD)/$(RTL_TOP)_synth.v" > /dev/null
	@grep -E '^ +[0-9]+ +cells$$' $(RTL_BUILD)/synth.log | tail -n 1

# ----------------------------------------------------------------------------
# Icarus benches
# ----------------------------------------------------------------------------

logic-reset: $(RTL_SOURCES) tests/logic/reset_tb.sv tests/logic/reset_test.sh
	tests/logic/reset_test.sh $(RTL_BUILD)

logic-smoke: $(RTL_SOURCES) tests/logic/smoke_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -o $(RTL_BUILD)/smoke_tb.vvp -c $(RTL_FILE_LIST) tests/logic/smoke_tb.sv
	$(VVP) -n $(RTL_BUILD)/smoke_tb.vvp > $(RTL_BUILD)/smoke_tb.log 2>&1; status=$$?; \
	    cat $(RTL_BUILD)/smoke_tb.log; test $$status = 0
	@grep -q '^smoke test: pass$$' $(RTL_BUILD)/smoke_tb.log

clean-rtl:
	rm -rf $(RTL_BUILD)

ifneq ($(RTL_PARENTS),)
.DEFAULT_GOAL := $(RTL_GOAL)
endif
