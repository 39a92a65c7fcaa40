# ============================================================================
# model.mk   Build and test rules of the event-driven loop model
# ============================================================================

# Paths are relative to the repository root, where make must be started.
# The model links the measurement library, so measure.mk must be included
# before this file.

# Leave the default goal to a makefile that includes this one, even when the
# include comes before its first target.
MODEL_PARENTS   := $(filter-out $(lastword $(MAKEFILE_LIST)),$(MAKEFILE_LIST))
MODEL_GOAL      := $(.DEFAULT_GOAL)

MODEL_CXX       ?= g++
MODEL_CXXFLAGS  := -std=c++17 -O2 -Wall -Wextra
MODEL_BUILD     := build/model
MODEL_OBJ       := $(MODEL_BUILD)/obj
MODEL_BIN       := build/bin

# ----------------------------------------------------------------------------
# Verilated logic
# ----------------------------------------------------------------------------

VERILATOR       ?= verilator
MODEL_RTL_LIST  := rtl/files.f
MODEL_RTL       := $(shell cat $(MODEL_RTL_LIST) 2>/dev/null)
MODEL_VLT       := $(MODEL_BUILD)/verilated
MODEL_VLT_ROOT   = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
MODEL_VLT_STAMP := $(MODEL_VLT)/built.stamp
MODEL_VLT_LIBS  := $(MODEL_VLT)/libVcolvane_logic.a $(MODEL_VLT)/libverilated.a

# Warnings are printed, and left to the lint target to judge.
$(MODEL_VLT)/Vcolvane_logic.mk: $(MODEL_RTL) $(MODEL_RTL_LIST)
	@mkdir -p $(MODEL_VLT)
	$(VERILATOR) --cc -Wno-fatal --top-module colvane_logic --prefix Vcolvane_logic \
	    --Mdir $(MODEL_VLT) -f $(MODEL_RTL_LIST)

$(MODEL_VLT_STAMP): $(MODEL_VLT)/Vcolvane_logic.mk
	$(MAKE) -C $(MODEL_VLT) -f Vcolvane_logic.mk CXX=$(MODEL_CXX) \
	    OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2 CFG_CXXFLAGS_STD=-std=c++17 libVcolvane_logic
	touch $@

$(MODEL_VLT_LIBS): $(MODEL_VLT_STAMP)

# ----------------------------------------------------------------------------
# Objects
# ----------------------------------------------------------------------------

MODEL_LIB_SRC   := model/params.cpp model/loop.cpp model/runs.cpp model/replay.cpp model/command.cpp
MODEL_LIB_OBJ   := $(MODEL_LIB_SRC:model/%.cpp=$(MODEL_OBJ)/%.o)
MODEL_LOGIC_OBJ := $(MODEL_OBJ)/verilated_logic.o
MODEL_TOOL_OBJ  := $(MODEL_OBJ)/colvane_model.o
MODEL_TEST_OBJ  := $(MODEL_OBJ)/model_test.o
MODEL_DEPS      := $(MODEL_LIB_OBJ:.o=.d) $(MODEL_LOGIC_OBJ:.o=.d) $(MODEL_TOOL_OBJ:.o=.d) $(MODEL_TEST_OBJ:.o=.d)

.PHONY: model test-model model-sweep model-cases clean-model

model: $(MODEL_BIN)/colvane-model $(MODEL_BIN)/model_test

$(MODEL_OBJ)/%.o: model/%.cpp
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Isrc -Imodel -MMD -MP -c $< -o $@

$(MODEL_LOGIC_OBJ): model/verilated_logic.cpp $(MODEL_VLT_STAMP)
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -I$(MODEL_VLT) -isystem $(MODEL_VLT_ROOT)/include \
	    -isystem $(MODEL_VLT_ROOT)/include/vltstd -MMD -MP -c $< -o $@

$(MODEL_TEST_OBJ): tests/model_test.cpp
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Isrc -Imodel -MMD -MP -c $< -o $@

# ----------------------------------------------------------------------------
# Programs
# ----------------------------------------------------------------------------

MODEL_LINK      := $(MODEL_LIB_OBJ) $(MODEL_LOGIC_OBJ) $(MEASURE_LIB_OBJ) $(MODEL_VLT_LIBS)

$(MODEL_BIN)/colvane-model: $(MODEL_TOOL_OBJ) $(MODEL_LINK)
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -pthread -o $@

$(MODEL_BIN)/model_test: $(MODEL_TEST_OBJ) $(MODEL_LINK)
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) $^ -pthread -o $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test-model: $(MODEL_BIN)/model_test $(MODEL_BIN)/colvane-model
	$(MODEL_BIN)/model_test tests/cases/model $(MODEL_BIN)/colvane-model

# ----------------------------------------------------------------------------
# Sweep and review cases at one corner, from the characterised parameters
# ----------------------------------------------------------------------------

MODEL_CORNER    ?= $(if $(CORNER),$(CORNER),tt_027C_1v80)
MODEL_PARAMS    ?= build/characterise/$(MODEL_CORNER)/params.txt
MODEL_RESULTS   := $(MODEL_BUILD)/results
MODEL_SEQUENCES := $(sort $(wildcard tests/cases/model/*.seq))

model-sweep: $(MODEL_BIN)/colvane-model
	@mkdir -p $(MODEL_RESULTS)
	$(MODEL_BIN)/colvane-model sweep $(MODEL_PARAMS) > $(MODEL_RESULTS)/sweep_$(MODEL_CORNER).txt
	cat $(MODEL_RESULTS)/sweep_$(MODEL_CORNER).txt

model-cases: $(MODEL_BIN)/colvane-model
	@mkdir -p $(MODEL_RESULTS)
	: > $(MODEL_RESULTS)/cases_$(MODEL_CORNER).txt
	for sequence in $(MODEL_SEQUENCES); do \
	    echo "$$sequence" >> $(MODEL_RESULTS)/cases_$(MODEL_CORNER).txt; \
	    $(MODEL_BIN)/colvane-model replay $(MODEL_PARAMS) $$sequence \
	        >> $(MODEL_RESULTS)/cases_$(MODEL_CORNER).txt || exit 1; \
	done
	cat $(MODEL_RESULTS)/cases_$(MODEL_CORNER).txt

clean-model:
	rm -rf $(MODEL_BUILD) $(MODEL_BIN)/colvane-model $(MODEL_BIN)/model_test

-include $(MODEL_DEPS)

ifneq ($(MODEL_PARENTS),)
.DEFAULT_GOAL := $(MODEL_GOAL)
endif
