// ============================================================================
// params.hpp   Block parameters of one corner
// ============================================================================

#pragma once

#include <array>
#include <iosfwd>
#include <stdexcept>
#include <string>
#include <vector>

namespace colvane::model {

class ModelError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Piecewise-linear table on an increasing abscissa, held flat beyond its ends
class Table {
public:
    Table() = default;
    Table(std::vector<double> x, std::vector<double> y);

    double operator()(double at) const;
    bool empty() const { return x_.empty(); }
    double first_x() const { return x_.front(); }
    double last_x() const { return x_.back(); }

private:
    std::vector<double> x_;
    std::vector<double> y_;
};

// Times in ps, voltages in mV (vdd in V), currents in uA, capacitances in fF.
struct Parameters {
    std::string source;

    double vdd_v = 0.0;
    double freq_lo_mhz = 0.0;
    double freq_hi_mhz = 0.0;
    double vtop_mv = 0.0;
    double rail_lo_trip_mv = 0.0;
    double rail_lo_release_mv = 0.0;
    double rail_hi_trip_mv = 0.0;
    double rail_hi_release_mv = 0.0;

    Table cell_delay_ps;            // against vctrl (mV)
    double t_slow_250_ps = 0.0;
    double t_slow_375_ps = 0.0;
    double t_slow_500_ps = 0.0;

    double t_in_ps = 0.0;
    double t_post_ps = 0.0;
    double t_tap_ps = 0.0;
    double t_gv_ps = 0.0;
    double t_ga_ps = 0.0;

    Table i_up_ua;                  // against vctrl (mV)
    Table i_dn_ua;
    Table i_up_soft_ua;
    Table i_dn_soft_ua;

    double t_reset_ps = 0.0;
    std::array<double, 8> c_code_ff{};

    double vdd_mv() const { return 1000.0 * vdd_v; }
    double t_fixed_ps() const { return t_in_ps + t_post_ps; }
    double t_min_ps() const { return cell_delay_ps(vtop_mv); }
    double t_max_ps() const { return cell_delay_ps(rail_lo_trip_mv + 50.0); }

    // Slowest cell delay that still carries full-swing edges. A duty cycle d
    // shortens the narrower half period, so the line is taken to run at
    // f * 0.5 / min(d, 1 - d).
    double t_slow_ps(double mhz, double duty = 0.5) const;
};

Parameters read_parameters(const std::string& path);
Parameters parse_parameters(std::istream& input, const std::string& source);

}  // namespace colvane::model
