// ============================================================================
// command.hpp   Command-line front end of colvane-model
// ============================================================================

#pragma once

#include "runs.hpp"

#include <iosfwd>
#include <string>
#include <vector>

namespace colvane::model {

// Release-entry start with the preset tap and code, lock, settle at full
// current, then a phase step: the latency error (latency - period, ps) of
// each edge launched after it.
struct StepRun {
    bool locked = false;
    long lock_cycle = 0;
    long step_cycle = 0;
    int tap = 0;
    int code = 0;
    std::vector<double> error_ps;
};

constexpr long preset_crossing_cycles = 64;   // eight clk_div8 cycles after reset

// Writes TAP, CODE and CTRL.release_entry (with hold while the fields cross),
// releases reset and lets the sequencer go on to RELEASE.
void release_entry(Loop& loop, int tap, int code);
StepRun release_entry_step(Loop& loop, int tap, int code, double step_ps, long step_cycle, long cycles);

int run_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err,
                const LogicFactory& factory);

}  // namespace colvane::model
