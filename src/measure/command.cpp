// ============================================================================
// command.cpp   Command-line front end of colvane-measure
// ============================================================================

#include "measure.hpp"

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
    "Times are given in seconds and printed in ps.\n";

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
