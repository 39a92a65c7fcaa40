// ============================================================================
// model_test.cpp   Unit tests of the loop model and tool
// ============================================================================

#include "command.hpp"
#include "replay.hpp"
#include "runs.hpp"

#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <initializer_list>
#include <iostream>
#include <map>
#include <regex>
#include <sstream>

using namespace colvane::model;
namespace fs = std::filesystem;

// ============================================================================
// Harness
// ============================================================================

namespace {

int failed_checks = 0;
fs::path scratch;
fs::path cases = "tests/cases/model";
std::string tool = "build/bin/colvane-model";

void report(bool ok, const std::string& text, const char* file, int line)
{
    if (ok)
        return;
    ++failed_checks;
    std::cerr << file << ":" << line << ": check failed: " << text << "\n";
}

void check_near(double actual, double expected, double tolerance, const char* text, const char* file, int line)
{
    std::ostringstream message;
    message.precision(12);
    message << text << " is " << actual << ", expected " << expected << " +- " << tolerance;
    report(std::fabs(actual - expected) <= tolerance, message.str(), file, line);
}

void check_throws(const std::function<void()>& statement, std::initializer_list<const char*> fragments,
                  const char* text, const char* file, int line)
{
    try {
        statement();
    } catch (const ModelError& error) {
        std::string message = error.what();
        for (const char* fragment : fragments)
            report(message.find(fragment) != std::string::npos,
                   std::string(text) + " message '" + message + "' lacks '" + fragment + "'", file, line);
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
// Parameter sets and a held stand-in for the logic
// ============================================================================

namespace {

constexpr double pi = 3.14159265358979323846;

std::string read_text(const fs::path& path)
{
    std::ifstream input(path);
    std::stringstream text;
    text << input.rdbuf();
    return text.str();
}

std::string linear_text()
{
    return read_text(cases / "linear.txt");
}

std::string two_tables_text()
{
    return read_text(cases / "two_tables.txt");
}

Parameters parse(const std::string& text)
{
    std::istringstream input(text);
    return parse_parameters(input, "case");
}

// Replaces the value of every line whose name matches pattern.
std::string with_values(const std::string& text, const std::string& pattern,
                        const std::function<double(double)>& change)
{
    std::regex line("^(" + pattern + ") *= *([-0-9.eE+]+)$");
    std::istringstream input(text);
    std::string result;
    for (std::string row; std::getline(input, row);) {
        std::smatch match;
        if (std::regex_match(row, match, line)) {
            std::ostringstream value;
            value.precision(12);
            value << change(std::stod(match[2].str()));
            row = match[1].str() + " = " + value.str();
        }
        result += row + "\n";
    }
    return result;
}

std::string without_line(const std::string& text, const std::string& name)
{
    std::istringstream input(text);
    std::string result;
    for (std::string row; std::getline(input, row);)
        if (row.rfind(name + " ", 0) != 0 && row.rfind(name + "=", 0) != 0)
            result += row + "\n";
    return result;
}

// SETUP-like outputs until the given clk_div8 rising edge, RELEASE-like after
class HeldLogic : public Logic {
public:
    HeldLogic(int tap, int code, bool soft, int release_edge, bool arm = false, bool pump = true)
        : release_edge_(release_edge)
    {
        setup_.setupb = false;
        setup_.startb = false;
        setup_.soft = true;
        setup_.arm = arm;
        setup_.sel = static_cast<std::uint8_t>(1u << (tap - 3));
        setup_.cap = static_cast<std::uint8_t>(code);
        setup_.tap = static_cast<std::uint8_t>(tap);
        setup_.pready = true;
        release_ = setup_;
        release_.setupb = true;
        release_.startb = pump;
        release_.soft = soft;
        release_.state = 3;
    }

    LogicOutputs evaluate(const LogicInputs& inputs) override
    {
        if (inputs.clk_div8 && !clock_)
            ++edges_;
        clock_ = inputs.clk_div8;
        return edges_ >= release_edge_ ? release_ : setup_;
    }

private:
    int release_edge_;
    int edges_ = 0;
    bool clock_ = false;
    LogicOutputs setup_;
    LogicOutputs release_;
};

LogicFactory held(int tap, int code, bool soft = false, int release_edge = 2)
{
    return [=] { return std::make_unique<HeldLogic>(tap, code, soft, release_edge); };
}

// Linear set at tap 6: latency 900 + 6 d, d = 150 + 0.5 (1450 - vctrl)
constexpr double linear_lock_mv = 1450.0 - (2000.0 - 900.0 - 6.0 * 150.0) / 6.0 / 0.5;

double linear_beta(int tap, int code, double current_ua = 100.0)
{
    return tap * 0.5 * current_ua / (500.0 + 100.0 * code);
}

// Linear loop at 500 MHz, tap 6, code 3, settled from vtop
std::unique_ptr<Loop> settled_linear(const Parameters& parameters)
{
    auto loop = std::make_unique<Loop>(parameters, held(6, 3)(), 500.0);
    loop->release_reset();
    loop->run_cycles(140);
    return loop;
}

// Per-cycle ratios of the first responses to a 20 ps phase step
bool settles_by(const std::vector<double>& error, double expected_ratio, double tolerance)
{
    for (std::size_t n = 0; n + 1 < 6 && n + 1 < error.size(); ++n)
        if (std::fabs(error[n + 1] / error[n] - expected_ratio) > tolerance)
            return false;
    return true;
}

int run_tool(const std::vector<std::string>& arguments, std::string& output)
{
    fs::path out = scratch / "tool.out";
    std::string command = tool;
    for (const std::string& argument : arguments)
        command += " '" + argument + "'";
    command += " > '" + out.string() + "' 2>&1";
    int status = std::system(command.c_str());
    output = read_text(out);
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

std::map<std::string, double> figures(const std::string& text)
{
    std::map<std::string, double> result;
    std::regex line("^([a-z0-9_]+) = ([-0-9.eE+]+)$");
    std::istringstream input(text);
    for (std::string row; std::getline(input, row);) {
        std::smatch match;
        if (std::regex_match(row, match, line))
            result[match[1].str()] = std::stod(match[2].str());
    }
    return result;
}

}  // namespace

// ============================================================================
// Parameter file
// ============================================================================

namespace {

void reader_parses_typical_set()
{
    Parameters p = read_parameters((cases / "typical.txt").string());
    CHECK_NEAR(p.vdd_v, 1.8, 1e-12);
    CHECK_NEAR(p.t_min_ps(), 157.0, 1e-9);
    CHECK_NEAR(p.t_fixed_ps(), 860.0, 1e-9);
    CHECK_NEAR(p.t_max_ps(), 12.69556 + 115523.84 / (930.0 - 648.4436), 1.5);
    CHECK_NEAR(p.c_code_ff[3], 614.0, 1e-9);
    CHECK_NEAR(p.i_dn_ua(1250.0), 115.0, 1e-9);
    CHECK_NEAR(p.i_up_ua(1550.0), 104.0, 1e-9);
    CHECK_NEAR(p.i_up_soft_ua(1550.0), 26.0, 1e-9);
}

void table_interpolates_and_holds_ends()
{
    Parameters p = parse(linear_text());
    CHECK_NEAR(p.cell_delay_ps(1450.0), 150.0, 1e-9);
    CHECK_NEAR(p.cell_delay_ps(1000.0), 375.0, 1e-9);
    CHECK_NEAR(p.cell_delay_ps(1700.0), 150.0, 1e-9);
    CHECK_NEAR(p.cell_delay_ps(100.0), 675.0, 1e-9);
    CHECK_NEAR(p.t_max_ps(), 150.0 + 0.5 * (1450.0 - 450.0), 1e-9);
}

void t_slow_follows_frequency_and_duty()
{
    Parameters p = parse(linear_text());
    CHECK_NEAR(p.t_slow_ps(250.0), 1000.0, 1e-9);
    CHECK_NEAR(p.t_slow_ps(312.5), 950.0, 1e-9);
    CHECK_NEAR(p.t_slow_ps(500.0), 800.0, 1e-9);
    CHECK_NEAR(p.t_slow_ps(625.0), 700.0, 1e-9);
    // 40 % duty at 400 MHz runs the line as 500 MHz, and 60 % likewise
    CHECK_NEAR(p.t_slow_ps(400.0, 0.4), 800.0, 1e-9);
    CHECK_NEAR(p.t_slow_ps(400.0, 0.6), 800.0, 1e-9);
}

void reader_rejects_missing_entry()
{
    std::string text = without_line(linear_text(), "t_gv_ps");
    CHECK_THROWS(parse(text), "missing 't_gv_ps'");
    text = without_line(linear_text(), "cell_delay_ps_1");
    CHECK_THROWS(parse(text), "missing 'cell_delay_ps_1'");
    text = without_line(linear_text(), "c_code_ff_7");
    CHECK_THROWS(parse(text), "missing 'c_code_ff_7'");
}

void reader_rejects_duplicate_entry()
{
    CHECK_THROWS(parse(linear_text() + "t_in_ps = 500\n"), "'t_in_ps' given twice");
}

void reader_rejects_garbled_lines()
{
    CHECK_THROWS(parse(linear_text() + "t_extra_ps = 5\n"), "unknown name 't_extra_ps'");
    CHECK_THROWS(parse(with_values(linear_text(), "t_post_ps", [](double) { return 0.0; }) + "junk\n"),
                 "expected 'name = value'");
    std::string text = linear_text();
    text.replace(text.find("t_reset_ps         = 200"), 24, "t_reset_ps = 2O0");
    CHECK_THROWS(parse(text), "'t_reset_ps' is not a number");
    CHECK_THROWS(parse(linear_text() + "cell_vctrl_mv_2 = 300\n"), "unknown name 'cell_vctrl_mv_2'");
    CHECK_THROWS(parse(with_values(linear_text(), "c_code_ff_2", [](double) { return -1.0; })),
                 "'c_code_ff_2' must be positive");
    CHECK_THROWS(parse(""), "empty file");
    CHECK_THROWS(read_parameters((scratch / "none.txt").string()), "cannot open");
}

void reader_checks_500_mhz_table()
{
    Parameters p = parse(two_tables_text());
    CHECK_NEAR(p.cell_delay_500_ps(1450.0), 140.0, 1e-9);
    CHECK_NEAR(p.cell_delay_500_ps(1350.0), 185.0, 1e-9);
    CHECK_NEAR(p.cell_delay_500_ps.first_x(), 1250.0, 1e-9);

    std::string text = two_tables_text();
    CHECK_THROWS(parse(without_line(text, "cell_points_500")), "missing 'cell_points_500'");
    CHECK_THROWS(parse(without_line(text, "cell_delay_500_ps_1")), "missing 'cell_delay_500_ps_1'");
    CHECK_THROWS(parse(text + "cell_delay_500_ps_2 = 300\n"), "unknown name 'cell_delay_500_ps_2'");
    CHECK_THROWS(parse(text + "cell_delay_500_ps_0 = 140\n"), "'cell_delay_500_ps_0' given twice");
    CHECK_THROWS(parse(with_values(text, "cell_points_500", [](double) { return 5.0; })),
                 "'cell_points_500' must be a whole number from 1 to 4");
    CHECK_THROWS(parse(with_values(text, "cell_points_500", [](double) { return 0.0; })),
                 "'cell_points_500' must be a whole number from 1 to 4");
    CHECK_THROWS(parse(with_values(text, "cell_delay_500_ps_1", [](double) { return 0.0; })),
                 "'cell_delay_500_ps_1' must be positive");
    text.replace(text.find("cell_delay_500_ps_1 = 230"), 25, "cell_delay_500_ps_1 = 2x0");
    CHECK_THROWS(parse(text), "'cell_delay_500_ps_1' is not a number");
    CHECK_THROWS(parse(with_values(two_tables_text(), "pump_vctrl_mv_0", [](double) { return -10.0; })),
                 "'pump_vctrl_mv_0' must not be negative");
}

void reader_rejects_out_of_order_table()
{
    std::string text = with_values(linear_text(), "cell_vctrl_mv_1", [](double) { return 1500.0; });
    CHECK_THROWS(parse(text), "'cell_vctrl_mv_1' is out of order");
    text = with_values(linear_text(), "pump_vctrl_mv_1", [](double) { return -5.0; });
    CHECK_THROWS(parse(text), "'pump_vctrl_mv_1' is out of order");
    text = with_values(linear_text(), "rail_lo_release_mv", [](double) { return 300.0; });
    CHECK_THROWS(parse(text), "rail_lo_trip_mv must lie below rail_lo_release_mv");
}

}  // namespace

// ============================================================================
// Line, detector and PFD
// ============================================================================

namespace {

// At vtop every cell takes 150 ps: latency 500 + k 150 + 400.
void line_latency_is_sum_of_cells()
{
    Parameters p = parse(linear_text());
    Loop loop(p, held(4, 1, true, 1000)(), 250.0);
    loop.release_reset();
    loop.run_cycles(6);
    CHECK(!loop.latencies().empty());
    if (!loop.latencies().empty())
        CHECK_NEAR(loop.latencies().back().latency_ps(), 500.0 + 4 * 150.0 + 400.0, 1e-6);
    CHECK(loop.deaths().empty());
}

// Between the tables a cell's delay is linear in frequency, and below the
// 500 MHz table's end the 500 MHz delay keeps the ratio of that end.
void cell_delay_follows_frequency()
{
    Parameters p = parse(two_tables_text());
    CHECK_NEAR(p.cell_delay_at(1450.0, 250.0), 150.0, 1e-9);
    CHECK_NEAR(p.cell_delay_at(1450.0, 500.0), 140.0, 1e-9);
    CHECK_NEAR(p.cell_delay_at(1350.0, 375.0), 0.5 * 200.0 + 0.5 * 185.0, 1e-9);
    CHECK_NEAR(p.cell_delay_at(1250.0, 500.0), 230.0, 1e-9);
    CHECK_NEAR(p.cell_delay_at(1150.0, 500.0), 0.92 * 300.0, 1e-9);
    CHECK_NEAR(p.cell_delay_at(1150.0, 450.0), 0.2 * 300.0 + 0.8 * 0.92 * 300.0, 1e-9);
    CHECK_NEAR(p.cell_delay_at(850.0, 500.0), 0.92 * 450.0, 1e-9);
    CHECK_NEAR(p.cell_delay_at(1450.0, 600.0), 140.0, 1e-9);
    CHECK_NEAR(p.cell_delay_at(1450.0, 200.0), 150.0, 1e-9);
    CHECK_NEAR(p.cell_delay_at(1600.0, 500.0), 140.0, 1e-9);
}

// Below the 250 MHz table's last point the line is dead, never held at the
// last delay.
void line_is_dead_below_the_table()
{
    Parameters p = parse(two_tables_text());
    CHECK(!p.line_dead(850.0));
    CHECK(p.line_dead(849.0));
    CHECK(std::isinf(p.cell_delay_at(849.0, 250.0)));
    CHECK(std::isinf(p.cell_delay_at(0.0, 500.0)));
    CHECK_NEAR(p.cell_delay_at(850.0, 250.0), 450.0, 1e-9);
}

// Tap k comes t_in + k cells after ref_in, the cells taken at the running
// frequency. The pump is off, so vctrl stays where it is set.
void latency_follows_both_tables()
{
    Parameters p = parse(two_tables_text());
    struct Case {
        int tap;
        double mhz;
        double mv;
        double latency_ps;
    };
    const Case cases_[] = {
        {3, 500.0, 1450.0, 230.0 + 2 * 140.0 + 400.0},
        {4, 250.0, 1450.0, 90.0 + 4 * 150.0 + 400.0},
        {4, 375.0, 1350.0, 90.0 + 4 * 192.5 + 400.0},
        {4, 500.0, 1150.0, 90.0 + 4 * 276.0 + 400.0},
        {4, 450.0, 1150.0, 90.0 + 4 * 280.8 + 400.0},
    };
    for (const Case& c : cases_) {
        Loop loop(p, [&c] { return std::make_unique<HeldLogic>(c.tap, c.tap - 3, true, 2, false, false); }(), c.mhz);
        loop.release_reset();
        loop.run_cycles(24);
        loop.preset_vctrl(c.mv);
        loop.run_cycles(4);
        CHECK(!loop.latencies().empty());
        if (!loop.latencies().empty())
            CHECK_NEAR(loop.latencies().back().latency_ps(), c.latency_ps, 1e-6);
        CHECK(loop.deaths().empty());
    }
}

// An edge entering a cell on a dead line is lost, with no fb edge after it.
void dead_line_loses_the_edge()
{
    Parameters p = parse(two_tables_text());
    Loop loop(p, [] { return std::make_unique<HeldLogic>(4, 1, true, 2, false, false); }(), 250.0);
    loop.release_reset();
    loop.run_cycles(20);
    loop.preset_vctrl(860.0);
    loop.run_cycles(4);
    CHECK(loop.deaths().empty());
    CHECK(!loop.latencies().empty());
    if (!loop.latencies().empty())
        CHECK_NEAR(loop.latencies().back().latency_ps(), 90.0 + 4 * 445.0 + 400.0, 1e-6);

    loop.preset_vctrl(840.0);
    loop.run_cycles(2);
    std::size_t before = loop.latencies().size();
    loop.run_cycles(10);
    CHECK(loop.deaths().size() >= 10);
    if (!loop.deaths().empty()) {
        CHECK(loop.deaths().back().cell == 1);
        CHECK(std::isinf(loop.deaths().back().delay_ps));
    }
    CHECK(loop.latencies().size() == before);
}

// A cell slower than t_slow loses the edge: no fb edge follows. The pump is
// off, so vctrl stays where it is set.
void slow_cell_kills_the_edge()
{
    std::string text = with_values(linear_text(), "t_slow_500_ps", [](double) { return 170.0; });
    Parameters p = parse(text);
    Loop loop(p, [] { return std::make_unique<HeldLogic>(6, 3, true, 2, false, false); }(), 500.0);
    loop.release_reset();
    loop.run_cycles(20);
    CHECK(loop.deaths().empty());
    loop.preset_vctrl(1400.0);   // 175 ps a cell
    loop.run_cycles(2);
    std::size_t before = loop.latencies().size();
    loop.run_cycles(10);
    CHECK(loop.deaths().size() >= 10);
    if (!loop.deaths().empty()) {
        CHECK(loop.deaths().back().cell == 1);
        CHECK_NEAR(loop.deaths().back().delay_ps, 175.0, 1e-6);
        CHECK_NEAR(loop.deaths().back().t_slow_ps, 170.0, 1e-6);
    }
    CHECK(loop.latencies().size() == before);

    // 165 ps a cell passes
    loop.preset_vctrl(1420.0);
    loop.run_cycles(4);
    CHECK(loop.latencies().size() > before);
}

// Window at vtop, 510 MHz (1961 ps): tap k is captured when 500 + 150 k + 300
// comes before the close, so taps 1..7. With tap 5 selected fb comes at
// 1650 ps, inside the close by both guards (100 and 200 ps); with tap 7 at
// 1950 ps, inside by neither.
void window_captures_taps_in_sequence()
{
    Parameters p = parse(linear_text());
    for (int tap : {5, 7}) {
        Loop loop(p, [tap] { return std::make_unique<HeldLogic>(tap, tap - 3, true, 1000, true); }(), 510.0);
        loop.release_reset();
        loop.run_cycles(6);
        CHECK(loop.window_bits() == 0x07f);
        if (loop.window_bits() != 0x07f)
            std::cerr << "  window bits " << std::hex << loop.window_bits() << std::dec << "\n";
        CHECK(loop.window_verify() == (tap == 5));
        CHECK(loop.window_audit() == (tap == 5));
    }

    // A latch clock that leads its tap (t_tap = -20 ps) moves the window
    // instead: taps 1..9 come before the close, tap 10 at 1980 ps after it.
    Parameters early = parse(with_values(linear_text(), "t_tap_ps", [](double) { return -20.0; }));
    Loop loop(early, [] { return std::make_unique<HeldLogic>(5, 2, true, 1000, true); }(), 510.0);
    loop.release_reset();
    loop.run_cycles(6);
    CHECK(loop.window_bits() == 0x1ff);
    CHECK(loop.window_verify());
    CHECK(loop.window_audit());
}

// The first pulse after startb is DOWN and ends on the next reference edge.
void first_pulse_is_down()
{
    Parameters p = parse(linear_text());
    Loop loop(p, held(6, 3, true)(), 500.0);
    loop.release_reset();
    loop.run_cycles(24);
    CHECK(loop.first_pulses().size() == 1);
    if (!loop.first_pulses().empty()) {
        const FirstPulse& pulse = loop.first_pulses().front();
        CHECK(pulse.down);
        // fb at 1800 ps after its reference, so DOWN lasts T - D + t_reset
        CHECK_NEAR(pulse.width_ps, 200.0 + 200.0, 1e-6);
    }
}

// A held PFD left at UP while startb = 0 is cleared by the start gate.
void start_gate_clears_forced_pfd()
{
    Parameters p = parse(linear_text());
    Loop loop(p, held(6, 3, true, 4)(), 500.0);
    loop.release_reset();
    loop.run_cycles(8);
    loop.force_pfd(true, false);
    CHECK(!loop.up());
    loop.run_cycles(40);
    CHECK(!loop.first_pulses().empty() && loop.first_pulses().front().down);
}

// A stopped reference leaves DOWN on and vctrl falls to the rail_lo trip,
// where the start gate holds the PFD in reset.
void reference_stop_rails_low()
{
    Parameters p = parse(linear_text());
    auto loop = settled_linear(p);
    loop->stop_reference();
    loop->run_for(1.0e6);
    CHECK(!loop->down() && !loop->up());
    // DOWN runs on for rail_lo's delay: 100 uA x 200 ps on 800 fF is 25 mV
    CHECK_NEAR(loop->vctrl_mv(), p.rail_lo_trip_mv - 25.0, 1.0);
    CHECK(loop->rail_lo());
    CHECK_THROWS(loop->run_cycles(1), "reference is stopped");
    loop->resume_reference();
    loop->run_cycles(2);
    CHECK(loop->reference_running());
}

// rail_lo follows vctrl after its delay (200 ps here); a dip shorter than
// that is never seen.
void rail_lo_answers_after_its_delay()
{
    Parameters p = parse(linear_text());
    auto loop = settled_linear(p);
    loop->force_vctrl(p.rail_lo_trip_mv - 10.0);
    loop->run_for(150.0);
    CHECK(!loop->rail_lo());
    loop->force_vctrl(p.rail_lo_release_mv + 10.0);
    loop->run_for(400.0);
    CHECK(!loop->rail_lo());
    loop->force_vctrl(p.rail_lo_trip_mv - 10.0);
    loop->run_for(150.0);
    CHECK(!loop->rail_lo());
    loop->run_for(100.0);
    CHECK(loop->rail_lo());
    loop->release_vctrl();
}

void pump_falls_to_zero_below_its_table()
{
    Parameters p = parse(two_tables_text());
    CHECK_NEAR(p.up_current_ua(200.0, false), 20.0, 1e-9);
    CHECK_NEAR(p.up_current_ua(600.0, false), 60.0, 1e-9);
    CHECK_NEAR(p.up_current_ua(100.0, false), 10.0, 1e-9);
    CHECK_NEAR(p.down_current_ua(50.0, false), 5.0, 1e-9);
    CHECK_NEAR(p.up_current_ua(100.0, true), 2.5, 1e-9);
    CHECK_NEAR(p.down_current_ua(150.0, true), 3.75, 1e-9);
    CHECK_NEAR(p.up_current_ua(0.0, false), 0.0, 1e-12);
    CHECK_NEAR(p.down_current_ua(0.0, true), 0.0, 1e-12);
    CHECK_NEAR(p.down_current_ua(1900.0, false), 100.0, 1e-9);
}

// After a stop DOWN takes vctrl to the rail_lo trip and no further: the start
// gate holds the PFD in reset while rail_lo is high. When the reference
// returns, vctrl stays where it stopped, so rail_lo stays high for the logic.
// Lifted above the release, the PFD starts again as after startb, with DOWN
// first.
void reference_stop_holds_vctrl_at_rail_lo()
{
    Parameters p = parse(two_tables_text());
    // tap 5 settles where 5 cells take 1510 ps, near 1093 mV
    Loop loop(p, held(5, 2)(), 500.0);
    loop.release_reset();
    loop.run_cycles(140);
    CHECK(!loop.latencies().empty());
    CHECK_NEAR(loop.vctrl_mv(), 1450.0 - (1510.0 / 5.0 / 0.92 - 150.0) / 0.5, 1.0);

    loop.stop_reference();
    loop.run_for(1.0e6);
    CHECK(!loop.down() && !loop.up());
    // DOWN runs on for rail_lo's delay, at most 90 uA x 400 ps on 700 fF
    double stopped = loop.vctrl_mv();
    double most = p.down_current_ua(p.rail_lo_trip_mv, false) * p.rail_lo_delay_ps / p.c_code_ff[2];
    CHECK(stopped < p.rail_lo_trip_mv - 0.85 * most && stopped > p.rail_lo_trip_mv - most - 1.0);
    CHECK(loop.rail_lo());

    loop.resume_reference();
    loop.run_cycles(20);
    CHECK(!loop.up() && !loop.down());
    CHECK_NEAR(loop.vctrl_mv(), stopped, 1e-9);
    CHECK(loop.rail_lo());

    // above the release the PFD runs again and its first pulse is DOWN
    loop.preset_vctrl(p.rail_lo_release_mv + 20.0);
    CHECK(loop.rail_lo());
    loop.run_for(p.rail_lo_delay_ps + 1.0);
    CHECK(!loop.rail_lo());
    bool down_first = false;
    for (int i = 0; i < 4000 && !loop.up() && !loop.down(); ++i)
        loop.run_for(1.0);
    down_first = loop.down() && !loop.up();
    CHECK(down_first);
}

}  // namespace

// ============================================================================
// Line lag and pump dynamics
// ============================================================================

namespace {

void reader_needs_the_dynamic_terms()
{
    for (const char* name : {"line_lag_ps", "line_instant_fraction", "line_gap_gain", "line_gap_vctrl_mv", "pump_pulse_gain", "pump_up_extra_ps",
                             "pump_dn_extra_ps", "pump_memory_pct", "pump_memory_tau_ps"})
        CHECK_THROWS(parse(without_line(linear_text(), name)), "missing '", name);
    CHECK_THROWS(parse(with_values(linear_text(), "line_lag_ps", [](double) { return -1.0; })),
                 "'line_lag_ps' must not be negative");
    for (double share : {-0.01, 1.01})
        CHECK_THROWS(parse(with_values(linear_text(), "line_instant_fraction", [=](double) { return share; })),
                     "'line_instant_fraction' must lie between 0 and 1");
    CHECK_THROWS(parse(with_values(linear_text(), "line_gap_gain", [](double) { return -1.0; })),
                 "'line_gap_gain' must lie between -1 and 1");
    CHECK_THROWS(parse(with_values(linear_text(), "pump_memory_pct", [](double) { return 100.0; })),
                 "'pump_memory_pct' must lie between -100 and 100");
    std::string text = with_values(linear_text(), "pump_memory_pct", [](double) { return 5.0; });
    CHECK_THROWS(parse(with_values(text, "pump_memory_tau_ps", [](double) { return 0.0; })),
                 "'pump_memory_tau_ps' must be positive");
    Parameters p = read_parameters((cases / "typical.txt").string());
    CHECK_NEAR(p.line_lag_ps, 400.0, 1e-12);
    CHECK_NEAR(p.line_instant_fraction, 0.55, 1e-12);
    CHECK_NEAR(p.line_gap_gain, 0.02, 1e-12);
    CHECK_NEAR(p.pump_memory_pct, 5.0, 1e-12);
}

// vctrl forced from 1450 to 1250 mV on a reference edge at 250 MHz, line lag
// 500 ps, instant share f: v_lag is 1250 + 200 exp(-s / 500) at s after the
// step and the cells see 1250 + (1 - f) 200 exp(-s / 500). The edge launched
// then enters cell i at s_i = s_(i-1) + d_(i-1) from s_1 = t_in, each cell
// taking 150 + 0.5 (1450 - v(s_i)).
void line_lags_vctrl()
{
    const double lag = 500.0;
    for (double share : {0.0, 0.6, 1.0}) {
        std::string text = with_values(linear_text(), "line_lag_ps", [=](double) { return lag; });
        Parameters p = parse(with_values(text, "line_instant_fraction", [=](double) { return share; }));
        Loop loop(p, std::make_unique<HeldLogic>(4, 1, true, 2, false, false), 250.0);
        loop.release_reset();
        loop.run_cycles(24);
        loop.preset_vctrl(1450.0);
        loop.run_cycles(1);
        double t_step = loop.now();
        loop.force_vctrl(1250.0);
        CHECK_NEAR(loop.line_vctrl_mv(), 1450.0, 1e-12);
        CHECK_NEAR(loop.cell_vctrl_mv(), 1450.0 - share * 200.0, 1e-9);

        auto lagged = [&](double s, double tau) { return 1250.0 + 200.0 * std::exp(-s / tau); };
        auto seen = [&](double s, double tau) { return 1250.0 + (1.0 - share) * 200.0 * std::exp(-s / tau); };
        loop.run_until(t_step + 300.0);
        CHECK_NEAR(loop.line_vctrl_mv(), lagged(300.0, lag), 1e-9);
        CHECK_NEAR(loop.cell_vctrl_mv(), seen(300.0, lag), 1e-9);
        loop.run_until(t_step + 1200.0);
        CHECK_NEAR(loop.cell_vctrl_mv(), seen(1200.0, lag), 1e-9);

        auto latency = [&](double tau) {
            double s = 500.0;
            for (int cell = 1; cell <= 4; ++cell)
                s += 150.0 + 0.5 * (1450.0 - seen(s, tau));
            return s + 400.0;
        };
        loop.run_cycles(3);
        bool found = false;
        for (const LatencySample& sample : loop.latencies())
            if (sample.t_ref_ps == t_step) {
                found = true;
                CHECK_NEAR(sample.latency_ps(), latency(lag), 1e-6);
            }
        CHECK(found);

        // with twice the lag the same edge is faster by (1 - f) of the lag's effect
        double faster = latency(lag) - latency(2.0 * lag);
        if (share < 1.0)
            CHECK(faster > 10.0 * (1.0 - share));
        else
            CHECK_NEAR(faster, 0.0, 1e-9);
    }
}

// The gap gain is the measured one at the measured delay and 500 MHz, falls
// as exp(-T / 2d) with the half period, and rises with the cell's delay.
void gap_gain_scales_with_settling()
{
    Parameters p = parse(with_values(linear_text(), "line_gap_gain", [](double) { return 0.05; }));
    double reference_ps = p.cell_delay_at(p.line_gap_vctrl_mv, 500.0);
    CHECK_NEAR(p.gap_gain_at(reference_ps, 500.0), 0.05, 1e-12);
    CHECK_NEAR(p.gap_gain_at(reference_ps, 250.0), 0.05 * std::exp(-1000.0 / reference_ps), 1e-12);
    CHECK_NEAR(p.gap_gain_at(2.0 * reference_ps, 500.0), 0.05 * std::exp(500.0 / reference_ps), 1e-12);
    CHECK(p.gap_gain_at(1.2 * reference_ps, 500.0) > 0.05);
    CHECK(p.gap_gain_at(0.8 * reference_ps, 500.0) < 0.05);

    Parameters none = parse(linear_text());
    CHECK(none.gap_gain_at(reference_ps, 500.0) == 0.0);
    CHECK_THROWS(parse(with_values(linear_text(), "line_gap_vctrl_mv", [](double) { return 0.0; })),
                 "line_gap_vctrl_mv");
}

// Linear line at 250 MHz, pump off: a 100 ps phase step reaches tap k
// 100 (1 + g)^k ps late, g being the gap gain at the cells' delay and
// 250 MHz, and a stopped reference holds the growth at half a period, so
// each cell then adds g x 2000 ps.
void gap_gain_compounds_along_the_line()
{
    for (double gain : {0.0, 0.05, -0.03}) {
        Parameters p = parse(with_values(linear_text(), "line_gap_gain", [=](double) { return gain; }));
        for (int tap = 3; tap <= 10; ++tap) {
            Loop loop(p, std::make_unique<HeldLogic>(tap, 1, true, 2, false, false), 250.0);
            loop.release_reset();
            loop.run_cycles(24);
            double t_before = loop.now();
            loop.phase_step(100.0);
            loop.run_cycles(1);
            double t_stepped = loop.now();
            loop.run_cycles(2);

            auto latency_of = [&](double t_ref) {
                for (const LatencySample& sample : loop.latencies())
                    if (sample.t_ref_ps == t_ref)
                        return sample.latency_ps();
                return std::nan("");
            };
            CHECK_NEAR(t_stepped - t_before, 4100.0, 1e-9);
            double cell_ps = p.cell_delay_at(p.vtop_mv, 250.0);
            double gain_here = p.gap_gain_at(cell_ps, 250.0);
            CHECK_NEAR(latency_of(t_stepped) - latency_of(t_before), 100.0 * (std::pow(1.0 + gain_here, tap) - 1.0),
                       1e-6);
            CHECK_NEAR(latency_of(t_before), 500.0 + tap * (150.0 + 0.5 * (1450.0 - p.vtop_mv)) + 400.0, 1e-6);
        }

        Loop loop(p, std::make_unique<HeldLogic>(6, 1, true, 2, false, false), 250.0);
        loop.release_reset();
        loop.run_cycles(24);
        double t_before = loop.now();
        loop.stop_reference();
        loop.run_for(20000.0);
        loop.resume_reference();
        loop.run_cycles(2);
        double t_resumed = loop.latencies().back().t_ref_ps;
        double steady = -1.0;
        double resumed = -1.0;
        for (const LatencySample& sample : loop.latencies()) {
            if (sample.t_ref_ps == t_before)
                steady = sample.latency_ps();
            if (sample.t_ref_ps > t_before && resumed < 0.0)
                resumed = sample.latency_ps();
        }
        CHECK(t_resumed >= t_before + 20000.0);
        double gain_here = p.gap_gain_at(p.cell_delay_at(p.vtop_mv, 250.0), 250.0);
        CHECK_NEAR(resumed - steady, 6.0 * gain_here * 2000.0, 1e-6);
    }
}

// Flat line of 750 ps cells at tap 4 and 250 MHz: fb leads the next reference
// by 100 ps on every cycle whatever vctrl does, so each cycle has DOWN for
// 300 ps and UP for 200 ps at 100 uA. With extras of 30 and 10 ps a cycle
// nets 100 (230 - 310) = -8000 uA ps, of which the memory adds its share
// later. Over N cycles C dv = N q (1 + m) + p0 - p1, p being the charge the
// memory still holds, and between pulses p decays with tau_m. The line's
// lagged vctrl is checked there against a fine numerical integration.
void pump_delivers_extra_and_memory()
{
    const std::pair<double, double> cases_[] = {{0.0, 0.0}, {20.0, 500.0}, {20.0, 1000.0}};
    for (const auto& [memory_pct, lag] : cases_) {
        std::string text = with_values(linear_text(), "cell_delay_ps_[01]|cell_delay_500_ps_0", [](double) { return 750.0; });
        text = with_values(text, "pump_up_extra_ps", [](double) { return 30.0; });
        text = with_values(text, "pump_dn_extra_ps", [](double) { return 10.0; });
        text = with_values(text, "pump_memory_pct", [=](double) { return memory_pct; });
        text = with_values(text, "line_lag_ps", [=](double) { return lag; });
        Parameters p = parse(text);
        const double capacitance = p.c_code_ff[1];
        const double tau = p.pump_memory_tau_ps;
        const double cycle_charge = 100.0 * (200.0 + 30.0) - 100.0 * (300.0 + 10.0);
        const double m = 0.01 * memory_pct;

        Loop loop(p, held(4, 1)(), 250.0);
        loop.release_reset();
        loop.run_cycles(30);
        double t0 = loop.now() + 1000.0;
        loop.run_until(t0);
        double v0 = loop.vctrl_mv();
        double p0 = loop.pump_memory_uaps();
        double line = loop.line_vctrl_mv();
        CHECK(memory_pct == 0.0 ? p0 == 0.0 : p0 < 0.0);

        loop.run_until(t0 + 2800.0);
        CHECK_NEAR(loop.pump_memory_uaps(), p0 * std::exp(-2800.0 / tau), 1e-6);
        CHECK_NEAR(capacitance * (loop.vctrl_mv() - v0), p0 * (1.0 - std::exp(-2800.0 / tau)), 1e-6);
        if (lag > 0.0) {
            auto slope = [&](double s, double y) {
                return (v0 + p0 / capacitance * (1.0 - std::exp(-s / tau)) - y) / lag;
            };
            const double h = 0.5;
            for (double s = 0.0; s < 2800.0 - 1e-9; s += h) {
                double k1 = slope(s, line);
                double k2 = slope(s + 0.5 * h, line + 0.5 * h * k1);
                double k3 = slope(s + 0.5 * h, line + 0.5 * h * k2);
                double k4 = slope(s + h, line + h * k3);
                line += h * (k1 + 2.0 * k2 + 2.0 * k3 + k4) / 6.0;
            }
            CHECK_NEAR(loop.line_vctrl_mv(), line, 1e-6);
        }

        const int cycles = 10;
        loop.run_until(t0 + cycles * 4000.0);
        double p1 = loop.pump_memory_uaps();
        CHECK_NEAR(capacitance * (loop.vctrl_mv() - v0), cycles * cycle_charge * (1.0 + m) + p0 - p1, 1e-5);
        CHECK(loop.vctrl_mv() > p.rail_lo_release_mv);
    }
}


// The same flat line with no extras or memory: each cycle nets
// k x 100 x (200 - 300) uA ps, so the pulse gain scales vctrl's drift, and a
// gain outside 0.2 to 1.5 is refused.
void pump_pulse_gain_scales_the_charge()
{
    std::string flat = with_values(linear_text(), "cell_delay_ps_[01]|cell_delay_500_ps_0", [](double) { return 750.0; });
    for (double gain : {1.0, 0.75, 0.5}) {
        Parameters p = parse(with_values(flat, "pump_pulse_gain", [=](double) { return gain; }));
        Loop loop(p, held(4, 1)(), 250.0);
        loop.release_reset();
        loop.run_cycles(30);
        double t0 = loop.now() + 1000.0;
        loop.run_until(t0);
        double v0 = loop.vctrl_mv();
        loop.run_until(t0 + 10 * 4000.0);
        CHECK_NEAR(p.c_code_ff[1] * (loop.vctrl_mv() - v0), 10 * gain * 100.0 * (200.0 - 300.0), 1e-5);
    }
    CHECK_THROWS(parse(with_values(flat, "pump_pulse_gain", [](double) { return 0.1; })),
                 "'pump_pulse_gain' must lie between 0.2 and 1.5");
}

}  // namespace

// ============================================================================
// Loop gain
// ============================================================================

namespace {

// Linear line, tap 6, code 3: beta = 6 x 0.5 x 100 / 800 = 0.375. A 20 ps
// phase step kicks the latency by beta x 20 and each cycle keeps 1 - beta.
void linear_loop_settles_by_one_minus_beta()
{
    Parameters p = parse(linear_text());
    auto loop = settled_linear(p);
    double beta = linear_beta(6, 3);
    CHECK_NEAR(loop->vctrl_mv(), linear_lock_mv, 0.01);

    std::vector<double> error = phase_step_response(*loop, 20.0, 12);
    CHECK_NEAR(error[0], beta * 20.0, 1e-3);
    CHECK(settles_by(error, 1.0 - beta, 1e-3));
}

void bandwidth_recovers_beta()
{
    Parameters p = parse(linear_text());
    auto loop = settled_linear(p);
    double beta = linear_beta(6, 3);
    Decay decay = measure_bandwidth(*loop, 20.0);
    CHECK(decay.valid);
    CHECK_NEAR(decay.beta, beta, 1e-3);
    CHECK_NEAR(decay.bandwidth_pct, 100.0 * beta / (2.0 * pi), 0.02);
    CHECK(beta_matches(decay, beta, 0.01));

    // tap 4, code 1: 4 x 0.5 x 100 / 600
    Loop other(p, held(4, 1)(), 500.0);
    other.release_reset();
    other.run_cycles(20);
    other.preset_vctrl(1450.0 - ((2000.0 - 900.0) / 4.0 - 150.0) / 0.5);
    other.run_cycles(40);
    CHECK(beta_matches(measure_bandwidth(other, 20.0), linear_beta(4, 1), 0.01));
}

// A factor of 2 in a current or a capacitance, or a wrong sign, must fail
// both checks.
void gain_checks_catch_wrong_loops()
{
    double beta = linear_beta(6, 3);
    std::string text = linear_text();

    std::string double_current = with_values(text, "i_up_ua_[01]|i_dn_ua_[01]", [](double i) { return 2.0 * i; });
    std::string double_capacitance = with_values(text, "c_code_ff_[0-7]", [](double c) { return 2.0 * c; });
    // delay rising with vctrl, at the lock point at vtop
    std::string wrong_sign = with_values(text, "cell_delay_ps_0|cell_delay_500_ps_0", [](double) { return 1100.0 / 6.0; });
    wrong_sign = with_values(wrong_sign, "cell_vctrl_mv_1", [](double) { return 1100.0; });
    wrong_sign = with_values(wrong_sign, "cell_delay_ps_1", [](double) { return 1100.0 / 6.0 - 0.5 * 350.0; });

    struct Case {
        const char* name;
        std::string text;
    };
    const Case wrong[] = {
        {"current x 2", double_current},
        {"capacitance x 2", double_capacitance},
        {"wrong sign", wrong_sign},
    };
    for (const Case& c : wrong) {
        Parameters p = parse(c.text);
        auto loop = settled_linear(p);
        std::vector<double> error = phase_step_response(*loop, 20.0, 8);
        bool ratio_fails = !settles_by(error, 1.0 - beta, 1e-2);
        bool bandwidth_fails = !beta_matches(fit_decay(error), beta, 0.1);
        if (!ratio_fails || !bandwidth_fails)
            std::cerr << "  " << c.name << ": a check passed a wrong loop\n";
        CHECK(ratio_fails);
        CHECK(bandwidth_fails);
    }

    // the right loop passes both at the same tolerances
    Parameters p = parse(text);
    auto loop = settled_linear(p);
    std::vector<double> error = phase_step_response(*loop, 20.0, 8);
    CHECK(settles_by(error, 1.0 - beta, 1e-2));
    CHECK(beta_matches(fit_decay(error), beta, 0.1));
}

void fit_decay_on_known_sequences()
{
    std::vector<double> decaying;
    std::vector<double> alternating;
    std::vector<double> growing;
    for (int n = 0; n < 20; ++n) {
        decaying.push_back(-8.0 * std::pow(0.7, n));
        alternating.push_back(5.0 * std::pow(-0.4, n));
        growing.push_back(0.1 * std::pow(1.3, n));
    }
    Decay d = fit_decay(decaying);
    CHECK(d.valid);
    CHECK_NEAR(d.ratio, 0.7, 1e-9);
    CHECK_NEAR(d.beta, 0.3, 1e-9);
    CHECK_NEAR(d.bandwidth_pct, 30.0 / (2.0 * pi), 1e-9);

    Decay a = fit_decay(alternating);
    CHECK(a.valid);
    CHECK_NEAR(a.ratio, -0.4, 1e-9);
    CHECK_NEAR(a.beta, 1.4, 1e-9);

    Decay g = fit_decay(growing);
    CHECK(g.valid);
    CHECK_NEAR(g.beta, -0.3, 1e-9);

    CHECK(!fit_decay({0.0, 0.0, 0.0, 0.0}).valid);
    CHECK(!fit_decay({1.0, 0.5}).valid);
}

}  // namespace

// ============================================================================
// Settling of a phase step
// ============================================================================

namespace {

// r + r^2 + ... + r^count
double geometric_sum(double r, int count)
{
    return r * (1.0 - std::pow(r, count)) / (1.0 - r);
}

// Impulse response of a loop whose residual is step (a1 p1^n + a2 p2^n),
// with a1 + a2 = 1, on a settled error
std::vector<double> two_pole(double step, double a1, double p1, double p2, double settled = 0.0)
{
    double a2 = 1.0 - a1;
    std::vector<double> after;
    for (int n = 1; n <= 40; ++n)
        after.push_back(settled + step * (a1 * std::pow(p1, n - 1) * (1.0 - p1) + a2 * std::pow(p2, n - 1) * (1.0 - p2)));
    return after;
}

// e_n = settled + step beta (1 - beta)^(n-1): r_n = step (1 - beta)^n and
// S = (1 - beta)(1 - (1 - beta)^30) / beta. The centroid of |e_n - e_inf| is
// (1 - 31 r^30 + 30 r^31) / ((1 - r) (1 - r^30)) with r = 1 - beta. Only the
// last 8 edges before the step set the settled error.
void settling_of_first_order_response()
{
    for (double step : {100.0, -100.0}) {
        for (double beta : {0.4, 0.2}) {
            double r = 1.0 - beta;
            double r30 = std::pow(r, 30);
            double settled = step > 0.0 ? 4.0 : -4.0;
            std::vector<double> before = {999.0, 999.0, 999.0, 999.0};
            before.insert(before.end(), 8, settled);
            std::vector<double> after;
            for (int n = 1; n <= 40; ++n)
                after.push_back(settled + step * beta * std::pow(r, n - 1));
            Settling s = settling(before, after, step);
            CHECK(s.valid);
            CHECK_NEAR(s.settled_error_ps, settled, 1e-12);
            CHECK_NEAR(s.passed_ps, step * (1.0 - r30), 1e-9);
            CHECK_NEAR(s.cycles, (r * (1.0 - r30) / beta - 30.0 * r30) / (1.0 - r30), 1e-9);
            CHECK_NEAR(s.cycles, 1.0 / beta - 1.0, 0.05);
            CHECK(s.residual_ps.size() == 30 && s.relative_ps.size() == 30);
            for (int n = 1; n <= 30; ++n)
                CHECK_NEAR(s.residual_ps[static_cast<std::size_t>(n - 1)], step * (std::pow(r, n) - r30), 1e-9);
            CHECK_NEAR(s.centroid_cycles,
                       (1.0 - 31.0 * std::pow(r, 30) + 30.0 * std::pow(r, 31)) / ((1.0 - r) * (1.0 - std::pow(r, 30))),
                       1e-9);
        }
    }
}

// Residual of two real poles, R(n) = 100 (a1 p1^n + a2 p2^n), of one sign,
// then one that changes sign after n = 2. The figure takes R(n) - R(30)
// over the 100 - R(30) that the 30 edges pass.
void settling_of_two_pole_response()
{
    std::vector<double> before(8, 0.0);
    auto residual = [](double a1, double p1, double p2, int n) {
        return 100.0 * (a1 * std::pow(p1, n) + (1.0 - a1) * std::pow(p2, n));
    };

    Settling s = settling(before, two_pole(100.0, 0.6, 0.8, 0.3), 100.0);
    CHECK(s.valid);
    double last = residual(0.6, 0.8, 0.3, 30);
    CHECK_NEAR(s.cycles,
               (100.0 * (0.6 * geometric_sum(0.8, 30) + 0.4 * geometric_sum(0.3, 30)) - 30.0 * last) / (100.0 - last),
               1e-9);

    s = settling(before, two_pole(100.0, 1.4, 0.5, 0.8), 100.0);
    CHECK(s.valid);
    last = residual(1.4, 0.5, 0.8, 30);
    double expected = 0.0;
    for (int n = 1; n <= 30; ++n)
        expected += std::fabs(residual(1.4, 0.5, 0.8, n) - last);
    CHECK(s.residual_ps[1] > 0.0 && s.residual_ps[2] < 0.0);
    CHECK_NEAR(s.cycles, expected / (100.0 - last), 1e-9);
}

// A loop of half the gain (twice the time constant) is more than 20 % away.
// The figure is a time, so twice the step with twice the response gives the
// same S, and so does a response that passes only half the step, whose
// passed charge is reported on its own. A response that passes under a
// quarter of the step is not read.
void settling_catches_a_factor_of_two()
{
    std::vector<double> before(8, 0.0);
    auto response = [](double total, double beta) {
        std::vector<double> after;
        for (int n = 1; n <= 30; ++n)
            after.push_back(total * beta * std::pow(1.0 - beta, n - 1));
        return after;
    };
    double right = settling(before, response(100.0, 0.3), 100.0).cycles;
    double slow = settling(before, response(100.0, 0.15), 100.0).cycles;
    double large = settling(before, response(200.0, 0.3), 200.0).cycles;
    Settling half = settling(before, response(50.0, 0.3), 100.0);
    CHECK(100.0 * std::fabs(slow - right) / right > 20.0);
    CHECK(100.0 * std::fabs(right - slow) / slow > 20.0);
    CHECK_NEAR(large, right, 1e-9);
    CHECK(half.valid);
    CHECK_NEAR(half.cycles, right, 1e-9);
    CHECK_NEAR(half.passed_ps, 0.5 * settling(before, response(100.0, 0.3), 100.0).passed_ps, 1e-9);
    Settling little = settling(before, response(20.0, 0.3), 100.0);
    CHECK(!little.valid && little.problem.find("passes") != std::string::npos);
    CHECK(!settling(before, response(-100.0, 0.3), 100.0).valid);
}

// An error d in e_inf moves r_n by (30 - n) d and P by 30 d.
void settling_follows_the_settled_error()
{
    std::vector<double> after = two_pole(100.0, 1.0, 0.7, 0.0);
    double right = settling(std::vector<double>(8, 0.0), after, 100.0).cycles;
    double off = settling(std::vector<double>(8, 0.2), after, 100.0).cycles;
    double last = 100.0 * std::pow(0.7, 30);
    double expected = 0.0;
    for (int n = 1; n <= 30; ++n)
        expected += std::fabs(100.0 * std::pow(0.7, n) - last - 0.2 * (30 - n));
    expected /= 100.0 - last - 30.0 * 0.2;
    CHECK_NEAR(off, expected, 1e-9);
    CHECK(std::fabs(off - right) > 0.03);
}

void settling_rejects_short_records()
{
    std::vector<double> after(30, 1.0);
    CHECK(settling(std::vector<double>(8, 0.0), after, 100.0).valid);
    Settling s = settling(std::vector<double>(7, 0.0), after, 100.0);
    CHECK(!s.valid && s.problem.find("only 7 edges before") != std::string::npos);
    s = settling(std::vector<double>(8, 0.0), std::vector<double>(29, 1.0), 100.0);
    CHECK(!s.valid && s.problem.find("only 29 edges after") != std::string::npos);
    CHECK(!settling(std::vector<double>(8, 0.0), after, 0.0).valid);
    after[12] = std::nan("");
    CHECK(!settling(std::vector<double>(8, 0.0), after, 100.0).valid);
}

}  // namespace

// ============================================================================
// Worst-of picking
// ============================================================================

namespace {

void extreme_picks_in_both_orders()
{
    for (bool reversed : {false, true}) {
        std::vector<std::pair<double, std::string>> values = {{300.0, "a"}, {420.0, "b"}, {350.0, "c"}};
        if (reversed)
            std::reverse(values.begin(), values.end());
        Extreme high;
        Extreme low;
        for (const auto& [value, where] : values) {
            high.take_max(value, where);
            low.take_min(value, where);
        }
        CHECK(high.valid && high.value == 420.0 && high.where == "b");
        CHECK(low.valid && low.value == 300.0 && low.where == "a");
    }
    Extreme none;
    CHECK(!none.valid);
}

// lock_cycles and the bandwidth figures of a synthetic sweep, in both orders
void sweep_report_picks_worst()
{
    Parameters p = parse(linear_text());
    SweepOptions options;
    options.steps = false;
    for (bool reversed : {false, true}) {
        SweepResult result;
        ColdStart slow;
        slow.mhz = 250.0;
        slow.locked = true;
        slow.lock_cycles = 420;
        slow.periods = 1;
        slow.tap = 10;
        ColdStart fast = slow;
        fast.mhz = 500.0;
        fast.lock_cycles = 300;
        fast.tap = 6;
        Decay narrow;
        narrow.valid = true;
        narrow.bandwidth_pct = 3.0;
        Decay wide = narrow;
        wide.bandwidth_pct = 6.0;
        result.cold = {slow, fast};
        result.bandwidth = {{250.0, narrow}, {500.0, wide}};
        result.bandwidth_taps = {{250.0, 10}, {500.0, 6}};
        if (reversed) {
            std::reverse(result.cold.begin(), result.cold.end());
            std::reverse(result.bandwidth.begin(), result.bandwidth.end());
            std::reverse(result.bandwidth_taps.begin(), result.bandwidth_taps.end());
        }
        std::ostringstream out;
        print_sweep(out, p, result, options);
        std::map<std::string, double> f = figures(out.str());
        CHECK(f["lock_cycles"] == 420.0);
        CHECK(f["bandwidth_min_pct"] == 3.0);
        CHECK(f["bandwidth_max_pct"] == 6.0);
        CHECK(f["false_locks"] == 0.0);
    }

    // a cold start without lock counts as more than the limit
    SweepResult failing;
    ColdStart none;
    none.mhz = 250.0;
    none.lock_cycles = lock_limit_cycles + 1;
    none.reasons = {"no lock within 500 reference cycles"};
    failing.cold = {none};
    std::ostringstream out;
    print_sweep(out, p, failing, options);
    std::map<std::string, double> f = figures(out.str());
    CHECK(f["false_locks"] == 1.0);
    CHECK(f["lock_cycles"] > 500.0);
    CHECK(f.count("bandwidth_min_pct") == 0);
    CHECK(out.str().find("fail: cold start 250 MHz: no lock within 500 reference cycles") != std::string::npos);
}

}  // namespace

// ============================================================================
// Sequence files
// ============================================================================

namespace {

void sequence_parses_example()
{
    Sequence s = read_sequence((cases / "example.seq").string());
    CHECK(s.start_mhz == 500.0);
    CHECK(!s.steps.empty());
    CHECK(s.end_ns > s.steps.back().at_ns);
}

void sequence_rejects_garbled_files()
{
    auto parse_text = [](const std::string& text) {
        std::istringstream input(text);
        return parse_sequence(input, "seq");
    };
    CHECK_THROWS(parse_text("at 10 freq 400\nend 20\n"), "start frequency must come first");
    CHECK_THROWS(parse_text("freq 500\nat 10 freq 400\n"), "no 'end NS' line");
    CHECK_THROWS(parse_text("freq 500\nat 10 jump 400\nend 20\n"), "unknown action 'jump'");
    CHECK_THROWS(parse_text("freq 500\nat 10 stop\nat 5 resume\nend 20\n"), "must increase");
    CHECK_THROWS(parse_text("freq 500\nat 10 duty 1.2\nend 20\n"), "duty cycle");
    CHECK_THROWS(parse_text("freq 5x0\nend 20\n"), "not a number");
    CHECK_THROWS(parse_text("freq 500\nend 20\nat 30 stop\n"), "after 'end'");
}

}  // namespace

// ============================================================================
// Closed loop with the logic
// ============================================================================

namespace {

void register_port_round_trip()
{
    Parameters p = read_parameters((cases / "typical.txt").string());
    Loop loop(p, make_verilated_logic(), 500.0);
    loop.apb_write(0x04, 5);
    CHECK(!loop.apb_error());
    CHECK(loop.apb_read(0x04) == 5u);
    CHECK(loop.apb_read(0x0c) == 3u);
    loop.apb_read(0x14);
    CHECK(loop.apb_error());
}

// Release entry at tap 6, code 3 locks at one period on the typical set.
void release_entry_locks()
{
    Parameters p = read_parameters((cases / "typical.txt").string());
    Loop loop(p, make_verilated_logic(), 500.0);
    release_entry(loop, 6, 3);
    CHECK(loop.run_until_locked(lock_limit_cycles));
    loop.run_cycles(settle_cycles);
    CHECK(loop.selected_tap() == 6);
    CHECK(loop.code() == 3);
    long last = loop.cycle() - 2;
    LatencyWindow window = latency_window(loop, last - 31, last);
    CHECK(window.periods == 1);
    CHECK(std::fabs(window.static_error_ps) < 20.0);
    CHECK((loop.apb_read(0x10) >> 12 & 1u) == 1u);
}

// Cold start from reset at 500 MHz on the typical set
void cold_start_locks_at_one_period()
{
    Parameters p = read_parameters((cases / "typical.txt").string());
    Loop loop(p, make_verilated_logic(), 500.0);
    ColdStart start = cold_start(loop);
    for (const std::string& reason : start.reasons)
        std::cerr << "  cold start 500 MHz: " << reason << "\n";
    CHECK(start.ok());
    CHECK(start.periods == 1);
    CHECK(start.lock_cycles <= lock_limit_cycles);
    CHECK(start.tap >= 3 && start.tap <= 10);
}

// The typical set reaches from about 167 MHz (860 + 10 x 513 ps at the
// rail_lo trip) to about 695 MHz (860 + 3 x 157 + 107 ps at vtop), so 200
// and 600 MHz lie inside its reach and are no cases here. At 150 MHz the
// loop rails low on tap 10 twice, and at 700 MHz VERIFY rejects tap 3.
void out_of_range_raises_no_fit()
{
    Parameters p = read_parameters((cases / "typical.txt").string());
    for (double mhz : {150.0, 700.0}) {
        Loop loop(p, make_verilated_logic(), mhz);
        loop.run_cycles(reset_cycles);
        loop.release_reset();
        loop.run_cycles(2 * lock_limit_cycles);
        CHECK(loop.no_fit_rises() > 0);
        CHECK(!loop.locked());
    }
}

}  // namespace

// ============================================================================
// Tool
// ============================================================================

namespace {

// Reference and spine at period_ps, with every reference edge from index
// `before` on moved by step_ps. Edge k's spine edge follows it by
// period + settled + error(n), n = k - before + 1 counting from the step.
std::string step_waveform(const std::string& name, const std::function<double(int)>& error, double step_ps = 100.0,
                          int before = 100, int after = 60, double period = 2000.0, double settled = 0.0)
{
    std::vector<double> reference;
    std::vector<double> output;
    for (int k = 0; k < before + after; ++k) {
        bool stepped = k >= before;
        double t = 1000.0 + k * period + (stepped ? step_ps : 0.0);
        reference.push_back(t);
        output.push_back(t + period + settled + (stepped ? error(k - before + 1) : 0.0));
    }
    auto level = [&](const std::vector<double>& rises, double t) {
        double value = 0.0;
        for (double rise : rises) {
            double fall = rise + 0.5 * period;
            if (t < rise - 50.0)
                break;
            if (t <= rise + 50.0)
                value = 1.8 * (t - rise + 50.0) / 100.0;
            else if (t <= fall - 50.0)
                value = 1.8;
            else if (t <= fall + 50.0)
                value = 1.8 * (1.0 - (t - fall + 50.0) / 100.0);
            else
                value = 0.0;
        }
        return value;
    };
    std::vector<double> times = {0.0};
    for (const auto* rises : {&reference, &output})
        for (double rise : *rises)
            for (double offset : {-50.0, 50.0, 0.5 * period - 50.0, 0.5 * period + 50.0})
                times.push_back(rise + offset);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end(), [](double a, double b) { return std::fabs(a - b) < 1e-3; }),
                times.end());

    std::ostringstream text;
    text.precision(15);
    text << " time v(ref_in) v(spine_fb)\n";
    for (double t : times)
        text << " " << t * 1e-12 << " " << level(reference, t) << " " << level(output, t) << "\n";
    fs::path path = scratch / name;
    std::ofstream(path) << text.str();
    return path.string();
}

// Response of a first-order DLL to a reference step: beta step (1 - beta)^(n-1)
std::function<double(int)> first_order(double beta, double scale = 1.0)
{
    return [=](int n) { return scale * beta * 100.0 * std::pow(1.0 - beta, n - 1); };
}

std::vector<std::string> agree_arguments(const std::string& params, const std::string& waveform,
                                         const std::string& step_at = "200.9e-9", const std::string& period = "2e-9",
                                         const std::string& tap = "6", const std::string& code = "3")
{
    return {"agree", params, waveform, "--ref", "v(ref_in)", "--out", "v(spine_fb)", "--threshold", "0.9",
            "--period", period, "--step-at", step_at, "--tap", tap, "--code", code};
}

struct SideBySide {
    double transistor_ps;
    double model_ps;
    double transistor_residual_ps;
    double model_residual_ps;
};

// cycle N transistor_ps X model_ps Y transistor_residual_ps R model_residual_ps Q lines
std::vector<SideBySide> side_by_side(const std::string& text)
{
    std::vector<SideBySide> rows;
    std::regex line("^cycle ([0-9]+) transistor_ps ([-0-9.]+) model_ps ([-0-9.]+) "
                    "transistor_residual_ps ([-0-9.]+) model_residual_ps ([-0-9.]+)$");
    std::istringstream input(text);
    for (std::string row; std::getline(input, row);) {
        std::smatch match;
        if (std::regex_match(row, match, line) && std::stol(match[1].str()) == static_cast<long>(rows.size()) + 1)
            rows.push_back(SideBySide{std::stod(match[2].str()), std::stod(match[3].str()), std::stod(match[4].str()),
                                      std::stod(match[5].str())});
    }
    return rows;
}

// The linear set at tap 6, code 3 answers a reference step with
// 37.5 x 0.625^(n-1) ps, so r_n = 100 (0.625^n - 0.625^30) and S follows the
// first-order closed form for both loops. A loop of half the gain is far
// from it. A response that passes twice the step settles as fast, so its S
// agrees and its passed charge shows the difference.
void tool_agrees_with_matching_loop()
{
    double beta = linear_beta(6, 3);
    auto closed_form = [](double b) {
        double r = 1.0 - b;
        double r30 = std::pow(r, 30);
        return (r * (1.0 - r30) / b - 30.0 * r30) / (1.0 - r30);
    };
    std::string params = (cases / "linear.txt").string();
    std::string output;

    CHECK(run_tool(agree_arguments(params, step_waveform("same.txt", first_order(beta))), output) == 0);
    std::map<std::string, double> f = figures(output);
    CHECK_NEAR(f["step_ps"], 100.0, 0.01);
    CHECK_NEAR(f["settling_transistor"], closed_form(beta), 2e-3);
    CHECK_NEAR(f["settling_model"], closed_form(beta), 2e-3);
    CHECK(f.count("settling_error_pct") == 1 && f["settling_error_pct"] < 1.0);
    std::vector<SideBySide> rows = side_by_side(output);
    CHECK(rows.size() == 30);
    for (std::size_t n = 0; n < rows.size(); ++n) {
        CHECK_NEAR(rows[n].model_ps, rows[n].transistor_ps, 0.05);
        CHECK_NEAR(rows[n].model_residual_ps, rows[n].transistor_residual_ps, 0.1);
        CHECK_NEAR(rows[n].transistor_residual_ps,
                   100.0 * (std::pow(1.0 - beta, static_cast<double>(n + 1)) - std::pow(1.0 - beta, 30.0)), 0.05);
    }
    if (rows.size() != 30 || f["settling_error_pct"] >= 1.0)
        std::cerr << output;

    CHECK(run_tool(agree_arguments(params, step_waveform("slow.txt", first_order(0.5 * beta))), output) == 0);
    f = figures(output);
    CHECK_NEAR(f["settling_transistor"], closed_form(0.5 * beta), 2e-3);
    CHECK_NEAR(f["settling_error_pct"],
               100.0 * std::fabs(closed_form(beta) - closed_form(0.5 * beta)) / closed_form(0.5 * beta), 0.2);
    CHECK_NEAR(f["centroid_transistor_cycles"] / f["centroid_model_cycles"], 2.0, 0.1);

    CHECK(run_tool(agree_arguments(params, step_waveform("large.txt", first_order(beta, 2.0))), output) == 0);
    f = figures(output);
    CHECK_NEAR(f["settling_transistor"], closed_form(beta), 2e-3);
    CHECK_NEAR(f["passed_transistor_ps"], 200.0, 0.5);
    CHECK_NEAR(f["passed_model_ps"], 100.0, 0.5);
}

// Short, stepless, garbled or missing records fail, and so does a model that
// does not lock.
void tool_agree_rejects_bad_records()
{
    std::string params = (cases / "linear.txt").string();
    std::string output;
    auto response = first_order(linear_beta(6, 3));

    CHECK(run_tool(agree_arguments(params, step_waveform("short.txt", response, 100.0, 100, 29)), output) == 1);
    CHECK(output.find("only 29 paired edges after --step-at, 30 are needed") != std::string::npos);
    CHECK(run_tool(agree_arguments(params, step_waveform("thirty.txt", response, 100.0, 100, 30)), output) == 0);

    CHECK(run_tool(agree_arguments(params, step_waveform("early.txt", response, 100.0, 5), "10.9e-9"), output) == 1);
    CHECK(output.find("only 5 reference edges before --step-at") != std::string::npos);

    CHECK(run_tool(agree_arguments(params, step_waveform("flat.txt", response, 0.0)), output) == 1);
    CHECK(output.find("no phase step") != std::string::npos);

    CHECK(run_tool(agree_arguments(params, step_waveform("late.txt", response), "400e-9"), output) == 1);
    CHECK(output.find("no paired reference edge after --step-at") != std::string::npos);

    std::string text = read_text(step_waveform("garbled.txt", response));
    std::size_t middle = text.find('\n', text.size() / 2);
    text.insert(middle + 1, " 1.2e-7 x 0.3\n");
    std::ofstream(scratch / "garbled.txt") << text;
    CHECK(run_tool(agree_arguments(params, (scratch / "garbled.txt").string()), output) == 1);
    CHECK(run_tool(agree_arguments(params, (scratch / "missing.txt").string()), output) == 1);

    // 833 MHz lies beyond tap 3 of the typical set at vtop
    std::string fast = step_waveform("fast.txt", response, 100.0, 100, 60, 1200.0);
    CHECK(run_tool(agree_arguments((cases / "typical.txt").string(), fast, "120.9e-9", "1.2e-9", "3", "0"), output) == 1);
    CHECK(output.find("model: no lock") != std::string::npos);
    if (output.find("model: no lock") == std::string::npos)
        std::cerr << output;
}

// The linear set locks where 900 + k (150 + 0.5 (1450 - vctrl)) ps is the
// period: 1383.33 mV at tap 6 and 1200 mV at tap 4, at 500 MHz with no
// static error. The typical set's settled error is the one step reports.
void tool_lock_point_on_known_sets()
{
    std::string params = (cases / "linear.txt").string();
    std::string output;
    CHECK(run_tool({"lock-point", params, "--freq", "500", "--tap", "6", "--code", "3"}, output) == 0);
    std::map<std::string, double> f = figures(output);
    CHECK(f.count("vctrl_mv") == 1 && f.count("settled_error_ps") == 1);
    CHECK_NEAR(f["vctrl_mv"], linear_lock_mv, 0.05);
    CHECK_NEAR(f["settled_error_ps"], 0.0, 0.01);
    CHECK(run_tool({"lock-point", params, "--freq", "500", "--tap", "4", "--code", "1"}, output) == 0);
    f = figures(output);
    CHECK_NEAR(f["vctrl_mv"], 1200.0, 0.05);

    std::string typical = (cases / "typical.txt").string();
    std::vector<std::string> point = {"lock-point", typical, "--freq", "375", "--tap", "9", "--code", "5"};
    CHECK(run_tool(point, output) == 0);
    f = figures(output);
    CHECK(run_tool({"step", typical, "--freq", "375", "--tap", "9", "--code", "5"}, output) == 0);
    std::map<std::string, double> stepped = figures(output);
    CHECK_NEAR(f["settled_error_ps"], stepped["settled_error_ps"], 0.002);
    CHECK(f["vctrl_mv"] > 880.0 && f["vctrl_mv"] < 1449.0);
}

void tool_lock_point_rejects_bad_input()
{
    std::string params = (cases / "typical.txt").string();
    std::string output;
    // 833 MHz lies beyond tap 3 of the typical set at vtop
    CHECK(run_tool({"lock-point", params, "--freq", "833", "--tap", "3", "--code", "0"}, output) == 1);
    CHECK(output.find("no lock on tap 3") != std::string::npos);
    CHECK(run_tool({"lock-point", params, "--freq", "500", "--tap", "6"}, output) == 2);
    CHECK(run_tool({"lock-point", params, "--freq", "500", "--tap", "11", "--code", "3"}, output) == 2);
    CHECK(run_tool({"lock-point", params, "--freq", "fast", "--tap", "6", "--code", "3"}, output) == 2);
    CHECK(run_tool({"lock-point", params, "--freq", "500", "--tap", "6", "--code", "3", "--step-ps", "50"}, output) ==
          2);
    CHECK(run_tool({"lock-point", (scratch / "none.txt").string(), "--freq", "500", "--tap", "6", "--code", "3"},
                   output) == 1);
}

std::vector<std::string> locked_arguments(const std::string& params, const std::string& waveform,
                                          const std::string& vctrl_mv, const std::string& from = "200.9e-9")
{
    return {"agree",  params,  waveform, "--ref",      "v(ref_in)", "--out", "v(spine_fb)", "--threshold",
            "0.9",    "--period", "2e-9", "--start", "locked",    "--from", from,          "--vctrl-mv",
            vctrl_mv, "--tap",   "6",     "--code",  "3"};
}

// The linear set started in LOCKED at its lock point, with the reference
// 100 ps later from the first edge after startb rises, answers with
// 37.5 x 0.625^(n-1) ps, as after a step from a settled lock. A transistor
// record of half the gain starts at half the first error and settles
// slower, and a settled offset shows in e_inf and the first error alike.
void tool_agrees_from_locked_start()
{
    double beta = linear_beta(6, 3);
    auto closed_form = [](double b) {
        double r = 1.0 - b;
        double r30 = std::pow(r, 30);
        return (r * (1.0 - r30) / b - 30.0 * r30) / (1.0 - r30);
    };
    std::string params = (cases / "linear.txt").string();
    std::string vctrl = std::to_string(linear_lock_mv);
    std::string output;

    CHECK(run_tool(locked_arguments(params, step_waveform("locked_same.txt", first_order(beta)), vctrl), output) == 0);
    std::map<std::string, double> f = figures(output);
    CHECK_NEAR(f["step_ps"], 100.0, 0.01);
    CHECK_NEAR(f["first_error_transistor_ps"], 100.0 * beta, 0.02);
    CHECK_NEAR(f["first_error_model_ps"], 100.0 * beta, 0.1);
    CHECK_NEAR(f["settled_error_transistor_ps"], 0.0, 0.01);
    CHECK_NEAR(f["settled_error_model_ps"], 0.0, 0.05);
    CHECK_NEAR(f["settling_transistor"], closed_form(beta), 2e-3);
    CHECK_NEAR(f["settling_model"], closed_form(beta), 5e-3);
    CHECK(f.count("settling_error_pct") == 1 && f["settling_error_pct"] < 1.0);
    CHECK(f.count("passed_transistor_ps") == 1 && f.count("centroid_model_cycles") == 1);
    std::vector<SideBySide> rows = side_by_side(output);
    CHECK(rows.size() == 30);
    for (std::size_t n = 0; n < rows.size(); ++n)
        CHECK_NEAR(rows[n].model_ps, rows[n].transistor_ps, 0.05);
    if (rows.size() != 30 || f["settling_error_pct"] >= 1.0)
        std::cerr << output;

    // Half the gain: e_inf is the mean of the last 8 of 30 edges, which
    // still hold 0.8125^22 of the first error.
    std::vector<double> errors;
    for (int n = 1; n <= 30; ++n)
        errors.push_back(first_order(0.5 * beta)(n));
    Settling expected = settling(std::vector<double>(errors.end() - 8, errors.end()), errors, 100.0);
    CHECK(run_tool(locked_arguments(params, step_waveform("locked_slow.txt", first_order(0.5 * beta)), vctrl),
                   output) == 0);
    f = figures(output);
    CHECK_NEAR(f["first_error_transistor_ps"], 50.0 * beta, 0.02);
    CHECK_NEAR(f["settled_error_transistor_ps"], expected.settled_error_ps, 0.01);
    CHECK_NEAR(f["settling_transistor"], expected.cycles, 2e-3);
    CHECK(f["settling_transistor"] > 1.5 * closed_form(beta));
    CHECK(f["settling_error_pct"] > 30.0);

    CHECK(run_tool(locked_arguments(params, step_waveform("locked_offset.txt", first_order(beta), 100.0, 100, 60,
                                                          2000.0, 3.0),
                                    vctrl),
                   output) == 0);
    f = figures(output);
    CHECK_NEAR(f["settled_error_transistor_ps"], 3.0, 0.01);
    CHECK_NEAR(f["first_error_transistor_ps"], 3.0 + 100.0 * beta, 0.02);
    CHECK_NEAR(f["settling_transistor"], closed_form(beta), 2e-3);
}

// Short, flat, late, garbled or missing records fail, and so do missing
// options and a model that leaves LOCKED.
void tool_agree_locked_rejects_bad_input()
{
    std::string params = (cases / "linear.txt").string();
    std::string vctrl = std::to_string(linear_lock_mv);
    std::string output;
    auto response = first_order(linear_beta(6, 3));
    std::string good = step_waveform("locked_good.txt", response);

    CHECK(run_tool(locked_arguments(params, step_waveform("locked_short.txt", response, 100.0, 100, 29), vctrl),
                   output) == 1);
    CHECK(output.find("only 29 paired edges at or after --from, 30 are needed") != std::string::npos);
    CHECK(run_tool(locked_arguments(params, step_waveform("locked_thirty.txt", response, 100.0, 100, 30), vctrl),
                   output) == 0);

    CHECK(run_tool(locked_arguments(params, step_waveform("locked_flat.txt", first_order(0.0)), vctrl), output) == 1);
    CHECK(output.find("transistor loop: no response") != std::string::npos);

    CHECK(run_tool(locked_arguments(params, good, vctrl, "400e-9"), output) == 1);
    CHECK(output.find("no paired reference edge at or after --from") != std::string::npos);

    std::string text = read_text(good);
    std::size_t middle = text.find('\n', text.size() / 2);
    text.insert(middle + 1, " 1.2e-7 x 0.3\n");
    std::ofstream(scratch / "locked_garbled.txt") << text;
    CHECK(run_tool(locked_arguments(params, (scratch / "locked_garbled.txt").string(), vctrl), output) == 1);
    CHECK(run_tool(locked_arguments(params, (scratch / "locked_missing.txt").string(), vctrl), output) == 1);

    // 900 mV puts the linear line at 3750 ps, past the audit's reach.
    CHECK(run_tool(locked_arguments(params, good, "900"), output) == 1);
    CHECK(output.find("model: the loop left LOCKED") != std::string::npos);
    if (output.find("model: the loop left LOCKED") == std::string::npos)
        std::cerr << output;

    std::vector<std::string> arguments = locked_arguments(params, good, vctrl);
    for (const char* option : {"--vctrl-mv", "--from", "--tap", "--code", "--ref", "--period"}) {
        std::vector<std::string> fewer;
        for (std::size_t i = 0; i < arguments.size(); ++i) {
            if (arguments[i] == option)
                ++i;
            else
                fewer.push_back(arguments[i]);
        }
        CHECK(run_tool(fewer, output) == 2);
        CHECK(output.find(std::string("option ") + option + " is required") != std::string::npos);
    }
    std::vector<std::string> other = arguments;
    *std::find(other.begin(), other.end(), "locked") = "cold";
    CHECK(run_tool(other, output) == 2);
    std::vector<std::string> mixed = arguments;
    mixed.insert(mixed.end(), {"--step-at", "200.9e-9"});
    CHECK(run_tool(mixed, output) == 2);
    CHECK(run_tool(locked_arguments(params, good, "high"), output) == 2);
}

void tool_rejects_bad_input()
{
    std::string output;
    std::string params = (cases / "typical.txt").string();
    CHECK(run_tool({"sweep"}, output) == 2);
    CHECK(run_tool({"map"}, output) == 2);
    CHECK(run_tool({"map", params, "--cold-only"}, output) == 2);
    CHECK(run_tool({"map", (scratch / "none.txt").string()}, output) == 1);
    CHECK(run_tool({"jump", params}, output) == 2);
    CHECK(run_tool({"sweep", (scratch / "none.txt").string()}, output) == 1);
    CHECK(run_tool({"step", params, "--freq", "500", "--tap", "11", "--code", "3"}, output) == 2);
    CHECK(run_tool({"step", params, "--freq", "500", "--tap", "6"}, output) == 2);

    fs::path garbled = scratch / "garbled.txt";
    std::ofstream(garbled) << read_text(cases / "typical.txt") << "vdd_v = 1.8\n";
    CHECK(run_tool({"sweep", garbled.string()}, output) == 1);
    CHECK(output.find("given twice") != std::string::npos);

    std::ofstream(scratch / "empty.txt") << "";
    CHECK(run_tool({"agree", params, (scratch / "empty.txt").string(), "--ref", "a", "--out", "b", "--threshold",
                    "0.9", "--period", "2e-9", "--step-at", "1e-7", "--tap", "6", "--code", "3"},
                   output) == 1);
}

struct MapRow {
    double mhz;
    int tap;
    long lock_cycles;
    bool ok;
};

// freq_mhz F tap K code C lock_cycles N ok B lines
std::vector<MapRow> map_rows(const std::string& text)
{
    std::vector<MapRow> rows;
    std::regex line("^freq_mhz ([0-9.]+) tap ([0-9]+) code [0-7] lock_cycles ([0-9]+) ok ([01])$");
    std::istringstream input(text);
    for (std::string row; std::getline(input, row);) {
        std::smatch match;
        if (std::regex_match(row, match, line))
            rows.push_back(MapRow{std::stod(match[1].str()), std::stoi(match[2].str()), std::stol(match[3].str()),
                                  match[4].str() == "1"});
    }
    return rows;
}

// The map of the typical corner's committed parameters holds the sweep's
// cold starts: one line each in 1 MHz steps, the same worst lock, false
// locks, taps at the ends of the range and tap boundaries.
void tool_map_agrees_with_sweep()
{
    std::string params = "model/corners/tt_027C_1v80.txt";
    CHECK(fs::is_regular_file(params));
    std::string output;
    CHECK(run_tool({"sweep", params, "--cold-only"}, output) == 0);
    std::map<std::string, double> summary = figures(output);
    std::vector<std::string> boundaries;
    std::istringstream sweep_lines(output);
    for (std::string row; std::getline(sweep_lines, row);)
        if (row.rfind("boundary ", 0) == 0)
            boundaries.push_back(row);

    CHECK(run_tool({"map", params}, output) == 0);
    std::vector<MapRow> rows = map_rows(output);
    CHECK(rows.size() == static_cast<std::size_t>(summary["cold_starts"]));
    CHECK(std::count(output.begin(), output.end(), '\n') == static_cast<long>(rows.size()));
    if (rows.empty())
        return;

    long worst = 0;
    long failures = 0;
    std::vector<std::string> changes;
    for (std::size_t i = 0; i < rows.size(); ++i) {
        CHECK(rows[i].tap >= 3 && rows[i].tap <= 10);
        CHECK_NEAR(rows[i].mhz, rows.front().mhz + static_cast<double>(i), 1e-9);
        worst = std::max(worst, rows[i].lock_cycles);
        failures += rows[i].ok ? 0 : 1;
        if (i > 0 && rows[i - 1].ok && rows[i].ok && rows[i - 1].tap != rows[i].tap) {
            std::ostringstream change;
            change << "boundary " << rows[i - 1].mhz << " MHz to " << rows[i].mhz << " MHz: tap " << rows[i - 1].tap
                   << " to " << rows[i].tap;
            changes.push_back(change.str());
        }
    }
    CHECK(worst == static_cast<long>(summary["lock_cycles"]));
    CHECK(failures == static_cast<long>(summary["false_locks"]));
    CHECK(rows.front().tap == static_cast<int>(summary["tap_250_mhz"]));
    CHECK(rows.back().tap == static_cast<int>(summary["tap_500_mhz"]));
    CHECK(changes == boundaries);
    CHECK(!changes.empty());
}

void tool_replays_example()
{
    std::string output;
    CHECK(run_tool({"replay", (cases / "typical.txt").string(), (cases / "example.seq").string()}, output) == 0);
    CHECK(output.find("step 0 (start 500 MHz)") != std::string::npos);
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
    scratch = fs::temp_directory_path() / ("colvane-model-test." + std::to_string(getpid()));
    fs::create_directories(scratch);

    const std::vector<std::pair<const char*, void (*)()>> tests = {
        {"reader_parses_typical_set", reader_parses_typical_set},
        {"table_interpolates_and_holds_ends", table_interpolates_and_holds_ends},
        {"t_slow_follows_frequency_and_duty", t_slow_follows_frequency_and_duty},
        {"reader_rejects_missing_entry", reader_rejects_missing_entry},
        {"reader_rejects_duplicate_entry", reader_rejects_duplicate_entry},
        {"reader_rejects_garbled_lines", reader_rejects_garbled_lines},
        {"reader_checks_500_mhz_table", reader_checks_500_mhz_table},
        {"reader_rejects_out_of_order_table", reader_rejects_out_of_order_table},
        {"line_latency_is_sum_of_cells", line_latency_is_sum_of_cells},
        {"cell_delay_follows_frequency", cell_delay_follows_frequency},
        {"line_is_dead_below_the_table", line_is_dead_below_the_table},
        {"latency_follows_both_tables", latency_follows_both_tables},
        {"dead_line_loses_the_edge", dead_line_loses_the_edge},
        {"slow_cell_kills_the_edge", slow_cell_kills_the_edge},
        {"window_captures_taps_in_sequence", window_captures_taps_in_sequence},
        {"first_pulse_is_down", first_pulse_is_down},
        {"start_gate_clears_forced_pfd", start_gate_clears_forced_pfd},
        {"reference_stop_rails_low", reference_stop_rails_low},
        {"rail_lo_answers_after_its_delay", rail_lo_answers_after_its_delay},
        {"pump_falls_to_zero_below_its_table", pump_falls_to_zero_below_its_table},
        {"reference_stop_holds_vctrl_at_rail_lo", reference_stop_holds_vctrl_at_rail_lo},
        {"reader_needs_the_dynamic_terms", reader_needs_the_dynamic_terms},
        {"line_lags_vctrl", line_lags_vctrl},
        {"gap_gain_compounds_along_the_line", gap_gain_compounds_along_the_line},
        {"gap_gain_scales_with_settling", gap_gain_scales_with_settling},
        {"pump_delivers_extra_and_memory", pump_delivers_extra_and_memory},
        {"pump_pulse_gain_scales_the_charge", pump_pulse_gain_scales_the_charge},
        {"linear_loop_settles_by_one_minus_beta", linear_loop_settles_by_one_minus_beta},
        {"bandwidth_recovers_beta", bandwidth_recovers_beta},
        {"gain_checks_catch_wrong_loops", gain_checks_catch_wrong_loops},
        {"fit_decay_on_known_sequences", fit_decay_on_known_sequences},
        {"settling_of_first_order_response", settling_of_first_order_response},
        {"settling_of_two_pole_response", settling_of_two_pole_response},
        {"settling_catches_a_factor_of_two", settling_catches_a_factor_of_two},
        {"settling_follows_the_settled_error", settling_follows_the_settled_error},
        {"settling_rejects_short_records", settling_rejects_short_records},
        {"extreme_picks_in_both_orders", extreme_picks_in_both_orders},
        {"sweep_report_picks_worst", sweep_report_picks_worst},
        {"sequence_parses_example", sequence_parses_example},
        {"sequence_rejects_garbled_files", sequence_rejects_garbled_files},
        {"register_port_round_trip", register_port_round_trip},
        {"release_entry_locks", release_entry_locks},
        {"cold_start_locks_at_one_period", cold_start_locks_at_one_period},
        {"out_of_range_raises_no_fit", out_of_range_raises_no_fit},
        {"tool_agrees_with_matching_loop", tool_agrees_with_matching_loop},
        {"tool_agree_rejects_bad_records", tool_agree_rejects_bad_records},
        {"tool_lock_point_on_known_sets", tool_lock_point_on_known_sets},
        {"tool_lock_point_rejects_bad_input", tool_lock_point_rejects_bad_input},
        {"tool_agrees_from_locked_start", tool_agrees_from_locked_start},
        {"tool_agree_locked_rejects_bad_input", tool_agree_locked_rejects_bad_input},
        {"tool_rejects_bad_input", tool_rejects_bad_input},
        {"tool_replays_example", tool_replays_example},
        {"tool_map_agrees_with_sweep", tool_map_agrees_with_sweep},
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
