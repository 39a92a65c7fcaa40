# ============================================================================
# measure.mk   Build and test rules of the measurement library
# ============================================================================

# Paths are relative to the repository root, where make must be started.

# Leave the default goal to a makefile that includes this one, even when the
# include comes before its first target.
MEASURE_PARENTS  := $(filter-out $(lastword $(MAKEFILE_LIST)),$(MAKEFILE_LIST))
MEASURE_GOAL     := $(.DEFAULT_GOAL)

MEASURE_CXX      ?= g++
MEASURE_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
MEASURE_OBJ      := build/obj/measure
MEASURE_BIN      := build/bin

MEASURE_LIB_SRC  := src/measure/measure.cpp src/measure/command.cpp
MEASURE_LIB_OBJ  := $(MEASURE_LIB_SRC:src/%.cpp=$(MEASURE_OBJ)/%.o)
MEASURE_TOOL_OBJ := $(MEASURE_OBJ)/colvane_measure.o
MEASURE_TEST_OBJ := $(MEASURE_OBJ)/measure_test.o
MEASURE_DEPS     := $(MEASURE_LIB_OBJ:.o=.d) $(MEASURE_TOOL_OBJ:.o=.d) $(MEASURE_TEST_OBJ:.o=.d)

.PHONY: measure test-measure clean-measure

measure: $(MEASURE_BIN)/colvane-measure $(MEASURE_BIN)/measure_test

# ----------------------------------------------------------------------------
# Objects
# ----------------------------------------------------------------------------

$(MEASURE_OBJ)/%.o: src/%.cpp
	@mkdir -p $(dir $@)
	$(MEASURE_CXX) $(MEASURE_CXXFLAGS) -Isrc -MMD -MP -c $< -o $@

$(MEASURE_TEST_OBJ): tests/measure_test.cpp
	@mkdir -p $(dir $@)
	$(MEASURE_CXX) $(MEASURE_CXXFLAGS) -Isrc -MMD -MP -c $< -o $@

# ----------------------------------------------------------------------------
# Programs
# ----------------------------------------------------------------------------

$(MEASURE_BIN)/colvane-measure: $(MEASURE_TOOL_OBJ) $(MEASURE_LIB_OBJ)
	@mkdir -p $(dir $@)
	$(MEASURE_CXX) $(MEASURE_CXXFLAGS) $^ -o $@

$(MEASURE_BIN)/measure_test: $(MEASURE_TEST_OBJ) $(MEASURE_LIB_OBJ)
	@mkdir -p $(dir $@)
	$(MEASURE_CXX) $(MEASURE_CXXFLAGS) $^ -o $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test-measure: $(MEASURE_BIN)/measure_test $(MEASURE_BIN)/colvane-measure
	$(MEASURE_BIN)/measure_test tests/cases

clean-measure:
	rm -rf $(MEASURE_OBJ) $(MEASURE_BIN)/colvane-measure $(MEASURE_BIN)/measure_test

-include $(MEASURE_DEPS)

ifneq ($(MEASURE_PARENTS),)
.DEFAULT_GOAL := $(MEASURE_GOAL)
endif
