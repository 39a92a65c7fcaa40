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
    "times in seconds, as colvane-measure does; everything printed is in ps.\n";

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
    long cycles = options.whole("cycles", 12, 100000, 64);

    Loop loop(parameters, factory(), mhz);
    StepRun run = release_entry_step(loop, tap, code, step_ps, at_cycle, cycles);

    out << "locked = " << run.locked << "\n";
    out << "lock_cycle = " << run.lock_cycle << "\n";
    out << "step_cycle = " << run.step_cycle << "\n";
    out << "tap = " << run.tap << "\n";
    out << "code = " << run.code << "\n";
    for (std::size_t n = 0; n < run.error_ps.size(); ++n)
        out << "cycle " << run.step_cycle + 1 + static_cast<long>(n) << " error_ps " << fixed(run.error_ps[n], 3)
            << "\n";

    Settling settling = settling_time_constant(run.error_ps, step_ps);
    if (settling.valid)
        out << "tau_cycles = " << fixed(settling.tau_cycles, 3) << "\n";
    else
        out << "tau not fitted: " << settling.problem << "\n";
}

// Settling time constant of both loops on the same phase step. The
// transistor loop's error is latency - period of each ref_in edge from
// --step-at on; the model runs the same frequency, tap, code and step from a
// settled lock for the same number of cycles. settling_error_pct is
// 100 |tau_model - tau_transistor| / tau_transistor (settling_time_constant).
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
    Waveform waveform = read_wrdata(arguments[2]);
    std::vector<double> reference =
        crossings(waveform.time(), waveform.vector(options.text("ref")), threshold, Edge::rise);
    std::vector<double> output =
        crossings(waveform.time(), waveform.vector(options.text("out")), threshold, Edge::rise);
    std::vector<double> latency = latencies(reference, output);

    std::size_t first = 0;
    while (first < reference.size() && 1e12 * reference[first] < step_at_ps)
        ++first;
    if (first == 0 || first >= latency.size())
        throw ModelError(arguments[2] + ": no paired reference edges on both sides of --step-at");

    double found_step_ps = 1e12 * (reference[first] - reference[first - 1]) - period_ps;
    double step_ps = options.number("step-ps", found_step_ps);
    if (!(std::fabs(step_ps) > 1.0))
        throw ModelError(arguments[2] + ": no phase step at --step-at (edge spacing " +
                         fixed(1e12 * (reference[first] - reference[first - 1]), 1) + " ps)");

    std::vector<double> transistor;
    for (std::size_t j = first; j < latency.size(); ++j)
        transistor.push_back(1e12 * latency[j] - period_ps);
    Settling measured = settling_time_constant(transistor, step_ps);
    if (!measured.valid)
        throw ModelError("transistor loop: " + measured.problem);

    // model on the same step
    Loop loop(parameters, factory(), 1e6 / period_ps);
    StepRun run = release_entry_step(loop, tap, code, step_ps, 0, static_cast<long>(transistor.size()));
    if (!run.locked)
        throw ModelError("model: no lock before the step");
    Settling modelled = settling_time_constant(run.error_ps, step_ps);
    if (!modelled.valid)
        throw ModelError("model: " + modelled.problem);

    out << "step_ps = " << fixed(step_ps, 1) << "\n";
    out << "cycles = " << transistor.size() << "\n";
    out << "tau_transistor_cycles = " << fixed(measured.tau_cycles, 3) << "\n";
    out << "tau_model_cycles = " << fixed(modelled.tau_cycles, 3) << "\n";
    out << "fit_points_transistor = " << measured.points << "\n";
    out << "fit_points_model = " << modelled.points << "\n";
    out << "settling_error_pct = "
        << fixed(100.0 * std::fabs(modelled.tau_cycles - measured.tau_cycles) / measured.tau_cycles, 2) << "\n";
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

// step_cycle 0 steps after the lock has settled for settle_cycles.
StepRun release_entry_step(Loop& loop, int tap, int code, double step_ps, long step_cycle, long cycles)
{
    StepRun run;
    release_entry(loop, tap, code);

    if (step_cycle > 0) {
        if (step_cycle <= loop.cycle())
            throw ModelError("the step cycle has passed before the release of reset");
        loop.run_cycles(step_cycle - loop.cycle());
    } else {
        if (loop.run_until_locked(lock_limit_cycles))
            loop.run_cycles(settle_cycles);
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

    // errors against the period, not the settled latency
    std::vector<double> relative = phase_step_response(loop, step_ps, cycles);
    long last = run.step_cycle - 2;
    LatencyWindow before = latency_window(loop, last - 15, last);
    double offset = before.mean_latency_ps - loop.period_ps();
    for (double e : relative)
        run.error_ps.push_back(e + offset);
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
