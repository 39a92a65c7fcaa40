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

// Release entry, lock and settle, as release_entry_step runs up to its step
// when step_cycle is 0. The loop is left at that point.
StepRun settled_release_entry(Loop& loop, int tap, int code);

// step_cycle 0 steps once the lock has settled; a positive step_cycle steps
// at that cycle whatever the loop is doing.
StepRun release_entry_step(Loop& loop, int tap, int code, double step_ps, long step_cycle, long cycles);

// Writes TAP, CODE and CTRL.locked_entry during reset and releases it.
void locked_entry(Loop& loop, int tap, int code);

// Locked entry with vctrl held at vctrl_mv until the clk_div8 edge that
// enters LOCKED, as the transistor run holds it, and the reference edges
// from the first one after startb rises later by step_ps. error_ps holds
// latency - period of that edge and the cycles - 1 after it, step_cycle the
// cycle of the edge before it. Throws unless LOCKED holds throughout.
StepRun locked_entry_start(Loop& loop, int tap, int code, double vctrl_mv, double step_ps, long cycles);

int run_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err,
                const LogicFactory& factory);

}  // namespace colvane::model
