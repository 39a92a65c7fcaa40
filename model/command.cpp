// ============================================================================
// command.cpp   Subcommands sweep, map, replay, step, lock-point and agree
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
    "       colvane-model map PARAMS\n"
    "       colvane-model replay PARAMS SEQUENCE [--trace]\n"
    "       colvane-model step PARAMS --freq MHZ --tap K --code C\n"
    "                          [--step-ps PS] [--at-cycle N] [--cycles N]\n"
    "       colvane-model lock-point PARAMS --freq MHZ --tap K --code C\n"
    "       colvane-model agree PARAMS WRDATA --ref VEC --out VEC --threshold V --period T\n"
    "                          --step-at T --tap K --code C [--step-ps PS]\n"
    "       colvane-model agree PARAMS WRDATA --ref VEC --out VEC --threshold V --period T\n"
    "                          --start locked --from T --vctrl-mv MV --tap K --code C\n"
    "                          [--step-ps PS]\n"
    "map prints the sweep's cold starts, one line each: the frequency, the tap\n"
    "and code the logic chose, the lock cycles from the release of reset and\n"
    "ok (0 when the sweep lists the start as a failure).\n"
    "step, lock-point and agree without --start start in RELEASE with the\n"
    "preset tap and code.\n"
    "lock-point prints vctrl and the settled error of that lock, where step\n"
    "steps. agree --start locked compares a start in LOCKED through locked_entry,\n"
    "vctrl preset at MV and the reference edges from the first one after startb\n"
    "rises later by --step-ps (default 100): the first 30 paired edges at or\n"
    "after --from (that first edge in WRDATA) against the model's first 30.\n"
    "agree takes times in seconds, as colvane-measure does; everything printed\n"
    "is in ps. It pairs the n-th spine edge of WRDATA with its n-th reference\n"
    "edge, so the file must start just before a reference edge whose spine edge\n"
    "follows.\n";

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

// The sweep's own cold starts, without its steps
void map_command(const std::vector<std::string>& arguments, std::ostream& out, const LogicFactory& factory)
{
    require_arguments(arguments, 2);
    Options options(arguments, 2, {});
    Parameters parameters = read_parameters(arguments[1]);

    SweepOptions sweep_options;
    sweep_options.steps = false;
    print_map(out, sweep(parameters, factory, sweep_options));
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

// vctrl and settled error of the lock that step steps from
void lock_point_command(const std::vector<std::string>& arguments, std::ostream& out, const LogicFactory& factory)
{
    require_arguments(arguments, 2);
    Options options(arguments, 2, {"freq", "tap", "code"});
    Parameters parameters = read_parameters(arguments[1]);
    double mhz = options.number("freq");
    if (!(mhz > 0.0))
        throw UsageError("--freq must be positive");
    int tap = static_cast<int>(options.whole("tap", 3, 10));
    int code = static_cast<int>(options.whole("code", 0, 7));

    Loop loop(parameters, factory(), mhz);
    StepRun run = settled_release_entry(loop, tap, code);
    if (!run.locked)
        throw ModelError("no lock on tap " + std::to_string(tap) + ", code " + std::to_string(code));
    if (!run.settled)
        throw ModelError("the lock did not settle");
    if (run.tap != tap || run.code != code)
        throw ModelError("locked on tap " + std::to_string(run.tap) + ", code " + std::to_string(run.code) +
                         ", not on tap " + std::to_string(tap) + ", code " + std::to_string(code));
    double vctrl_mv = loop.vctrl_mv();

    // The last edges before the step point are still in flight.
    loop.run_cycles(3);
    double sum = 0.0;
    long samples = 0;
    for (const LatencySample& sample : loop.latencies())
        if (sample.cycle > run.step_cycle - settled_cycles && sample.cycle <= run.step_cycle) {
            sum += sample.error_ps();
            ++samples;
        }
    if (samples != settled_cycles)
        throw ModelError("only " + std::to_string(samples) + " of the last " + std::to_string(settled_cycles) +
                         " edges before the step point came back");

    out << "vctrl_mv = " << fixed(vctrl_mv, 2) << "\n";
    out << "settled_error_ps = " << fixed(sum / static_cast<double>(samples), 3) << "\n";
}

void print_agreement(std::ostream& out, double step_ps, const Settling& measured, const Settling& modelled)
{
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

// Both loops started in LOCKED on a stepped reference. e_inf of each is the
// mean of its own last settled_cycles errors of the settling_cycles.
void agree_locked(const std::vector<std::string>& arguments, std::ostream& out, const LogicFactory& factory)
{
    Options options(arguments, 3,
                    {"ref", "out", "threshold", "period", "start", "from", "vctrl-mv", "tap", "code", "step-ps"});
    Parameters parameters = read_parameters(arguments[1]);
    double threshold = options.number("threshold");
    double period_ps = 1e12 * options.number("period");
    double from_ps = 1e12 * options.number("from");
    double vctrl_mv = options.number("vctrl-mv");
    int tap = static_cast<int>(options.whole("tap", 3, 10));
    int code = static_cast<int>(options.whole("code", 0, 7));
    double step_ps = options.number("step-ps", 100.0);
    if (!(period_ps > 0.0))
        throw UsageError("--period must be positive");
    if (!(vctrl_mv > 0.0))
        throw UsageError("--vctrl-mv must be positive");
    if (!(std::fabs(step_ps) > 0.0))
        throw UsageError("--step-ps must not be zero");

    // transistor loop
    const std::string& source = arguments[2];
    Waveform waveform = read_wrdata(source);
    std::vector<double> reference =
        crossings(waveform.time(), waveform.vector(options.text("ref")), threshold, Edge::rise);
    std::vector<double> output =
        crossings(waveform.time(), waveform.vector(options.text("out")), threshold, Edge::rise);
    std::vector<double> latency = latencies(reference, output);

    // An edge within a femtosecond of --from counts as at it.
    std::size_t first = 0;
    while (first < reference.size() && 1e12 * reference[first] < from_ps - 1e-3)
        ++first;
    if (first >= latency.size())
        throw ModelError(source + ": no paired reference edge at or after --from");
    std::size_t following = latency.size() - first;
    if (following < static_cast<std::size_t>(settling_cycles))
        throw ModelError(source + ": only " + std::to_string(following) + " paired edges at or after --from, " +
                         std::to_string(settling_cycles) + " are needed");
    for (std::size_t j = first + 1; j < first + settling_cycles; ++j) {
        double spacing = 1e12 * (reference[j] - reference[j - 1]);
        if (std::fabs(spacing - period_ps) > 0.02 * period_ps)
            throw ModelError(source + ": reference edges " + fixed(spacing, 1) + " ps apart after --from, not " +
                             "at --period " + fixed(period_ps, 1) + " ps");
    }

    std::vector<double> errors;
    for (std::size_t j = first; j < first + settling_cycles; ++j)
        errors.push_back(1e12 * latency[j] - period_ps);
    std::vector<double> last(errors.end() - settled_cycles, errors.end());
    Settling measured = settling(last, errors, step_ps);
    if (!measured.valid)
        throw ModelError("transistor loop: no response to the step: " + measured.problem);
    if (!(measured.cycles > 0.0))
        throw ModelError("transistor loop: no response to the step");

    // model on the same start
    Loop loop(parameters, factory(), 1e6 / period_ps);
    StepRun run = locked_entry_start(loop, tap, code, vctrl_mv, step_ps, settling_cycles);
    std::vector<double> model_last(run.error_ps.end() - settled_cycles, run.error_ps.end());
    Settling modelled = settling(model_last, run.error_ps, step_ps);
    if (!modelled.valid)
        throw ModelError("model: " + modelled.problem);

    print_agreement(out, step_ps, measured, modelled);
    out << "first_error_transistor_ps = " << fixed(errors.front(), 2) << "\n";
    out << "first_error_model_ps = " << fixed(run.error_ps.front(), 2) << "\n";
}

// Settling of both loops on the same phase step, from each loop's own
// settled error. The transistor loop's errors are latency - period of the
// ref_in edges of WRDATA; the model runs the same frequency, tap, code and
// step from a settled lock.
void agree_command(const std::vector<std::string>& arguments, std::ostream& out, const LogicFactory& factory)
{
    require_arguments(arguments, 3);
    for (std::size_t i = 3; i + 1 < arguments.size(); ++i)
        if (arguments[i] == "--start") {
            if (arguments[i + 1] != "locked")
                throw UsageError("--start takes only 'locked'");
            agree_locked(arguments, out, factory);
            return;
        }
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

    print_agreement(out, step_ps, measured, modelled);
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

namespace {

void note_start(StepRun& run, const Loop& loop)
{
    run.locked = loop.locked();
    for (const LockChange& change : loop.lock_changes())
        if (change.locked) {
            run.lock_cycle = change.cycle;
            break;
        }
    run.step_cycle = loop.cycle();
    run.tap = loop.selected_tap();
    run.code = loop.code();
}

}  // namespace

StepRun settled_release_entry(Loop& loop, int tap, int code)
{
    StepRun run;
    release_entry(loop, tap, code);
    if (loop.run_until_locked(lock_limit_cycles))
        run.settled = run_until_settled(loop, lock_limit_cycles);
    note_start(run, loop);
    return run;
}

StepRun release_entry_step(Loop& loop, int tap, int code, double step_ps, long step_cycle, long cycles)
{
    StepRun run;
    if (step_cycle > 0) {
        release_entry(loop, tap, code);
        if (step_cycle <= loop.cycle())
            throw ModelError("the step cycle has passed before the release of reset");
        loop.run_cycles(step_cycle - loop.cycle());
        note_start(run, loop);
    } else {
        run = settled_release_entry(loop, tap, code);
        if (!run.settled)
            return run;
    }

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
// Locked entry
// ============================================================================

void locked_entry(Loop& loop, int tap, int code)
{
    loop.apb_write(0x04, static_cast<std::uint32_t>(tap));
    loop.apb_write(0x08, static_cast<std::uint32_t>(code));
    loop.apb_write(0x00, 1u << 6);
    if (loop.apb_error())
        throw ModelError("register write returned pslverr");
    loop.run_cycles(reset_cycles);
    loop.release_reset();
}

StepRun locked_entry_start(Loop& loop, int tap, int code, double vctrl_mv, double step_ps, long cycles)
{
    constexpr int locked_state = 4;
    StepRun run;
    loop.force_vctrl(vctrl_mv);
    locked_entry(loop, tap, code);

    // Each poll follows a clk_div8 edge. vctrl is set again after each, as
    // the change of code shares charge with vtop.
    bool entered = false;
    for (long i = 0; i < lock_limit_cycles && !entered; ++i) {
        loop.run_cycles(1);
        loop.run_for(Loop::divider_delay_ps + 1.0);
        entered = loop.state() == locked_state;
        if (!entered)
            loop.force_vctrl(vctrl_mv);
    }
    if (!entered)
        throw ModelError("model: no entry into LOCKED within " + std::to_string(lock_limit_cycles) +
                         " reference cycles");
    loop.preset_vctrl(vctrl_mv);
    loop.release_vctrl();
    loop.phase_step(step_ps);
    note_start(run, loop);
    if (run.tap != tap || run.code != code)
        throw ModelError("model: LOCKED entered on tap " + std::to_string(run.tap) + ", code " +
                         std::to_string(run.code) + ", not on tap " + std::to_string(tap) + ", code " +
                         std::to_string(code));

    // The first edge after startb rose is the next one.
    long first = run.step_cycle + 1;
    for (long i = 0; i < cycles + 3; ++i) {
        loop.run_cycles(1);
        if (loop.state() != locked_state || !loop.locked())
            throw ModelError("model: the loop left LOCKED " + std::to_string(loop.cycle() - run.step_cycle) +
                             " reference cycles after the entry");
    }
    std::vector<double> after(static_cast<std::size_t>(cycles), std::nan(""));
    for (const LatencySample& sample : loop.latencies()) {
        long n = sample.cycle - first;
        if (n >= 0 && n < cycles)
            after[static_cast<std::size_t>(n)] = sample.error_ps();
    }
    for (double e : after)
        if (std::isnan(e))
            throw ModelError("model: an edge after the entry gave no fb edge");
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
        else if (command == "map")
            map_command(arguments, out, factory);
        else if (command == "replay")
            replay_command(arguments, out, factory);
        else if (command == "step")
            step_command(arguments, out, factory);
        else if (command == "lock-point")
            lock_point_command(arguments, out, factory);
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
