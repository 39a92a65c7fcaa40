// ============================================================================
// measure.hpp   Edge and latency measurements on ngspice waveforms
// ============================================================================

#pragma once

#include <cstddef>
#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

namespace colvane {

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
// Waveform data
// ----------------------------------------------------------------------------

// Columns in file order, the scale (time) first.
struct Waveform {
    std::string source;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    std::size_t rows() const;
    const std::vector<double>& time() const;
    bool has(const std::string& name) const;
    const std::vector<double>& vector(const std::string& name) const;
};

// Output of wrdata under `set wr_singlescale` and `set wr_vecnames`.
// Write long runs with `set numdgt=12`: at the default eight digits two close
// time points can print equal, and the reader rejects them.
Waveform read_wrdata(const std::string& path);
Waveform parse_wrdata(std::istream& input, const std::string& source);

double parse_number(const std::string& text);

// ----------------------------------------------------------------------------
// Threshold crossings
// ----------------------------------------------------------------------------

enum class Edge { rise, fall };

Edge parse_edge(const std::string& text);
const char* edge_name(Edge edge);

// A rising crossing counts only once the signal has been below
// threshold - hysteresis, a falling one once it has been above
// threshold + hysteresis.
std::vector<double> crossings(const std::vector<double>& time,
                              const std::vector<double>& value,
                              double threshold, Edge edge,
                              double hysteresis = 0.0);

std::vector<double> in_window(const std::vector<double>& times,
                              double from, double to);

// ----------------------------------------------------------------------------
// Edge pairing and statistics
// ----------------------------------------------------------------------------

// Output edge j belongs to reference edge j. Trailing reference edges still
// in flight at the end of the run are left unpaired.
std::vector<double> latencies(const std::vector<double>& reference,
                              const std::vector<double>& output);

long whole_periods(double latency, double period);
double mean(const std::vector<double>& series);
double static_phase_error(const std::vector<double>& latency, double period);
double peak_to_peak(const std::vector<double>& series);
// Error of largest magnitude against the window's whole-period count, with its sign
double largest_error(const std::vector<double>& latency, double period);

struct Worst {
    double value;
    std::size_t index;
};

Worst worst(const std::vector<double>& series);

std::size_t settling_index(const std::vector<double>& series, double band);

// ----------------------------------------------------------------------------
// Pulses through a tap change
// ----------------------------------------------------------------------------

// Pulse widths run between consecutive threshold crossings. A crossing is a
// runt when the signal comes back through the threshold before it reaches
// the far level (high after a rising crossing, low after a falling one), and
// the crossing that brings it back belongs to the runt. Every other crossing
// is an edge. A close rise is a rising edge less than close_fraction of a
// period after the rising edge before it. Every runt and every close rise is
// one extra edge. Crossings are counted between from and to, and a width
// counts when both of its crossings do.
struct PulseLevels {
    double low;
    double threshold;
    double high;
};

struct PulseReport {
    std::size_t rises = 0;        // rising edges
    std::size_t falls = 0;        // falling edges
    std::size_t runts = 0;
    std::size_t close_rises = 0;
    double shortest_high;         // seconds, infinity when no high pulse was whole
    double shortest_low;

    std::size_t extra_edges() const { return runts + close_rises; }
};

PulseReport pulses(const std::vector<double>& time, const std::vector<double>& value,
                   const PulseLevels& levels, double period, double close_fraction,
                   double from, double to);

// ----------------------------------------------------------------------------
// Command line
// ----------------------------------------------------------------------------

int run_command(const std::vector<std::string>& arguments,
                std::ostream& out, std::ostream& err);

}  // namespace colvane
