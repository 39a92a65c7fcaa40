// ============================================================================
// command.hpp   Command-line front end of colvane-model
// ============================================================================

#pragma once

#include "runs.hpp"

#include <iosfwd>
#include <string>
#include <vector>

namespace colvane::model {

// Release-entry start with the preset tap and code, lock, then a phase step.
// Errors are latency - period (ps) of the edges launched just before the
// step and of those launched after it.
struct StepRun {
    bool locked = false;
    bool settled = false;
    long lock_cycle = 0;
    long step_cycle = 0;
    int tap = 0;
    int code = 0;
    std::vector<double> before_ps;
    std::vector<double> error_ps;
};

constexpr long preset_crossing_cycles = 64;   // eight clk_div8 cycles after reset
constexpr long settle_least_cycles = 64;      // after lock, before a settled lock counts
constexpr double settled_drift_ps = 0.1;      // between two windows of settled_cycles edges
constexpr double settled_spread_ps = 0.2;     // within each window

// Writes TAP, CODE and CTRL.release_entry (with hold while the fields cross),
// releases reset and lets the sequencer go on to RELEASE.
void release_entry(Loop& loop, int tap, int code);

// Runs on from a declared lock until it has settled: at least
// settle_least_cycles, then until the last two windows of settled_cycles
// edges differ in mean by no more than settled_drift_ps and each spans no
// more than settled_spread_ps. False if the lock falls or the limit passes.
bool run_until_settled(Loop& loop, long limit_cycles);

// step_cycle 0 steps once the lock has settled; a positive step_cycle steps
// at that cycle whatever the loop is doing.
StepRun release_entry_step(Loop& loop, int tap, int code, double step_ps, long step_cycle, long cycles);

int run_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err,
                const LogicFactory& factory);

}  // namespace colvane::model
