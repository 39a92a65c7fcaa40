# ============================================================================
# logic.mk   Build rules of the model-closed logic bench
# ============================================================================

# Paths are relative to the repository root, where make must be started. The
# fragment stands alone, so benches/logic.sh can run it with make -f.

# Leave the default goal to a makefile that includes this one, even when the
# include comes before its first target.
LOGIC_PARENTS   := $(filter-out $(lastword $(MAKEFILE_LIST)),$(MAKEFILE_LIST))
LOGIC_GOAL      := $(.DEFAULT_GOAL)

LOGIC_CXX       ?= g++
LOGIC_CXXFLAGS  := -std=c++17 -O2 -Wall -Wextra
LOGIC_BUILD     := build/logic
LOGIC_OBJ       := $(LOGIC_BUILD)/obj
LOGIC_BIN       := build/bin

.PHONY: logic-bench logic-run clean-logic

logic-bench: $(LOGIC_BIN)/colvane-logic-bench

# ----------------------------------------------------------------------------
# Verilated logic, built apart from the model's copy
# ----------------------------------------------------------------------------

VERILATOR       ?= verilator
LOGIC_RTL_LIST  := rtl/files.f
LOGIC_RTL       := $(shell cat $(LOGIC_RTL_LIST) 2>/dev/null)
LOGIC_VLT       := $(LOGIC_BUILD)/verilated
LOGIC_VLT_ROOT   = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
LOGIC_VLT_STAMP := $(LOGIC_VLT)/built.stamp
LOGIC_VLT_LIBS  := $(LOGIC_VLT)/libVcolvane_logic.a $(LOGIC_VLT)/libverilated.a

# Warnings are left to rtl-lint. The old output is removed first, so a source
# that no longer verilates can never leave a stale model behind.
$(LOGIC_VLT)/Vcolvane_logic.mk: $(LOGIC_RTL) $(LOGIC_RTL_LIST)
	rm -rf $(LOGIC_VLT)
	@mkdir -p $(LOGIC_VLT)
	$(VERILATOR) --cc -Wno-fatal --top-module colvane_logic --prefix Vcolvane_logic \
	    --Mdir $(LOGIC_VLT) -f $(LOGIC_RTL_LIST)

# The Verilator runtime is built at -O1, which halves the bench's build time;
# a run spends little of its time in it.
$(LOGIC_VLT_STAMP): $(LOGIC_VLT)/Vcolvane_logic.mk
	$(MAKE) -C $(LOGIC_VLT) -f Vcolvane_logic.mk CXX=$(LOGIC_CXX) \
	    OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O1 CFG_CXXFLAGS_STD=-std=c++17 libVcolvane_logic
	touch $@

$(LOGIC_VLT_LIBS): $(LOGIC_VLT_STAMP)

# ----------------------------------------------------------------------------
# Objects
# ----------------------------------------------------------------------------

LOGIC_MODEL_SRC := model/params.cpp model/loop.cpp
LOGIC_MODEL_OBJ := $(LOGIC_MODEL_SRC:model/%.cpp=$(LOGIC_OBJ)/%.o)
LOGIC_GLUE_OBJ  := $(LOGIC_OBJ)/verilated_logic.o
LOGIC_BENCH_OBJ := $(LOGIC_OBJ)/logic_bench.o
LOGIC_DEPS      := $(LOGIC_MODEL_OBJ:.o=.d) $(LOGIC_GLUE_OBJ:.o=.d) $(LOGIC_BENCH_OBJ:.o=.d)

$(LOGIC_OBJ)/%.o: model/%.cpp
	@mkdir -p $(dir $@)
	$(LOGIC_CXX) $(LOGIC_CXXFLAGS) -Imodel -MMD -MP -c $< -o $@

$(LOGIC_GLUE_OBJ): model/verilated_logic.cpp $(LOGIC_VLT_STAMP)
	@mkdir -p $(dir $@)
	$(LOGIC_CXX) $(LOGIC_CXXFLAGS) -Imodel -I$(LOGIC_VLT) -isystem $(LOGIC_VLT_ROOT)/include \
	    -isystem $(LOGIC_VLT_ROOT)/include/vltstd -MMD -MP -c $< -o $@

$(LOGIC_BENCH_OBJ): tests/logic/logic_bench.cpp
	@mkdir -p $(dir $@)
	$(LOGIC_CXX) $(LOGIC_CXXFLAGS) -Imodel -MMD -MP -c $< -o $@

# ----------------------------------------------------------------------------
# Program
# ----------------------------------------------------------------------------

$(LOGIC_BIN)/colvane-logic-bench: $(LOGIC_BENCH_OBJ) $(LOGIC_MODEL_OBJ) $(LOGIC_GLUE_OBJ) $(LOGIC_VLT_LIBS)
	@mkdir -p $(dir $@)
	$(LOGIC_CXX) $(LOGIC_CXXFLAGS) $^ -pthread -o $@

# ----------------------------------------------------------------------------
# Scenarios on the bench's parameter sets, outside signoff
# ----------------------------------------------------------------------------

LOGIC_TYPICAL   ?= tests/cases/model/typical.txt
LOGIC_SLOW      ?= tests/cases/logic/slow.txt

logic-run: $(LOGIC_BIN)/colvane-logic-bench
	$(LOGIC_BIN)/colvane-logic-bench --typical $(LOGIC_TYPICAL) --slow $(LOGIC_SLOW)

clean-logic:
	rm -rf $(LOGIC_BUILD) $(LOGIC_BIN)/colvane-logic-bench

-include $(LOGIC_DEPS)

ifneq ($(LOGIC_PARENTS),)
.DEFAULT_GOAL := $(LOGIC_GOAL)
endif
