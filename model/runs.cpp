// ============================================================================
// runs.cpp   Cold starts, steps, bandwidth and the range sweep
// ============================================================================

#include "runs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <ostream>
#include <set>

namespace colvane::model {

namespace {

constexpr double pi = 3.14159265358979323846;

// Edges launched in the last two cycles may still be in flight.
constexpr long in_flight_cycles = 2;

std::string mhz_text(double mhz)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g MHz", mhz);
    return text;
}

std::string fixed(double value, int decimals)
{
    char text[48];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    return text;
}

// Lock losses, no_fit and the final window, common to every run
LatencyWindow judge_final(const Loop& loop, std::size_t changes_from, long no_fit_before,
                          std::vector<std::string>& reasons)
{
    const std::vector<LockChange>& changes = loop.lock_changes();
    for (std::size_t i = changes_from; i < changes.size(); ++i) {
        if (!changes[i].locked) {
            reasons.push_back("lock lost at cycle " + std::to_string(changes[i].cycle) +
                              " after it was declared");
            break;
        }
    }
    if (loop.no_fit_rises() > no_fit_before)
        reasons.push_back("no_fit at a valid frequency");

    long last = loop.cycle() - in_flight_cycles;
    LatencyWindow window = latency_window(loop, last - window_cycles + 1, last);
    if (window.deaths > 0)
        reasons.push_back("edges died at the operating point (" + std::to_string(window.deaths) +
                          " in the final window)");
    if (window.samples == 0)
        reasons.push_back("no fb edge in the final window");
    else if (window.periods != 1)
        reasons.push_back("latency of " + std::to_string(window.periods) + " periods");
    return window;
}

double least_squares_slope(const std::vector<double>& x, const std::vector<double>& y)
{
    double n = static_cast<double>(x.size());
    double sx = 0.0, sy = 0.0, sxx = 0.0, sxy = 0.0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        sx += x[i];
        sy += y[i];
        sxx += x[i] * x[i];
        sxy += x[i] * y[i];
    }
    double denominator = n * sxx - sx * sx;
    return denominator == 0.0 ? 0.0 : (n * sxy - sx * sy) / denominator;
}

}  // namespace

// ============================================================================
// Latency over a window
// ============================================================================

LatencyWindow latency_window(const Loop& loop, long first, long last)
{
    LatencyWindow window;
    double sum = 0.0;
    double period_sum = 0.0;
    double low = 0.0;
    double high = 0.0;

    const std::vector<LatencySample>& samples = loop.latencies();
    for (auto it = samples.rbegin(); it != samples.rend(); ++it) {
        if (it->cycle > last)
            continue;
        if (it->cycle < first)
            break;
        double latency = it->latency_ps();
        if (window.samples == 0)
            low = high = latency;
        low = std::min(low, latency);
        high = std::max(high, latency);
        sum += latency;
        period_sum += it->period_ps;
        ++window.samples;
    }
    for (const EdgeDeath& death : loop.deaths())
        if (death.cycle >= first && death.cycle <= last)
            ++window.deaths;

    if (window.samples > 0) {
        double count = static_cast<double>(window.samples);
        double period = period_sum / count;
        window.mean_latency_ps = sum / count;
        window.periods = std::lround(window.mean_latency_ps / period);
        window.static_error_ps = window.mean_latency_ps - static_cast<double>(window.periods) * period;
        window.spread_ps = high - low;
    }
    return window;
}

// ============================================================================
// Cold start and frequency step
// ============================================================================

ColdStart cold_start(Loop& loop, long settle)
{
    ColdStart result;
    result.mhz = loop.frequency_mhz();
    long no_fit_before = loop.no_fit_rises();

    loop.run_cycles(reset_cycles);
    loop.release_reset();
    result.locked = loop.run_until_locked(lock_limit_cycles);
    result.lock_cycles = result.locked ? loop.cycle() : lock_limit_cycles + 1;
    result.startb_cycles = lock_limit_cycles + 1;
    if (result.locked && !loop.first_pulses().empty())
        result.startb_cycles = result.lock_cycles - loop.first_pulses().front().release_cycle;
    if (!result.locked)
        result.reasons.push_back("no lock within " + std::to_string(lock_limit_cycles) + " reference cycles");

    std::size_t changes = loop.lock_changes().size();
    loop.run_cycles(settle);
    LatencyWindow window = judge_final(loop, changes, no_fit_before, result.reasons);

    result.periods = window.periods;
    result.static_error_ps = window.static_error_ps;
    result.tap = loop.tap();
    result.code = loop.code();
    result.vctrl_mv = loop.vctrl_mv();
    result.cell_delay_ps = loop.parameters().cell_delay_at(loop.vctrl_mv(), loop.frequency_mhz());
    result.no_fit = loop.no_fit();
    return result;
}

Relock relock_after_step(Loop& loop, double to_mhz)
{
    Relock result;
    result.from_mhz = loop.frequency_mhz();
    result.to_mhz = to_mhz;

    ColdStart first = cold_start(loop, step_settle_cycles);
    result.tap_before = first.tap;
    if (!first.ok()) {
        result.reasons.push_back("no settled lock before the step (" + first.reasons.front() + ")");
        return result;
    }

    long step_cycle = loop.cycle();
    std::size_t changes_before = loop.lock_changes().size();
    long no_fit_before = loop.no_fit_rises();
    loop.set_frequency(to_mhz);
    loop.run_cycles(lock_limit_cycles);

    const std::vector<LockChange>& changes = loop.lock_changes();
    result.relock_cycles = 0;
    for (std::size_t i = changes_before; i < changes.size(); ++i)
        if (changes[i].locked)
            result.relock_cycles = changes[i].cycle - step_cycle;
    if (!loop.locked()) {
        result.relock_cycles = -1;
        result.reasons.push_back("no relock within " + std::to_string(lock_limit_cycles) + " reference cycles");
        if (loop.no_fit_rises() > no_fit_before)
            result.reasons.push_back("no_fit at a valid frequency");
        result.tap_after = loop.tap();
        return result;
    }

    std::size_t hold_from = loop.lock_changes().size();
    loop.run_cycles(hold_cycles);
    LatencyWindow window = judge_final(loop, hold_from, no_fit_before, result.reasons);
    result.periods = window.periods;
    result.tap_after = loop.tap();
    return result;
}

// ============================================================================
// Loop gain
// ============================================================================

Decay fit_decay(const std::vector<double>& error_ps)
{
    Decay decay;
    if (error_ps.size() < 3) {
        decay.problem = "fewer than three cycles of response";
        return decay;
    }

    std::size_t peak = 0;
    for (std::size_t i = 1; i < error_ps.size(); ++i)
        if (std::fabs(error_ps[i]) > std::fabs(error_ps[peak]))
            peak = i;
    double top = std::fabs(error_ps[peak]);
    if (!(top > 0.0) || !std::isfinite(top)) {
        decay.problem = "no response to the step";
        return decay;
    }

    // growth when the peak is among the last cycles
    std::vector<std::size_t> chosen;
    if (peak + 2 >= error_ps.size()) {
        for (std::size_t i = 0; i <= peak; ++i)
            if (std::fabs(error_ps[i]) > 0.01 * top)
                chosen.push_back(i);
    } else {
        for (std::size_t i = peak; i < error_ps.size(); ++i) {
            if (!(std::fabs(error_ps[i]) > 0.02 * top))
                break;
            chosen.push_back(i);
        }
    }
    if (chosen.size() < 3) {
        decay.problem = "fewer than three cycles above the fit threshold";
        return decay;
    }

    std::vector<double> x;
    std::vector<double> y;
    long sign_changes = 0;
    for (std::size_t k = 0; k < chosen.size(); ++k) {
        x.push_back(static_cast<double>(chosen[k]));
        y.push_back(std::log(std::fabs(error_ps[chosen[k]])));
        if (k > 0 && (error_ps[chosen[k]] > 0.0) != (error_ps[chosen[k - 1]] > 0.0))
            ++sign_changes;
    }
    double magnitude = std::exp(least_squares_slope(x, y));
    bool alternating = 2 * sign_changes > static_cast<long>(chosen.size() - 1);

    decay.valid = true;
    decay.points = static_cast<long>(chosen.size());
    decay.ratio = alternating ? -magnitude : magnitude;
    decay.beta = 1.0 - decay.ratio;
    decay.bandwidth_pct = 100.0 * decay.beta / (2.0 * pi);
    return decay;
}

std::vector<double> phase_step_response(Loop& loop, double step_ps, long cycles)
{
    long step_cycle = loop.cycle();
    LatencyWindow before = latency_window(loop, step_cycle - in_flight_cycles - 15, step_cycle - in_flight_cycles);
    if (before.samples == 0)
        throw ModelError("no latency before the phase step");

    loop.phase_step(step_ps);
    loop.run_cycles(cycles + in_flight_cycles + 1);

    std::vector<double> error(static_cast<std::size_t>(cycles), std::nan(""));
    for (const LatencySample& sample : loop.latencies()) {
        long n = sample.cycle - step_cycle - 1;
        if (n >= 0 && n < cycles)
            error[static_cast<std::size_t>(n)] = sample.latency_ps() - before.mean_latency_ps;
    }
    for (double e : error)
        if (std::isnan(e))
            throw ModelError("an edge after the phase step gave no fb edge");
    return error;
}

Decay measure_bandwidth(Loop& loop, double step_ps, long cycles)
{
    return fit_decay(phase_step_response(loop, step_ps, cycles));
}

bool beta_matches(const Decay& decay, double expected_beta, double relative_tolerance)
{
    return decay.valid && std::fabs(decay.beta - expected_beta) <= relative_tolerance * std::fabs(expected_beta);
}

Settling settling(const std::vector<double>& before_ps, const std::vector<double>& after_ps, double step_ps)
{
    Settling result;
    if (static_cast<long>(before_ps.size()) < settled_cycles) {
        result.problem = "only " + std::to_string(before_ps.size()) + " edges before the step, " +
                         std::to_string(settled_cycles) + " are needed";
        return result;
    }
    if (static_cast<long>(after_ps.size()) < settling_cycles) {
        result.problem = "only " + std::to_string(after_ps.size()) + " edges after the step, " +
                         std::to_string(settling_cycles) + " are needed";
        return result;
    }
    if (!(std::fabs(step_ps) > 0.0) || !std::isfinite(step_ps)) {
        result.problem = "no phase step";
        return result;
    }

    double sum = 0.0;
    for (std::size_t i = before_ps.size() - settled_cycles; i < before_ps.size(); ++i)
        sum += before_ps[i];
    result.settled_error_ps = sum / static_cast<double>(settled_cycles);

    double total = 0.0;
    double moment = 0.0;
    for (long n = 1; n <= settling_cycles; ++n) {
        double relative = after_ps[static_cast<std::size_t>(n - 1)] - result.settled_error_ps;
        result.relative_ps.push_back(relative);
        result.passed_ps += relative;
        total += std::fabs(relative);
        moment += static_cast<double>(n) * std::fabs(relative);
    }
    if (!std::isfinite(result.passed_ps) || !std::isfinite(total)) {
        result.problem = "an error is not a number";
        return result;
    }
    if (!(result.passed_ps / step_ps > 0.25)) {
        result.problem = "the response passes " + std::to_string(result.passed_ps) + " ps of a " +
                         std::to_string(step_ps) + " ps step";
        return result;
    }

    double passed = 0.0;
    double residual_sum = 0.0;
    for (double relative : result.relative_ps) {
        passed += relative;
        result.residual_ps.push_back(result.passed_ps - passed);
        residual_sum += std::fabs(result.passed_ps - passed);
    }
    result.valid = true;
    result.cycles = residual_sum / std::fabs(result.passed_ps);
    result.centroid_cycles = total > 0.0 ? moment / total : 0.0;
    return result;
}

// ============================================================================
// Worst-of picking
// ============================================================================

void Extreme::take_max(double candidate, const std::string& at)
{
    if (!valid || candidate > value) {
        valid = true;
        value = candidate;
        where = at;
    }
}

void Extreme::take_min(double candidate, const std::string& at)
{
    if (!valid || candidate < value) {
        valid = true;
        value = candidate;
        where = at;
    }
}

// ============================================================================
// Range sweep
// ============================================================================

namespace {

std::vector<double> frequencies(double low, double high, double step)
{
    std::vector<double> result;
    long count = std::lround((high - low) / step);
    for (long i = 0; i <= count; ++i)
        result.push_back(low + static_cast<double>(i) * step);
    return result;
}

bool on_grid(double mhz, double low, double step)
{
    double position = (mhz - low) / step;
    return std::fabs(position - std::round(position)) < 1e-6;
}

}  // namespace

SweepResult sweep(const Parameters& parameters, const LogicFactory& factory, const SweepOptions& options)
{
    SweepResult result;
    double low = parameters.freq_lo_mhz;
    double high = parameters.freq_hi_mhz;

    // cold starts, with the bandwidth on the grid
    for (double mhz : frequencies(low, high, options.cold_step_mhz)) {
        Loop loop(parameters, factory(), mhz);
        ColdStart start = cold_start(loop);
        if (on_grid(mhz, low, options.grid_step_mhz) && start.ok()) {
            // A step response that loses an edge is a failed point, not the end of the sweep.
            Decay decay;
            try {
                decay = measure_bandwidth(loop, options.bandwidth_step_ps);
            } catch (const ModelError& error) {
                decay.problem = error.what();
            }
            result.bandwidth.emplace_back(mhz, decay);
            result.bandwidth_taps.emplace_back(mhz, start.tap);
        }
        result.cold.push_back(start);
    }
    if (!options.steps)
        return result;

    // every ordered pair of the grid
    std::vector<std::pair<double, double>> steps;
    std::vector<double> grid = frequencies(low, high, options.grid_step_mhz);
    for (double from : grid)
        for (double to : grid)
            if (from != to)
                steps.emplace_back(from, to);

    // both ways across each tap boundary of the cold starts
    for (std::size_t i = 0; i + 1 < result.cold.size(); ++i) {
        const ColdStart& a = result.cold[i];
        const ColdStart& b = result.cold[i + 1];
        if (a.ok() && b.ok() && a.tap != b.tap) {
            steps.emplace_back(a.mhz, b.mhz);
            steps.emplace_back(b.mhz, a.mhz);
        }
    }

    for (const auto& [from, to] : steps) {
        Loop loop(parameters, factory(), from);
        result.relocks.push_back(relock_after_step(loop, to));
    }
    return result;
}

// ----------------------------------------------------------------------------
// Report
// ----------------------------------------------------------------------------

void print_sweep(std::ostream& out, const Parameters& parameters, const SweepResult& result,
                 const SweepOptions& options)
{
    auto line = [&](const std::string& name, const std::string& value) {
        out << name << " = " << value << "\n";
    };

    // figures
    long false_locks = 0;
    Extreme lock_cycles;
    Extreme startb_cycles;
    Extreme static_error;
    Extreme rail_lo_margin;
    Extreme rail_hi_margin;
    for (const ColdStart& start : result.cold) {
        if (start.ok()) {
            rail_lo_margin.take_min(start.vctrl_mv - parameters.rail_lo_trip_mv, mhz_text(start.mhz));
            rail_hi_margin.take_min(parameters.rail_hi_trip_mv - start.vctrl_mv, mhz_text(start.mhz));
        }
        if (!start.ok())
            ++false_locks;
        lock_cycles.take_max(static_cast<double>(start.lock_cycles), mhz_text(start.mhz));
        startb_cycles.take_max(static_cast<double>(start.startb_cycles), mhz_text(start.mhz));
        if (start.ok())
            static_error.take_max(std::fabs(start.static_error_ps), mhz_text(start.mhz));
    }
    long relock_failures = 0;
    Extreme relock_cycles;
    for (const Relock& step : result.relocks) {
        if (!step.ok())
            ++relock_failures;
        else
            relock_cycles.take_max(static_cast<double>(step.relock_cycles),
                                   mhz_text(step.from_mhz) + " to " + mhz_text(step.to_mhz));
    }

    Extreme bandwidth_min;
    Extreme bandwidth_max;
    std::map<int, std::pair<Extreme, Extreme>> per_tap;
    long unmeasured = 0;
    for (std::size_t i = 0; i < result.bandwidth.size(); ++i) {
        const auto& [mhz, decay] = result.bandwidth[i];
        int tap = result.bandwidth_taps[i].second;
        if (!decay.valid) {
            ++unmeasured;
            continue;
        }
        std::string where = mhz_text(mhz) + ", tap " + std::to_string(tap);
        bandwidth_min.take_min(decay.bandwidth_pct, where);
        bandwidth_max.take_max(decay.bandwidth_pct, where);
        per_tap[tap].first.take_min(decay.bandwidth_pct, where);
        per_tap[tap].second.take_max(decay.bandwidth_pct, where);
    }
    std::size_t grid_points = frequencies(parameters.freq_lo_mhz, parameters.freq_hi_mhz, options.grid_step_mhz).size();
    unmeasured += static_cast<long>(grid_points - result.bandwidth.size());

    line("false_locks", std::to_string(false_locks));
    if (options.steps)
        line("relock_failures", std::to_string(relock_failures));
    line("lock_cycles", fixed(lock_cycles.value, 0));
    if (bandwidth_min.valid) {
        line("bandwidth_min_pct", fixed(bandwidth_min.value, 3));
        line("bandwidth_max_pct", fixed(bandwidth_max.value, 3));
    }

    // counts and worst cases
    line("cold_starts", std::to_string(result.cold.size()));
    if (startb_cycles.valid)
        line("lock_cycles_from_startb", fixed(startb_cycles.value, 0));
    if (options.steps) {
        line("steps", std::to_string(result.relocks.size()));
        if (relock_cycles.valid)
            line("relock_cycles_max", fixed(relock_cycles.value, 0));
    }
    line("bandwidth_unmeasured", std::to_string(unmeasured));
    if (static_error.valid)
        line("static_error_max_ps", fixed(static_error.value, 1));
    if (rail_lo_margin.valid) {
        line("rail_lo_margin_min_mv", fixed(rail_lo_margin.value, 1));
        line("rail_hi_margin_min_mv", fixed(rail_hi_margin.value, 1));
        out << "settled vctrl: nearest rail_lo at " << rail_lo_margin.where << ", nearest rail_hi at "
            << rail_hi_margin.where << "\n";
    }
    out << "worst lock: " << lock_cycles.where << "\n";
    if (bandwidth_min.valid)
        out << "bandwidth: lowest at " << bandwidth_min.where << ", highest at " << bandwidth_max.where << "\n";
    for (const auto& [tap, extremes] : per_tap) {
        line("bandwidth_tap_" + std::to_string(tap) + "_min_pct", fixed(extremes.first.value, 3));
        line("bandwidth_tap_" + std::to_string(tap) + "_max_pct", fixed(extremes.second.value, 3));
    }

    // range table
    double t_f = parameters.t_fixed_ps();
    double t_min = parameters.t_min_ps();
    line("t_f_ps", fixed(t_f, 1));
    line("t_min_ps", fixed(t_min, 1));
    line("t_min_500_ps", fixed(parameters.cell_delay_at(parameters.vtop_mv, parameters.table_hi_mhz), 1));
    line("t_max_ps", fixed(parameters.t_max_ps(), 1));
    line("t_slow_250_ps", fixed(parameters.t_slow_250_ps, 1));
    line("t_slow_375_ps", fixed(parameters.t_slow_375_ps, 1));
    line("t_slow_500_ps", fixed(parameters.t_slow_500_ps, 1));
    for (const ColdStart& start : result.cold) {
        if (start.mhz == parameters.freq_lo_mhz)
            line("tap_250_mhz", std::to_string(start.ok() ? start.tap : 0));
        if (start.mhz == parameters.freq_hi_mhz)
            line("tap_500_mhz", std::to_string(start.ok() ? start.tap : 0));
    }

    // Need of tap k where tap k + 1 is just rejected, against t_slow there,
    // and the slowest settled cell the model met on tap k. The cell at vtop
    // depends on the boundary's frequency, which a few passes settle.
    std::map<int, const ColdStart*> slowest;
    for (const ColdStart& start : result.cold)
        if (start.ok() && start.tap > 0 && start.tap < 6)
            if (!slowest.count(start.tap) || start.cell_delay_ps > slowest[start.tap]->cell_delay_ps)
                slowest[start.tap] = &start;
    for (const auto& [tap, start] : slowest) {
        double k = static_cast<double>(tap);
        double cell = t_min;
        double boundary_mhz = 0.0;
        for (int pass = 0; pass < 4; ++pass) {
            boundary_mhz = 1.0e6 / (t_f + (k + 1.0) * cell + parameters.t_gv_ps);
            cell = parameters.cell_delay_at(parameters.vtop_mv, boundary_mhz);
        }
        double need = cell * (k + 1.0) / k + parameters.t_gv_ps / k;
        double slow = parameters.t_slow_ps(boundary_mhz);
        std::string prefix = "tap_" + std::to_string(tap) + "_";
        line(prefix + "need_ps", fixed(need, 1));
        line(prefix + "boundary_mhz", fixed(boundary_mhz, 1));
        line(prefix + "t_slow_ps", fixed(slow, 1));
        line(prefix + "margin_ps", fixed(slow - need, 1));
        line(prefix + "model_cell_ps", fixed(start->cell_delay_ps, 1));
        line(prefix + "model_t_slow_ps", fixed(parameters.t_slow_ps(start->mhz), 1));
    }

    // tap boundaries
    for (std::size_t i = 0; i + 1 < result.cold.size(); ++i) {
        const ColdStart& a = result.cold[i];
        const ColdStart& b = result.cold[i + 1];
        if (a.ok() && b.ok() && a.tap != b.tap)
            out << "boundary " << mhz_text(a.mhz) << " to " << mhz_text(b.mhz) << ": tap " << a.tap
                << " to " << b.tap << "\n";
    }

    // failures
    std::vector<std::string> failures;
    for (const ColdStart& start : result.cold)
        for (const std::string& reason : start.reasons)
            failures.push_back("fail: cold start " + mhz_text(start.mhz) + ": " + reason);
    for (const Relock& step : result.relocks)
        for (const std::string& reason : step.reasons)
            failures.push_back("fail: step " + mhz_text(step.from_mhz) + " to " + mhz_text(step.to_mhz) + ": " +
                               reason);
    for (std::size_t i = 0; i < result.bandwidth.size(); ++i)
        if (!result.bandwidth[i].second.valid)
            failures.push_back("fail: bandwidth at " + mhz_text(result.bandwidth[i].first) + ": " +
                               result.bandwidth[i].second.problem);
    long shown = std::min<long>(options.listing_limit, static_cast<long>(failures.size()));
    for (long i = 0; i < shown; ++i)
        out << failures[static_cast<std::size_t>(i)] << "\n";
    out << "failures: " << failures.size() << " reasons, " << shown << " listed\n";
}

void print_map(std::ostream& out, const SweepResult& result)
{
    for (const ColdStart& start : result.cold) {
        char mhz[32];
        std::snprintf(mhz, sizeof mhz, "%g", start.mhz);
        out << "freq_mhz " << mhz << " tap " << start.tap << " code " << start.code << " lock_cycles "
            << start.lock_cycles << " ok " << (start.ok() ? 1 : 0) << "\n";
    }
}

}  // namespace colvane::model
