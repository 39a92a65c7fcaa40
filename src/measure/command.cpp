// ============================================================================
// command.cpp   Command-line front end of colvane-measure
// ============================================================================

#include "jitter.hpp"
#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <ostream>
#include <set>

namespace colvane {

namespace {

const char* const usage =
    "usage: colvane-measure latency FILE --ref VEC --out VEC --threshold V --period T\n"
    "                       [--from T] [--to T] [--edge rise|fall] [--hysteresis V] [--band T]\n"
    "       colvane-measure crossings FILE --vec VEC --threshold V\n"
    "                       [--from T] [--to T] [--edge rise|fall] [--hysteresis V]\n"
    "       colvane-measure jitter SOURCES --reference HZ --bandwidth HZ [--from HZ] [--to HZ]\n"
    "                       [--expect NAME,...] [--table FILE] [--run TEXT]\n"
    "       colvane-measure pulses FILE --vec VEC --threshold V --period T\n"
    "                       [--low V] [--high V] [--close F] [--from T] [--to T]\n"
    "                       [--select VEC,VEC,...]\n"
    "Times are given in seconds and printed in ps; pulse widths are printed as\n"
    "fractions of the period. low and high default to 0.4 and 1.6 times the\n"
    "threshold, close to 0.6 periods.\n";

class UsageError : public MeasureError {
public:
    using MeasureError::MeasureError;
};

// ----------------------------------------------------------------------------
// Option parsing
// ----------------------------------------------------------------------------

class Options {
public:
    Options(const std::vector<std::string>& arguments, std::size_t first,
            const std::set<std::string>& known)
    {
        for (std::size_t i = first; i < arguments.size(); i += 2) {
            const std::string& name = arguments[i];
            if (name.rfind("--", 0) != 0 || known.count(name.substr(2)) == 0)
                throw UsageError("unknown option '" + name + "'");
            if (i + 1 >= arguments.size())
                throw UsageError("option " + name + " needs a value");
            if (!values_.emplace(name.substr(2), arguments[i + 1]).second)
                throw UsageError("option " + name + " given twice");
        }
    }

    std::string text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw UsageError("option --" + name + " is required");
        return found->second;
    }

    std::string text(const std::string& name, const std::string& fallback) const
    {
        return values_.count(name) ? text(name) : fallback;
    }

    double number(const std::string& name) const
    {
        try {
            return parse_number(text(name));
        } catch (const UsageError&) {
            throw;
        } catch (const MeasureError& error) {
            throw UsageError("option --" + name + ": " + error.what());
        }
    }

    double number(const std::string& name, double fallback) const
    {
        return values_.count(name) ? number(name) : fallback;
    }

    bool given(const std::string& name) const { return values_.count(name) != 0; }

private:
    std::map<std::string, std::string> values_;
};

struct Window {
    double from;
    double to;
};

Window read_window(const Options& options)
{
    double infinity = std::numeric_limits<double>::infinity();
    Window window{options.number("from", -infinity), options.number("to", infinity)};
    if (!(window.from < window.to))
        throw UsageError("--from must be earlier than --to");
    return window;
}

std::string window_text(const Window& window)
{
    char text[96];
    std::snprintf(text, sizeof text, "[%g, %g] s", window.from, window.to);
    return text;
}

// ----------------------------------------------------------------------------
// Output
// ----------------------------------------------------------------------------

void print_ps(std::ostream& out, const std::string& name, double seconds)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.3f", seconds * 1e12);
    out << name << " = " << text << "\n";
}

void print_count(std::ostream& out, const std::string& name, long count)
{
    out << name << " = " << count << "\n";
}

// ----------------------------------------------------------------------------
// Commands
// ----------------------------------------------------------------------------

void latency_command(const std::vector<std::string>& arguments, std::ostream& out)
{
    Options options(arguments, 2,
                    {"ref", "out", "threshold", "period", "from", "to", "edge", "hysteresis", "band"});
    std::string reference_name = options.text("ref");
    std::string output_name = options.text("out");
    double threshold = options.number("threshold");
    double period = options.number("period");
    Edge edge = parse_edge(options.text("edge", "rise"));
    double hysteresis = options.number("hysteresis", 0.0);
    Window window = read_window(options);
    if (!(period > 0.0))
        throw UsageError("--period must be positive");

    Waveform waveform = read_wrdata(arguments[1]);
    const std::vector<double>& time = waveform.time();
    std::vector<double> reference =
        crossings(time, waveform.vector(reference_name), threshold, edge, hysteresis);
    std::vector<double> output =
        crossings(time, waveform.vector(output_name), threshold, edge, hysteresis);
    std::vector<double> all = latencies(reference, output);

    // pairs selected by the time of their reference edge
    std::vector<double> latency;
    std::vector<double> edge_time;
    for (std::size_t j = 0; j < all.size(); ++j) {
        if (reference[j] >= window.from && reference[j] <= window.to) {
            latency.push_back(all[j]);
            edge_time.push_back(reference[j]);
        }
    }
    if (latency.empty())
        throw MeasureError(arguments[1] + ": no paired " + edge_name(edge) + " edges of " +
                           reference_name + " in " + window_text(window));

    double average = mean(latency);
    print_ps(out, "latency_ps", average);
    print_count(out, "latency_periods", whole_periods(average, period));
    print_ps(out, "static_phase_error_ps", static_phase_error(latency, period));
    print_ps(out, "dj_pp_ps", peak_to_peak(latency));
    print_ps(out, "largest_error_ps", largest_error(latency, period));
    print_count(out, "edges", static_cast<long>(latency.size()));
    if (options.given("band"))
        print_ps(out, "settling_ps",
                 edge_time[settling_index(latency, options.number("band"))]);
}

void crossings_command(const std::vector<std::string>& arguments, std::ostream& out)
{
    Options options(arguments, 2, {"vec", "threshold", "from", "to", "edge", "hysteresis"});
    std::string name = options.text("vec");
    double threshold = options.number("threshold");
    Edge edge = parse_edge(options.text("edge", "rise"));
    double hysteresis = options.number("hysteresis", 0.0);
    Window window = read_window(options);

    Waveform waveform = read_wrdata(arguments[1]);
    std::vector<double> times = in_window(
        crossings(waveform.time(), waveform.vector(name), threshold, edge, hysteresis),
        window.from, window.to);
    if (times.empty())
        throw MeasureError(arguments[1] + ": no " + edge_name(edge) + " crossings of " + name +
                           " in " + window_text(window));

    print_count(out, "edges", static_cast<long>(times.size()));
    for (std::size_t i = 0; i < times.size(); ++i)
        print_ps(out, "edge_" + std::to_string(i + 1) + "_ps", times[i]);
}

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> names;
    std::size_t start = 0;
    while (true) {
        std::size_t comma = text.find(',', start);
        std::string name = text.substr(start, comma == std::string::npos ? comma : comma - start);
        if (name.empty())
            throw UsageError("empty name in list '" + text + "'");
        names.push_back(name);
        if (comma == std::string::npos)
            return names;
        start = comma + 1;
    }
}

void print_fraction(std::ostream& out, const std::string& name, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.4f", value);
    out << name << " = " << text << "\n";
}

void pulses_command(const std::vector<std::string>& arguments, std::ostream& out)
{
    Options options(arguments, 2, {"vec", "threshold", "period", "low", "high", "close",
                                   "from", "to", "select"});
    std::string name = options.text("vec");
    PulseLevels levels;
    levels.threshold = options.number("threshold");
    levels.low = options.number("low", 0.4 * levels.threshold);
    levels.high = options.number("high", 1.6 * levels.threshold);
    double period = options.number("period");
    double close = options.number("close", 0.6);
    Window window = read_window(options);
    if (!(period > 0.0))
        throw UsageError("--period must be positive");
    if (!(levels.low < levels.threshold && levels.threshold < levels.high))
        throw UsageError("--low, --threshold and --high must rise in that order");

    Waveform waveform = read_wrdata(arguments[1]);
    const std::vector<double>& time = waveform.time();
    PulseReport report =
        pulses(time, waveform.vector(name), levels, period, close, window.from, window.to);
    if (report.rises == 0 || report.falls == 0)
        throw MeasureError(arguments[1] + ": " + name + " has no whole rising and falling" +
                           " crossings in " + window_text(window));

    // one select rises at each change
    long changes = 0;
    if (options.given("select"))
        for (const std::string& select : split_list(options.text("select")))
            changes += static_cast<long>(
                in_window(crossings(time, waveform.vector(select), levels.threshold, Edge::rise),
                          window.from, window.to).size());

    double shortest = std::min(report.shortest_high, report.shortest_low);
    if (!std::isfinite(shortest))
        throw MeasureError(arguments[1] + ": no whole pulse of " + name + " in " +
                           window_text(window));
    print_fraction(out, "min_pulse_t", shortest / period);
    print_fraction(out, "min_high_t", report.shortest_high / period);
    print_fraction(out, "min_low_t", report.shortest_low / period);
    print_count(out, "extra_edges", static_cast<long>(report.extra_edges()));
    print_count(out, "runts", static_cast<long>(report.runts));
    print_count(out, "close_rises", static_cast<long>(report.close_rises));
    print_count(out, "spine_edges", static_cast<long>(report.rises + report.falls));
    if (options.given("select"))
        print_count(out, "sel_changes", changes);
}

}  // namespace

int run_command(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err)
{
    if (arguments.size() == 1 && (arguments[0] == "--help" || arguments[0] == "-h")) {
        out << usage;
        return 0;
    }

    try {
        if (arguments.size() < 2)
            throw UsageError("a command and a file are required");
        if (arguments[0] == "latency")
            latency_command(arguments, out);
        else if (arguments[0] == "crossings")
            crossings_command(arguments, out);
        else if (arguments[0] == "pulses")
            pulses_command(arguments, out);
        else if (arguments[0] == "jitter")
            jitter_command(arguments, out);
        else
            throw UsageError("unknown command '" + arguments[0] + "'");
    } catch (const UsageError& error) {
        err << "colvane-measure: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        err << "colvane-measure: " << error.what() << "\n";
        return 1;
    }
    return 0;
}

}  // namespace colvane
