// ============================================================================
// measure.cpp   Waveform reader, crossings and latency statistics
// ============================================================================

#include "measure.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <charconv>
#include <cmath>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <istream>
#include <limits>
#include <sstream>

namespace colvane {

namespace {

std::string lower(const std::string& text)
{
    std::string result = text;
    for (char& c : result)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return result;
}

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::size_t position = 0;
    const char* blanks = " \t\r";

    while (true) {
        std::size_t start = line.find_first_not_of(blanks, position);
        if (start == std::string::npos)
            break;
        std::size_t end = line.find_first_of(blanks, start);
        if (end == std::string::npos)
            end = line.size();
        fields.push_back(line.substr(start, end - start));
        position = end;
    }
    return fields;
}

bool to_number(const std::string& text, double& value)
{
    const char* first = text.data();
    const char* last = first + text.size();

    // from_chars takes no leading plus sign
    if (first != last && *first == '+')
        ++first;
    auto [end, code] = std::from_chars(first, last, value);
    return code == std::errc() && end == last && std::isfinite(value);
}

[[noreturn]] void fail_at(const std::string& source, std::size_t line,
                          const std::string& message)
{
    throw MeasureError(source + ":" + std::to_string(line) + ": " + message);
}

std::string format_value(double value)
{
    std::ostringstream text;
    text.precision(12);
    text << value;
    return text.str();
}

}  // namespace

// ----------------------------------------------------------------------------
// Waveform data
// ----------------------------------------------------------------------------

std::size_t Waveform::rows() const
{
    return columns.empty() ? 0 : columns.front().size();
}

const std::vector<double>& Waveform::time() const
{
    if (columns.empty())
        throw MeasureError(source + ": no time column");
    return columns.front();
}

namespace {

// Exact name first, then any case, then the node voltage v(name)
std::size_t find_column(const Waveform& waveform, const std::string& name)
{
    for (std::size_t i = 0; i < waveform.names.size(); ++i)
        if (waveform.names[i] == name)
            return i;

    std::string wanted = lower(name);
    std::string node = "v(" + wanted + ")";
    for (std::size_t i = 0; i < waveform.names.size(); ++i)
        if (lower(waveform.names[i]) == wanted)
            return i;
    for (std::size_t i = 0; i < waveform.names.size(); ++i)
        if (lower(waveform.names[i]) == node)
            return i;
    return waveform.names.size();
}

}  // namespace

bool Waveform::has(const std::string& name) const
{
    return find_column(*this, name) < names.size();
}

const std::vector<double>& Waveform::vector(const std::string& name) const
{
    std::size_t index = find_column(*this, name);
    if (index >= names.size()) {
        std::string known;
        for (const std::string& n : names)
            known += " " + n;
        throw MeasureError(source + ": no vector '" + name + "' (vectors:" + known + ")");
    }
    return columns[index];
}

// ----------------------------------------------------------------------------
// Reader
// ----------------------------------------------------------------------------

Waveform parse_wrdata(std::istream& input, const std::string& source)
{
    Waveform waveform;
    waveform.source = source;

    std::string line;
    std::size_t number = 0;
    bool header = false;

    while (std::getline(input, line)) {
        ++number;
        std::vector<std::string> fields = split(line);
        if (fields.empty())
            continue;

        // header line
        if (!header) {
            double probe;
            if (to_number(fields.front(), probe))
                fail_at(source, number,
                        "missing header line of vector names (set wr_vecnames)");
            if (fields.size() < 2)
                fail_at(source, number, "header names no vector after the scale");
            for (std::size_t i = 0; i < fields.size(); ++i)
                for (std::size_t j = 0; j < i; ++j)
                    if (lower(fields[i]) == lower(fields[j]))
                        fail_at(source, number, "vector '" + fields[i] +
                                "' appears twice (written without set wr_singlescale?)");
            waveform.names = fields;
            waveform.columns.resize(fields.size());
            header = true;
            continue;
        }

        // data row
        if (fields.size() != waveform.names.size())
            fail_at(source, number, "row has " + std::to_string(fields.size()) +
                    " columns, header has " + std::to_string(waveform.names.size()));

        for (std::size_t i = 0; i < fields.size(); ++i) {
            double value;
            if (!to_number(fields[i], value))
                fail_at(source, number, "column " + std::to_string(i + 1) + " ('" +
                        waveform.names[i] + "') is not a number: '" + fields[i] + "'");
            waveform.columns[i].push_back(value);
        }

        const std::vector<double>& time = waveform.columns.front();
        std::size_t last = time.size() - 1;
        if (last > 0 && !(time[last] > time[last - 1]))
            fail_at(source, number, waveform.names.front() + " " + format_value(time[last]) +
                    " does not increase on " + format_value(time[last - 1]));
    }

    if (input.bad())
        throw MeasureError(source + ": read error");
    if (number == 0 || !header)
        throw MeasureError(source + ": empty file");
    if (waveform.rows() == 0)
        fail_at(source, number, "no data rows after the header");
    return waveform;
}

Waveform read_wrdata(const std::string& path)
{
    std::error_code code;
    if (std::filesystem::is_directory(path, code))
        throw MeasureError(path + ": is a directory");

    std::ifstream input(path);
    if (!input)
        throw MeasureError(path + ": cannot open (" + std::strerror(errno) + ")");
    return parse_wrdata(input, path);
}

double parse_number(const std::string& text)
{
    double value;
    if (!to_number(text, value))
        throw MeasureError("not a number: '" + text + "'");
    return value;
}

// ----------------------------------------------------------------------------
// Threshold crossings
// ----------------------------------------------------------------------------

Edge parse_edge(const std::string& text)
{
    if (text == "rise")
        return Edge::rise;
    if (text == "fall")
        return Edge::fall;
    throw MeasureError("edge must be rise or fall, not '" + text + "'");
}

const char* edge_name(Edge edge)
{
    return edge == Edge::rise ? "rise" : "fall";
}

std::vector<double> crossings(const std::vector<double>& time,
                              const std::vector<double>& value,
                              double threshold, Edge edge, double hysteresis)
{
    if (time.size() != value.size())
        throw MeasureError("crossings: " + std::to_string(time.size()) + " times but " +
                           std::to_string(value.size()) + " values");
    if (!std::isfinite(threshold) || !std::isfinite(hysteresis) || hysteresis < 0.0)
        throw MeasureError("crossings: threshold must be finite and hysteresis at least 0");

    std::vector<double> result;
    bool rise = edge == Edge::rise;
    double arm_level = rise ? threshold - hysteresis : threshold + hysteresis;
    bool armed = false;

    for (std::size_t i = 0; i < value.size(); ++i) {
        if (i > 0 && !(time[i] > time[i - 1]))
            throw MeasureError("crossings: time does not increase at sample " +
                               std::to_string(i));

        double v = value[i];
        bool fired = rise ? v >= threshold : v < threshold;

        // interpolate inside the sample step that crosses
        if (armed && fired) {
            double v0 = value[i - 1];
            double fraction = (threshold - v0) / (v - v0);
            result.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
            armed = false;
        }

        if (rise ? v < arm_level : v >= arm_level)
            armed = true;
    }
    return result;
}

std::vector<double> in_window(const std::vector<double>& times, double from, double to)
{
    std::vector<double> result;
    for (double t : times)
        if (t >= from && t <= to)
            result.push_back(t);
    return result;
}

// ----------------------------------------------------------------------------
// Edge pairing and statistics
// ----------------------------------------------------------------------------

std::vector<double> latencies(const std::vector<double>& reference,
                              const std::vector<double>& output)
{
    if (output.size() > reference.size())
        throw MeasureError("latencies: " + std::to_string(output.size()) +
                           " output edges but only " + std::to_string(reference.size()) +
                           " reference edges");

    std::vector<double> result;
    for (std::size_t j = 0; j < output.size(); ++j) {
        double latency = output[j] - reference[j];
        if (!(latency > 0.0))
            throw MeasureError("latencies: output edge " + std::to_string(j) + " at " +
                               format_value(output[j]) + " does not follow its reference edge at " +
                               format_value(reference[j]));
        result.push_back(latency);
    }
    return result;
}

long whole_periods(double latency, double period)
{
    if (!(period > 0.0) || !std::isfinite(period))
        throw MeasureError("period must be positive, not " + format_value(period));
    return std::lround(latency / period);
}

double mean(const std::vector<double>& series)
{
    if (series.empty())
        throw MeasureError("mean of an empty series");
    double sum = 0.0;
    for (double x : series)
        sum += x;
    return sum / static_cast<double>(series.size());
}

// One whole-period count for the window, taken from the mean, so that an
// error near half a period is not split between two counts.
double static_phase_error(const std::vector<double>& latency, double period)
{
    double average = mean(latency);
    return average - static_cast<double>(whole_periods(average, period)) * period;
}

double largest_error(const std::vector<double>& latency, double period)
{
    double periods = static_cast<double>(whole_periods(mean(latency), period)) * period;
    double largest = 0.0;
    for (double x : latency)
        if (std::fabs(x - periods) > std::fabs(largest))
            largest = x - periods;
    return largest;
}

double peak_to_peak(const std::vector<double>& series)
{
    if (series.empty())
        throw MeasureError("peak-to-peak of an empty series");
    auto [low, high] = std::minmax_element(series.begin(), series.end());
    return *high - *low;
}

Worst worst(const std::vector<double>& series)
{
    if (series.empty())
        throw MeasureError("worst of an empty series");
    Worst result{series[0], 0};
    for (std::size_t i = 1; i < series.size(); ++i)
        if (std::fabs(series[i]) > std::fabs(result.value))
            result = Worst{series[i], i};
    return result;
}

std::size_t settling_index(const std::vector<double>& series, double band)
{
    if (series.empty())
        throw MeasureError("settling of an empty series");
    if (!(band >= 0.0))
        throw MeasureError("settling band must be at least 0");

    double final_value = series.back();
    std::size_t index = series.size() - 1;
    while (index > 0 && std::fabs(series[index - 1] - final_value) <= band)
        --index;
    return index;
}

// ----------------------------------------------------------------------------
// Pulses through a tap change
// ----------------------------------------------------------------------------

PulseReport pulses(const std::vector<double>& time, const std::vector<double>& value,
                   const PulseLevels& levels, double period, double close_fraction,
                   double from, double to)
{
    if (!(levels.low < levels.threshold && levels.threshold < levels.high))
        throw MeasureError("pulses: levels must rise from low through threshold to high");
    if (!(period > 0.0) || !(close_fraction >= 0.0))
        throw MeasureError("pulses: period must be positive and the close fraction at least 0");
    if (!(from < to))
        throw MeasureError("pulses: the window must start before it ends");

    // every crossing, each with the first sample after it
    std::vector<double> rise_times = crossings(time, value, levels.threshold, Edge::rise);
    std::vector<double> fall_times = crossings(time, value, levels.threshold, Edge::fall);
    struct Crossing {
        double time;
        bool rise;
        bool runt;
    };
    std::vector<Crossing> all;
    for (double t : rise_times)
        all.push_back({t, true, false});
    for (double t : fall_times)
        all.push_back({t, false, false});
    std::sort(all.begin(), all.end(),
              [](const Crossing& a, const Crossing& b) { return a.time < b.time; });

    // far level reached before the next crossing; the last one is given the
    // benefit of the end of the record
    std::size_t sample = 0;
    for (std::size_t i = 0; i < all.size(); ++i) {
        double next = i + 1 < all.size() ? all[i + 1].time
                                         : std::numeric_limits<double>::infinity();
        while (sample < time.size() && time[sample] <= all[i].time)
            ++sample;
        bool reached = false;
        for (std::size_t j = sample; j < time.size() && time[j] < next; ++j) {
            if (all[i].rise ? value[j] >= levels.high : value[j] <= levels.low) {
                reached = true;
                break;
            }
        }
        all[i].runt = !reached && i + 1 < all.size();
    }

    PulseReport report;
    report.shortest_high = std::numeric_limits<double>::infinity();
    report.shortest_low = std::numeric_limits<double>::infinity();
    double last_rise = -std::numeric_limits<double>::infinity();
    const Crossing* previous = nullptr;
    bool returning = false;

    for (const Crossing& crossing : all) {
        bool inside = crossing.time >= from && crossing.time <= to;
        bool edge = !crossing.runt && !returning;
        if (inside) {
            if (crossing.runt && !returning)
                ++report.runts;
            else if (edge && crossing.rise)
                ++report.rises;
            else if (edge)
                ++report.falls;
            if (crossing.rise && edge && crossing.time - last_rise < close_fraction * period)
                ++report.close_rises;
            if (previous != nullptr) {
                double width = crossing.time - previous->time;
                double& shortest = previous->rise ? report.shortest_high : report.shortest_low;
                shortest = std::min(shortest, width);
            }
            previous = &crossing;
        }
        if (crossing.rise && edge)
            last_rise = crossing.time;
        returning = crossing.runt && !returning;
    }
    return report;
}

}  // namespace colvane
