// ============================================================================
// runs.hpp   Cold starts, steps, bandwidth and the range sweep
// ============================================================================

#pragma once

#include "loop.hpp"

#include <functional>
#include <iosfwd>
#include <string>
#include <vector>

namespace colvane::model {

using LogicFactory = std::function<std::unique_ptr<Logic>()>;

// ----------------------------------------------------------------------------
// Run lengths (reference cycles)
// ----------------------------------------------------------------------------

constexpr long reset_cycles = 16;         // two clk_div8 cycles
constexpr long lock_limit_cycles = 500;
constexpr long settle_cycles = 256;       // after lock, past the end of soft mode
constexpr long step_settle_cycles = 64;   // after lock, before a frequency step
constexpr long hold_cycles = 128;         // after the relock limit
constexpr long window_cycles = 32;        // final window of the latency figures

// ----------------------------------------------------------------------------
// Latency over a window
// ----------------------------------------------------------------------------

struct LatencyWindow {
    long samples = 0;
    long periods = 0;
    double mean_latency_ps = 0.0;
    double static_error_ps = 0.0;
    double spread_ps = 0.0;
    long deaths = 0;
};

// Edges launched in cycles first..last (inclusive), counted from the release of reset
LatencyWindow latency_window(const Loop& loop, long first, long last);

// ----------------------------------------------------------------------------
// Cold start and frequency step
// ----------------------------------------------------------------------------

struct ColdStart {
    double mhz = 0.0;
    bool locked = false;
    long lock_cycles = 0;         // from the release of reset, limit + 1 when no lock came
    long startb_cycles = 0;       // from the first rise of startb, limit + 1 when no lock came
    long periods = 0;
    double static_error_ps = 0.0;
    int tap = 0;
    int code = 0;
    double vctrl_mv = 0.0;
    double cell_delay_ps = 0.0;
    bool no_fit = false;
    std::vector<std::string> reasons;

    bool ok() const { return reasons.empty(); }
};

// Reset for two clk_div8 cycles, release, lock within the limit and settle.
// The loop is left running at its settled lock.
ColdStart cold_start(Loop& loop, long settle = settle_cycles);

struct Relock {
    double from_mhz = 0.0;
    double to_mhz = 0.0;
    int tap_before = 0;
    int tap_after = 0;
    long relock_cycles = -1;      // from the step to the lock that holds, 0 if it never dropped
    long periods = 0;
    std::vector<std::string> reasons;

    bool ok() const { return reasons.empty(); }
};

// Cold start at the loop's frequency, step to to_mhz, then relock at one
// period within the lock limit and hold it.
Relock relock_after_step(Loop& loop, double to_mhz);

// ----------------------------------------------------------------------------
// Loop gain
// ----------------------------------------------------------------------------

struct Decay {
    bool valid = false;
    double ratio = 0.0;           // per-cycle ratio of the latency error
    double beta = 0.0;            // 1 - ratio
    double bandwidth_pct = 0.0;   // 100 beta / 2 pi, in percent of the reference
    long points = 0;
    std::string problem;
};

// Least-squares fit of ln|e| over the cycles of a geometric response.
// Decays are fitted from the peak down to 2 % of it, growth up to the peak.
Decay fit_decay(const std::vector<double>& error_ps);

// Latency error per cycle, in ps against the mean latency just before a
// phase step, of the edges launched after it.
std::vector<double> phase_step_response(Loop& loop, double step_ps, long cycles);

// The loop must sit at a settled lock.
Decay measure_bandwidth(Loop& loop, double step_ps = 20.0, long cycles = 48);

bool beta_matches(const Decay& decay, double expected_beta, double relative_tolerance);

// ----------------------------------------------------------------------------
// Settling of a phase step
// ----------------------------------------------------------------------------

constexpr long settling_cycles = 30;      // edges after the step
constexpr long settled_cycles = 8;        // edges before it, for e_inf

// A DLL passes a reference step straight through the line, so e_n - e_inf is
// the loop's impulse response. Its sum over the 30 edges, P, is the part of
// the step passed to the spine (the step itself for a linear loop, less when
// the first correction is not in proportion). The residual r_n = P - sum over
// m = 1..n of (e_m - e_inf) is what is still to pass after n edges, a true
// step response, and S = sum over n = 1..30 of |r_n| / |P| is the loop's
// time constant in cycles for a first-order loop:
// (r (1 - r^30) / (1 - r) - 30 r^30) / (1 - r^30), r = 1 - beta. Taking P
// rather than the step keeps a response that passes a share of the step from
// leaving that share in every residual.
//
// An error d in e_inf moves r_n by (30 - n) d and P by 30 d, about 435 d / P
// on S. e_inf is therefore the mean of the last 8 edges before the step, one
// clk_div8 cycle, so the ripple of the divider's audits cancels and edge
// noise is averaged down.
struct Settling {
    bool valid = false;
    double settled_error_ps = 0.0;
    std::vector<double> relative_ps;      // e_n - e_inf, n = 1..30
    std::vector<double> residual_ps;      // r_n, n = 1..30
    double passed_ps = 0.0;               // P
    double cycles = 0.0;
    double centroid_cycles = 0.0;         // of |e_n - e_inf|
    std::string problem;
};

Settling settling(const std::vector<double>& before_ps, const std::vector<double>& after_ps, double step_ps);

// ----------------------------------------------------------------------------
// Worst-of picking
// ----------------------------------------------------------------------------

struct Extreme {
    bool valid = false;
    double value = 0.0;
    std::string where;

    void take_max(double candidate, const std::string& at);
    void take_min(double candidate, const std::string& at);
};

// ----------------------------------------------------------------------------
// Range sweep
// ----------------------------------------------------------------------------

struct SweepOptions {
    double cold_step_mhz = 1.0;
    double grid_step_mhz = 5.0;
    double bandwidth_step_ps = 20.0;
    bool steps = true;
    long listing_limit = 20;
};

struct SweepResult {
    std::vector<ColdStart> cold;
    std::vector<Relock> relocks;
    std::vector<std::pair<double, Decay>> bandwidth;   // per grid frequency
    std::vector<std::pair<double, int>> bandwidth_taps;
};

SweepResult sweep(const Parameters& parameters, const LogicFactory& factory, const SweepOptions& options);

// Figures as "name = number", the range table and the failure listing
void print_sweep(std::ostream& out, const Parameters& parameters, const SweepResult& result,
                 const SweepOptions& options);

// One line a cold start: frequency, the tap and code the logic chose, lock
// cycles from the release of reset and whether the start passed
void print_map(std::ostream& out, const SweepResult& result);

}  // namespace colvane::model
