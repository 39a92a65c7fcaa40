// ============================================================================
// measure_test.cpp   Unit tests of the measurement library and tool
// ============================================================================

#include "measure/jitter.hpp"
#include "measure/measure.hpp"

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <initializer_list>
#include <iostream>
#include <map>
#include <sstream>
#include <unistd.h>

using namespace colvane;
namespace fs = std::filesystem;

// ============================================================================
// Harness
// ============================================================================

namespace {

int failed_checks = 0;
fs::path scratch;
fs::path cases = "tests/cases";
std::string tool = "build/bin/colvane-measure";

void report(bool ok, const std::string& text, const char* file, int line)
{
    if (ok)
        return;
    ++failed_checks;
    std::cerr << file << ":" << line << ": check failed: " << text << "\n";
}

void check_near(double actual, double expected, double tolerance, const char* text,
                const char* file, int line)
{
    std::ostringstream message;
    message.precision(15);
    message << text << " is " << actual << ", expected " << expected << " +- " << tolerance;
    report(std::fabs(actual - expected) <= tolerance, message.str(), file, line);
}

void check_throws(const std::function<void()>& statement,
                  std::initializer_list<const char*> fragments, const char* text,
                  const char* file, int line)
{
    try {
        statement();
    } catch (const MeasureError& error) {
        std::string message = error.what();
        for (const char* fragment : fragments)
            report(message.find(fragment) != std::string::npos,
                   std::string(text) + " message '" + message + "' lacks '" + fragment + "'",
                   file, line);
        return;
    }
    report(false, std::string(text) + " did not throw", file, line);
}

}  // namespace

#define CHECK(condition) report((condition), #condition, __FILE__, __LINE__)
#define CHECK_NEAR(actual, expected, tolerance) \
    check_near((actual), (expected), (tolerance), #actual, __FILE__, __LINE__)
#define CHECK_THROWS(statement, ...) \
    check_throws([&] { statement; }, {__VA_ARGS__}, #statement, __FILE__, __LINE__)

// ============================================================================
// Synthetic waveforms
// ============================================================================

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;
constexpr double vdd = 1.8;

// Same layout as ngspice: names in " %-15s", values in " %.8e "
std::string wrdata_text(const std::vector<std::string>& names,
                        const std::vector<std::vector<double>>& columns)
{
    std::string text;
    char field[64];
    for (const std::string& name : names) {
        std::snprintf(field, sizeof field, " %-15s", name.c_str());
        text += field;
    }
    text += "\n";
    for (std::size_t row = 0; row < columns.front().size(); ++row) {
        for (const std::vector<double>& column : columns) {
            std::snprintf(field, sizeof field, " %.8e ", column[row]);
            text += field;
        }
        text += "\n";
    }
    return text;
}

std::string write_file(const std::string& name, const std::string& text)
{
    fs::path path = scratch / name;
    std::ofstream(path) << text;
    return path.string();
}

// Trapezoid pulses starting at each rise_start
struct Clock {
    std::vector<double> rise_start;
    double rise;
    double high;
    double fall;

    double at(double t) const
    {
        double start = -1.0;
        for (double s : rise_start)
            if (s <= t)
                start = s;
        if (start < 0.0)
            return 0.0;
        double dt = t - start;
        if (dt < rise)
            return vdd * dt / rise;
        if (dt < rise + high)
            return vdd;
        if (dt < rise + high + fall)
            return vdd * (1.0 - (dt - rise - high) / fall);
        return 0.0;
    }
};

// Uneven steps of 6 to 14 ps, as a variable-step simulator gives
std::vector<double> sample_times(double stop)
{
    std::vector<double> times;
    unsigned state = 12345;
    for (double t = 0.0; t < stop;) {
        times.push_back(t);
        state = state * 1103515245u + 12345u;
        t += (6.0 + static_cast<double>((state >> 16) % 800) / 100.0) * ps;
    }
    return times;
}

std::vector<double> sample(const Clock& clock, const std::vector<double>& times)
{
    std::vector<double> values;
    for (double t : times)
        values.push_back(clock.at(t));
    return values;
}

std::vector<double> piecewise(const std::vector<double>& times,
                              const std::vector<std::pair<double, double>>& corners)
{
    std::vector<double> values;
    for (double t : times) {
        double v = corners.back().second;
        for (std::size_t i = 1; i < corners.size(); ++i) {
            if (t <= corners[i].first) {
                auto [t0, v0] = corners[i - 1];
                auto [t1, v1] = corners[i];
                v = t <= t0 ? v0 : v0 + (v1 - v0) * (t - t0) / (t1 - t0);
                break;
            }
        }
        values.push_back(v);
    }
    return values;
}

// 500 MHz reference from 0.5 ns: rising crossings of vdd/2 at 0.55 + 2k ns.
// The output is each edge late by delay(k), with a shorter high time so that
// rise and fall latencies differ by 200 ps.
std::string clock_file(const std::string& name, const std::function<double(int)>& delay)
{
    Clock reference{{}, 100 * ps, 900 * ps, 100 * ps};
    Clock output{{}, 100 * ps, 700 * ps, 100 * ps};
    for (int k = 0; k < 20; ++k) {
        reference.rise_start.push_back(0.5 * ns + k * 2 * ns);
        output.rise_start.push_back(0.5 * ns + k * 2 * ns + delay(k));
    }
    std::vector<double> times = sample_times(44 * ns);
    return write_file(name, wrdata_text({"time", "v(ref_in)", "v(spine_fb)"},
                                        {times, sample(reference, times), sample(output, times)}));
}

// ----------------------------------------------------------------------------
// Command runs
// ----------------------------------------------------------------------------

struct Run {
    int code;
    std::string out;
    std::string err;
};

Run run(const std::vector<std::string>& arguments)
{
    std::ostringstream out;
    std::ostringstream err;
    int code = run_command(arguments, out, err);
    return Run{code, out.str(), err.str()};
}

std::map<std::string, std::string> figures(const std::string& text)
{
    std::map<std::string, std::string> result;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        std::size_t equals = line.find(" = ");
        if (equals != std::string::npos)
            result[line.substr(0, equals)] = line.substr(equals + 3);
    }
    return result;
}

double figure(const std::map<std::string, std::string>& table, const std::string& name)
{
    auto found = table.find(name);
    if (found == table.end())
        throw std::runtime_error("no figure " + name);
    return parse_number(found->second);
}

std::string case_file(const std::string& name)
{
    fs::path path = cases / name;
    if (!fs::exists(path))
        throw std::runtime_error("test case " + path.string() + " is missing");
    return path.string();
}

}  // namespace

// ============================================================================
// Reader
// ============================================================================

namespace {

void reader_parses_ngspice_layout()
{
    std::istringstream text(
        " time            v(a)            v(b)           \n"
        " 0.00000000e+00  0.00000000e+00  1.80000000e+00 \n"
        " 1.00000000e-13  2.50000000e-01  1.75000000e+00 \n"
        " 3.00000000e-13 -1.25000000e-02  1.70000000e+00 \n");
    Waveform waveform = parse_wrdata(text, "memory");

    CHECK(waveform.names == std::vector<std::string>({"time", "v(a)", "v(b)"}));
    CHECK(waveform.rows() == 3);
    CHECK(waveform.time() == std::vector<double>({0.0, 1e-13, 3e-13}));
    CHECK(waveform.vector("v(a)") == std::vector<double>({0.0, 0.25, -0.0125}));
    CHECK(waveform.vector("v(b)") == std::vector<double>({1.8, 1.75, 1.7}));
}

void reader_reads_ngspice_case()
{
    Waveform waveform = read_wrdata(case_file("pwl_edges.txt"));
    CHECK(waveform.names == std::vector<std::string>({"time", "v(ref)", "v(spine)"}));
    CHECK(waveform.rows() == 132);
    CHECK_NEAR(waveform.time().back(), 6 * ns, 1e-6 * ps);

    std::vector<double> rises = crossings(waveform.time(), waveform.vector("ref"), 0.9, Edge::rise);
    std::vector<double> falls = crossings(waveform.time(), waveform.vector("ref"), 0.9, Edge::fall);
    std::vector<double> spine = crossings(waveform.time(), waveform.vector("spine"), 0.9, Edge::rise);
    CHECK(rises.size() == 3);
    CHECK(falls.size() == 2);
    CHECK(spine.size() == 2);
    if (rises.size() == 3 && falls.size() == 2 && spine.size() == 2) {
        CHECK_NEAR(rises[0], 0.35 * ns, 0.01 * ps);
        CHECK_NEAR(rises[2], 4.35 * ns, 0.01 * ps);
        CHECK_NEAR(falls[0], 1.40 * ns, 0.01 * ps);
        CHECK_NEAR(falls[1], 3.40 * ns, 0.01 * ps);
        CHECK_NEAR(spine[0], 2.475 * ns, 0.01 * ps);
        CHECK_NEAR(spine[1], 4.475 * ns, 0.01 * ps);
    }
}

void reader_finds_vectors_by_node_name()
{
    std::string path = write_file("names.txt", wrdata_text({"time", "v(ref_in)", "i(vdd)"},
                                                           {{0, 1e-12}, {0, 1}, {2, 3}}));
    Waveform waveform = read_wrdata(path);

    CHECK(waveform.vector("ref_in") == std::vector<double>({0, 1}));
    CHECK(waveform.vector("V(REF_IN)") == std::vector<double>({0, 1}));
    CHECK(waveform.vector("i(vdd)") == std::vector<double>({2, 3}));
    CHECK(waveform.has("ref_in"));
    CHECK(!waveform.has("vdd"));
    CHECK_THROWS(waveform.vector("v(spine_fb)"), "names.txt", "v(spine_fb)", "v(ref_in)");
}

void reader_rejects_missing_file()
{
    std::string path = (scratch / "absent" / "run.txt").string();
    CHECK_THROWS(read_wrdata(path), "absent/run.txt", "cannot open");
    CHECK_THROWS(read_wrdata(scratch.string()), "is a directory");
}

void reader_rejects_empty_file()
{
    std::string empty = write_file("empty.txt", "");
    std::string blank = write_file("blank.txt", "\n   \n\t\n");
    std::string header = write_file("header_only.txt", " time            v(a)           \n");
    CHECK_THROWS(read_wrdata(empty), "empty.txt", "empty file");
    CHECK_THROWS(read_wrdata(blank), "blank.txt", "empty file");
    CHECK_THROWS(read_wrdata(header), "header_only.txt:1:", "no data rows");
}

void reader_rejects_missing_header()
{
    std::string path = write_file("no_header.txt",
                                  " 0.00000000e+00  0.00000000e+00 \n"
                                  " 1.00000000e-12  1.00000000e-01 \n");
    CHECK_THROWS(read_wrdata(path), "no_header.txt:1:", "missing header");

    std::string lone = write_file("lone_scale.txt", " time           \n 0.0 \n");
    CHECK_THROWS(read_wrdata(lone), "lone_scale.txt:1:", "no vector");
}

void reader_rejects_wrong_column_count()
{
    std::string header = " time            v(a)            v(b)           \n";
    std::string good = " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n";
    std::string shorter = write_file("short.txt", header + good +
                                     " 1.00000000e-12  1.00000000e-01 \n");
    std::string longer = write_file("long.txt", header + good +
                                    " 1.00000000e-12  1.0  2.0 \n" +
                                    " 2.00000000e-12  1.0  2.0  3.0 \n");
    CHECK_THROWS(read_wrdata(shorter), "short.txt:3:", "2 columns", "header has 3");
    CHECK_THROWS(read_wrdata(longer), "long.txt:4:", "4 columns");
}

void reader_rejects_non_numeric_field()
{
    std::string header = " time            v(a)           \n 0.0  0.0 \n 1e-12  0.5 \n";
    for (const char* field : {"abc", "0.5x", "nan", "inf", "1,5", "--1", "0x1p3"}) {
        std::string path = write_file("garbled.txt", header + " 2e-12  " + field + " \n");
        CHECK_THROWS(read_wrdata(path), "garbled.txt:4:", "v(a)", "not a number");
    }

    std::string scale = write_file("garbled_time.txt", header + " 2e-12s  0.5 \n");
    CHECK_THROWS(read_wrdata(scale), "garbled_time.txt:4:", "'time'");
}

void reader_rejects_non_increasing_time()
{
    std::string header = " time            v(a)           \n 0.0  0.0 \n 1e-12  0.5 \n";
    std::string equal = write_file("equal_time.txt", header + " 1e-12  0.6 \n");
    std::string backwards = write_file("backwards_time.txt", header + " 2e-12  0.6 \n 1.5e-12 0.7 \n");
    CHECK_THROWS(read_wrdata(equal), "equal_time.txt:4:", "does not increase");
    CHECK_THROWS(read_wrdata(backwards), "backwards_time.txt:5:", "does not increase");
}

void reader_rejects_paired_scales()
{
    // wrdata without wr_singlescale repeats the scale before every vector
    std::string path = write_file("paired.txt",
                                  " time            v(a)            time            v(b)           \n"
                                  " 0.0  0.0  0.0  1.8 \n");
    CHECK_THROWS(read_wrdata(path), "paired.txt:1:", "appears twice", "wr_singlescale");
}

void reader_accepts_crlf_and_blank_lines()
{
    std::string path = write_file("crlf.txt",
                                  "\r\n time  v(a) \r\n 0.0  +1.0 \r\n\r\n 1e-12  2.0\t\r\n");
    Waveform waveform = read_wrdata(path);
    CHECK(waveform.rows() == 2);
    CHECK(waveform.vector("a") == std::vector<double>({1.0, 2.0}));

    std::string late = write_file("crlf_bad.txt", "\r\n time  v(a) \r\n\r\n 0.0 \r\n");
    CHECK_THROWS(read_wrdata(late), "crlf_bad.txt:4:");
}

// ============================================================================
// Crossings
// ============================================================================

// 1.8 V in 100 ps from 1 ns, sampled every 10 ps from 3 ps
void crossing_interpolates_rising_ramp()
{
    std::vector<double> times;
    for (int k = 0; k < 300; ++k)
        times.push_back(3 * ps + k * 10 * ps);
    std::vector<double> ramp = piecewise(times, {{0, 0}, {1 * ns, 0}, {1.1 * ns, vdd}, {3 * ns, vdd}});

    std::vector<double> middle = crossings(times, ramp, 0.9, Edge::rise);
    std::vector<double> low = crossings(times, ramp, 0.45, Edge::rise);
    CHECK(middle.size() == 1);
    CHECK(low.size() == 1);
    if (middle.size() == 1 && low.size() == 1) {
        CHECK_NEAR(middle[0], 1050 * ps, 1e-6 * ps);
        CHECK_NEAR(low[0], 1025 * ps, 1e-6 * ps);
    }
    CHECK(crossings(times, ramp, 0.9, Edge::fall).empty());
}

void crossing_interpolates_falling_ramp()
{
    std::vector<double> times = sample_times(2 * ns);
    std::vector<double> ramp = piecewise(times, {{0, vdd}, {0.7 * ns, vdd}, {0.95 * ns, 0}, {2 * ns, 0}});

    std::vector<double> falls = crossings(times, ramp, 0.6, Edge::fall);
    CHECK(falls.size() == 1);
    if (falls.size() == 1)
        CHECK_NEAR(falls[0], (700 + 250.0 * 1.2 / 1.8) * ps, 1e-6 * ps);
    CHECK(crossings(times, ramp, 0.6, Edge::rise).empty());
}

// Rise in 100 ps, high 800 ps, fall in 300 ps
void crossing_separates_rise_and_fall()
{
    Clock clock{{0.2 * ns, 2.2 * ns, 4.2 * ns}, 100 * ps, 800 * ps, 300 * ps};
    std::vector<double> times = sample_times(6 * ns);
    std::vector<double> values = sample(clock, times);

    std::vector<double> rises = crossings(times, values, 0.9, Edge::rise);
    std::vector<double> falls = crossings(times, values, 0.9, Edge::fall);
    CHECK(rises.size() == 3);
    CHECK(falls.size() == 3);
    for (std::size_t k = 0; k < rises.size() && k < 3; ++k)
        CHECK_NEAR(rises[k], clock.rise_start[k] + 50 * ps, 1e-6 * ps);
    for (std::size_t k = 0; k < falls.size() && k < 3; ++k)
        CHECK_NEAR(falls[k], clock.rise_start[k] + 1050 * ps, 1e-6 * ps);
}

void crossing_needs_a_start_on_the_other_side()
{
    std::vector<double> times = {0, 1 * ps, 2 * ps, 3 * ps, 4 * ps};
    std::vector<double> high_start = {1.8, 1.8, 0.0, 0.0, 0.0};
    std::vector<double> low_start = {0.0, 0.0, 1.8, 1.8, 1.8};

    CHECK(crossings(times, high_start, 0.9, Edge::rise).empty());
    CHECK(crossings(times, high_start, 0.9, Edge::fall).size() == 1);
    CHECK(crossings(times, low_start, 0.9, Edge::fall).empty());
    CHECK(crossings(times, low_start, 0.9, Edge::rise).size() == 1);
}

void crossing_on_a_sample_counts_once()
{
    std::vector<double> times = {0, 1 * ps, 2 * ps, 3 * ps, 4 * ps};
    std::vector<double> ramp = {0.0, 0.45, 0.9, 1.35, 1.8};

    std::vector<double> rises = crossings(times, ramp, 0.9, Edge::rise);
    CHECK(rises.size() == 1);
    if (rises.size() == 1)
        CHECK_NEAR(rises[0], 2 * ps, 1e-9 * ps);
}

// A dip to 0.8 V stays above 0.9 - 0.3 V, a dip to 0.2 V does not
void crossing_hysteresis_rejects_rising_glitch()
{
    std::vector<double> times = sample_times(4 * ns);
    std::vector<double> glitch = piecewise(times, {{0, 0}, {1.0 * ns, 0}, {1.1 * ns, vdd}, {1.5 * ns, vdd},
                                                   {1.6 * ns, 0.8}, {1.7 * ns, vdd}, {4 * ns, vdd}});
    std::vector<double> dip = piecewise(times, {{0, 0}, {1.0 * ns, 0}, {1.1 * ns, vdd}, {1.5 * ns, vdd},
                                                {1.6 * ns, 0.2}, {1.7 * ns, vdd}, {4 * ns, vdd}});

    CHECK(crossings(times, glitch, 0.9, Edge::rise).size() == 2);
    std::vector<double> filtered = crossings(times, glitch, 0.9, Edge::rise, 0.3);
    CHECK(filtered.size() == 1);
    if (filtered.size() == 1)
        CHECK_NEAR(filtered[0], 1050 * ps, 1e-6 * ps);

    std::vector<double> both = crossings(times, dip, 0.9, Edge::rise, 0.3);
    CHECK(both.size() == 2);
    if (both.size() == 2)
        CHECK_NEAR(both[1], (1600 + 100 * 0.7 / 1.6) * ps, 1e-6 * ps);
}

void crossing_hysteresis_rejects_falling_glitch()
{
    std::vector<double> times = sample_times(4 * ns);
    std::vector<double> glitch = piecewise(times, {{0, vdd}, {1.0 * ns, vdd}, {1.2 * ns, 0}, {1.5 * ns, 0},
                                                   {1.6 * ns, 1.0}, {1.7 * ns, 0}, {4 * ns, 0}});

    CHECK(crossings(times, glitch, 0.9, Edge::fall).size() == 2);
    std::vector<double> filtered = crossings(times, glitch, 0.9, Edge::fall, 0.3);
    CHECK(filtered.size() == 1);
    if (filtered.size() == 1)
        CHECK_NEAR(filtered[0], 1100 * ps, 1e-6 * ps);
}

void crossing_rejects_bad_input()
{
    std::vector<double> times = {0, 1 * ps, 2 * ps};
    CHECK_THROWS(crossings(times, {0, 1}, 0.5, Edge::rise), "3 times but 2 values");
    CHECK_THROWS(crossings(times, {0, 1, 2}, 0.5, Edge::rise, -0.1), "hysteresis");
    CHECK_THROWS(crossings({0, 2 * ps, 2 * ps}, {0, 1, 2}, 0.5, Edge::rise), "does not increase");
    CHECK_THROWS(parse_edge("rising"), "rise or fall");
    CHECK(parse_edge("fall") == Edge::fall);
}

void window_bounds_are_inclusive()
{
    std::vector<double> inside = in_window({1, 2, 3, 4, 5}, 2, 4);
    CHECK(inside == std::vector<double>({2, 3, 4}));
}

// ============================================================================
// Pairing and statistics
// ============================================================================

void latency_is_output_minus_reference()
{
    std::vector<double> latency = latencies({1 * ns, 3 * ns, 5 * ns}, {3.1 * ns, 5.15 * ns, 7.05 * ns});
    CHECK(latency.size() == 3);
    if (latency.size() == 3) {
        CHECK_NEAR(latency[0], 2100 * ps, 1e-6 * ps);
        CHECK_NEAR(latency[1], 2150 * ps, 1e-6 * ps);
        CHECK_NEAR(latency[2], 2050 * ps, 1e-6 * ps);
    }
}

void latency_rejects_swapped_edges()
{
    CHECK_THROWS(latencies({3.1 * ns, 5.1 * ns}, {1 * ns, 3 * ns}), "output edge 0", "does not follow");
    CHECK_THROWS(latencies({1 * ns}, {2 * ns, 4 * ns}), "2 output edges", "1 reference");
}

void latency_leaves_edges_in_flight()
{
    std::vector<double> latency = latencies({1 * ns, 3 * ns, 5 * ns, 7 * ns}, {3.2 * ns, 5.2 * ns});
    CHECK(latency.size() == 2);
}

void whole_periods_rounds_to_nearest()
{
    CHECK(whole_periods(2.1 * ns, 2 * ns) == 1);
    CHECK(whole_periods(1.05 * ns, 2 * ns) == 1);
    CHECK(whole_periods(0.9 * ns, 2 * ns) == 0);
    CHECK(whole_periods(4.3 * ns, 2 * ns) == 2);
    CHECK(whole_periods(2.1 * ns, 1 * ns) == 2);
    CHECK_THROWS(whole_periods(2 * ns, 0.0), "period");
    CHECK_THROWS(whole_periods(2 * ns, -2 * ns), "period");
}

void largest_error_keeps_sign_in_both_orders()
{
    CHECK_NEAR(largest_error({2.03 * ns, 1.94 * ns, 2.01 * ns}, 2 * ns), -60 * ps, 1e-6 * ps);
    CHECK_NEAR(largest_error({1.94 * ns, 2.03 * ns, 2.07 * ns}, 2 * ns), 70 * ps, 1e-6 * ps);
    CHECK_NEAR(largest_error({2.07 * ns, 2.03 * ns, 1.94 * ns}, 2 * ns), 70 * ps, 1e-6 * ps);
    CHECK_NEAR(largest_error({4.05 * ns, 4.01 * ns}, 2 * ns), 50 * ps, 1e-6 * ps);
    CHECK_THROWS(largest_error({}, 2 * ns), "empty");
    CHECK_THROWS(largest_error({2 * ns}, 0.0), "period");
}

void static_phase_error_has_sign_and_size()
{
    CHECK_NEAR(static_phase_error({2.03 * ns, 2.05 * ns, 2.01 * ns}, 2 * ns), 30 * ps, 1e-6 * ps);
    CHECK_NEAR(static_phase_error({1.97 * ns, 1.95 * ns, 1.99 * ns}, 2 * ns), -30 * ps, 1e-6 * ps);
    CHECK_NEAR(static_phase_error({4.02 * ns, 4.02 * ns}, 2 * ns), 20 * ps, 1e-6 * ps);
    CHECK_NEAR(static_phase_error({2.6 * ns}, 2 * ns), 600 * ps, 1e-6 * ps);
    CHECK_NEAR(static_phase_error({2.6 * ns}, 1 * ns), -400 * ps, 1e-6 * ps);
    CHECK_THROWS(static_phase_error({}, 2 * ns), "empty");
}

void mean_and_peak_to_peak()
{
    CHECK_NEAR(mean({1, 2, 3, 6}), 3.0, 1e-12);
    CHECK_NEAR(peak_to_peak({3, -1, 2}), 4.0, 1e-12);
    CHECK_NEAR(peak_to_peak({2, -1, 3}), 4.0, 1e-12);
    CHECK_NEAR(peak_to_peak({-2, 5}), 7.0, 1e-12);
    CHECK_NEAR(peak_to_peak({7}), 0.0, 1e-12);
    CHECK_THROWS(mean({}), "empty");
    CHECK_THROWS(peak_to_peak({}), "empty");
}

void worst_picks_largest_magnitude()
{
    Worst negative_first = worst({-5, 3});
    Worst negative_last = worst({3, -5});
    Worst positive_first = worst({5, -3});
    Worst positive_last = worst({-3, 5});
    Worst tie = worst({1, -4, 4});

    CHECK(negative_first.value == -5 && negative_first.index == 0);
    CHECK(negative_last.value == -5 && negative_last.index == 1);
    CHECK(positive_first.value == 5 && positive_first.index == 0);
    CHECK(positive_last.value == 5 && positive_last.index == 1);
    CHECK(tie.value == -4 && tie.index == 1);
    CHECK_THROWS(worst({}), "empty");
}

// Final value 2037, inside 5 from index 6 on and inside 10 from index 3 on
void settling_index_finds_last_entry()
{
    std::vector<double> series = {2137, 2100, 2060, 2045, 2040, 2030, 2036, 2039, 2037};
    CHECK(settling_index(series, 5.0) == 6);
    CHECK(settling_index(series, 10.0) == 3);
    CHECK(settling_index(series, 200.0) == 0);
    CHECK(settling_index(series, 0.0) == 8);
    CHECK(settling_index({1, 2, 3}, 0.5) == 2);
    CHECK_THROWS(settling_index(series, -1.0), "band");
    CHECK_THROWS(settling_index({}, 1.0), "empty");
}

// ============================================================================
// Pulses through a tap change
// ============================================================================

// Spine corners with 100 ps edges, each edge given by its crossing of vdd/2
std::vector<std::pair<double, double>> spine_corners(const std::vector<std::pair<double, bool>>& edges,
                                                     double stop)
{
    std::vector<std::pair<double, double>> corners = {{0.0, 0.0}};
    for (auto [crossing, rise] : edges) {
        corners.push_back({crossing - 50 * ps, rise ? 0.0 : vdd});
        corners.push_back({crossing + 50 * ps, rise ? vdd : 0.0});
    }
    corners.push_back({stop, corners.back().second});
    return corners;
}

const PulseLevels spine_levels{0.36, 0.9, 1.44};

void pulses_clean_clock()
{
    std::vector<std::pair<double, bool>> edges;
    for (int k = 0; k < 10; ++k) {
        edges.push_back({1 * ns + k * 2 * ns, true});
        edges.push_back({2 * ns + k * 2 * ns, false});
    }
    std::vector<double> times = sample_times(22 * ns);
    PulseReport result = pulses(times, piecewise(times, spine_corners(edges, 22 * ns)),
                                spine_levels, 2 * ns, 0.6, 0.0, 22 * ns);

    CHECK(result.rises == 10);
    CHECK(result.falls == 10);
    CHECK(result.extra_edges() == 0);
    CHECK_NEAR(result.shortest_high, 1 * ns, 0.01 * ps);
    CHECK_NEAR(result.shortest_low, 1 * ns, 0.01 * ps);
}

// Break-before-make move to a tap 0.7 ns later: the low gap grows, no edge is added
void pulses_late_tap_keeps_whole_pulses()
{
    std::vector<std::pair<double, bool>> edges = {
        {1 * ns, true}, {2 * ns, false}, {3 * ns, true}, {4 * ns, false},
        {5.7 * ns, true}, {6.7 * ns, false}, {7.7 * ns, true}, {8.7 * ns, false}};
    std::vector<double> times = sample_times(10 * ns);
    PulseReport result = pulses(times, piecewise(times, spine_corners(edges, 10 * ns)),
                                spine_levels, 2 * ns, 0.6, 0.0, 10 * ns);

    CHECK(result.extra_edges() == 0);
    CHECK(result.rises == 4);
    CHECK_NEAR(result.shortest_low, 1 * ns, 0.01 * ps);
    CHECK_NEAR(std::min(result.shortest_high, result.shortest_low), 1 * ns, 0.01 * ps);
}

// A switch to an earlier tap while the old one is high: a 0.3 ns high pulse
// and a second rise 0.8 ns after the first
void pulses_counts_close_rise()
{
    std::vector<std::pair<double, bool>> edges = {
        {1 * ns, true}, {2 * ns, false}, {3 * ns, true}, {3.3 * ns, false},
        {3.8 * ns, true}, {4.8 * ns, false}, {5.8 * ns, true}, {6.8 * ns, false}};
    std::vector<double> times = sample_times(8 * ns);
    PulseReport result = pulses(times, piecewise(times, spine_corners(edges, 8 * ns)),
                                spine_levels, 2 * ns, 0.6, 0.0, 8 * ns);

    CHECK(result.close_rises == 1);
    CHECK(result.runts == 0);
    CHECK(result.extra_edges() == 1);
    CHECK_NEAR(result.shortest_high, 0.3 * ns, 0.01 * ps);
    CHECK_NEAR(result.shortest_low, 0.5 * ns, 0.01 * ps);
}

// A rise that stops at 1.2 V crosses the threshold twice and is one runt
void pulses_counts_runt()
{
    std::vector<std::pair<double, double>> corners = spine_corners(
        {{1 * ns, true}, {2 * ns, false}, {5 * ns, true}, {6 * ns, false}}, 8 * ns);
    corners.insert(corners.begin() + 5, {{3.0 * ns, 0.0}, {3.1 * ns, 1.2}, {3.2 * ns, 0.0}});
    std::vector<double> times = sample_times(8 * ns);
    PulseReport result = pulses(times, piecewise(times, corners), spine_levels, 2 * ns, 0.6,
                                0.0, 8 * ns);

    CHECK(result.runts == 1);
    CHECK(result.close_rises == 0);
    CHECK(result.rises == 2);
    CHECK(result.falls == 2);
    CHECK_NEAR(result.shortest_high, 0.05 * ns, 0.5 * ps);
}

// A dip from the high level that reaches 0.6 V counts as one runt falling crossing
void pulses_counts_falling_runt()
{
    std::vector<std::pair<double, double>> corners = spine_corners(
        {{1 * ns, true}, {4 * ns, false}}, 6 * ns);
    corners.insert(corners.begin() + 3, {{2.0 * ns, vdd}, {2.1 * ns, 0.6}, {2.2 * ns, vdd}});
    std::vector<double> times = sample_times(6 * ns);
    PulseReport result = pulses(times, piecewise(times, corners), spine_levels, 2 * ns, 0.6,
                                0.0, 6 * ns);

    CHECK(result.runts == 1);
    CHECK(result.rises == 1);
    CHECK(result.falls == 1);
    CHECK(result.close_rises == 0);
    CHECK(result.extra_edges() == 1);
}

// Crossings outside the window neither count nor bound a width
void pulses_window_limits_count()
{
    std::vector<std::pair<double, bool>> edges = {
        {1 * ns, true}, {1.2 * ns, false}, {3 * ns, true}, {4 * ns, false},
        {5 * ns, true}, {6 * ns, false}};
    std::vector<double> times = sample_times(8 * ns);
    PulseReport result = pulses(times, piecewise(times, spine_corners(edges, 8 * ns)),
                                spine_levels, 2 * ns, 0.6, 2.5 * ns, 8 * ns);

    CHECK(result.rises == 2);
    CHECK(result.falls == 2);
    CHECK(result.extra_edges() == 0);
    CHECK_NEAR(result.shortest_high, 1 * ns, 0.01 * ps);
}

void pulses_rejects_bad_input()
{
    std::vector<double> times = {0.0, 1 * ns, 2 * ns};
    std::vector<double> values = {0.0, vdd, 0.0};
    CHECK_THROWS(pulses(times, values, {0.9, 0.9, 1.44}, 2 * ns, 0.6, 0.0, 1.0), "levels");
    CHECK_THROWS(pulses(times, values, spine_levels, 0.0, 0.6, 0.0, 1.0), "period");
    CHECK_THROWS(pulses(times, values, spine_levels, 2 * ns, 0.6, 1.0, 0.0), "window");
    CHECK_THROWS(pulses(times, {0.0, vdd}, spine_levels, 2 * ns, 0.6, 0.0, 1.0), "values");
}

// ============================================================================
// Command line
// ============================================================================

std::vector<std::string> latency_arguments(const std::string& path)
{
    return {"latency", path, "--ref", "ref_in", "--out", "spine_fb", "--threshold", "0.9",
            "--period", "2e-9", "--from", "10e-9", "--to", "30e-9"};
}

// Delay 2037 ps with +-1.5 ps alternating on the ten reference edges in the
// window, and 2080 ps outside it
void command_measures_latency()
{
    std::string path = clock_file("locked.txt", [](int k) {
        if (k < 5 || k > 14)
            return 2080 * ps;
        return (2037 + (k % 2 ? 1.5 : -1.5)) * ps;
    });
    Run result = run(latency_arguments(path));
    std::map<std::string, std::string> table = figures(result.out);

    CHECK(result.code == 0);
    CHECK(result.err.empty());
    CHECK_NEAR(figure(table, "latency_ps"), 2037.0, 0.01);
    CHECK(table["latency_periods"] == "1");
    CHECK_NEAR(figure(table, "static_phase_error_ps"), 37.0, 0.01);
    CHECK_NEAR(figure(table, "dj_pp_ps"), 3.0, 0.01);
    CHECK_NEAR(figure(table, "largest_error_ps"), 38.5, 0.01);
    CHECK(table["edges"] == "10");
    CHECK(table.count("settling_ps") == 0);
}

void command_measures_falling_latency()
{
    std::string path = clock_file("falling.txt", [](int) { return 2037 * ps; });
    std::vector<std::string> arguments = latency_arguments(path);
    arguments.insert(arguments.end(), {"--edge", "fall"});
    Run result = run(arguments);
    std::map<std::string, std::string> table = figures(result.out);

    CHECK(result.code == 0);
    CHECK_NEAR(figure(table, "latency_ps"), 1837.0, 0.01);
    CHECK_NEAR(figure(table, "static_phase_error_ps"), -163.0, 0.01);
}

void command_measures_early_output()
{
    std::string path = clock_file("early.txt", [](int) { return 1960 * ps; });
    Run result = run(latency_arguments(path));
    std::map<std::string, std::string> table = figures(result.out);

    CHECK(result.code == 0);
    CHECK_NEAR(figure(table, "static_phase_error_ps"), -40.0, 0.01);
    CHECK(table["latency_periods"] == "1");
}

// The delay steps down by 100 ps at reference edge 8, at 16.55 ns
void command_reports_settling()
{
    std::string path = clock_file("step.txt", [](int k) { return (k < 8 ? 2137 : 2037) * ps; });
    Run result = run({"latency", path, "--ref", "ref_in", "--out", "spine_fb", "--threshold", "0.9",
                      "--period", "2e-9", "--to", "36e-9", "--band", "5e-12"});
    std::map<std::string, std::string> table = figures(result.out);

    CHECK(result.code == 0);
    CHECK_NEAR(figure(table, "settling_ps"), 16550.0, 0.01);
    CHECK_NEAR(figure(table, "dj_pp_ps"), 100.0, 0.01);
    CHECK(table["edges"] == "18");
}

void command_rejects_empty_window()
{
    std::string path = clock_file("window.txt", [](int) { return 2037 * ps; });
    std::vector<std::string> arguments = latency_arguments(path);
    arguments[11] = "50e-9";
    arguments[13] = "60e-9";
    Run result = run(arguments);

    CHECK(result.code != 0);
    CHECK(result.out.empty());
    CHECK(result.err.find("no paired rise edges") != std::string::npos);

    Run crossing = run({"crossings", path, "--vec", "ref_in", "--threshold", "0.9", "--from", "50e-9"});
    CHECK(crossing.code != 0);
    CHECK(crossing.err.find("no rise crossings") != std::string::npos);
}

void command_rejects_swapped_vectors()
{
    std::string path = clock_file("swapped.txt", [](int) { return 2037 * ps; });
    Run result = run({"latency", path, "--ref", "spine_fb", "--out", "ref_in", "--threshold", "0.9",
                      "--period", "2e-9"});
    CHECK(result.code != 0);
    CHECK(result.err.find("does not follow") != std::string::npos);
}

void command_reports_bad_input()
{
    std::string path = clock_file("inputs.txt", [](int) { return 2037 * ps; });
    std::string missing = (scratch / "missing.txt").string();
    std::vector<std::string> arguments = latency_arguments(path);

    Run absent_file = run(latency_arguments(missing));
    CHECK(absent_file.code != 0);
    CHECK(absent_file.err.find("missing.txt") != std::string::npos);

    arguments[3] = "ref";
    Run absent_vector = run(arguments);
    CHECK(absent_vector.code != 0);
    CHECK(absent_vector.err.find("no vector 'ref'") != std::string::npos);

    Run no_period = run({"latency", path, "--ref", "ref_in", "--out", "spine_fb", "--threshold", "0.9"});
    CHECK(no_period.code != 0);
    CHECK(no_period.err.find("--period is required") != std::string::npos);

    arguments = latency_arguments(path);
    arguments[9] = "2ns";
    Run bad_number = run(arguments);
    CHECK(bad_number.code != 0);
    CHECK(bad_number.err.find("--period") != std::string::npos);

    arguments = latency_arguments(path);
    arguments[11] = "40e-9";
    CHECK(run(arguments).code != 0);

    CHECK(run({"latency", path, "--reference", "ref_in"}).code != 0);
    CHECK(run({"latency", path, "--ref"}).code != 0);
    CHECK(run({"phase", path}).code != 0);
    CHECK(run({}).code != 0);
    CHECK(run({"--help"}).code == 0);
}

void command_lists_crossings()
{
    std::string path = case_file("pwl_edges.txt");
    Run rises = run({"crossings", path, "--vec", "v(spine)", "--threshold", "0.9"});
    Run falls = run({"crossings", path, "--vec", "ref", "--threshold", "0.9", "--edge", "fall",
                     "--from", "2e-9"});
    std::map<std::string, std::string> rise_table = figures(rises.out);
    std::map<std::string, std::string> fall_table = figures(falls.out);

    CHECK(rises.code == 0);
    CHECK(rise_table["edges"] == "2");
    CHECK_NEAR(figure(rise_table, "edge_1_ps"), 2475.0, 0.01);
    CHECK_NEAR(figure(rise_table, "edge_2_ps"), 4475.0, 0.01);
    CHECK(falls.code == 0);
    CHECK(fall_table["edges"] == "1");
    CHECK_NEAR(figure(fall_table, "edge_1_ps"), 3400.0, 0.01);
}

// The built program, through its own argument handling and exit status
void tool_runs_on_ngspice_case()
{
    if (!fs::exists(tool))
        throw std::runtime_error("tool " + tool + " is missing");
    std::string command = tool + " latency " + case_file("pwl_edges.txt") +
                          " --ref ref --out spine --threshold 0.9 --period 2e-9 2>&1";

    std::string text;
    FILE* pipe = popen(command.c_str(), "r");
    if (pipe == nullptr)
        throw std::runtime_error("cannot run " + tool);
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe) != nullptr)
        text += buffer;
    int status = pclose(pipe);

    CHECK(WIFEXITED(status) && WEXITSTATUS(status) == 0);
    CHECK(text == "latency_ps = 2125.000\n"
                  "latency_periods = 1\n"
                  "static_phase_error_ps = 125.000\n"
                  "dj_pp_ps = 0.000\n"
                  "largest_error_ps = 125.000\n"
                  "edges = 2\n");

    int failure = std::system((tool + " latency " + (scratch / "none.txt").string() +
                               " --ref ref --out spine --threshold 0.9 --period 2e-9 2>/dev/null").c_str());
    CHECK(WIFEXITED(failure) && WEXITSTATUS(failure) == 1);
}

}  // namespace

// ============================================================================
// Random jitter
// ============================================================================

namespace {

// The triangle case: h rises to 1000 s/C at 100 ps and falls to zero at
// 200 ps, so its integral of h^2 is h0^2 W / 3 = 1e6 * 200e-12 / 3
// = 6.667e-5 s^2/C^2. White current noise of 1e-10 A/sqrt(Hz), or S = 1e-20
// A^2/Hz one-sided, gives each edge a variance of S / 2 * 6.667e-5
// = 3.333e-25 s^2. The window is shorter than the 2 ns period, so the edges
// are independent and the variance spreads evenly over 0 to 250 MHz:
// 1.333e-33 s^2/Hz. From 10 kHz to 250 MHz that is 3.3332e-25 s^2, or
// 0.57734 ps rms.
constexpr double reference_hz = 500e6;
constexpr double white_density = 1.3333333e-33;

double jitter_ps(const std::string& sources, double bandwidth)
{
    JitterSettings settings;
    settings.reference = reference_hz;
    settings.bandwidth = bandwidth;
    settings.from = 1e4;
    settings.to = 2.5e8;
    return estimate_jitter(read_jitter_sources(sources), settings).total / ps;
}

void jitter_white_triangle_gives_known_rms()
{
    // a 1 Hz loop passes the whole band
    double expected = std::sqrt(white_density * (2.5e8 - 1e4)) / ps;
    CHECK_NEAR(expected, 0.57734, 0.0001);
    CHECK_NEAR(jitter_ps(case_file("jitter_sources.txt"), 1.0), expected, 0.001 * expected);
}

void jitter_loop_removes_low_offsets()
{
    // |1 - H|^2 = f^2 / (f^2 + b^2) integrates to (f2 - f1) - b (atan(f2 / b) - atan(f1 / b)).
    // With b = 25 MHz: 2.4999e8 - 2.5e7 (1.4711277 - 0.0004) = 2.1322e8 Hz, so
    // the variance is 2.8430e-25 s^2 and the jitter 0.53319 ps.
    double b = 25e6;
    double band = (2.5e8 - 1e4) - b * (std::atan(2.5e8 / b) - std::atan(1e4 / b));
    double expected = std::sqrt(white_density * band) / ps;
    CHECK_NEAR(expected, 0.53319, 0.0001);
    CHECK_NEAR(jitter_ps(case_file("jitter_sources.txt"), b), expected, 0.001 * expected);
}

void jitter_control_node_integrates_through_the_loop()
{
    // gain g = 1e4 s/C, S = 1e-24 A^2/Hz: g^2 S / (2 pi f)^2 * f^2 / (f^2 + b^2)
    // integrates to g^2 S / (4 pi^2 b) (atan(f2 / b) - atan(f1 / b))
    // = 1e-16 / 9.8696e8 * 1.4707277 = 1.4902e-25 s^2, or 0.38603 ps.
    double b = 25e6;
    double expected = std::sqrt(1e8 * 1e-24 / (4 * M_PI * M_PI * b) *
                                (std::atan(2.5e8 / b) - std::atan(1e4 / b))) / ps;
    CHECK_NEAR(expected, 0.38603, 0.0001);
    CHECK_NEAR(jitter_ps(case_file("jitter_control_sources.txt"), b), expected, 0.001 * expected);
}

void jitter_terms_add_in_power()
{
    // two equal terms of one source double the variance: a factor of 2 in
    // power, or sqrt(2) in rms, which the tolerance below resolves
    double one = jitter_ps(case_file("jitter_sources.txt"), 25e6);
    double two = jitter_ps(case_file("jitter_double_sources.txt"), 25e6);
    CHECK_NEAR(two / one, std::sqrt(2.0), 0.001);
    CHECK(std::fabs(two * two - 2 * one * one) < 0.01 * one * one);
}

void jitter_transform_of_a_triangle()
{
    // triangle of width W and peak h0: |H(f)| = h0 W / 2 sinc^2(f W / 2)
    std::vector<double> tau = {0, 100 * ps, 200 * ps};
    std::vector<double> h = {0, 1000, 0};
    CHECK_NEAR(std::abs(sensitivity_transform(tau, h, 0.0)), 1000 * 100 * ps, 1e-12);
    double f = 3e9;
    double x = M_PI * f * 100 * ps;
    double sinc = std::sin(x) / x;
    CHECK_NEAR(std::abs(sensitivity_transform(tau, h, f)), 1000 * 100 * ps * sinc * sinc, 1e-12);
}

void jitter_command_prints_each_source()
{
    Run result = run({"jitter", case_file("jitter_sources.txt"), "--reference", "500e6",
                      "--bandwidth", "1", "--from", "1e4", "--to", "2.5e8",
                      "--table", (scratch / "phase.txt").string(), "--run", "unit case"});
    CHECK(result.code == 0);
    auto table = figures(result.out);
    CHECK_NEAR(figure(table, "rj_rms_ps"), 0.5773, 0.0006);
    CHECK_NEAR(figure(table, "rj_edge_ps"), 0.5773, 0.0006);
    CHECK(result.out.find("estimate") != std::string::npos);

    // L = 10 log10((2 pi 500 MHz)^2 * 1.3333e-33 / 2) = 10 log10(6.580e-15) = -141.82 dBc/Hz
    std::ifstream phase(scratch / "phase.txt");
    std::string line, last;
    bool named = false;
    while (std::getline(phase, line)) {
        named = named || line.find("# run: unit case") != std::string::npos;
        last = line;
    }
    CHECK(named);
    std::istringstream fields(last);
    double offset = 0, total = 0;
    fields >> offset >> total;
    CHECK_NEAR(offset, 2.5e8, 1.0);
    CHECK_NEAR(total, -141.82, 0.02);
}

void jitter_command_fails_on_bad_input()
{
    auto fails = [](const std::vector<std::string>& arguments) {
        Run result = run(arguments);
        return result.code != 0 && result.out.find("rj_rms_ps") == std::string::npos;
    };
    std::vector<std::string> loop = {"--reference", "500e6", "--bandwidth", "25e6"};
    auto with = [&](std::vector<std::string> head, std::vector<std::string> tail = {}) {
        head.insert(head.end(), loop.begin(), loop.end());
        head.insert(head.end(), tail.begin(), tail.end());
        return head;
    };
    CHECK(fails(with({"jitter", (scratch / "absent_sources.txt").string()})));
    CHECK(fails(with({"jitter", case_file("jitter_missing_file_sources.txt")})));
    CHECK(fails(with({"jitter", case_file("jitter_garbled_sources.txt")})));
    CHECK(fails(with({"jitter", case_file("jitter_short_row_sources.txt")})));
    CHECK(fails(with({"jitter", case_file("jitter_sources.txt")}, {"--expect", "edge,vctrl"})));
    CHECK(fails({"jitter", case_file("jitter_sources.txt"), "--reference", "500e6"}));
    CHECK(!fails(with({"jitter", case_file("jitter_sources.txt")}, {"--expect", "edge"})));

    CHECK_THROWS(read_spectrum(case_file("jitter_garbled_spectrum.txt")), "l.0e-10", "not a number");
    JitterTerm control;
    control.kind = SourceKind::control;
    CHECK_THROWS(read_sensitivity(case_file("jitter_triangle.txt"), control), "one number");
}

void command_measures_pulses()
{
    Run pulse = run({"pulses", case_file("glitch_spine.txt"), "--vec", "v(spine)",
                     "--threshold", "0.9", "--period", "2e-9", "--select", "sel3,sel4"});

    CHECK(pulse.code == 0);
    CHECK(pulse.out == "min_pulse_t = 0.0250\n"
                       "min_high_t = 0.0250\n"
                       "min_low_t = 0.1500\n"
                       "extra_edges = 2\n"
                       "runts = 1\n"
                       "close_rises = 1\n"
                       "spine_edges = 12\n"
                       "sel_changes = 3\n");

    // from 4.5 ns: no runt, the close rise at 7.15 ns, changes at 5 and 7 ns
    Run late = run({"pulses", case_file("glitch_spine.txt"), "--vec", "spine",
                    "--threshold", "0.9", "--period", "2e-9", "--from", "4.5e-9",
                    "--select", "sel3,sel4"});
    std::map<std::string, std::string> table = figures(late.out);
    CHECK(late.code == 0);
    CHECK(table["runts"] == "0");
    CHECK(table["extra_edges"] == "1");
    CHECK(table["sel_changes"] == "2");
    CHECK(table["min_pulse_t"] == "0.1500");
}

void command_rejects_pulses_without_edges()
{
    Run empty = run({"pulses", case_file("glitch_spine.txt"), "--vec", "spine",
                     "--threshold", "0.9", "--period", "2e-9", "--from", "9.6e-9"});
    CHECK(empty.code == 1);
    CHECK(empty.out.empty());
    CHECK(empty.err.find("no whole rising and falling") != std::string::npos);

    Run levels = run({"pulses", case_file("glitch_spine.txt"), "--vec", "spine",
                      "--threshold", "0.9", "--period", "2e-9", "--low", "1.0"});
    CHECK(levels.code == 2);

    Run list = run({"pulses", case_file("glitch_spine.txt"), "--vec", "spine",
                    "--threshold", "0.9", "--period", "2e-9", "--select", "sel3,,sel4"});
    CHECK(list.code == 2);
}

}  // namespace

// ============================================================================
// Runner
// ============================================================================

int main(int argc, char** argv)
{
    if (argc > 1)
        cases = argv[1];
    if (argc > 2)
        tool = argv[2];
    scratch = fs::temp_directory_path() / ("colvane-measure-test." + std::to_string(getpid()));
    fs::create_directories(scratch);

    const std::vector<std::pair<const char*, void (*)()>> tests = {
        {"reader_parses_ngspice_layout", reader_parses_ngspice_layout},
        {"reader_reads_ngspice_case", reader_reads_ngspice_case},
        {"reader_finds_vectors_by_node_name", reader_finds_vectors_by_node_name},
        {"reader_rejects_missing_file", reader_rejects_missing_file},
        {"reader_rejects_empty_file", reader_rejects_empty_file},
        {"reader_rejects_missing_header", reader_rejects_missing_header},
        {"reader_rejects_wrong_column_count", reader_rejects_wrong_column_count},
        {"reader_rejects_non_numeric_field", reader_rejects_non_numeric_field},
        {"reader_rejects_non_increasing_time", reader_rejects_non_increasing_time},
        {"reader_rejects_paired_scales", reader_rejects_paired_scales},
        {"reader_accepts_crlf_and_blank_lines", reader_accepts_crlf_and_blank_lines},
        {"crossing_interpolates_rising_ramp", crossing_interpolates_rising_ramp},
        {"crossing_interpolates_falling_ramp", crossing_interpolates_falling_ramp},
        {"crossing_separates_rise_and_fall", crossing_separates_rise_and_fall},
        {"crossing_needs_a_start_on_the_other_side", crossing_needs_a_start_on_the_other_side},
        {"crossing_on_a_sample_counts_once", crossing_on_a_sample_counts_once},
        {"crossing_hysteresis_rejects_rising_glitch", crossing_hysteresis_rejects_rising_glitch},
        {"crossing_hysteresis_rejects_falling_glitch", crossing_hysteresis_rejects_falling_glitch},
        {"crossing_rejects_bad_input", crossing_rejects_bad_input},
        {"window_bounds_are_inclusive", window_bounds_are_inclusive},
        {"latency_is_output_minus_reference", latency_is_output_minus_reference},
        {"latency_rejects_swapped_edges", latency_rejects_swapped_edges},
        {"latency_leaves_edges_in_flight", latency_leaves_edges_in_flight},
        {"whole_periods_rounds_to_nearest", whole_periods_rounds_to_nearest},
        {"static_phase_error_has_sign_and_size", static_phase_error_has_sign_and_size},
        {"largest_error_keeps_sign_in_both_orders", largest_error_keeps_sign_in_both_orders},
        {"mean_and_peak_to_peak", mean_and_peak_to_peak},
        {"worst_picks_largest_magnitude", worst_picks_largest_magnitude},
        {"settling_index_finds_last_entry", settling_index_finds_last_entry},
        {"pulses_clean_clock", pulses_clean_clock},
        {"pulses_late_tap_keeps_whole_pulses", pulses_late_tap_keeps_whole_pulses},
        {"pulses_counts_close_rise", pulses_counts_close_rise},
        {"pulses_counts_runt", pulses_counts_runt},
        {"pulses_counts_falling_runt", pulses_counts_falling_runt},
        {"pulses_window_limits_count", pulses_window_limits_count},
        {"pulses_rejects_bad_input", pulses_rejects_bad_input},
        {"command_measures_latency", command_measures_latency},
        {"command_measures_falling_latency", command_measures_falling_latency},
        {"command_measures_early_output", command_measures_early_output},
        {"command_reports_settling", command_reports_settling},
        {"command_rejects_empty_window", command_rejects_empty_window},
        {"command_rejects_swapped_vectors", command_rejects_swapped_vectors},
        {"command_reports_bad_input", command_reports_bad_input},
        {"command_lists_crossings", command_lists_crossings},
        {"tool_runs_on_ngspice_case", tool_runs_on_ngspice_case},
        {"command_measures_pulses", command_measures_pulses},
        {"command_rejects_pulses_without_edges", command_rejects_pulses_without_edges},
        {"jitter_white_triangle_gives_known_rms", jitter_white_triangle_gives_known_rms},
        {"jitter_loop_removes_low_offsets", jitter_loop_removes_low_offsets},
        {"jitter_control_node_integrates_through_the_loop", jitter_control_node_integrates_through_the_loop},
        {"jitter_terms_add_in_power", jitter_terms_add_in_power},
        {"jitter_transform_of_a_triangle", jitter_transform_of_a_triangle},
        {"jitter_command_prints_each_source", jitter_command_prints_each_source},
        {"jitter_command_fails_on_bad_input", jitter_command_fails_on_bad_input},
    };

    int passed = 0;
    int failed = 0;
    for (const auto& [name, test] : tests) {
        failed_checks = 0;
        try {
            test();
        } catch (const std::exception& error) {
            ++failed_checks;
            std::cerr << name << ": unexpected exception: " << error.what() << "\n";
        }
        if (failed_checks == 0) {
            ++passed;
        } else {
            ++failed;
            std::cerr << name << ": FAILED\n";
        }
    }

    std::error_code ignored;
    fs::remove_all(scratch, ignored);
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
