// ============================================================================
// params.hpp   Block parameters of one corner
// ============================================================================

// Line and pump entries of the parameter file
//
//   cell_points          N, points of the 250 MHz table, vctrl falling from
//                        vtop to below the 250 MHz swing limit. Points below
//                        that limit, where the line carries no full-swing
//                        edge at 250 MHz, are taken at 125 MHz. Below the
//                        last point the line is dead: an edge entering a
//                        cell there is lost.
//   cell_vctrl_mv_I      I = 0..N-1
//   cell_delay_ps_I      one cell's delay at 250 MHz at cell_vctrl_mv_I
//   cell_points_500      N5 (1..N), points of the 500 MHz table: the first N5
//                        vctrl points, which lie at or above the 500 MHz
//                        swing limit
//   cell_delay_500_ps_I  one cell's delay at 500 MHz at cell_vctrl_mv_I,
//                        I = 0..N5-1
//   t_in_ps              ref_in to tap 1's crossing less one regular cell at
//                        vtop and 500 MHz, so tap k comes t_in_ps + k cells
//                        after ref_in (line_input drives the first cell
//                        faster than a cell drives the next)
//   pump_vctrl_mv_J      from 300 mV below the rail_lo trip, coarse up to it;
//                        below the first point the currents fall linearly to
//                        zero at 0 V
//   line_lag_ps          time constant of v_lag, a first-order lag of vctrl
//                        (vbp behind vctrl); 0 for none
//   line_instant_fraction
//                        f, 0 to 1: a cell's delay is the table at
//                        f vctrl + (1 - f) v_lag
//   line_gap_gain        g: a cell's delay grows by g times the growth of
//                        the gap since the previous edge at its input, so a
//                        gap longer by x at cell 1 reaches tap k longer by
//                        x (1 + g)^k. Receiver and line_input take none.
//   line_gap_vctrl_mv    vctrl at which g was measured, at 500 MHz. A cell's
//                        output settles through the low half period with a
//                        time constant near its delay d, so the gain at
//                        period T is g exp(1000 / d_g - T / (2 d)), d_g the
//                        500 MHz delay at line_gap_vctrl_mv (times in ps).
//   pump_pulse_gain      k: while the PFD steers them, the pump's currents
//                        are k I(vctrl), the charge of a PFD pulse beyond
//                        the reset overlap over the DC current at the same
//                        vctrl (the idle node's step as the gates move)
//   pump_up_extra_ps     a pulse of width w delivers I(vctrl) (k w + extra);
//   pump_dn_extra_ps     the extra charge is placed at the pulse's end
//   pump_memory_pct      share of each pulse's charge, signed (positive in
//                        the pulse's own direction), that reaches vctrl after
//                        the pulse with time constant pump_memory_tau_ps
//
// A cell's delay at a reference frequency f between 250 and 500 MHz is linear
// in f between the two tables, and held at the nearer table outside that
// span; the duty cycle does not enter. Below the 500 MHz table's last point
// the 500 MHz delay is the 250 MHz delay scaled by the ratio of the two at
// that point.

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
    // Below the first point, linear from it to zero at the origin
    double toward_zero(double at) const;
    bool empty() const { return x_.empty(); }
    double first_x() const { return x_.front(); }
    double last_x() const { return x_.back(); }

private:
    std::vector<double> x_;
    std::vector<double> y_;
};

// Times in ps, voltages in mV (vdd in V), currents in uA, capacitances in fF.
struct Parameters {
    static constexpr double table_lo_mhz = 250.0;
    static constexpr double table_hi_mhz = 500.0;

    std::string source;

    double vdd_v = 0.0;
    double freq_lo_mhz = 0.0;
    double freq_hi_mhz = 0.0;
    double vtop_mv = 0.0;
    double rail_lo_trip_mv = 0.0;
    double rail_lo_release_mv = 0.0;
    double rail_lo_delay_ps = 0.0;
    double rail_hi_trip_mv = 0.0;
    double rail_hi_release_mv = 0.0;

    Table cell_delay_ps;            // 250 MHz, against vctrl (mV)
    Table cell_delay_500_ps;        // 500 MHz, down to its swing limit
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

    // dynamics beyond the static tables
    double line_lag_ps = 0.0;
    double line_instant_fraction = 1.0;
    double line_gap_gain = 0.0;
    double line_gap_vctrl_mv = 0.0;
    double pump_pulse_gain = 1.0;
    double pump_up_extra_ps = 0.0;
    double pump_dn_extra_ps = 0.0;
    double pump_memory_pct = 0.0;
    double pump_memory_tau_ps = 0.0;

    double vdd_mv() const { return 1000.0 * vdd_v; }
    double t_fixed_ps() const { return t_in_ps + t_post_ps; }
    double t_min_ps() const { return cell_delay_ps(vtop_mv); }
    double t_max_ps() const { return cell_delay_ps(rail_lo_trip_mv + 50.0); }

    // One cell's delay with the reference at mhz; infinite where the line is dead
    double cell_delay_at(double mv, double mhz) const;
    double cell_delay_500_at(double mv) const;
    bool line_dead(double mv) const { return mv < cell_delay_ps.first_x(); }

    // Gap gain of a cell whose delay is delay_ps with the reference at mhz
    double gap_gain_at(double delay_ps, double mhz) const;

    double up_current_ua(double mv, bool soft) const;
    double down_current_ua(double mv, bool soft) const;

    // Slowest cell delay that still carries full-swing edges. A duty cycle d
    // shortens the narrower half period, so the line is taken to run at
    // f * 0.5 / min(d, 1 - d).
    double t_slow_ps(double mhz, double duty = 0.5) const;
};

Parameters read_parameters(const std::string& path);
Parameters parse_parameters(std::istream& input, const std::string& source);

}  // namespace colvane::model
