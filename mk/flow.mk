# ============================================================================
# flow.mk   Stock flow of the logic, its routed netlist and picture
# ============================================================================

# Paths are relative to the repository root, where make must be started.

# Leave the default goal to a makefile that includes this one, even when the
# include comes before its first target.
FLOW_PARENTS := $(filter-out $(lastword $(MAKEFILE_LIST)),$(MAKEFILE_LIST))
FLOW_GOAL    := $(.DEFAULT_GOAL)

FLOW_WORK    := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/colvane_logic/base
FLOW_STAMP   := $(FLOW_WORK)/flow.stamp
FLOW_INPUTS  := flow/run.sh flow/config.mk flow/constraints.sdc flow/corner_slack.tcl \
                rtl/files.f $(shell cat rtl/files.f)

FLOW_GATE    := build/flow-gate
FLOW_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

IVERILOG     ?= iverilog
VVP          ?= vvp

.PHONY: flow flow-gate-sim flow-plot clean-flow

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

flow:
	rm -f $(FLOW_STAMP)
	$(MAKE) --no-print-directory $(FLOW_STAMP)

$(FLOW_STAMP): $(FLOW_INPUTS)
	rm -f $(FLOW_STAMP)
	flow/run.sh $(FLOW_WORK)
	touch $(FLOW_STAMP)

# ----------------------------------------------------------------------------
# Smoke test on the routed netlist
# ----------------------------------------------------------------------------

# The kit's models give every register 100 ps from clock to output and every
# gate none. One nanosecond would land on the smoke test's own sampling
# points, 1 ns after each clk_div8 edge.
flow-gate-sim: $(FLOW_STAMP) tests/logic/smoke_tb.sv flow/gate_netlist.sv
	@mkdir -p $(FLOW_GATE)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#0.1 -I$(FLOW_RESULTS) \
	    -o $(FLOW_GATE)/smoke_tb.vvp $(FLOW_CELLS)/primitives.v $(FLOW_CELLS)/sky130_fd_sc_hd.v \
	    flow/gate_netlist.sv tests/logic/smoke_tb.sv
	$(VVP) -n $(FLOW_GATE)/smoke_tb.vvp > $(FLOW_GATE)/smoke_tb.log 2>&1; status=$$?; \
	    cat $(FLOW_GATE)/smoke_tb.log; test $$status = 0
	@grep -q '^smoke test: pass$$' $(FLOW_GATE)/smoke_tb.log

# ----------------------------------------------------------------------------
# Picture of the routed block
# ----------------------------------------------------------------------------

flow-plot: $(FLOW_STAMP) scripts/flow_layout_png.py
	$(PYTHON_EXE) scripts/flow_layout_png.py $(FLOW_RESULTS)/6_final.gds doc/plots/flow_layout.png

clean-flow:
	rm -rf $(FLOW_WORK) $(FLOW_GATE)

ifneq ($(FLOW_PARENTS),)
.DEFAULT_GOAL := $(FLOW_GOAL)
endif
