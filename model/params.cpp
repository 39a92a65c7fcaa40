// ============================================================================
// params.cpp   Reader of the corner parameter file
// ============================================================================

#include "params.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <fstream>
#include <istream>
#include <limits>
#include <map>
#include <set>

namespace colvane::model {

// ----------------------------------------------------------------------------
// Table
// ----------------------------------------------------------------------------

Table::Table(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y))
{
    if (x_.empty() || x_.size() != y_.size())
        throw ModelError("a table needs at least one point and equal columns");
    for (std::size_t i = 1; i < x_.size(); ++i)
        if (!(x_[i] > x_[i - 1]))
            throw ModelError("table abscissa does not increase");
}

double Table::operator()(double at) const
{
    if (at <= x_.front())
        return y_.front();
    if (at >= x_.back())
        return y_.back();
    std::size_t upper = static_cast<std::size_t>(std::upper_bound(x_.begin(), x_.end(), at) - x_.begin());
    std::size_t lower = upper - 1;
    double fraction = (at - x_[lower]) / (x_[upper] - x_[lower]);
    return y_[lower] + fraction * (y_[upper] - y_[lower]);
}

double Table::toward_zero(double at) const
{
    if (at >= x_.front() || x_.front() <= 0.0)
        return (*this)(at);
    return y_.front() * std::max(at, 0.0) / x_.front();
}

// ----------------------------------------------------------------------------
// Line and pump
// ----------------------------------------------------------------------------

double Parameters::cell_delay_500_at(double mv) const
{
    double low = cell_delay_500_ps.first_x();
    if (mv >= low)
        return cell_delay_500_ps(mv);
    return cell_delay_ps(mv) * cell_delay_500_ps(low) / cell_delay_ps(low);
}

double Parameters::cell_delay_at(double mv, double mhz) const
{
    if (line_dead(mv))
        return std::numeric_limits<double>::infinity();
    double share = std::clamp((mhz - table_lo_mhz) / (table_hi_mhz - table_lo_mhz), 0.0, 1.0);
    return (1.0 - share) * cell_delay_ps(mv) + share * cell_delay_500_at(mv);
}

double Parameters::gap_gain_at(double delay_ps, double mhz) const
{
    if (line_gap_gain == 0.0)
        return 0.0;
    double reference_ps = cell_delay_at(line_gap_vctrl_mv, table_hi_mhz);
    if (!std::isfinite(reference_ps) || !(reference_ps > 0.0) || !(delay_ps > 0.0))
        return 0.0;
    double half_period_ps = 0.5e6 / mhz;
    double reference_half_ps = 0.5e6 / table_hi_mhz;
    return line_gap_gain * std::exp(reference_half_ps / reference_ps - half_period_ps / delay_ps);
}

double Parameters::up_current_ua(double mv, bool soft) const
{
    return soft ? i_up_soft_ua.toward_zero(mv) : i_up_ua.toward_zero(mv);
}

double Parameters::down_current_ua(double mv, bool soft) const
{
    return soft ? i_dn_soft_ua.toward_zero(mv) : i_dn_ua.toward_zero(mv);
}

double Parameters::t_slow_ps(double mhz, double duty) const
{
    double narrow = std::min(duty, 1.0 - duty);
    double f = mhz * 0.5 / narrow;

    // linear through the three corners' points, extended beyond them
    double slope;
    double base;
    double from;
    if (f <= 375.0) {
        slope = (t_slow_375_ps - t_slow_250_ps) / 125.0;
        base = t_slow_250_ps;
        from = 250.0;
    } else {
        slope = (t_slow_500_ps - t_slow_375_ps) / 125.0;
        base = t_slow_375_ps;
        from = 375.0;
    }
    return std::max(0.0, base + slope * (f - from));
}

// ----------------------------------------------------------------------------
// Reader
// ----------------------------------------------------------------------------

namespace {

std::string trim(const std::string& text)
{
    std::size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    std::size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool to_number(const std::string& text, double& value)
{
    const char* first = text.data();
    const char* last = first + text.size();
    if (first != last && *first == '+')
        ++first;
    auto [end, code] = std::from_chars(first, last, value);
    return code == std::errc() && end == last && std::isfinite(value);
}

bool valid_name(const std::string& name)
{
    if (name.empty())
        return false;
    for (char c : name)
        if (!(std::islower(static_cast<unsigned char>(c)) || std::isdigit(static_cast<unsigned char>(c)) || c == '_'))
            return false;
    return true;
}

struct Entry {
    double value;
    std::size_t line;
};

class Entries {
public:
    explicit Entries(std::string source) : source_(std::move(source)) {}

    void add(const std::string& name, double value, std::size_t line)
    {
        auto [found, fresh] = entries_.emplace(name, Entry{value, line});
        if (!fresh)
            fail(line, "'" + name + "' given twice (first on line " + std::to_string(found->second.line) + ")");
    }

    double take(const std::string& name)
    {
        auto found = entries_.find(name);
        if (found == entries_.end())
            throw ModelError(source_ + ": missing '" + name + "'");
        used_.insert(name);
        return found->second.value;
    }

    double positive(const std::string& name)
    {
        double value = take(name);
        if (!(value > 0.0))
            fail(line_of(name), "'" + name + "' must be positive");
        return value;
    }

    double at_least_zero(const std::string& name)
    {
        double value = take(name);
        if (value < 0.0)
            fail(line_of(name), "'" + name + "' must not be negative");
        return value;
    }

    std::size_t count(const std::string& name, std::size_t low = 2, std::size_t high = 1000)
    {
        double value = take(name);
        if (value < static_cast<double>(low) || value > static_cast<double>(high) || value != std::floor(value))
            fail(line_of(name), "'" + name + "' must be a whole number from " + std::to_string(low) + " to " +
                                    std::to_string(high));
        return static_cast<std::size_t>(value);
    }

    std::size_t line_of(const std::string& name) const { return entries_.at(name).line; }

    void check_all_used() const
    {
        for (const auto& [name, entry] : entries_)
            if (used_.count(name) == 0)
                fail(entry.line, "unknown name '" + name + "'");
    }

    [[noreturn]] void fail(std::size_t line, const std::string& message) const
    {
        throw ModelError(source_ + ":" + std::to_string(line) + ": " + message);
    }

    const std::string& source() const { return source_; }

private:
    std::string source_;
    std::map<std::string, Entry> entries_;
    std::set<std::string> used_;
};

// Entries prefix_0 .. prefix_(n-1) of one column
std::vector<double> column(Entries& entries, const std::string& prefix, std::size_t points)
{
    std::vector<double> values;
    for (std::size_t i = 0; i < points; ++i)
        values.push_back(entries.take(prefix + "_" + std::to_string(i)));
    return values;
}

void check_order(Entries& entries, const std::string& prefix, const std::vector<double>& values,
                 bool rising)
{
    for (std::size_t i = 1; i < values.size(); ++i) {
        bool ordered = rising ? values[i] > values[i - 1] : values[i] < values[i - 1];
        if (!ordered) {
            std::string name = prefix + "_" + std::to_string(i);
            entries.fail(entries.line_of(name), "'" + name + "' is out of order (the column must " +
                         (rising ? "rise" : "fall") + ")");
        }
    }
}

void check_column(Entries& entries, const std::string& prefix, const std::vector<double>& values,
                  bool strictly_positive)
{
    for (std::size_t i = 0; i < values.size(); ++i) {
        bool good = strictly_positive ? values[i] > 0.0 : values[i] >= 0.0;
        if (!good) {
            std::string name = prefix + "_" + std::to_string(i);
            entries.fail(entries.line_of(name), "'" + name + "' must be " +
                         (strictly_positive ? "positive" : "at least zero"));
        }
    }
}

}  // namespace

Parameters parse_parameters(std::istream& input, const std::string& source)
{
    Entries entries(source);
    std::string line;
    std::size_t number = 0;

    // name = value lines
    while (std::getline(input, line)) {
        ++number;
        std::string text = trim(line.substr(0, line.find('#')));
        if (text.empty())
            continue;
        std::size_t equals = text.find('=');
        if (equals == std::string::npos || text.find('=', equals + 1) != std::string::npos)
            entries.fail(number, "expected 'name = value', got '" + text + "'");
        std::string name = trim(text.substr(0, equals));
        std::string value_text = trim(text.substr(equals + 1));
        if (!valid_name(name))
            entries.fail(number, "bad name '" + name + "'");
        double value;
        if (!to_number(value_text, value))
            entries.fail(number, "'" + name + "' is not a number: '" + value_text + "'");
        entries.add(name, value, number);
    }
    if (input.bad())
        throw ModelError(source + ": read error");
    if (number == 0)
        throw ModelError(source + ": empty file");

    Parameters p;
    p.source = source;

    // supply, range and rails
    p.vdd_v = entries.positive("vdd_v");
    p.freq_lo_mhz = entries.positive("freq_lo_mhz");
    p.freq_hi_mhz = entries.positive("freq_hi_mhz");
    p.vtop_mv = entries.positive("vtop_mv");
    p.rail_lo_trip_mv = entries.positive("rail_lo_trip_mv");
    p.rail_lo_release_mv = entries.positive("rail_lo_release_mv");
    p.rail_lo_delay_ps = entries.positive("rail_lo_delay_ps");
    p.rail_hi_trip_mv = entries.positive("rail_hi_trip_mv");
    p.rail_hi_release_mv = entries.positive("rail_hi_release_mv");

    // line
    std::size_t cells = entries.count("cell_points");
    std::vector<double> cell_vctrl = column(entries, "cell_vctrl_mv", cells);
    std::vector<double> cell_delay = column(entries, "cell_delay_ps", cells);
    check_order(entries, "cell_vctrl_mv", cell_vctrl, false);
    check_column(entries, "cell_delay_ps", cell_delay, true);
    std::size_t cells_500 = entries.count("cell_points_500", 1, cells);
    std::vector<double> cell_delay_500 = column(entries, "cell_delay_500_ps", cells_500);
    check_column(entries, "cell_delay_500_ps", cell_delay_500, true);
    p.t_slow_250_ps = entries.positive("t_slow_250_ps");
    p.t_slow_375_ps = entries.positive("t_slow_375_ps");
    p.t_slow_500_ps = entries.positive("t_slow_500_ps");

    // fixed paths and guards
    p.t_in_ps = entries.at_least_zero("t_in_ps");
    p.t_post_ps = entries.at_least_zero("t_post_ps");
    p.t_tap_ps = entries.take("t_tap_ps");
    p.t_gv_ps = entries.at_least_zero("t_gv_ps");
    p.t_ga_ps = entries.at_least_zero("t_ga_ps");

    // pump
    std::size_t pumps = entries.count("pump_points");
    std::vector<double> pump_vctrl = column(entries, "pump_vctrl_mv", pumps);
    check_order(entries, "pump_vctrl_mv", pump_vctrl, true);
    if (pump_vctrl.front() < 0.0)
        entries.fail(entries.line_of("pump_vctrl_mv_0"), "'pump_vctrl_mv_0' must not be negative");
    const char* const currents[] = {"i_up_ua", "i_dn_ua", "i_up_soft_ua", "i_dn_soft_ua"};
    std::vector<std::vector<double>> current;
    for (const char* name : currents) {
        current.push_back(column(entries, name, pumps));
        check_column(entries, name, current.back(), false);
    }
    p.t_reset_ps = entries.positive("t_reset_ps");
    for (std::size_t code = 0; code < p.c_code_ff.size(); ++code)
        p.c_code_ff[code] = entries.positive("c_code_ff_" + std::to_string(code));

    // line dynamics, pump extra charge and memory
    p.line_lag_ps = entries.at_least_zero("line_lag_ps");
    p.line_instant_fraction = entries.take("line_instant_fraction");
    p.line_gap_gain = entries.take("line_gap_gain");
    p.line_gap_vctrl_mv = entries.positive("line_gap_vctrl_mv");
    p.pump_pulse_gain = entries.positive("pump_pulse_gain");
    p.pump_up_extra_ps = entries.take("pump_up_extra_ps");
    p.pump_dn_extra_ps = entries.take("pump_dn_extra_ps");
    p.pump_memory_pct = entries.take("pump_memory_pct");
    p.pump_memory_tau_ps = entries.at_least_zero("pump_memory_tau_ps");
    if (!(p.line_instant_fraction >= 0.0 && p.line_instant_fraction <= 1.0))
        entries.fail(entries.line_of("line_instant_fraction"), "'line_instant_fraction' must lie between 0 and 1");
    if (!(std::fabs(p.line_gap_gain) < 1.0))
        entries.fail(entries.line_of("line_gap_gain"), "'line_gap_gain' must lie between -1 and 1");
    if (!(p.pump_pulse_gain >= 0.2 && p.pump_pulse_gain <= 1.5))
        entries.fail(entries.line_of("pump_pulse_gain"), "'pump_pulse_gain' must lie between 0.2 and 1.5");
    if (!(std::fabs(p.pump_memory_pct) < 100.0))
        entries.fail(entries.line_of("pump_memory_pct"), "'pump_memory_pct' must lie between -100 and 100");
    if (p.pump_memory_pct != 0.0 && !(p.pump_memory_tau_ps > 0.0))
        entries.fail(entries.line_of("pump_memory_tau_ps"),
                     "'pump_memory_tau_ps' must be positive when 'pump_memory_pct' is not zero");

    entries.check_all_used();

    // Tables are kept on rising vctrl.
    std::vector<double> vctrl_500(cell_vctrl.begin(), cell_vctrl.begin() + static_cast<long>(cells_500));
    std::reverse(vctrl_500.begin(), vctrl_500.end());
    std::reverse(cell_delay_500.begin(), cell_delay_500.end());
    std::reverse(cell_vctrl.begin(), cell_vctrl.end());
    std::reverse(cell_delay.begin(), cell_delay.end());
    p.cell_delay_ps = Table(cell_vctrl, cell_delay);
    p.cell_delay_500_ps = Table(vctrl_500, cell_delay_500);
    p.i_up_ua = Table(pump_vctrl, current[0]);
    p.i_dn_ua = Table(pump_vctrl, current[1]);
    p.i_up_soft_ua = Table(pump_vctrl, current[2]);
    p.i_dn_soft_ua = Table(pump_vctrl, current[3]);

    // consistency
    auto require = [&](bool good, const std::string& message) {
        if (!good)
            throw ModelError(source + ": " + message);
    };
    require(p.freq_lo_mhz < p.freq_hi_mhz, "freq_lo_mhz must lie below freq_hi_mhz");
    require(p.vtop_mv < p.vdd_mv(), "vtop_mv must lie below vdd");
    require(p.rail_lo_trip_mv < p.rail_lo_release_mv, "rail_lo_trip_mv must lie below rail_lo_release_mv");
    require(p.rail_hi_release_mv < p.rail_hi_trip_mv, "rail_hi_release_mv must lie below rail_hi_trip_mv");
    require(p.rail_lo_release_mv < p.vtop_mv, "rail_lo_release_mv must lie below vtop_mv");
    return p;
}

Parameters read_parameters(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw ModelError(path + ": cannot open");
    return parse_parameters(input, path);
}

}  // namespace colvane::model
