// ============================================================================
// command.cpp   Subcommands sweep, replay, step and agree
// ============================================================================

#include "command.hpp"

#include "measure/measure.hpp"
#include "replay.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <ostream>
#include <set>

namespace colvane::model {

namespace {

const char* const usage =
    "usage: colvane-model sweep PARAMS [--cold-only]\n"
    "       colvane-model replay PARAMS SEQUENCE [--trace]\n"
    "       colvane-model step PARAMS --freq MHZ --tap K --code C\n"
    "                          [--step-ps PS] [--at-cycle N] [--cycles N]\n"
    "       colvane-model agree PARAMS WRDATA --ref VEC --out VEC --threshold V --period T\n"
    "                          --step-at T --tap K --code C [--step-ps PS]\n"
    "step and agree start in RELEASE with the preset tap and code. agree takes\n"
    "times in seconds, as colvane-measure does; everything printed is in ps.\n"
    "agree pairs the n-th spine edge of WRDATA with its n-th reference edge, so\n"
    "the file must start just before a reference edge whose spine edge follows.\n";

class UsageError : public ModelError {
public:
    using ModelError::ModelError;
};

// ----------------------------------------------------------------------------
// Options
// ----------------------------------------------------------------------------

class Options {
public:
    Options(const std::vector<std::string>& arguments, std::size_t first, const std::set<std::string>& known,
            const std::set<std::string>& flags = {})
    {
        for (std::size_t i = first; i < arguments.size(); ++i) {
            const std::string& name = arguments[i];
            if (name.rfind("--", 0) != 0)
                throw UsageError("unexpected argument '" + name + "'");
            std::string key = name.substr(2);
            if (flags.count(key)) {
                if (!values_.emplace(key, "1").second)
                    throw UsageError("option " + name + " given twice");
                continue;
            }
            if (known.count(key) == 0)
                throw UsageError("unknown option '" + name + "'");
            if (i + 1 >= arguments.size())
                throw UsageError("option " + name + " needs a value");
            if (!values_.emplace(key, arguments[++i]).second)
                throw UsageError("option " + name + " given twice");
        }
    }

    bool given(const std::string& name) const { return values_.count(name) != 0; }

    std::string text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw UsageError("option --" + name + " is required");
        return found->second;
    }

    double number(const std::string& name) const
    {
        try {
            return parse_number(text(name));
        } catch (const MeasureError& error) {
            throw UsageError("option --" + name + ": " + error.what());
        }
    }

    double number(const std::string& name, double fallback) const
    {
        return given(name) ? number(name) : fallback;
    }

    long whole(const std::string& name, long low, long high) const
    {
        double value = number(name);
        if (value != std::floor(value) || value < static_cast<double>(low) || value > static_cast<double>(high))
            throw UsageError("option --" + name + " must be a whole number from " + std::to_string(low) +
                             " to " + std::to_string(high));
        return static_cast<long>(value);
    }

    long whole(const std::string& name, long low, long high, long fallback) const
    {
        return given(name) ? whole(name, low, high) : fallback;
    }

private:
    std::map<std::string, std::string> values_;
};

std::string fixed(double value, int decimals)
{
    char text[48];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    return text;
}

void require_arguments(const std::vector<std::string>& arguments, std::size_t count)
{
    if (arguments.size() < count)
        throw UsageError("'" + arguments[0] + "' needs " + std::to_string(count - 1) + " file arguments");
    for (std::size_t i = 1; i < count; ++i)
        if (arguments[i].rfind("--", 0) == 0)
            throw UsageError("'" + arguments[0] + "' needs " + std::to_string(count - 1) + " file arguments");
}

// ----------------------------------------------------------------------------
// Commands
// ----------------------------------------------------------------------------

void sweep_command(const std::vector<std::string>& arguments, std::ostream& out, const LogicFactory& factory)
{
    require_arguments(arguments, 2);
    Options options(arguments, 2, {}, {"cold-only"});
    Parameters parameters = read_parameters(arguments[1]);

    SweepOptions sweep_options;
    sweep_options.steps = !options.given("cold-only");
    SweepResult result = sweep(parameters, factory, sweep_options);
    print_sweep(out, parameters, result, sweep_options);
}

void replay_command(const std::vector<std::string>& arguments, std::ostream& out, const LogicFactory& factory)
{
    require_arguments(arguments, 3);
    Options options(arguments, 3, {}, {"trace"});
    Parameters parameters = read_parameters(arguments[1]);
    Sequence sequence = read_sequence(arguments[2]);
    print_outcomes(out, replay(parameters, factory, sequence, options.given("trace") ? &out : nullptr));
}

void step_command(const std::vector<std::string>& arguments, std::ostream& out, const LogicFactory& factory)
{
    require_arguments(arguments, 2);
    Options options(arguments, 2, {"freq", "tap", "code", "step-ps", "at-cycle", "cycles"});
    Parameters parameters = read_parameters(arguments[1]);
    double mhz = options.number("freq");
    if (!(mhz > 0.0))
        throw UsageError("--freq must be positive");
    int tap = static_cast<int>(options.whole("tap", 3, 10));
    int code = static_cast<int>(options.whole("code", 0, 7));
    double step_ps = options.number("step-ps", 100.0);
    long at_cycle = options.whole("at-cycle", 1, 100000, 0);
    long cycles = options.whole("cycles", settling_cycles, 100000, 64);

    Loop loop(parameters, factory(), mhz);
    StepRun run = release_entry_step(loop, tap, code, step_ps, at_cycle, cycles);
    if (at_cycle == 0 && !run.settled)
        throw ModelError(run.locked ? "the lock did not settle" : "no lock on tap " + std::to_string(tap) +
                                                                      ", code " + std::to_string(code));

    out << "locked = " << run.locked << "\n";
    out << "settled = " << run.settled << "\n";
    out << "lock_cycle = " << run.lock_cycle << "\n";
    out << "step_cycle = " << run.step_cycle << "\n";
    out << "tap = " << run.tap << "\n";
    out << "code = " << run.code << "\n";
    Settling result = settling(run.before_ps, run.error_ps, step_ps);
    if (!result.valid)
        throw ModelError("settling: " + result.problem);
    for (std::size_t n = 0; n < run.error_ps.size(); ++n) {
        out << "cycle " << run.step_cycle + 1 + static_cast<long>(n) << " error_ps " << fixed(run.error_ps[n], 3);
        if (n < result.residual_ps.size())
            out << " residual_ps " << fixed(result.residual_ps[n], 3);
        out << "\n";
    }
    out << "settled_error_ps = " << fixed(result.settled_error_ps, 3) << "\n";
    out << "passed_ps = " << fixed(result.passed_ps, 3) << "\n";
    out << "settling_cycles = " << fixed(result.cycles, 3) << "\n";
    out << "centroid_cycles = " << fixed(result.centroid_cycles, 3) << "\n";
}

// Settling of both loops on the same phase step, from each loop's own
// settled error. The transistor loop's errors are latency - period of the
// ref_in edges of WRDATA; the model runs the same frequency, tap, code and
// step from a settled lock.
void agree_command(const std::vector<std::string>& arguments, std::ostream& out, const LogicFactory& factory)
{
    require_arguments(arguments, 3);
    Options options(arguments, 3,
                    {"ref", "out", "threshold", "period", "step-at", "tap", "code", "step-ps"});
    Parameters parameters = read_parameters(arguments[1]);
    double threshold = options.number("threshold");
    double period_ps = 1e12 * options.number("period");
    double step_at_ps = 1e12 * options.number("step-at");
    int tap = static_cast<int>(options.whole("tap", 3, 10));
    int code = static_cast<int>(options.whole("code", 0, 7));
    if (!(period_ps > 0.0))
        throw UsageError("--period must be positive");

    // transistor loop
    const std::string& source = arguments[2];
    Waveform waveform = read_wrdata(source);
    std::vector<double> reference =
        crossings(waveform.time(), waveform.vector(options.text("ref")), threshold, Edge::rise);
    std::vector<double> output =
        crossings(waveform.time(), waveform.vector(options.text("out")), threshold, Edge::rise);
    std::vector<double> latency = latencies(reference, output);

    std::size_t first = 0;
    while (first < reference.size() && 1e12 * reference[first] < step_at_ps)
        ++first;
    if (first >= latency.size())
        throw ModelError(source + ": no paired reference edge after --step-at");
    if (first < static_cast<std::size_t>(settled_cycles) + 1)
        throw ModelError(source + ": only " + std::to_string(first) + " reference edges before --step-at, " +
                         std::to_string(settled_cycles + 1) + " are needed");
    std::size_t following = latency.size() - first;
    if (following < static_cast<std::size_t>(settling_cycles))
        throw ModelError(source + ": only " + std::to_string(following) + " paired edges after --step-at, " +
                         std::to_string(settling_cycles) + " are needed");

    // The edges before the step must be at the stated period, and the step
    // must show in the spacing at --step-at.
    for (std::size_t j = first - settled_cycles; j < first; ++j) {
        double spacing = 1e12 * (reference[j] - reference[j - 1]);
        if (std::fabs(spacing - period_ps) > 0.02 * period_ps)
            throw ModelError(source + ": reference edges " + fixed(spacing, 1) + " ps apart before the step, not " +
                             "at --period " + fixed(period_ps, 1) + " ps");
    }
    double found_step_ps = 1e12 * (reference[first] - reference[first - 1]) - period_ps;
    if (!(std::fabs(found_step_ps) >= 5.0))
        throw ModelError(source + ": no phase step at --step-at (edge spacing " +
                         fixed(1e12 * (reference[first] - reference[first - 1]), 1) + " ps)");
    double step_ps = options.number("step-ps", found_step_ps);
    if (std::fabs(step_ps - found_step_ps) > 0.1 * std::fabs(found_step_ps))
        throw ModelError(source + ": --step-ps " + fixed(step_ps, 1) + " disagrees with the step of " +
                         fixed(found_step_ps, 1) + " ps in the reference edges");

    std::vector<double> before;
    std::vector<double> after;
    for (std::size_t j = first - settled_cycles; j < first; ++j)
        before.push_back(1e12 * latency[j] - period_ps);
    for (std::size_t j = first; j < first + settling_cycles; ++j)
        after.push_back(1e12 * latency[j] - period_ps);
    Settling measured = settling(before, after, step_ps);
    if (!measured.valid)
        throw ModelError("transistor loop: " + measured.problem);
    if (!(measured.cycles > 0.0))
        throw ModelError("transistor loop: no response to the step");

    // model on the same step
    Loop loop(parameters, factory(), 1e6 / period_ps);
    StepRun run = release_entry_step(loop, tap, code, step_ps, 0, settling_cycles);
    if (!run.locked)
        throw ModelError("model: no lock on tap " + std::to_string(tap) + ", code " + std::to_string(code));
    if (!run.settled)
        throw ModelError("model: the lock did not settle before the step");
    if (run.tap != tap || run.code != code)
        throw ModelError("model: locked on tap " + std::to_string(run.tap) + ", code " + std::to_string(run.code) +
                         ", not on tap " + std::to_string(tap) + ", code " + std::to_string(code));
    Settling modelled = settling(run.before_ps, run.error_ps, step_ps);
    if (!modelled.valid)
        throw ModelError("model: " + modelled.problem);

    out << "step_ps = " << fixed(step_ps, 1) << "\n";
    out << "settled_error_transistor_ps = " << fixed(measured.settled_error_ps, 2) << "\n";
    out << "settled_error_model_ps = " << fixed(modelled.settled_error_ps, 2) << "\n";
    for (long n = 0; n < settling_cycles; ++n) {
        std::size_t i = static_cast<std::size_t>(n);
        out << "cycle " << n + 1 << " transistor_ps " << fixed(measured.relative_ps[i], 2) << " model_ps "
            << fixed(modelled.relative_ps[i], 2) << " transistor_residual_ps " << fixed(measured.residual_ps[i], 2)
            << " model_residual_ps " << fixed(modelled.residual_ps[i], 2) << "\n";
    }
    out << "passed_transistor_ps = " << fixed(measured.passed_ps, 2) << "\n";
    out << "passed_model_ps = " << fixed(modelled.passed_ps, 2) << "\n";
    out << "settling_transistor = " << fixed(measured.cycles, 3) << "\n";
    out << "settling_model = " << fixed(modelled.cycles, 3) << "\n";
    out << "settling_error_pct = " << fixed(100.0 * std::fabs(modelled.cycles - measured.cycles) / measured.cycles, 2)
        << "\n";

    // centroids of the impulse responses
    out << "centroid_transistor_cycles = " << fixed(measured.centroid_cycles, 3) << "\n";
    out << "centroid_model_cycles = " << fixed(modelled.centroid_cycles, 3) << "\n";
}

}  // namespace

// ============================================================================
// Release-entry step
// ============================================================================

// The preset fields reach the clk_div8 domain some cycles after reset, later
// than the first SETUP ends, so the sequencer is held in SETUP until they
// have crossed.
void release_entry(Loop& loop, int tap, int code)
{
    loop.apb_write(0x04, static_cast<std::uint32_t>(tap));
    loop.apb_write(0x08, static_cast<std::uint32_t>(code));
    loop.apb_write(0x00, (1u << 4) | (1u << 5));
    if (loop.apb_error())
        throw ModelError("register write returned pslverr");
    loop.run_cycles(reset_cycles);
    loop.release_reset();
    loop.run_cycles(preset_crossing_cycles);
    loop.apb_write(0x00, 1u << 5);
    if (loop.apb_error())
        throw ModelError("register write returned pslverr");
}

bool run_until_settled(Loop& loop, long limit_cycles)
{
    long start = loop.cycle();
    loop.run_cycles(settle_least_cycles);
    while (loop.locked()) {
        long last = loop.cycle() - 2;
        LatencyWindow recent = latency_window(loop, last - settled_cycles + 1, last);
        LatencyWindow earlier = latency_window(loop, last - 2 * settled_cycles + 1, last - settled_cycles);
        if (recent.samples == settled_cycles && earlier.samples == settled_cycles &&
            std::fabs(recent.mean_latency_ps - earlier.mean_latency_ps) <= settled_drift_ps &&
            recent.spread_ps <= settled_spread_ps && earlier.spread_ps <= settled_spread_ps)
            return true;
        if (loop.cycle() - start >= limit_cycles)
            return false;
        loop.run_cycles(1);
    }
    return false;
}

StepRun release_entry_step(Loop& loop, int tap, int code, double step_ps, long step_cycle, long cycles)
{
    StepRun run;
    release_entry(loop, tap, code);

    if (step_cycle > 0) {
        if (step_cycle <= loop.cycle())
            throw ModelError("the step cycle has passed before the release of reset");
        loop.run_cycles(step_cycle - loop.cycle());
    } else if (loop.run_until_locked(lock_limit_cycles)) {
        run.settled = run_until_settled(loop, lock_limit_cycles);
    }
    run.locked = loop.locked();
    for (const LockChange& change : loop.lock_changes())
        if (change.locked) {
            run.lock_cycle = change.cycle;
            break;
        }
    run.step_cycle = loop.cycle();
    run.tap = loop.selected_tap();
    run.code = loop.code();
    if (step_cycle == 0 && !run.settled)
        return run;

    // Edges launched up to the step keep their latency; the last two may
    // still be in flight.
    loop.phase_step(step_ps);
    loop.run_cycles(cycles + 3);
    std::vector<double> before(static_cast<std::size_t>(settled_cycles), std::nan(""));
    std::vector<double> after(static_cast<std::size_t>(cycles), std::nan(""));
    for (const LatencySample& sample : loop.latencies()) {
        long n = sample.cycle - run.step_cycle;
        if (n > -settled_cycles && n <= 0)
            before[static_cast<std::size_t>(n + settled_cycles - 1)] = sample.error_ps();
        else if (n >= 1 && n <= cycles)
            after[static_cast<std::size_t>(n - 1)] = sample.error_ps();
    }
    for (double e : before)
        if (std::isnan(e))
            throw ModelError("an edge before the phase step gave no fb edge");
    for (double e : after)
        if (std::isnan(e))
            throw ModelError("an edge after the phase step gave no fb edge");
    run.before_ps = before;
    run.error_ps = after;
    return run;
}

// ============================================================================
// Entry
// ============================================================================

int run_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err,
                const LogicFactory& factory)
{
    if (arguments.size() == 1 && (arguments[0] == "--help" || arguments[0] == "-h")) {
        out << usage;
        return 0;
    }

    try {
        if (arguments.empty())
            throw UsageError("a command is required");
        const std::string& command = arguments[0];
        if (command == "sweep")
            sweep_command(arguments, out, factory);
        else if (command == "replay")
            replay_command(arguments, out, factory);
        else if (command == "step")
            step_command(arguments, out, factory);
        else if (command == "agree")
            agree_command(arguments, out, factory);
        else
            throw UsageError("unknown command '" + command + "'");
    } catch (const UsageError& error) {
        err << "colvane-model: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        err << "colvane-model: " << error.what() << "\n";
        return 1;
    }
    return 0;
}

}  // namespace colvane::model
