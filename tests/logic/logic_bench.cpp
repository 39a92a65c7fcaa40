// ============================================================================
// logic_bench.cpp   Model-closed scenarios of the control logic
// ============================================================================

#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <exception>
#include <functional>
#include <iostream>
#include <set>
#include <string>
#include <vector>

using namespace colvane::model;

namespace {

// ============================================================================
// Logic encodings and register map
// ============================================================================

constexpr int setup_state   = 0;
constexpr int detect_state  = 1;
constexpr int verify_state  = 2;
constexpr int release_state = 3;
constexpr int locked_state  = 4;

constexpr unsigned ctrl_address   = 0x00;
constexpr unsigned tap_address    = 0x04;
constexpr unsigned code_address   = 0x08;
constexpr unsigned offset_address = 0x0c;
constexpr unsigned status_address = 0x10;

constexpr std::uint32_t status_locked_bit  = 1u << 12;
constexpr std::uint32_t status_stopped_bit = 1u << 14;

constexpr std::uint32_t tap_override_bit  = 1u << 0;
constexpr std::uint32_t code_override_bit = 1u << 1;
constexpr std::uint32_t soft_override_bit = 1u << 2;
constexpr std::uint32_t soft_value_bit    = 1u << 3;
constexpr std::uint32_t hold_bit          = 1u << 4;
constexpr std::uint32_t release_entry_bit = 1u << 5;
constexpr std::uint32_t locked_entry_bit  = 1u << 6;
constexpr std::uint32_t restart_bit       = 1u << 8;

constexpr int reset_tap    = 7;
constexpr int reset_code   = 4;
constexpr int reset_offset = 3;

// ============================================================================
// Run lengths (reference cycles)
// ============================================================================

constexpr long clock_cycle         = 8;    // one clk_div8 cycle
constexpr long reset_cycles        = 2 * clock_cycle;
constexpr long lock_limit_cycles   = 500;  // lock-time limit of the specification
constexpr long step_settle_cycles  = 64;
constexpr long settle_length       = 256;
constexpr long setup_length        = 4 * clock_cycle;
constexpr long detect_length       = 3 * clock_cycle;
constexpr long detect_arm_cycles   = 2;
constexpr long try_length          = 3 * clock_cycle;
constexpr long audit_length        = 2 * clock_cycle;
constexpr long handover_audits     = 2;
constexpr long lock_audits         = 4;
constexpr long audit_read_delay    = 5;    // from the arm rise to a settled window
constexpr long blank_length        = 8 * clock_cycle;
constexpr long first_rail_loss     = blank_length + 2 * clock_cycle;
constexpr long loss_window         = 4 * clock_cycle;
constexpr long restart_reach       = 6 * clock_cycle;
constexpr long out_of_range_length = 1500;
constexpr long no_fit_limit        = 1000;
constexpr long pull_in_length      = 128;  // after a locked entry from vtop

// Two edges of the reset synchroniser and five of the first SETUP, which
// waits for the register fields' first crossing, the first edge up to a
// clk_div8 cycle after the release, seen at the next edge poll
constexpr long first_step_limit = 7 * clock_cycle + 1;

constexpr double stop_ps = 1.0e6;          // 1 us without a reference

// locked falls at most 11 pclk cycles after the last clk_div8 edge: two
// synchroniser stages, one compare and eight cycles with no change
constexpr long stop_count = 8;
constexpr double stop_bound_ps = (stop_count + 3) * Loop::pclk_period_ps + Loop::divider_delay_ps;

std::string text(const char* format, ...) __attribute__((format(printf, 1, 2)));

std::string text(const char* format, ...)
{
    char buffer[512];
    va_list arguments;
    va_start(arguments, format);
    std::vsnprintf(buffer, sizeof buffer, format, arguments);
    va_end(arguments);
    return buffer;
}

const char* state_name(int state)
{
    static const char* names[] = {"SETUP", "DETECT", "VERIFY", "RELEASE", "LOCKED"};
    return state >= 0 && state <= 4 ? names[state] : "unknown";
}

// ============================================================================
// Expectations from the parameters, at vctrl = vtop
// ============================================================================

// Last tap whose window latch closes inside the period
int detect_expected(const Parameters& p, double mhz)
{
    double period = 1.0e6 / mhz;
    int k = 0;
    for (int tap = 1; tap <= Loop::taps; ++tap)
        if (p.t_in_ps + tap * p.t_min_ps() + p.t_tap_ps < period)
            k = tap;
    return k;
}

// Largest tap whose path to the spine leads the period by t_gv; 0 if none
int fit_expected(const Parameters& p, double mhz)
{
    double period = 1.0e6 / mhz;
    int k = detect_expected(p, mhz);
    int fit = 0;
    for (int tap = 3; tap <= std::min(k, Loop::taps); ++tap)
        if (p.t_fixed_ps() + tap * p.t_min_ps() + p.t_gv_ps < period)
            fit = tap;
    return fit;
}

// Lowest frequency on a 10 MHz grid at which even tap 3 is rejected, 10 %
// beyond the boundary
double above_range_mhz(const Parameters& p)
{
    double boundary = 1.0e6 / (p.t_fixed_ps() + 3 * p.t_min_ps() + p.t_gv_ps);
    return 10.0 * std::ceil(1.1 * boundary / 10.0);
}

// Highest frequency on a 10 MHz grid that tap 10 cannot span before vctrl
// reaches rail_lo, 10 % beyond the boundary
double below_range_mhz(const Parameters& p)
{
    double longest = p.t_fixed_ps() + Loop::taps * p.cell_delay_ps(p.rail_lo_trip_mv);
    return 10.0 * std::floor(0.9 * 1.0e6 / longest / 10.0);
}

// ============================================================================
// Observed sequence
// ============================================================================

struct Try {
    int tap = 0;
    int code = 0;
    bool accepted = false;
};

// One pass through DETECT and VERIFY
struct Search {
    long start_cycle = 0;
    std::uint16_t detect_bits = 0;
    std::vector<Try> tries;
    long verify_cycle = -1;
    long end_cycle = -1;
    int end_state = -1;
    int end_tap = 0;
    int end_code = 0;
    bool end_no_fit = false;
    bool complete = false;
    bool blind = false;

    // register settings in force
    bool tap_override = false;
    int preset_tap = reset_tap;
    bool code_override = false;
    int preset_code = reset_code;
    int offset = reset_offset;

    int detected() const
    {
        int k = 0;
        while (k < Loop::taps && (detect_bits & (1u << k)))
            ++k;
        return k;
    }
};

// A return to SETUP from RELEASE or LOCKED that no restart asked for, with
// the rails seen high within the four clk_div8 cycles before it
struct Loss {
    long cycle = 0;
    int tap = 0;
    bool rail_lo = false;
    bool rail_hi = false;
};

struct StateEntry {
    int state = 0;
    long cycle = 0;
    bool exact = true;
};

// One audit in RELEASE or LOCKED: the outputs on the clk_div8 edge that armed
// it, which is also the edge that judged the audit before it, and the window
// as the logic reads it
struct Audit {
    long cycle = 0;
    int state = 0;
    bool soft = true;
    int tap = 0;
    bool read = false;
    bool tap_captured = false;
    bool spine_early = false;

    bool good() const { return tap_captured && !spine_early; }
};

enum class Mode { automatic, fixed, free };

// An edge poll follows a reference rising edge, before the clk_div8 edge that
// it may cause. A fine poll comes at most one reference edge after the last
// poll, and a coarse poll may come several edges later.
enum class Poll { edge, fine, coarse };

std::ostream* trace_stream = nullptr;

// ============================================================================
// Monitored loop
// ============================================================================

// Polls the logic after every reference edge, checks the invariants that hold
// in every scenario, and keeps the sequence for the scenario's own checks.
class Run {
public:
    Run(const Parameters& parameters, double mhz, const std::string& label)
        : parameters_(parameters), loop_(parameters, make_verilated_logic(), mhz)
    {
        // The register port is reset only once its clock runs, so it is
        // started at power-up as in the macro.
        loop_.apb_read(status_address);
        previous_ = loop_.logic_outputs();
        if (trace_stream) {
            *trace_stream << "run " << label << " at " << mhz << " MHz\n";
            loop_.set_trace(trace_stream);
        }
    }

    Loop& loop() { return loop_; }
    const Parameters& parameters() const { return parameters_; }
    std::vector<std::string>& faults() { return faults_; }
    const std::vector<Search>& searches() const { return searches_; }
    const std::vector<StateEntry>& entries() const { return entries_; }
    long losses() const { return losses_; }
    const std::vector<Loss>& loss_list() const { return loss_list_; }
    const std::vector<Audit>& audits() const { return audits_; }
    double stop_started_ps() const { return stop_started_ps_; }

    void fault(const std::string& what)
    {
        if (faults_.size() < 64)
            faults_.push_back(what);
    }

    // ------------------------------------------------------------------------
    // Time
    // ------------------------------------------------------------------------

    void cycles(long count)
    {
        for (long i = 0; i < count; ++i) {
            loop_.run_cycles(1);
            poll(Poll::edge);
        }
    }

    // Runs without a reference (or across one edge at most), in 1 ns steps
    void span(double ps)
    {
        double end = loop_.now() + ps;
        while (loop_.now() < end) {
            loop_.run_until(std::min(end, loop_.now() + 1000.0));
            poll(Poll::coarse);
        }
    }

    bool until_locked(long limit)
    {
        for (long i = 0; i < limit && !loop_.locked(); ++i)
            cycles(1);
        return loop_.locked();
    }

    bool until_state(int state, long limit)
    {
        for (long i = 0; i < limit && loop_.state() != state; ++i)
            cycles(1);
        return loop_.state() == state;
    }

    void cold_start()
    {
        cycles(reset_cycles);
        release();
    }

    // Disturbances end the intervals in which the latency is judged.
    void mark_disturbance() { disturbances_.push_back(loop_.now()); }

    // A restart is taken as the next entry into SETUP within the time a
    // request needs to cross into clk_div8; from SETUP it makes none.
    void restart()
    {
        write(ctrl_address, ctrl_ | restart_bit);
        restart_pending_ = true;
        restart_deadline_ps_ = loop_.now() + restart_reach * loop_.period_ps();
        exempt(restart_reach);
    }

    void reset()
    {
        mark_disturbance();
        asserted_ = true;
        loop_.assert_reset();
        poll(Poll::coarse);
    }

    void release()
    {
        loop_.release_reset();
        since_release_ = true;
        poll(Poll::coarse);
    }

    void set_frequency(double mhz)
    {
        loop_.set_frequency(mhz);
        mark_disturbance();
    }

    // Called right after an edge poll, so the last reference edge is now
    void stop()
    {
        mark_disturbance();
        stop_started_ps_ = loop_.now();
        loop_.stop_reference();
        poll(Poll::coarse);
    }

    void resume()
    {
        loop_.resume_reference();
        resumed_ps_ = loop_.now();
        poll(Poll::coarse);
    }

    void stop_for(double ps)
    {
        stop();
        span(ps);
        resume();
    }

    // ------------------------------------------------------------------------
    // Register port
    // ------------------------------------------------------------------------

    void write(unsigned address, std::uint32_t data)
    {
        loop_.apb_write(address, data);
        if (loop_.apb_error())
            fault(text("write of 0x%x to 0x%02x answered with an error", data, address));
        switch (address) {
        case ctrl_address:
            ctrl_ = data & 0x7f;
            break;
        case tap_address:
            tap_ = static_cast<int>(data & 0xf);
            break;
        case code_address:
            code_ = static_cast<int>(data & 0x7);
            break;
        case offset_address:
            offset_ = static_cast<int>(data & 0xf);
            break;
        default:
            break;
        }
        last_write_ps_ = loop_.now();
        blind();
    }

    std::uint32_t read(unsigned address)
    {
        std::uint32_t value = loop_.apb_read(address);
        if (loop_.apb_error())
            fault(text("read of 0x%02x answered with an error", address));
        blind();
        return value;
    }

    // STATUS against the logic's outputs and the losses counted here
    void check_status(const std::string& where)
    {
        const LogicOutputs before = loop_.logic_outputs();
        std::uint32_t status = read(status_address);
        const LogicOutputs& after = loop_.logic_outputs();
        if (before.state != after.state || before.tap != after.tap || before.cap != after.cap ||
            before.locked != after.locked || before.no_fit != after.no_fit) {
            fault(where + ": the logic moved during the STATUS read");
            return;
        }
        unsigned state = status & 0x7;
        unsigned tap = (status >> 4) & 0xf;
        unsigned code = (status >> 8) & 0x7;
        bool locked = (status >> 12) & 1;
        bool no_fit = (status >> 13) & 1;
        long count = static_cast<long>((status >> 16) & 0xff);
        long expected = std::min(losses_, 255L);
        std::uint32_t spare = status & ~0x00ff37f7u;
        if (state != after.state || tap != after.tap || code != after.cap || locked != after.locked ||
            no_fit != after.no_fit || count != expected || spare != 0)
            fault(text("%s: STATUS 0x%08x reads state %u tap %u code %u locked %d no_fit %d losses %ld, the logic "
                       "has %d %d %d %d %d and %ld losses",
                       where.c_str(), status, state, tap, code, locked, no_fit, count, after.state, after.tap,
                       after.cap, after.locked, after.no_fit, expected));
    }

    // ------------------------------------------------------------------------
    // Modes of the per-edge checks
    // ------------------------------------------------------------------------

    void soft_mode(Mode mode, bool value = false)
    {
        soft_mode_ = mode;
        soft_value_ = value;
    }

    void code_mode(Mode mode, int code = 0)
    {
        code_mode_ = mode;
        code_value_ = code;
    }

    // Sets or clears hold through the register port. The checks of a held
    // sequencer start once the bit has crossed into clk_div8.
    void hold(bool on)
    {
        if (on) {
            write(ctrl_address, ctrl_ | hold_bit);
            exempt(restart_reach);
            cycles(restart_reach);
            held(true);
        } else {
            held(false);
            write(ctrl_address, ctrl_ & ~hold_bit);
            exempt(restart_reach);
        }
    }

    // While held the sequencer must not move and arm must stay low.
    void held(bool on)
    {
        exempt_now();
        held_ = on;
        held_state_ = loop_.state();
        held_tap_ = loop_.tap();
        held_cap_ = loop_.logic_outputs().cap;
    }

    // State lengths and searches are not judged for a while, as when a hold
    // or an override crosses into clk_div8.
    void exempt(long reference_cycles) { exempt_until_ps_ = loop_.now() + reference_cycles * loop_.period_ps(); }

    // Fine steps, for actions timed inside a reference cycle
    void fine(double ps)
    {
        loop_.run_for(ps);
        poll(Poll::fine);
    }

    // ------------------------------------------------------------------------
    // Judgement over the whole run
    // ------------------------------------------------------------------------

    // Every search against the tap-search rule, with its own acceptances
    void check_searches()
    {
        for (const Search& search : searches_)
            check_search(search);
    }

    // Latency of every edge launched while locked, outside disturbances.
    // Intervals go by time, because a reset starts the cycle count again.
    void check_locked_latency()
    {
        const std::vector<LockChange>& changes = loop_.lock_changes();
        for (std::size_t i = 0; i < changes.size(); ++i) {
            if (!changes[i].locked)
                continue;
            double first = changes[i].time_ps;
            double last = i + 1 < changes.size() ? changes[i + 1].time_ps : loop_.now();
            for (double time : pull_ins_)
                if (std::fabs(time - first) < 2.0 * clock_cycle * loop_.period_ps())
                    first = std::max(first, time + pull_in_length * loop_.period_ps());
            for (double time : disturbances_)
                if (time >= first && time < last)
                    last = time;
            check_latency_between(first, last, text("lock at cycle %ld", changes[i].cycle));
        }
    }

    // Every reference edge launched in the span, but for the last two still
    // in flight, must come back once inside the band that the audits hold:
    // d_audit = 0 and d_k = 1.
    void check_latency_between(double first, double end, const std::string& where)
    {
        double low = -parameters_.t_ga_ps;
        double high = parameters_.t_post_ps - parameters_.t_tap_ps;
        long samples = 0;
        long outside = 0;
        long gaps = 0;
        double worst = 0.0;
        double previous_ref = first;
        double period = 0.0;
        for (const LatencySample& sample : loop_.latencies()) {
            if (sample.t_ref_ps < first || sample.t_ref_ps > end - 2.0 * sample.period_ps)
                continue;
            ++samples;
            if (sample.t_ref_ps - previous_ref > sample.period_ps + 1.0)
                ++gaps;
            previous_ref = sample.t_ref_ps;
            period = sample.period_ps;
            double error = sample.error_ps();
            if (error < low || error > high) {
                if (outside == 0 || std::fabs(error) > std::fabs(worst))
                    worst = error;
                ++outside;
            }
        }
        if (samples > 0 && end - 2.0 * period - previous_ref > period + 1.0)
            ++gaps;
        if (samples == 0 && end - first > 4.0 * loop_.period_ps())
            fault(where + ": no fb edge while locked");
        if (gaps > 0)
            fault(text("%s: %ld gaps in the fb edges while locked", where.c_str(), gaps));
        if (outside > 0)
            fault(text("%s: %ld fb edges outside the lock band (%.0f to %.0f ps), worst error %.1f ps", where.c_str(),
                       outside, low, high, worst));
    }

    // Latency of the last edges, in periods, and its error; 0 periods if
    // fewer edges came back than were launched
    struct Final {
        long periods = 0;
        double error_ps = 0.0;
    };

    Final final_latency(long count = 32)
    {
        Final result;
        double last = loop_.now() - 2.0 * loop_.period_ps();
        double first = last - count * loop_.period_ps();
        double sum = 0.0;
        double period = 0.0;
        long samples = 0;
        for (const LatencySample& sample : loop_.latencies())
            if (sample.t_ref_ps > first && sample.t_ref_ps <= last) {
                sum += sample.latency_ps();
                period += sample.period_ps;
                ++samples;
            }
        if (samples < count)
            return result;
        result.periods = std::lround(sum / period);
        result.error_ps = (sum - result.periods * period) / static_cast<double>(samples);
        return result;
    }

    long lock_rises_since(std::size_t from) const
    {
        long count = 0;
        const std::vector<LockChange>& changes = loop_.lock_changes();
        for (std::size_t i = from; i < changes.size(); ++i)
            count += changes[i].locked ? 1 : 0;
        return count;
    }

    long lock_falls_since(std::size_t from) const
    {
        long count = 0;
        const std::vector<LockChange>& changes = loop_.lock_changes();
        for (std::size_t i = from; i < changes.size(); ++i)
            count += changes[i].locked ? 0 : 1;
        return count;
    }
private:
    // ------------------------------------------------------------------------
    // Per-edge checks
    // ------------------------------------------------------------------------

    void blind()
    {
        exempt_now();
        exact_ = false;
        arm_rise_ = loop_.cycle();
        poll(Poll::coarse);
    }

    void exempt_now()
    {
        if (!searches_.empty() && !searches_.back().complete)
            searches_.back().blind = true;
        if (!entries_.empty())
            entries_.back().exact = false;
    }

    void poll(Poll kind)
    {
        const LogicOutputs now = loop_.logic_outputs();
        bool edge = kind == Poll::edge;
        bool exact = kind != Poll::coarse;
        long cycle = loop_.cycle() + (kind == Poll::fine ? 1 : 0);
        int state = now.state;

        if (loop_.in_reset()) {
            // Before the first clk_div8 edge the flops have not seen the reset.
            if (asserted_ || cycle >= 2)
                check_reset_values(now);
            previous_ = now;
            exact_ = false;
            searches_close_on_reset();
            if (entries_.empty() || entries_.back().state >= 0)
                entries_.push_back(StateEntry{-1, cycle, false});
            losses_ = 0;
            restart_pending_ = false;
            return;
        }

        bool exempt = held_ || loop_.now() < exempt_until_ps_;
        if (exempt)
            exempt_now();
        if (restart_pending_ && loop_.now() > restart_deadline_ps_)
            restart_pending_ = false;
        check_pins(now);
        follow_audits(now, cycle, edge);
        check_changes(now, cycle, edge);
        follow_states(now, cycle, exact);
        follow_search(now, cycle, exact);
        check_first_pulses();

        if (held_ && (state != held_state_ || now.tap != held_tap_ || now.cap != held_cap_ || now.arm))
            fault(text("cycle %ld: the sequencer moved while held (%s, tap %d, cap %d, arm %d)", cycle,
                       state_name(state), now.tap, now.cap, now.arm));

        previous_ = now;
        if (loop_.rail_lo())
            rail_lo_seen_ps_ = loop_.now();
        if (loop_.rail_hi())
            rail_hi_seen_ps_ = loop_.now();
        exact_ = exact_ || exact;
    }

    void check_reset_values(const LogicOutputs& now)
    {
        if (now.setupb || now.startb || !now.soft || now.arm || now.sel != (1u << (reset_tap - 3)) ||
            now.cap != reset_code || now.locked || now.no_fit || now.state != setup_state || now.tap != reset_tap)
            fault(text("cycle %ld: in reset setupb %d startb %d soft %d arm %d sel 0x%02x cap %d locked %d no_fit %d "
                       "state %d tap %d",
                       loop_.cycle(), now.setupb, now.startb, now.soft, now.arm, now.sel, now.cap, now.locked,
                       now.no_fit, now.state, now.tap));
    }

    void check_pins(const LogicOutputs& now)
    {
        long cycle = loop_.cycle();
        int state = now.state;
        bool running = state == release_state || state == locked_state;
        if (state > locked_state)
            fault(text("cycle %ld: state %d is not a state", cycle, state));
        if (now.tap < 3 || now.tap > 10 || loop_.selected_tap() != now.tap)
            fault(text("cycle %ld: sel 0x%02x does not select tap %d alone", cycle, now.sel, now.tap));
        if (now.setupb != running || now.startb != running)
            fault(text("cycle %ld: setupb %d startb %d in %s", cycle, now.setupb, now.startb, state_name(state)));
        check_locked(now, cycle);
        if (now.arm && state == setup_state)
            fault(text("cycle %ld: arm high in SETUP", cycle));

        // In RELEASE soft may fall once, on the handover, and stays low.
        if (soft_mode_ == Mode::automatic) {
            if (state == locked_state ? now.soft : state != release_state && !now.soft)
                fault(text("cycle %ld: soft %d in %s", cycle, now.soft, state_name(state)));
            if (state == release_state && previous_.state == release_state && now.soft && !previous_.soft &&
                previous_soft_automatic_)
                fault(text("cycle %ld: soft rose again in RELEASE", cycle));
        }
        previous_soft_automatic_ = soft_mode_ == Mode::automatic;
        if (soft_mode_ == Mode::fixed && now.soft != soft_value_)
            fault(text("cycle %ld: soft %d under soft_override with soft_value %d", cycle, now.soft, soft_value_));

        if (code_mode_ == Mode::automatic && now.cap != now.tap - 3)
            fault(text("cycle %ld: cap %d with tap %d", cycle, now.cap, now.tap));
        if (code_mode_ == Mode::fixed && (state == verify_state || running) && now.cap != code_value_)
            fault(text("cycle %ld: cap %d under a preset code %d in %s", cycle, now.cap, code_value_,
                       state_name(state)));
    }

    // locked only in LOCKED. Low in LOCKED only once a reference stop has
    // been seen, and then until the sequencer leaves LOCKED.
    void check_locked(const LogicOutputs& now, long cycle)
    {
        int state = now.state;
        if (now.locked && state != locked_state)
            fault(text("cycle %ld: locked in %s", cycle, state_name(state)));
        if (state != locked_state) {
            gated_ = false;
            return;
        }
        if (gated_ && now.locked)
            fault(text("cycle %ld: locked rose again in LOCKED after a stop, with no new lock", cycle));
        if (!now.locked && !gated_) {
            gated_ = true;
            bool stopping = !loop_.reference_running() ||
                            loop_.now() - resumed_ps_ < 4 * clock_cycle * loop_.period_ps();
            if (!stopping)
                fault(text("cycle %ld: locked low in LOCKED with the reference running", cycle));
        }
    }

    // Each audit in RELEASE and LOCKED, with its window read after it closed
    void follow_audits(const LogicOutputs& now, long cycle, bool edge)
    {
        bool auditing = now.state == release_state || now.state == locked_state;
        if (auditing && now.arm && !previous_.arm) {
            Audit audit;
            audit.cycle = cycle;
            audit.state = now.state;
            audit.soft = now.soft;
            audit.tap = now.tap;
            audits_.push_back(audit);
        }
        if (audits_.empty() || !edge)
            return;
        Audit& last = audits_.back();
        if (!last.read && cycle == last.cycle + audit_read_delay && now.arm && now.tap == last.tap) {
            last.read = true;
            last.tap_captured = loop_.window_bits() & (1u << (last.tap - 1));
            last.spine_early = loop_.window_audit();
        }
    }

    // sel and cap move only in SETUP and VERIFY. arm lasts two clk_div8
    // cycles in DETECT and one elsewhere, and rises every second cycle in
    // RELEASE and LOCKED.
    void check_changes(const LogicOutputs& now, long cycle, bool edge)
    {
        int before = previous_.state;
        if ((now.sel != previous_.sel || now.cap != previous_.cap) &&
            (before == release_state || before == locked_state))
            fault(text("cycle %ld: sel or cap changed in %s (tap %d to %d, cap %d to %d)", cycle,
                       state_name(before), previous_.tap, now.tap, previous_.cap, now.cap));
        // A rise first seen by a poll between edges, as after a register
        // access, may have come one edge earlier than its cycle says.
        if (now.arm && !previous_.arm) {
            arm_rise_ = cycle;
            arm_cycles_ = now.state == detect_state ? detect_arm_cycles : 1;
            arm_timed_ = edge;
        }
        if (now.arm && edge && arm_timed_ && cycle - arm_rise_ >= arm_cycles_ * clock_cycle && exact_)
            fault(text("cycle %ld: arm high for more than %ld clk_div8 cycles", cycle, arm_cycles_));
        bool auditing = now.state == release_state || now.state == locked_state;
        bool exempt = held_ || loop_.now() < exempt_until_ps_;
        if (auditing && edge && exact_ && !exempt && cycle - arm_rise_ > audit_length) {
            fault(text("cycle %ld: no audit for %ld reference cycles in %s", cycle, cycle - arm_rise_,
                       state_name(now.state)));
            arm_rise_ = cycle;
        }
    }

    void follow_states(const LogicOutputs& now, long cycle, bool exact)
    {
        int state = now.state;
        if (entries_.empty() || state != entries_.back().state) {
            int from = entries_.empty() ? -1 : entries_.back().state;
            check_transition(from, state, cycle);
            if (since_release_ && state != setup_state) {
                if (cycle > first_step_limit)
                    fault(text("%s came %ld reference cycles after the release of reset", state_name(state), cycle));
                since_release_ = false;
            }
            if (!entries_.empty() && entries_.back().exact && exact_ && exact)
                check_length(entries_.back(), state, cycle - entries_.back().cycle);
            // A locked entry after a loss declares lock with vctrl at vtop,
            // so the lock band holds only once the loop has pulled in.
            if (state == locked_state && from == setup_state && setup_by_loss_)
                pull_ins_.push_back(loop_.now());
            if (state == setup_state)
                setup_by_loss_ = !restart_pending_ && (from == release_state || from == locked_state);
            if (state == setup_state && from >= 0) {
                if (restart_pending_)
                    restart_pending_ = false;
                else if (from == release_state || from == locked_state) {
                    ++losses_;
                    double recent = loss_window * loop_.period_ps();
                    loss_list_.push_back(Loss{cycle, now.tap, loop_.now() - rail_lo_seen_ps_ < recent,
                                              loop_.now() - rail_hi_seen_ps_ < recent});
                }
            }
            bool exempt = held_ || loop_.now() < exempt_until_ps_;
            entries_.push_back(StateEntry{state, cycle, exact_ && exact && !exempt});
            soft_fall_ = -1;
        }
        if (state == release_state && soft_fall_ < 0 && !now.soft) {
            soft_fall_ = cycle;
            soft_fall_timed_ = soft_mode_ == Mode::automatic && exact;
        }
    }

    void check_transition(int from, int to, long cycle)
    {
        static const std::set<std::pair<int, int>> legal = {
            {-1, setup_state},
            {setup_state, detect_state},
            {setup_state, release_state},
            {setup_state, locked_state},
            {detect_state, verify_state},
            {detect_state, setup_state},
            {verify_state, release_state},
            {verify_state, setup_state},
            {release_state, locked_state},
            {release_state, setup_state},
            {locked_state, setup_state},
        };
        if (!legal.count({from, to}))
            fault(text("cycle %ld: %s followed by %s", cycle, state_name(from), state_name(to)));
        // locked_entry wins when both entry bits are set
        bool release_entry = ctrl_ & release_entry_bit;
        bool locked_entry = ctrl_ & locked_entry_bit;
        if (from == setup_state && to == release_state && (!release_entry || locked_entry))
            fault(text("cycle %ld: SETUP went to RELEASE without release_entry alone", cycle));
        if (from == setup_state && to == locked_state && !locked_entry)
            fault(text("cycle %ld: SETUP went to LOCKED without locked_entry", cycle));
        if (from == setup_state && to == detect_state && (release_entry || locked_entry))
            fault(text("cycle %ld: SETUP went to DETECT under an entry bit", cycle));
    }

    void check_length(const StateEntry& entry, int next, long length)
    {
        if (held_ || restart_pending_ || entry.state < 0)
            return;
        switch (entry.state) {
        case setup_state:
            if (length != setup_length)
                fault(text("cycle %ld: SETUP lasted %ld reference cycles", entry.cycle, length));
            break;
        case detect_state:
            if (length != detect_length)
                fault(text("cycle %ld: DETECT lasted %ld reference cycles", entry.cycle, length));
            break;
        case release_state:
            if (next != locked_state)
                break;
            if (length < (handover_audits + lock_audits) * audit_length || length % audit_length != 0)
                fault(text("cycle %ld: RELEASE declared lock after %ld reference cycles", entry.cycle, length));
            // soft falls on an audit, at least two in, and lock comes at
            // least four audits after it
            if (soft_mode_ == Mode::automatic && (soft_fall_ < 0 || soft_fall_timed_)) {
                long handover = soft_fall_ - entry.cycle;
                if (soft_fall_ < 0 || handover < handover_audits * audit_length || handover % audit_length != 0 ||
                    length - handover < lock_audits * audit_length)
                    fault(text("cycle %ld: RELEASE with soft falling %ld and lock %ld reference cycles in",
                               entry.cycle, soft_fall_ < 0 ? -1 : handover, length));
            }
            break;
        default:
            break;
        }
    }

    // ------------------------------------------------------------------------
    // Searches
    // ------------------------------------------------------------------------

    void follow_search(const LogicOutputs& now, long cycle, bool exact)
    {
        int state = now.state;
        if (state == detect_state && previous_.state != detect_state) {
            Search search;
            search.start_cycle = cycle;
            search.tap_override = ctrl_ & tap_override_bit;
            search.code_override = ctrl_ & code_override_bit;
            search.preset_tap = tap_;
            search.preset_code = code_;
            search.offset = offset_;
            // A register write still crossing into clk_div8 may or may not
            // be the value the logic reads at the end of DETECT
            bool crossing = loop_.now() - last_write_ps_ < restart_reach * loop_.period_ps();
            search.blind = !exact_ || held_ || crossing || loop_.now() < exempt_until_ps_;
            searches_.push_back(search);
        }
        if (searches_.empty() || searches_.back().complete)
            return;
        Search& search = searches_.back();

        if (state == detect_state) {
            search.detect_bits |= loop_.window_bits();
            return;
        }
        if (state == verify_state) {
            if (search.verify_cycle < 0) {
                search.verify_cycle = cycle;
                search.blind = search.blind || !exact;
            }
            if (now.arm && (!previous_.arm || previous_.state != verify_state))
                search.tries.push_back(Try{now.tap, now.cap, false});
            if (!search.tries.empty() && loop_.window_verify())
                search.tries.back().accepted = true;
            return;
        }
        search.complete = true;
        search.blind = search.blind || !exact || !exact_;
        search.end_cycle = cycle;
        search.end_state = state;
        search.end_tap = now.tap;
        search.end_code = now.cap;
        search.end_no_fit = now.no_fit;
    }

    void searches_close_on_reset()
    {
        if (!searches_.empty() && !searches_.back().complete) {
            searches_.back().complete = true;
            searches_.back().blind = true;
            searches_.back().end_state = -1;
        }
    }

    void check_search(const Search& search)
    {
        if (!search.complete || search.blind || search.end_state < 0)
            return;
        std::string where = text("search at cycle %ld", search.start_cycle);
        int k = search.detected();

        if (k < 3) {
            if (search.end_state != setup_state || !search.tries.empty() || !search.end_no_fit)
                fault(text("%s: DETECT found tap %d but the logic went on to %s (no_fit %d)", where.c_str(), k,
                           state_name(search.end_state), search.end_no_fit));
            return;
        }

        if (search.tries.empty()) {
            fault(text("%s: DETECT captured taps 1 to %d, yet the logic went to %s (no_fit %d) without a try",
                       where.c_str(), k, state_name(search.end_state), search.end_no_fit));
            return;
        }

        // The tap-search rule, fed with the acceptances seen on the way
        auto clamp = [](int tap) { return std::clamp(tap, 3, 10); };
        int expected = search.tap_override ? clamp(search.preset_tap) : std::max(3, k - search.offset);
        bool up = false;
        bool down = false;
        bool extra = false;
        int end_tap = 0;
        bool no_fit = false;
        std::size_t index = 0;
        for (;;) {
            if (index >= search.tries.size()) {
                fault(text("%s: the logic stopped after %zu tries, try %zu should be tap %d", where.c_str(),
                           search.tries.size(), index + 1, expected));
                return;
            }
            const Try& attempt = search.tries[index];
            if (attempt.tap != expected) {
                fault(text("%s (DETECT tap %d, offset %d): try %zu is tap %d, the rule gives tap %d", where.c_str(), k,
                           search.offset, index + 1, attempt.tap, expected));
                return;
            }
            int code = search.code_override ? search.preset_code : attempt.tap - 3;
            if (attempt.code != code)
                fault(text("%s: try of tap %d with cap %d, not %d", where.c_str(), attempt.tap, attempt.code, code));
            ++index;
            if (attempt.accepted) {
                if (search.tap_override || down || attempt.tap == 10) {
                    end_tap = attempt.tap;
                    break;
                }
                up = true;
                expected = attempt.tap + 1;
            } else if (up) {
                end_tap = attempt.tap - 1;
                extra = true;
                break;
            } else if (search.tap_override || attempt.tap == 3) {
                no_fit = true;
                break;
            } else {
                down = true;
                expected = attempt.tap - 1;
            }
        }
        if (index != search.tries.size())
            fault(text("%s: %zu tries where the rule ends after %zu", where.c_str(), search.tries.size(), index));

        long verify_length = search.end_cycle - search.verify_cycle;
        long rule_length = static_cast<long>(index) * try_length + (extra ? clock_cycle : 0);
        if (verify_length != rule_length)
            fault(text("%s: VERIFY lasted %ld reference cycles, the rule gives %ld", where.c_str(), verify_length,
                       rule_length));

        if (no_fit) {
            if (search.end_state != setup_state || !search.end_no_fit)
                fault(text("%s: every try rejected, yet the logic went to %s with no_fit %d", where.c_str(),
                           state_name(search.end_state), search.end_no_fit));
            return;
        }
        int code = search.code_override ? search.preset_code : end_tap - 3;
        if (search.end_state != release_state || search.end_tap != end_tap || search.end_code != code)
            fault(text("%s: the logic went to %s with tap %d and cap %d, the rule gives RELEASE with tap %d and "
                       "cap %d",
                       where.c_str(), state_name(search.end_state), search.end_tap, search.end_code, end_tap, code));
    }

    void check_first_pulses()
    {
        const std::vector<FirstPulse>& pulses = loop_.first_pulses();
        while (pulses_seen_ < pulses.size()) {
            const FirstPulse& pulse = pulses[pulses_seen_];
            if (pulse.start_ps < 0.0)
                return;
            if (!pulse.down)
                fault(text("cycle %ld: the first PFD pulse after startb rose was UP", pulse.release_cycle));
            ++pulses_seen_;
        }
    }

    const Parameters& parameters_;
    Loop loop_;
    std::vector<std::string> faults_;

    LogicOutputs previous_;
    std::vector<StateEntry> entries_;
    std::vector<Search> searches_;
    std::vector<double> disturbances_;
    std::vector<double> pull_ins_;
    bool setup_by_loss_ = false;
    long arm_rise_ = 0;
    long arm_cycles_ = 1;
    bool arm_timed_ = true;
    bool exact_ = true;
    std::size_t pulses_seen_ = 0;
    long losses_ = 0;
    std::vector<Loss> loss_list_;
    double rail_lo_seen_ps_ = -1.0e12;
    double rail_hi_seen_ps_ = -1.0e12;
    bool restart_pending_ = false;
    double restart_deadline_ps_ = 0.0;
    std::vector<Audit> audits_;
    long soft_fall_ = -1;
    bool soft_fall_timed_ = false;
    bool previous_soft_automatic_ = true;
    bool gated_ = false;
    double stop_started_ps_ = -1.0e12;
    double resumed_ps_ = -1.0e12;

    std::uint32_t ctrl_ = 0;
    int tap_ = reset_tap;
    int code_ = reset_code;
    int offset_ = reset_offset;

    Mode soft_mode_ = Mode::automatic;
    bool soft_value_ = false;
    Mode code_mode_ = Mode::automatic;
    int code_value_ = 0;
    bool held_ = false;
    int held_state_ = 0;
    int held_tap_ = 0;
    int held_cap_ = 0;
    double exempt_until_ps_ = -1.0;
    double last_write_ps_ = -1e30;
    bool asserted_ = false;
    bool since_release_ = false;
};

// ============================================================================
// Scenario frame
// ============================================================================

struct Sets {
    Parameters typical;
    Parameters slow;
};

struct Outcome {
    std::string name;
    std::vector<std::string> reasons;
    std::string summary;
    bool out_of_range = false;
};

class Checks {
public:
    explicit Checks(Outcome& outcome) : outcome_(outcome) {}

    void require(bool condition, const std::string& reason)
    {
        if (!condition)
            outcome_.reasons.push_back(reason);
    }

    void note(const std::string& part)
    {
        if (!outcome_.summary.empty())
            outcome_.summary += ", ";
        outcome_.summary += part;
    }

    // The run's own faults and the judgement over its whole length
    void close(Run& run)
    {
        run.check_searches();
        run.check_locked_latency();
        for (const std::string& fault : run.faults())
            outcome_.reasons.push_back(fault);
    }

private:
    Outcome& outcome_;
};

// Lock within the lock-time limit of the release of reset
bool cold_lock(Run& run, Checks& checks, const std::string& where)
{
    run.cold_start();
    bool locked = run.until_locked(lock_limit_cycles);
    checks.require(locked, text("%s: no lock within %ld reference cycles of the release of reset", where.c_str(),
                                lock_limit_cycles));
    if (locked)
        checks.note(text("%s lock at cycle %ld on tap %d", where.c_str(), run.loop().cycle(), run.loop().tap()));
    return locked;
}

// Lock at one period on the fitting tap, no_fit low
void check_settled(Run& run, Checks& checks, double mhz, const std::string& where)
{
    Loop& loop = run.loop();
    int fit = fit_expected(run.parameters(), mhz);
    checks.require(loop.locked(), where + ": not locked");
    checks.require(!loop.no_fit(), where + ": no_fit high");
    checks.require(loop.tap() == fit, text("%s: tap %d, the fitting tap is %d", where.c_str(), loop.tap(), fit));
    Run::Final latency = run.final_latency();
    checks.require(latency.periods == 1,
                   text("%s: latency of %ld periods over the last 32 edges", where.c_str(), latency.periods));
}

// A lock declared after the lock change at index changes_before, within the
// limit; the cycles it took, or -1
long relock(Run& run, Checks& checks, std::size_t changes_before, const std::string& where,
            long limit = lock_limit_cycles)
{
    long start = run.loop().cycle();
    bool locked = false;
    for (long i = 0; i < limit && !locked; ++i) {
        run.cycles(1);
        locked = run.lock_rises_since(changes_before) > 0 && run.loop().locked();
    }
    long took = run.loop().cycle() - start;
    checks.require(locked, text("%s: no relock within %ld reference cycles", where.c_str(), limit));
    return locked ? took : -1;
}

// ============================================================================
// Cold starts
// ============================================================================

Outcome cold_start_case(const Sets& sets, double mhz)
{
    Outcome outcome;
    outcome.name = text("cold_start_%.0f", mhz);
    Checks checks(outcome);
    Run run(sets.typical, mhz, outcome.name);
    Loop& loop = run.loop();

    cold_lock(run, checks, "typical");
    run.cycles(settle_length);
    check_settled(run, checks, mhz, "after settling");

    checks.require(loop.lock_changes().size() == 1, text("%zu lock changes", loop.lock_changes().size()));
    checks.require(loop.no_fit_rises() == 0, "no_fit rose");
    checks.require(run.searches().size() == 1, text("%zu searches", run.searches().size()));
    if (!run.searches().empty()) {
        int k = run.searches().front().detected();
        int expected = detect_expected(sets.typical, mhz);
        checks.require(k == expected, text("DETECT captured taps 1 to %d, the parameters give %d", k, expected));
    }
    checks.note(text("error %.1f ps", run.final_latency().error_ps));
    checks.close(run);
    return outcome;
}

// ============================================================================
// Frequency steps at the slow corner (S2)
// ============================================================================

Outcome slow_steps_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "slow_steps";
    Checks checks(outcome);
    const std::vector<double> plan = {500.0, 250.0, 500.0, 250.0};
    Run run(sets.slow, plan.front(), outcome.name);
    Loop& loop = run.loop();

    if (cold_lock(run, checks, "500 MHz")) {
        run.cycles(settle_length);
        check_settled(run, checks, plan.front(), "500 MHz");
    }
    for (std::size_t i = 1; i < plan.size(); ++i) {
        std::string where = text("step %zu to %.0f MHz", i, plan[i]);
        std::size_t changes = loop.lock_changes().size();
        long rises = loop.no_fit_rises();
        run.set_frequency(plan[i]);
        long took = relock(run, checks, changes, where);
        checks.require(run.lock_falls_since(changes) >= 1, where + ": lock never dropped");
        if (took >= 0)
            checks.note(text("%.0f MHz in %ld cycles on tap %d", plan[i], took, loop.tap()));
        run.cycles(settle_length);
        check_settled(run, checks, plan[i], where);
        checks.require(loop.no_fit_rises() == rises, where + ": no_fit rose");
    }
    checks.close(run);
    return outcome;
}

// ============================================================================
// Reference stops (R9, R19)
// ============================================================================

Outcome stops_case(const Sets& sets, const std::string& name, double resume_mhz)
{
    Outcome outcome;
    outcome.name = name;
    Checks checks(outcome);
    constexpr double mhz = 500.0;
    Run run(sets.typical, mhz, name);
    Loop& loop = run.loop();

    if (cold_lock(run, checks, "500 MHz"))
        run.cycles(settle_length);
    int stops = resume_mhz == mhz ? 2 : 1;
    for (int stop = 1; stop <= stops; ++stop) {
        std::string where = text("stop %d", stop);
        std::size_t changes = loop.lock_changes().size();
        long losses = run.losses();
        checks.require(loop.locked(), where + ": not locked before the stop");
        run.stop_for(stop_ps);
        if (resume_mhz != mhz)
            loop.set_frequency(resume_mhz);
        run.cycles(clock_cycle * 8);
        if (run.lock_falls_since(changes) == 0) {
            checks.require(false, text("%s: lock held through the stop and 8 clk_div8 cycles after it "
                                       "(no loss counted, vctrl %.0f mV)",
                                       where.c_str(), loop.vctrl_mv()));
        } else {
            long took = relock(run, checks, changes, where, lock_limit_cycles - clock_cycle * 8);
            if (took >= 0)
                checks.note(text("%s relock in %ld cycles on tap %d", where.c_str(), took + clock_cycle * 8,
                                 loop.tap()));
            checks.require(run.losses() == losses + 1,
                           text("%s: loss count rose by %ld, not 1", where.c_str(), run.losses() - losses));
        }
        run.cycles(settle_length);
        check_settled(run, checks, resume_mhz, where);
    }
    checks.require(loop.no_fit_rises() == 0, "no_fit rose");
    run.check_status("end");
    checks.close(run);
    return outcome;
}

// A second stop in RELEASE, before the relock is declared
Outcome second_stop_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "second_stop_in_relock";
    Checks checks(outcome);
    constexpr double mhz = 500.0;
    Run run(sets.typical, mhz, outcome.name);
    Loop& loop = run.loop();

    if (cold_lock(run, checks, "500 MHz"))
        run.cycles(settle_length);
    run.stop_for(stop_ps);
    long resumed = loop.cycle();

    // Into RELEASE again and part way to the fourth good audit, which can
    // come as early as the end of the blanking
    bool restarted = run.until_state(setup_state, lock_limit_cycles);
    bool released = restarted && run.until_state(release_state, lock_limit_cycles);
    if (released)
        run.cycles(5 * clock_cycle);
    bool reached = released && loop.state() == release_state;
    checks.require(reached, text("the first stop caused no relock (%s %ld cycles after the reference returned), so "
                                 "there was none for the second stop to interrupt",
                                 state_name(loop.state()), loop.cycle() - resumed));
    if (!reached) {
        checks.close(run);
        return outcome;
    }

    std::size_t changes = loop.lock_changes().size();
    run.stop_for(stop_ps);
    long took = relock(run, checks, changes, "second stop");
    if (took >= 0)
        checks.note(text("relock %ld cycles after the second stop on tap %d", took, loop.tap()));
    checks.require(!loop.no_fit(), "no_fit high once relocked");
    checks.note(text("no_fit rose %ld times", loop.no_fit_rises()));
    run.cycles(settle_length);
    check_settled(run, checks, mhz, "after the second stop");
    checks.close(run);
    return outcome;
}

// ============================================================================
// Reference stop while locked (R27)
// ============================================================================

// Stops of several lengths at every clk_div8 phase of the last reference
// edge. locked and STATUS.locked must fall within the bound of the last edge
// and rise only at the next declared lock, with one loss counted and no_fit
// low. A stop shorter than the bound may end before the detector fires.
Outcome stop_while_locked_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "stop_while_locked";
    Checks checks(outcome);
    constexpr double mhz = 500.0;
    Run run(sets.typical, mhz, outcome.name);
    Loop& loop = run.loop();

    if (!cold_lock(run, checks, "500 MHz")) {
        checks.close(run);
        return outcome;
    }
    run.cycles(step_settle_cycles);
    long lock_phase = run.entries().back().cycle % clock_cycle;

    struct Stop {
        double ns;
        long phase;
    };
    std::vector<Stop> stops;
    for (long phase = 0; phase < clock_cycle; ++phase)
        stops.push_back(Stop{1000.0, phase});
    stops.push_back(Stop{200.0, 0});
    stops.push_back(Stop{10000.0, 3});
    stops.push_back(Stop{50.0, 0});

    double slowest = 0.0;
    for (const Stop& stop : stops) {
        std::string where = text("%.0f ns stop at phase %ld", stop.ns, stop.phase);
        while (((loop.cycle() - lock_phase - stop.phase) % clock_cycle + clock_cycle) % clock_cycle != 0)
            run.cycles(1);
        checks.require(loop.locked(), where + ": not locked before the stop");
        std::size_t changes = loop.lock_changes().size();
        long losses = run.losses();
        long rises = loop.no_fit_rises();

        run.stop();
        double start = run.stop_started_ps();
        double length = 1000.0 * stop.ns;
        bool long_stop = length > stop_bound_ps + 20000.0;
        if (long_stop) {
            run.span(stop_bound_ps + 10000.0);
            std::uint32_t status = run.read(status_address);
            checks.require((status & 0x7) == locked_state && !(status & status_locked_bit) &&
                               (status & status_stopped_bit),
                           text("%s: STATUS 0x%08x during the stop, not LOCKED with locked 0 and stopped 1",
                                where.c_str(), status));
        }
        run.span(start + length - loop.now());
        run.resume();

        const std::vector<LockChange>& log = loop.lock_changes();
        double fell = log.size() > changes && !log[changes].locked ? log[changes].time_ps - start : -1.0;
        if (long_stop) {
            if (fell < 0.0)
                checks.require(false, where + ": locked did not fall during the stop");
            else
                checks.require(fell <= stop_bound_ps,
                               text("%s: locked fell %.1f ns after the last reference edge, the bound is %.1f ns",
                                    where.c_str(), fell / 1000.0, stop_bound_ps / 1000.0));
            slowest = std::max(slowest, fell);
        }

        long took = relock(run, checks, changes, where);
        run.cycles(step_settle_cycles);
        bool dropped = run.lock_falls_since(changes) > 0;
        checks.require(!long_stop || dropped, where + ": lock never dropped");
        if (dropped) {
            checks.require(run.lock_falls_since(changes) == 1 && run.lock_rises_since(changes) == 1,
                           text("%s: %ld falls and %ld rises of locked", where.c_str(),
                                run.lock_falls_since(changes), run.lock_rises_since(changes)));
            checks.require(run.losses() == losses + 1,
                           text("%s: loss count rose by %ld, not 1", where.c_str(), run.losses() - losses));
        }
        checks.require(loop.no_fit_rises() == rises, where + ": no_fit rose");
        check_settled(run, checks, mhz, where);
        if (stop.ns < 100.0)
            checks.note(text("%.0f ns stop %s", stop.ns, dropped ? text("relocked in %ld cycles", took).c_str()
                                                               : "held the lock"));
    }
    checks.note(text("locked fell at most %.1f ns after the last edge (bound %.1f ns)", slowest / 1000.0,
                     stop_bound_ps / 1000.0));
    run.check_status("end");
    checks.close(run);
    return outcome;
}

// ============================================================================
// Handover from soft to full current (R25)
// ============================================================================

struct Handover {
    long release_cycle = -1;
    long soft_fall = -1;        // reference cycles into RELEASE
    long lock = -1;
    long bad_at_full = 0;
};

// The audits of one RELEASE, from its first, against the rule: soft falls
// on the second good audit in a row, and lock on the fourth good audit in a
// row counted from the one armed as soft falls. Each audit's judgement shows
// on the outputs of the edge that arms the next.
Handover check_handover(Run& run, Checks& checks, std::size_t first, const std::string& where)
{
    const std::vector<Audit>& audits = run.audits();
    Handover result;
    if (first >= audits.size() || audits[first].state != release_state) {
        checks.require(false, where + ": no audit in RELEASE");
        return result;
    }
    result.release_cycle = audits[first].cycle;
    long good = 0;
    bool full = false;
    for (std::size_t i = first; i + 1 < audits.size(); ++i) {
        const Audit& audit = audits[i];
        const Audit& next = audits[i + 1];
        long at = audit.cycle - result.release_cycle;
        if (!audit.read || next.cycle != audit.cycle + audit_length || next.tap != audit.tap ||
            !audit.tap_captured) {
            checks.require(false, text("%s: audit %ld cycles into RELEASE was %s", where.c_str(), at,
                                       !audit.read ? "not read" : !audit.tap_captured ? "a loss"
                                                                                      : "not followed by the next"));
            return result;
        }
        bool lock = false;
        if (audit.good()) {
            if (full)
                checks.require(!audit.soft, text("%s: audit %ld cycles in counted at full current with soft high",
                                                 where.c_str(), at));
            ++good;
            if (!full && good == handover_audits) {
                full = true;
                good = 0;
            } else if (full && good == lock_audits) {
                lock = true;
            }
        } else {
            good = 0;
            result.bad_at_full += full ? 1 : 0;
        }
        long judged = next.cycle - result.release_cycle;
        checks.require(next.soft == !full, text("%s: soft %d %ld cycles into RELEASE, the rule gives %d",
                                                where.c_str(), next.soft, judged, !full));
        checks.require((next.state == locked_state) == lock,
                       text("%s: %s %ld cycles into RELEASE, the rule gives %s", where.c_str(),
                            state_name(next.state), judged, lock ? "LOCKED" : "RELEASE"));
        if (full && result.soft_fall < 0)
            result.soft_fall = judged;
        if (lock || next.state != release_state) {
            result.lock = lock ? judged : -1;
            return result;
        }
    }
    checks.require(false, where + ": RELEASE ran to the end of the record");
    return result;
}

std::size_t first_release_audit(const Run& run, std::size_t from)
{
    const std::vector<Audit>& audits = run.audits();
    for (std::size_t i = from; i < audits.size(); ++i)
        if (audits[i].state == release_state)
            return i;
    return audits.size();
}

Outcome handover_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "handover_order";
    Checks checks(outcome);
    constexpr double mhz = 500.0;
    const Parameters& p = sets.typical;
    Run run(p, mhz, outcome.name);
    Loop& loop = run.loop();

    // Cold start: every audit in RELEASE against the rule
    if (cold_lock(run, checks, "cold start")) {
        Handover handover = check_handover(run, checks, first_release_audit(run, 0), "cold start");
        checks.note(text("soft fell %ld and lock %ld cycles into RELEASE", handover.soft_fall, handover.lock));
    }
    run.cycles(settle_length);

    // A phase step as soft falls makes the audit armed with it bad: soft
    // stays low, and lock takes four good audits after it.
    std::size_t mark = run.audits().size();
    std::size_t changes = loop.lock_changes().size();
    run.restart();
    bool released = run.until_state(release_state, lock_limit_cycles);
    for (long i = 0; released && i < 4 * audit_length && loop.logic_outputs().soft; ++i)
        run.cycles(1);
    checks.require(released && !loop.logic_outputs().soft, "no handover after the restart");
    double step = p.t_ga_ps + 150.0;
    run.mark_disturbance();
    loop.phase_step(step);
    long took = relock(run, checks, changes, "phase step at the handover");
    Handover handover = check_handover(run, checks, first_release_audit(run, mark), "phase step");
    checks.require(handover.bad_at_full >= 1, text("a %.0f ps step as soft fell gave no bad audit", step));
    if (took >= 0)
        checks.note(text("%.0f ps step: %ld bad audits at full current, lock %ld cycles into RELEASE", step,
                         handover.bad_at_full, handover.lock));
    run.cycles(settle_length);
    check_settled(run, checks, mhz, "after the step");
    checks.close(run);
    return outcome;
}

// ============================================================================
// Tap search
// ============================================================================

// The first search of a cold start against its expected shape
void check_first_search(Run& run, Checks& checks, double mhz, int offset, const std::string& where)
{
    if (run.searches().empty()) {
        checks.require(false, where + ": no search");
        return;
    }
    const Search& search = run.searches().front();
    const Parameters& p = run.parameters();
    int k = search.detected();
    int fit = fit_expected(p, mhz);
    checks.require(k == detect_expected(p, mhz),
                   text("%s: DETECT captured taps 1 to %d, the parameters give %d", where.c_str(), k,
                        detect_expected(p, mhz)));
    int first = std::max(3, k - offset);
    checks.require(!search.tries.empty() && search.tries.front().tap == first,
                   text("%s: first try tap %d, DETECT's %d less offset %d gives %d", where.c_str(),
                        search.tries.empty() ? 0 : search.tries.front().tap, k, offset, first));
    int largest = 0;
    std::string list;
    for (const Try& attempt : search.tries) {
        if (attempt.accepted)
            largest = std::max(largest, attempt.tap);
        list += text("%s%d%s", list.empty() ? "" : " ", attempt.tap, attempt.accepted ? "+" : "-");
    }
    checks.require(largest == fit,
                   text("%s: largest accepted tap %d, the fitting tap is %d", where.c_str(), largest, fit));
    checks.require(search.end_state == release_state && search.end_tap == largest,
                   text("%s: the search ended in %s on tap %d, not on the largest accepted tap %d", where.c_str(),
                        state_name(search.end_state), search.end_tap, largest));
    checks.note(text("%s tries %s", where.c_str(), list.c_str()));
}

Outcome verify_slow_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "verify_slow_500";
    Checks checks(outcome);
    constexpr double mhz = 500.0;

    for (int offset : {reset_offset, 4, 5}) {
        std::string where = text("offset %d", offset);
        Run run(sets.slow, mhz, outcome.name);
        if (offset != reset_offset)
            run.write(offset_address, static_cast<std::uint32_t>(offset));
        if (cold_lock(run, checks, where)) {
            run.cycles(settle_length);
            check_settled(run, checks, mhz, where);
        }
        check_first_search(run, checks, mhz, offset, where);
        const Search* search = run.searches().empty() ? nullptr : &run.searches().front();
        bool tried_three = false;
        if (search)
            for (const Try& attempt : search->tries)
                tried_three = tried_three || attempt.tap == 3;
        checks.require(tried_three, where + ": tap 3 never tried");
        checks.require(run.loop().no_fit_rises() == 0, where + ": no_fit rose");
        checks.close(run);
    }
    return outcome;
}

// DETECT three taps above the fitting tap, at the frequency nearest 476 MHz
Outcome three_below_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "verify_three_below";
    Checks checks(outcome);
    const Parameters& p = sets.typical;

    double mhz = 0.0;
    for (int f = 440; f <= 500; ++f) {
        int fit = fit_expected(p, f);
        bool nearer = mhz == 0.0 || std::fabs(f - 476.0) < std::fabs(mhz - 476.0);
        if (fit >= 3 && detect_expected(p, f) - fit == 3 && nearer)
            mhz = f;
    }
    if (mhz == 0.0) {
        checks.require(false, "no frequency from 440 to 500 MHz puts DETECT three taps above the fitting tap");
        return outcome;
    }
    checks.note(text("%.0f MHz", mhz));

    for (int offset : {reset_offset, 0}) {
        std::string where = text("offset %d", offset);
        Run run(p, mhz, outcome.name);
        if (offset != reset_offset)
            run.write(offset_address, static_cast<std::uint32_t>(offset));
        if (cold_lock(run, checks, where)) {
            run.cycles(settle_length);
            check_settled(run, checks, mhz, where);
        }
        check_first_search(run, checks, mhz, offset, where);
        if (!run.searches().empty()) {
            const Search& search = run.searches().front();
            int k = search.detected();
            for (const Try& attempt : search.tries)
                checks.require(attempt.accepted == (attempt.tap <= k - 3),
                               text("%s: tap %d %s", where.c_str(), attempt.tap,
                                    attempt.accepted ? "accepted above DETECT less 3" : "rejected at DETECT less 3"));
        }
        checks.require(run.loop().no_fit_rises() == 0, where + ": no_fit rose");
        checks.close(run);
    }
    return outcome;
}

// ============================================================================
// Outside the range (logic_no_fit)
// ============================================================================

Outcome out_of_range_case(const Parameters& p, const std::string& set, bool above)
{
    Outcome outcome;
    outcome.out_of_range = true;
    double mhz = above ? above_range_mhz(p) : below_range_mhz(p);
    outcome.name = text("no_fit_%s_%s", above ? "above" : "below", set.c_str());
    Checks checks(outcome);
    checks.note(text("%.0f MHz", mhz));
    Run run(p, mhz, outcome.name);
    Loop& loop = run.loop();

    run.cold_start();
    long rose = -1;
    for (long i = 0; i < out_of_range_length; ++i) {
        run.cycles(1);
        if (rose < 0 && loop.no_fit())
            rose = loop.cycle();
    }
    checks.require(rose >= 0 && rose <= no_fit_limit,
                   text("no_fit did not rise within %ld reference cycles", no_fit_limit));
    checks.require(loop.lock_changes().empty(), "lock was declared");
    checks.require(loop.no_fit(), "no_fit low at the end");
    checks.require(run.searches().size() >= 2,
                   text("%zu searches: the sequencer stopped retrying", run.searches().size()));
    if (rose >= 0)
        checks.note(text("no_fit at cycle %ld, %zu searches", rose, run.searches().size()));
    checks.close(run);
    return outcome;
}

// ============================================================================
// Register port
// ============================================================================

constexpr long sync_length = restart_reach;

Outcome restart_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "register_restart";
    Checks checks(outcome);
    constexpr double mhz = 500.0;
    Run run(sets.typical, mhz, outcome.name);
    Loop& loop = run.loop();

    if (cold_lock(run, checks, "start"))
        run.cycles(settle_length);
    run.check_status("locked");
    int tap = loop.tap();

    std::size_t changes = loop.lock_changes().size();
    long before = loop.cycle();
    run.restart();
    bool restarted = run.until_state(setup_state, sync_length);
    checks.require(restarted, text("no SETUP within %ld reference cycles of the restart", sync_length));
    checks.require(run.read(ctrl_address) == 0, "CTRL reads back the restart bit");
    long took = relock(run, checks, changes, "restart");
    if (took >= 0)
        checks.note(text("SETUP %ld cycles after the write, relock in %ld", loop.cycle() - before - took, took));
    run.cycles(settle_length);
    check_settled(run, checks, mhz, "after the restart");
    checks.require(loop.tap() == tap, "relocked on another tap");
    checks.require(run.searches().size() == 2, text("%zu searches", run.searches().size()));
    checks.require(run.losses() == 0, text("loss count %ld after a restart", run.losses()));
    run.check_status("relocked");
    checks.close(run);
    return outcome;
}

Outcome tap_override_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "register_tap_override";
    Checks checks(outcome);
    const Parameters& p = sets.typical;
    Run run(p, 375.0, outcome.name);
    Loop& loop = run.loop();
    constexpr int preset = 8;

    if (cold_lock(run, checks, "375 MHz"))
        run.cycles(settle_length);

    // Accepted: VERIFY tries the preset tap alone and keeps it
    run.write(tap_address, preset);
    run.write(ctrl_address, tap_override_bit);
    std::size_t changes = loop.lock_changes().size();
    std::size_t searches = run.searches().size();
    run.restart();
    relock(run, checks, changes, "override at 375 MHz");
    run.cycles(settle_length);
    checks.require(loop.locked() && loop.tap() == preset,
                   text("locked %d on tap %d under the override", loop.locked(), loop.tap()));
    checks.require(run.final_latency().periods == 1, "latency not one period on the preset tap");
    checks.require(run.searches().size() == searches + 1 && run.searches().back().tries.size() == 1,
                   "the override did not give one search of one try");
    run.check_status("override locked");

    // A preset beyond the line is clamped to tap 10.
    run.write(tap_address, 12);
    run.cycles(sync_length);
    changes = loop.lock_changes().size();
    run.restart();
    relock(run, checks, changes, "override of tap 12");
    run.cycles(step_settle_cycles);
    checks.require(loop.locked() && loop.tap() == 10, text("tap %d under an override of tap 12", loop.tap()));
    run.write(tap_address, preset);
    run.cycles(sync_length);

    // Rejected at 500 MHz: no_fit, and the sequencer retries on the preset tap
    long rises = loop.no_fit_rises();
    changes = loop.lock_changes().size();
    searches = run.searches().size();
    run.set_frequency(500.0);
    run.cycles(600);
    checks.require(loop.no_fit_rises() > rises, "no_fit did not rise when the preset tap was rejected");
    checks.require(run.lock_rises_since(changes) == 0, "locked although the preset tap was rejected");
    checks.require(run.searches().size() >= searches + 2, "the sequencer stopped retrying under the override");
    for (std::size_t i = searches; i < run.searches().size(); ++i)
        for (const Try& attempt : run.searches()[i].tries)
            checks.require(attempt.tap == preset, text("tap %d tried under the override", attempt.tap));
    checks.note(text("%zu rejected searches at 500 MHz", run.searches().size() - searches));

    // Cleared: the next search finds the fitting tap and lock clears no_fit
    changes = loop.lock_changes().size();
    run.write(ctrl_address, 0);
    relock(run, checks, changes, "override cleared");
    run.cycles(settle_length);
    check_settled(run, checks, 500.0, "override cleared");
    run.check_status("cleared");
    checks.close(run);
    return outcome;
}

Outcome code_override_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "register_code_override";
    Checks checks(outcome);
    constexpr double mhz = 375.0;
    constexpr int preset = 2;
    Run run(sets.typical, mhz, outcome.name);
    Loop& loop = run.loop();

    if (cold_lock(run, checks, "375 MHz"))
        run.cycles(settle_length);

    run.write(code_address, preset);
    run.write(ctrl_address, code_override_bit);
    run.code_mode(Mode::free);
    std::size_t changes = loop.lock_changes().size();
    run.restart();
    run.until_state(setup_state, sync_length);
    run.code_mode(Mode::fixed, preset);
    relock(run, checks, changes, "code override");
    run.cycles(settle_length);
    check_settled(run, checks, mhz, "code override");
    checks.require(loop.logic_outputs().cap == preset, text("cap %d under the override", loop.logic_outputs().cap));
    run.check_status("code override");

    run.write(ctrl_address, 0);
    run.code_mode(Mode::free);
    changes = loop.lock_changes().size();
    run.restart();
    run.until_state(verify_state, lock_limit_cycles);
    run.code_mode(Mode::automatic);
    relock(run, checks, changes, "override cleared");
    run.cycles(settle_length);
    check_settled(run, checks, mhz, "override cleared");
    checks.close(run);
    return outcome;
}

Outcome soft_override_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "register_soft_override";
    Checks checks(outcome);
    constexpr double mhz = 500.0;
    Run run(sets.typical, mhz, outcome.name);
    Loop& loop = run.loop();

    if (cold_lock(run, checks, "500 MHz"))
        run.cycles(settle_length);

    // Quarter current held in lock
    std::size_t changes = loop.lock_changes().size();
    run.write(ctrl_address, soft_override_bit | soft_value_bit);
    run.soft_mode(Mode::free);
    run.cycles(sync_length);
    run.soft_mode(Mode::fixed, true);
    run.cycles(settle_length);
    checks.require(loop.logic_outputs().soft, "soft low under soft_value 1");
    checks.require(run.lock_falls_since(changes) == 0, "lock lost with soft held high");

    // Full current through a whole sequence
    run.write(ctrl_address, soft_override_bit);
    run.soft_mode(Mode::free);
    run.cycles(sync_length);
    run.soft_mode(Mode::fixed, false);
    changes = loop.lock_changes().size();
    run.restart();
    long took = relock(run, checks, changes, "soft low");
    if (took >= 0)
        checks.note(text("relock at full current in %ld cycles", took));
    run.cycles(settle_length);
    check_settled(run, checks, mhz, "soft low");

    run.write(ctrl_address, 0);
    run.soft_mode(Mode::free);
    run.cycles(sync_length);
    run.soft_mode(Mode::automatic);
    run.cycles(64);
    checks.require(!loop.logic_outputs().soft, "soft high in lock once the override cleared");
    checks.close(run);
    return outcome;
}

Outcome hold_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "register_hold";
    Checks checks(outcome);
    Run run(sets.typical, 500.0, outcome.name);
    Loop& loop = run.loop();

    if (cold_lock(run, checks, "500 MHz"))
        run.cycles(settle_length);

    // Under hold a step moves nothing and a restart request is dropped. The
    // step costs one loss once the hold clears; a restart carried out then
    // would take its place and count none.
    std::size_t changes = loop.lock_changes().size();
    long losses = run.losses();
    run.hold(true);
    run.set_frequency(250.0);
    run.cycles(settle_length);
    run.write(ctrl_address, hold_bit | restart_bit);
    run.cycles(settle_length);
    checks.require(loop.locked() && run.lock_falls_since(changes) == 0, "lock dropped under hold");
    run.check_status("held");
    run.hold(false);
    long took = relock(run, checks, changes, "hold cleared at 250 MHz");
    if (took >= 0)
        checks.note(text("relock %ld cycles after the hold cleared", took));
    run.cycles(settle_length);
    check_settled(run, checks, 250.0, "hold cleared");
    checks.require(run.losses() == losses + 1,
                   text("loss count rose by %ld after the hold at 250 MHz cleared, not 1", run.losses() - losses));
    run.check_status("after the hold");

    // Held inside the sequence, then carried on
    changes = loop.lock_changes().size();
    run.restart();
    run.until_state(setup_state, sync_length);
    run.cycles(2 * clock_cycle);
    run.hold(true);
    int frozen = loop.state();
    run.cycles(settle_length);
    run.check_status("held in the sequence");
    run.hold(false);
    checks.require(frozen != locked_state && frozen != release_state,
                   text("the hold landed in %s, not inside the sequence", state_name(frozen)));
    relock(run, checks, changes, "hold in the sequence");
    run.cycles(settle_length);
    check_settled(run, checks, 250.0, "hold in the sequence");
    checks.note(text("frozen in %s", state_name(frozen)));
    checks.close(run);
    return outcome;
}

// Clearing a hold that found the loop locked must leave it locked.
Outcome hold_cleared_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "hold_cleared_in_lock";
    Checks checks(outcome);
    Run run(sets.typical, 500.0, outcome.name);
    Loop& loop = run.loop();

    if (cold_lock(run, checks, "500 MHz"))
        run.cycles(settle_length);
    std::size_t changes = loop.lock_changes().size();
    run.hold(true);
    run.cycles(settle_length);
    run.hold(false);
    run.cycles(settle_length);
    checks.require(run.lock_falls_since(changes) == 0 && run.losses() == 0,
                   text("lock lost after the hold cleared (loss count %ld, searches since the cold start %zu)",
                        run.losses(), run.searches().size() - 1));
    check_settled(run, checks, 500.0, "after the hold");
    run.check_status("after the hold");
    checks.close(run);
    return outcome;
}

Outcome offset_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "register_verify_offset";
    Checks checks(outcome);
    constexpr double mhz = 500.0;
    Run run(sets.typical, mhz, outcome.name);
    Loop& loop = run.loop();

    if (cold_lock(run, checks, "500 MHz"))
        run.cycles(step_settle_cycles);
    check_first_search(run, checks, mhz, reset_offset, text("offset %d", reset_offset));

    for (int offset : {0, 1, 6}) {
        std::string where = text("offset %d", offset);
        run.write(offset_address, static_cast<std::uint32_t>(offset));
        checks.require(run.read(offset_address) == static_cast<std::uint32_t>(offset), where + ": no read-back");
        run.cycles(sync_length);
        std::size_t changes = loop.lock_changes().size();
        std::size_t searches = run.searches().size();
        run.restart();
        relock(run, checks, changes, where);
        run.cycles(step_settle_cycles);
        check_settled(run, checks, mhz, where);
        if (run.searches().size() != searches + 1) {
            checks.require(false, where + ": not one search");
            continue;
        }
        const Search& search = run.searches().back();
        int first = std::max(3, search.detected() - offset);
        checks.require(!search.tries.empty() && search.tries.front().tap == first,
                       text("%s: first try not tap %d", where.c_str(), first));
        checks.note(text("%s from tap %d", where.c_str(), search.tries.empty() ? 0 : search.tries.front().tap));
    }
    run.check_status("end");
    checks.close(run);
    return outcome;
}

Outcome release_entry_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "register_release_entry";
    Checks checks(outcome);
    constexpr double mhz = 375.0;
    constexpr int preset_tap = 9;
    constexpr int preset_code = 5;
    Run run(sets.typical, mhz, outcome.name);
    Loop& loop = run.loop();

    if (cold_lock(run, checks, "375 MHz"))
        run.cycles(settle_length);

    // By restart
    run.write(tap_address, preset_tap);
    run.write(code_address, preset_code);
    run.write(ctrl_address, release_entry_bit);
    run.code_mode(Mode::free);
    std::size_t changes = loop.lock_changes().size();
    std::size_t searches = run.searches().size();
    run.restart();
    bool entered = run.until_state(release_state, lock_limit_cycles);
    int tap = loop.tap();
    int code = loop.logic_outputs().cap;
    checks.require(entered && tap == preset_tap && code == preset_code,
                   text("after a restart RELEASE came with tap %d and cap %d", tap, code));
    run.code_mode(Mode::fixed, preset_code);
    relock(run, checks, changes, "release_entry by restart");
    run.cycles(settle_length);
    checks.require(loop.locked() && loop.tap() == preset_tap && run.final_latency().periods == 1,
                   "no lock at one period on the preset tap after a restart");
    checks.require(run.searches().size() == searches, "DETECT or VERIFY ran under release_entry");

    // Cleared
    run.write(ctrl_address, 0);
    run.code_mode(Mode::free);
    changes = loop.lock_changes().size();
    run.restart();
    run.until_state(verify_state, lock_limit_cycles);
    run.code_mode(Mode::automatic);
    relock(run, checks, changes, "release_entry cleared");
    run.cycles(settle_length);
    check_settled(run, checks, mhz, "release_entry cleared");
    checks.close(run);
    return outcome;
}

// The start of the loop_250_ff run: release_entry, TAP and CODE written,
// then the reset released
Outcome release_entry_reset_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "release_entry_after_reset";
    Checks checks(outcome);
    constexpr double mhz = 375.0;
    constexpr int preset_tap = 9;
    constexpr int preset_code = 5;
    Run run(sets.typical, mhz, outcome.name);
    Loop& loop = run.loop();

    run.write(tap_address, preset_tap);
    run.write(code_address, preset_code);
    run.write(ctrl_address, release_entry_bit);
    run.code_mode(Mode::free);
    run.cycles(reset_cycles);
    std::size_t changes = loop.lock_changes().size();
    run.release();
    bool entered = run.until_state(release_state, lock_limit_cycles);
    int tap = loop.tap();
    int code = loop.logic_outputs().cap;
    checks.require(entered && tap == preset_tap && code == preset_code,
                   text("after reset RELEASE came with tap %d and cap %d", tap, code));
    relock(run, checks, changes, "release_entry by reset");
    run.cycles(settle_length);
    checks.require(loop.locked() && loop.tap() == preset_tap && run.final_latency().periods == 1,
                   "no lock at one period on the preset tap after reset");
    checks.require(run.searches().empty(), "DETECT or VERIFY ran under release_entry");
    run.check_status("release_entry");
    checks.close(run);
    return outcome;
}

// Locked entry on the presets of a settled release-entry lock, with vctrl
// held at that lock through SETUP as the transistor run holds it, then a
// frequency step that loses the lock and re-enters LOCKED on the presets
Outcome locked_entry_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "register_locked_entry";
    Checks checks(outcome);
    constexpr double mhz = 375.0;
    constexpr double beyond_mhz = 470.0;
    constexpr double back_mhz = 400.0;
    constexpr int preset_tap = 9;
    constexpr int preset_code = 5;
    Run run(sets.typical, mhz, outcome.name);
    Loop& loop = run.loop();

    // Lock point of the presets
    run.write(tap_address, preset_tap);
    run.write(code_address, preset_code);
    run.write(ctrl_address, release_entry_bit);
    run.code_mode(Mode::free);
    run.cycles(reset_cycles);
    std::size_t changes = loop.lock_changes().size();
    run.release();
    relock(run, checks, changes, "release_entry by reset");
    run.code_mode(Mode::fixed, preset_code);
    run.cycles(settle_length);
    double lock_mv = loop.vctrl_mv();
    checks.note(text("lock point %.1f mV", lock_mv));

    // Locked entry by restart
    run.write(ctrl_address, locked_entry_bit);
    changes = loop.lock_changes().size();
    std::size_t searches = run.searches().size();
    std::size_t entries = run.entries().size();
    long losses = run.losses();
    loop.force_vctrl(lock_mv);
    run.restart();
    bool entered = run.until_state(setup_state, restart_reach) && run.until_state(locked_state, setup_length + 1);
    loop.release_vctrl();
    const LogicOutputs& now = loop.logic_outputs();
    checks.require(entered && now.tap == preset_tap && now.cap == preset_code && now.locked && !now.soft &&
                       now.setupb && now.startb,
                   text("after a restart LOCKED came with tap %d, cap %d, locked %d, soft %d", now.tap, now.cap,
                        now.locked, now.soft));
    const std::vector<StateEntry>& seen = run.entries();
    checks.require(seen.size() == entries + 2 && seen[entries].state == setup_state,
                   "the locked entry went through a state other than SETUP");
    std::size_t audits = run.audits().size();
    run.cycles(settle_length);
    long good = 0;
    for (std::size_t i = audits; i < run.audits().size(); ++i)
        good += run.audits()[i].state == locked_state && run.audits()[i].read && run.audits()[i].tap_captured;
    checks.require(good >= settle_length / audit_length - 2,
                   text("%ld audits with the tap captured in LOCKED over %ld reference cycles", good, settle_length));
    checks.require(loop.locked() && run.losses() == losses && run.final_latency().periods == 1,
                   "no lock held at one period after the locked entry");
    checks.require(run.searches().size() == searches, "DETECT or VERIFY ran under locked_entry");
    run.check_status("locked_entry");

    // A step beyond the preset tap's reach loses the lock at every entry,
    // and a step back into it locks again on the presets from vtop
    changes = loop.lock_changes().size();
    run.set_frequency(beyond_mhz);
    run.cycles(out_of_range_length / 3);
    long lost = run.losses() - losses;
    checks.require(lost >= 2, text("%ld losses in %ld reference cycles at %.0f MHz", lost, out_of_range_length / 3,
                                   beyond_mhz));
    checks.require(run.searches().size() == searches, "DETECT or VERIFY ran under locked_entry");
    changes = loop.lock_changes().size();
    losses = run.losses();
    run.set_frequency(back_mhz);
    long took = relock(run, checks, changes, text("step to %.0f MHz", back_mhz));
    long settled_losses = run.losses();
    run.cycles(settle_length);
    checks.require(loop.locked() && loop.tap() == preset_tap && run.losses() == settled_losses &&
                       run.final_latency().periods == 1,
                   text("no lock held at one period on the preset tap at %.0f MHz", back_mhz));
    checks.require(run.searches().size() == searches, "DETECT or VERIFY ran under locked_entry");
    if (took >= 0)
        checks.note(text("%ld losses at %.0f MHz, LOCKED again %ld cycles after the step to %.0f MHz", lost,
                         beyond_mhz, took, back_mhz));
    checks.close(run);
    return outcome;
}

// Read-back, error response and STATUS in reset, in lock, held and with no_fit
Outcome status_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "register_status";
    Checks checks(outcome);
    constexpr double mhz = 500.0;
    Run run(sets.typical, mhz, outcome.name);
    Loop& loop = run.loop();

    run.cycles(reset_cycles);
    checks.require(run.read(ctrl_address) == 0 && run.read(tap_address) == reset_tap &&
                       run.read(code_address) == reset_code && run.read(offset_address) == reset_offset,
                   "registers not at their reset values");
    run.check_status("reset");
    struct Pattern {
        unsigned address;
        std::uint32_t write;
        std::uint32_t read;
    };
    for (const Pattern& pattern : {Pattern{ctrl_address, 0xffffffffu, 0x7f}, Pattern{tap_address, 0xfffffff5u, 0x5},
                                   Pattern{code_address, 0xfffffffau, 0x2}, Pattern{offset_address, 0xffffff0au, 0xa},
                                   Pattern{ctrl_address, 0x12au, 0x2a}}) {
        run.write(pattern.address, pattern.write);
        std::uint32_t value = run.read(pattern.address);
        checks.require(value == pattern.read, text("0x%02x reads 0x%x after 0x%x was written, not 0x%x",
                                                   pattern.address, value, pattern.write, pattern.read));
    }
    for (unsigned address : {0x14u, 0x18u, 0x1cu}) {
        loop.apb_read(address);
        checks.require(loop.apb_error(), text("no error response at 0x%02x", address));
    }
    run.write(ctrl_address, 0);
    run.write(tap_address, reset_tap);
    run.write(code_address, reset_code);
    run.write(offset_address, reset_offset);
    run.write(status_address, 0xffffffffu);
    run.check_status("reset, STATUS written");

    loop.release_reset();
    bool locked = run.until_locked(lock_limit_cycles);
    checks.require(locked, "no lock");
    run.cycles(settle_length);
    run.check_status("locked");

    // A loss, then no_fit held still under hold
    run.set_frequency(above_range_mhz(sets.typical));
    for (long i = 0; i < no_fit_limit && !loop.no_fit(); ++i)
        run.cycles(1);
    checks.require(loop.no_fit(), "no_fit did not rise above the range");
    run.hold(true);
    run.cycles(clock_cycle);
    run.check_status("held with no_fit");
    checks.note(text("held in %s, loss count %ld", state_name(loop.state()), run.losses()));
    run.hold(false);
    checks.close(run);
    return outcome;
}

// ============================================================================
// Reset in lock
// ============================================================================

Outcome reset_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "reset_in_lock";
    Checks checks(outcome);
    Run run(sets.typical, 375.0, outcome.name);
    Loop& loop = run.loop();

    // Locked on tap 10, restarted once so that the restart toggle is set
    // across the reset, then a step to 500 MHz for one loss
    if (cold_lock(run, checks, "375 MHz"))
        run.cycles(step_settle_cycles);
    std::size_t changes = loop.lock_changes().size();
    run.restart();
    relock(run, checks, changes, "restart at 375 MHz");
    run.cycles(step_settle_cycles);
    changes = loop.lock_changes().size();
    run.set_frequency(500.0);
    relock(run, checks, changes, "500 MHz");
    run.cycles(settle_length);
    check_settled(run, checks, 500.0, "500 MHz");
    run.check_status("before reset");
    checks.require(run.losses() >= 1, "the step lost no lock");

    // Reset: every output to its reset value at once, and held there
    run.reset();
    run.cycles(2 * reset_cycles);
    changes = loop.lock_changes().size();
    run.release();
    relock(run, checks, changes, "after reset");
    checks.require(loop.cycle() <= lock_limit_cycles, "relock later than the lock-time limit after reset");
    run.cycles(settle_length);
    check_settled(run, checks, 500.0, "after reset");
    run.check_status("after reset");
    checks.require(loop.no_fit_rises() == 0, "no_fit rose");

    // Reset with no_fit high clears it
    run.set_frequency(above_range_mhz(sets.typical));
    for (long i = 0; i < no_fit_limit && !loop.no_fit(); ++i)
        run.cycles(1);
    checks.require(loop.no_fit(), "no_fit did not rise above the range");
    run.reset();
    run.set_frequency(500.0);
    run.cycles(2 * reset_cycles);
    changes = loop.lock_changes().size();
    run.release();
    relock(run, checks, changes, "after reset with no_fit");
    run.cycles(settle_length);
    check_settled(run, checks, 500.0, "after reset with no_fit");
    checks.close(run);
    return outcome;
}

// ============================================================================
// PFD forced to UP at the release (R2)
// ============================================================================

// Fine steps through VERIFY until startb rises; before is called at each step
// while startb is low, after once it has risen.
bool to_release(Run& run, const std::function<void()>& before)
{
    Loop& loop = run.loop();
    if (!run.until_state(verify_state, lock_limit_cycles))
        return false;
    for (long i = 0; i < 100000 && !loop.logic_outputs().startb; ++i) {
        before();
        run.fine(10.0);
    }
    return loop.logic_outputs().startb;
}

Outcome forced_up_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "pfd_forced_up";
    Checks checks(outcome);
    constexpr double mhz = 390.0;

    // Forced up to the last step before startb rises
    {
        Run run(sets.typical, mhz, outcome.name);
        Loop& loop = run.loop();
        run.cold_start();
        bool released = to_release(run, [&] { loop.force_pfd(true, false); });
        checks.require(released, "startb never rose");
        bool locked = run.until_locked(lock_limit_cycles);
        checks.require(locked, "no lock after the forced release");
        run.cycles(settle_length);
        check_settled(run, checks, mhz, "forced before startb");
        checks.require(!loop.first_pulses().empty() && loop.first_pulses().front().down,
                       "the first pulse was not DOWN");
        checks.require(loop.lock_changes().size() == 1 && run.losses() == 0, "lock lost after the forced release");
        checks.require(loop.no_fit_rises() == 0, "no_fit rose");
        if (!loop.first_pulses().empty())
            checks.note(text("first DOWN %.0f ps", loop.first_pulses().front().width_ps));
        checks.close(run);
    }

    return outcome;
}

// ============================================================================
// Rails (R2, R19, S2)
// ============================================================================

// vctrl held above rail_hi from the start of RELEASE, twice on the fitting
// tap: each is a loss at the end of the tenth cycle of RELEASE, and neither
// raises no_fit.
Outcome rail_hi_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "rail_hi_repeats";
    Checks checks(outcome);
    const Parameters& p = sets.typical;

    // A frequency at which the fitting tap at vtop leaves d_audit set, so no
    // lock can come before the rail
    double mhz = 0.0;
    for (double f = 400.0; f >= 250.0 && mhz == 0.0; f -= 10.0) {
        int tap = fit_expected(p, f);
        if (tap >= 3 && 1.0e6 / f - (p.t_fixed_ps() + tap * p.t_min_ps()) > p.t_ga_ps + 50.0)
            mhz = f;
    }
    if (mhz == 0.0) {
        checks.require(false, "no frequency from 400 to 250 MHz leaves d_audit set at vtop");
        return outcome;
    }
    checks.note(text("%.0f MHz", mhz));
    Run run(p, mhz, outcome.name);
    Loop& loop = run.loop();
    double high = std::min(p.vdd_mv(), p.rail_hi_trip_mv + 100.0);
    int fit = fit_expected(p, mhz);

    run.cold_start();
    for (int repeat = 1; repeat <= 2; ++repeat) {
        std::string where = text("rail_hi %d", repeat);
        if (!run.until_state(release_state, lock_limit_cycles)) {
            checks.require(false, where + ": RELEASE never came");
            break;
        }
        checks.require(loop.tap() == fit, text("%s: RELEASE on tap %d, not the fitting tap %d", where.c_str(),
                                               loop.tap(), fit));
        long entry = loop.cycle();
        long losses = run.losses();
        for (long i = 0; i < 2 * blank_length && loop.state() == release_state; ++i) {
            loop.preset_vctrl(high);
            run.cycles(1);
        }
        long length = loop.cycle() - entry;
        checks.require(run.losses() == losses + 1 && loop.state() == setup_state && run.loss_list().back().rail_hi,
                       text("%s: no loss by rail_hi (%s)", where.c_str(), state_name(loop.state())));
        checks.require(length == first_rail_loss,
                       text("%s: RELEASE lasted %ld reference cycles with rail_hi held, not %ld", where.c_str(),
                            length, first_rail_loss));
        checks.require(!loop.no_fit(), where + ": no_fit raised");
    }
    bool locked = run.until_locked(lock_limit_cycles);
    checks.require(locked, "no lock after the rails");
    run.cycles(settle_length);
    check_settled(run, checks, mhz, "after the rails");
    checks.require(loop.no_fit_rises() == 0, "no_fit rose");
    run.check_status("after the rails");
    checks.close(run);
    return outcome;
}

// Runs to the next loss of lock with rail_lo high; nullptr if none comes
// within the lock-time limit
const Loss* next_rail_lo_loss(Run& run)
{
    std::size_t seen = run.loss_list().size();
    for (long i = 0; i < lock_limit_cycles; ++i) {
        run.cycles(1);
        for (std::size_t j = seen; j < run.loss_list().size(); ++j)
            if (run.loss_list()[j].rail_lo)
                return &run.loss_list()[j];
        seen = run.loss_list().size();
    }
    return nullptr;
}

// Holds vctrl at a level from three reference edges before a clk_div8 edge
// until the poll after the given number of clk_div8 edges, then puts it back.
void rail_pulse(Run& run, int phase, double level_mv, int clock_edges)
{
    Loop& loop = run.loop();
    run.mark_disturbance();
    while (((loop.cycle() - phase + 3) % clock_cycle + clock_cycle) % clock_cycle != 0)
        run.cycles(1);
    double before = loop.vctrl_mv();
    loop.force_vctrl(level_mv);
    run.cycles(3 + clock_cycle * (clock_edges - 1));
    loop.release_vctrl();
    loop.preset_vctrl(before);
}

// A rail seen by one clk_div8 edge is filtered out, by two it is a loss.
Outcome rail_filter_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "rail_filter";
    Checks checks(outcome);
    constexpr double mhz = 500.0;
    const Parameters& p = sets.typical;
    Run run(p, mhz, outcome.name);
    Loop& loop = run.loop();

    if (cold_lock(run, checks, "500 MHz"))
        run.cycles(settle_length);
    if (run.entries().empty() || !run.entries().back().exact) {
        checks.require(false, "the clk_div8 phase is unknown");
        checks.close(run);
        return outcome;
    }
    int phase = static_cast<int>(run.entries().back().cycle % clock_cycle);

    struct Pulse {
        const char* name;
        double level;
        bool high;
    };
    for (const Pulse& pulse : {Pulse{"rail_hi", p.rail_hi_trip_mv + 50.0, true},
                               Pulse{"rail_lo", p.rail_lo_trip_mv - 50.0, false}}) {
        std::size_t changes = loop.lock_changes().size();
        long losses = run.losses();
        rail_pulse(run, phase, pulse.level, 1);
        run.cycles(8 * clock_cycle);
        checks.require(run.losses() == losses && run.lock_falls_since(changes) == 0,
                       text("%s seen by one clk_div8 edge lost the lock", pulse.name));

        rail_pulse(run, phase, pulse.level, 2);
        run.cycles(3 * clock_cycle);
        bool lost = run.losses() == losses + 1 && !run.loss_list().empty() &&
                    (pulse.high ? run.loss_list().back().rail_hi : run.loss_list().back().rail_lo);
        checks.require(lost, text("%s seen by two clk_div8 edges was no loss", pulse.name));
        relock(run, checks, changes, pulse.name);
        run.cycles(step_settle_cycles);
        check_settled(run, checks, mhz, text("after %s", pulse.name));
    }
    checks.require(loop.no_fit_rises() == 0, "no_fit rose");
    run.check_status("end");
    checks.close(run);
    return outcome;
}

// A tap that cannot span the period rails low. With tap_override on tap 4,
// locked at 500 MHz and stepped to 250 MHz, the first loss by rail_lo after
// a lock must leave no_fit low and the second raise it; the lock back at
// 500 MHz clears both no_fit and the record.
Outcome rail_lo_case(const Sets& sets)
{
    Outcome outcome;
    outcome.name = "rail_lo_record";
    Checks checks(outcome);
    constexpr int preset = 4;
    Run run(sets.typical, 500.0, outcome.name);
    Loop& loop = run.loop();

    if (cold_lock(run, checks, "500 MHz"))
        run.cycles(step_settle_cycles);
    run.write(tap_address, preset);
    run.write(ctrl_address, tap_override_bit);
    std::size_t changes = loop.lock_changes().size();
    run.restart();
    relock(run, checks, changes, "tap 4 at 500 MHz");
    run.cycles(step_settle_cycles);
    checks.require(loop.locked() && loop.tap() == preset, text("not locked on tap %d at 500 MHz", preset));

    // Rounds: two losses in a row; then with a hold, and with a restart,
    // between the first and second, each of which clears the record.
    const char* rounds[] = {"in a row", "with a hold between", "with a restart between"};
    for (int round = 0; round < 3; ++round) {
        std::string where = rounds[round];
        run.set_frequency(250.0);
        const Loss* loss = next_rail_lo_loss(run);
        checks.require(loss != nullptr, where + ": no loss by rail_lo at 250 MHz");
        checks.require(!loop.no_fit(), where + ": no_fit raised by the first rail_lo after a lock");

        if (round == 1) {
            run.hold(true);
            run.cycles(clock_cycle);
            run.hold(false);
        } else if (round == 2) {
            run.restart();
        }
        if (round > 0) {
            loss = next_rail_lo_loss(run);
            checks.require(loss != nullptr && loss->tap == preset, where + ": no second loss by rail_lo on tap 4");
            checks.require(!loop.no_fit(), where + ": no_fit raised although the record was cleared");
        }

        loss = next_rail_lo_loss(run);
        checks.require(loss != nullptr && loss->tap == preset, where + ": no further loss by rail_lo on tap 4");
        checks.require(loop.no_fit(), where + ": no_fit low after tap 4 railed low twice in a row");

        std::size_t changes = loop.lock_changes().size();
        run.set_frequency(500.0);
        relock(run, checks, changes, where + ", back at 500 MHz");
        checks.require(!loop.no_fit() && loop.tap() == preset,
                       text("%s: after the lock no_fit %d on tap %d", where.c_str(), loop.no_fit(), loop.tap()));
        run.cycles(step_settle_cycles);
    }
    run.check_status("end");
    run.write(ctrl_address, 0);
    checks.close(run);
    return outcome;
}

// ============================================================================
// Program
// ============================================================================

void print(const Outcome& outcome)
{
    bool pass = outcome.reasons.empty();
    std::cout << text("%-28s %s", outcome.name.c_str(), pass ? "PASS" : "MISS");
    if (pass) {
        std::cout << "  " << outcome.summary << "\n";
        return;
    }
    std::cout << "  " << outcome.reasons.front() << "\n";
    std::size_t shown = std::min<std::size_t>(outcome.reasons.size(), 8);
    for (std::size_t i = 1; i < shown; ++i)
        std::cout << text("%-28s      ", "") << outcome.reasons[i] << "\n";
    if (outcome.reasons.size() > shown)
        std::cout << text("%-28s      ", "") << outcome.reasons.size() - shown << " more\n";
}

int usage()
{
    std::cerr << "usage: colvane-logic-bench --typical PARAMS --slow PARAMS [--only NAME] [--trace stderr]\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv)
{
    std::string typical_path;
    std::string slow_path;
    std::string only;
    for (int i = 1; i < argc; ++i) {
        std::string argument = argv[i];
        if (i + 1 >= argc)
            return usage();
        if (argument == "--typical")
            typical_path = argv[++i];
        else if (argument == "--slow")
            slow_path = argv[++i];
        else if (argument == "--only")
            only = argv[++i];
        else if (argument == "--trace" && std::string(argv[++i]) == "stderr")
            trace_stream = &std::cerr;
        else
            return usage();
    }
    if (typical_path.empty() || slow_path.empty())
        return usage();

    Sets sets;
    try {
        sets.typical = read_parameters(typical_path);
        sets.slow = read_parameters(slow_path);
    } catch (const std::exception& error) {
        std::cerr << "error: " << error.what() << "\n";
        return 1;
    }
    std::cout << "typical parameters: " << typical_path << "\n";
    std::cout << "slow parameters:    " << slow_path << "\n";

    using Scenario = std::pair<std::string, std::function<Outcome()>>;
    const std::vector<Scenario> scenarios = {
        {"cold_start_250", [&] { return cold_start_case(sets, 250.0); }},
        {"cold_start_375", [&] { return cold_start_case(sets, 375.0); }},
        {"cold_start_500", [&] { return cold_start_case(sets, 500.0); }},
        {"slow_steps", [&] { return slow_steps_case(sets); }},
        {"reference_stops", [&] { return stops_case(sets, "reference_stops", 500.0); }},
        {"stop_resume_250", [&] { return stops_case(sets, "stop_resume_250", 250.0); }},
        {"second_stop_in_relock", [&] { return second_stop_case(sets); }},
        {"stop_while_locked", [&] { return stop_while_locked_case(sets); }},
        {"handover_order", [&] { return handover_case(sets); }},
        {"verify_slow_500", [&] { return verify_slow_case(sets); }},
        {"verify_three_below", [&] { return three_below_case(sets); }},
        {"no_fit_above_typical", [&] { return out_of_range_case(sets.typical, "typical", true); }},
        {"no_fit_below_typical", [&] { return out_of_range_case(sets.typical, "typical", false); }},
        {"no_fit_above_slow", [&] { return out_of_range_case(sets.slow, "slow", true); }},
        {"no_fit_below_slow", [&] { return out_of_range_case(sets.slow, "slow", false); }},
        {"register_restart", [&] { return restart_case(sets); }},
        {"register_tap_override", [&] { return tap_override_case(sets); }},
        {"register_code_override", [&] { return code_override_case(sets); }},
        {"register_soft_override", [&] { return soft_override_case(sets); }},
        {"register_hold", [&] { return hold_case(sets); }},
        {"hold_cleared_in_lock", [&] { return hold_cleared_case(sets); }},
        {"register_verify_offset", [&] { return offset_case(sets); }},
        {"register_release_entry", [&] { return release_entry_case(sets); }},
        {"release_entry_after_reset", [&] { return release_entry_reset_case(sets); }},
        {"register_locked_entry", [&] { return locked_entry_case(sets); }},
        {"register_status", [&] { return status_case(sets); }},
        {"reset_in_lock", [&] { return reset_case(sets); }},
        {"pfd_forced_up", [&] { return forced_up_case(sets); }},
        {"rail_hi_repeats", [&] { return rail_hi_case(sets); }},
        {"rail_filter", [&] { return rail_filter_case(sets); }},
        {"rail_lo_record", [&] { return rail_lo_case(sets); }},
    };

    long failures = 0;
    long out_of_range = 0;
    long out_of_range_flagged = 0;
    long ran = 0;
    for (const Scenario& scenario : scenarios) {
        if (!only.empty() && scenario.first != only)
            continue;
        Outcome outcome;
        try {
            outcome = scenario.second();
        } catch (const std::exception& error) {
            outcome.name = scenario.first;
            outcome.out_of_range = scenario.first.rfind("no_fit_", 0) == 0;
            outcome.reasons.push_back(std::string("stopped by the model: ") + error.what());
        }
        outcome.name = scenario.first;
        print(outcome);
        ++ran;
        if (!outcome.reasons.empty())
            ++failures;
        if (outcome.out_of_range) {
            ++out_of_range;
            if (outcome.reasons.empty())
                ++out_of_range_flagged;
        }
    }
    if (ran == 0) {
        std::cerr << "error: no scenario named " << only << "\n";
        return 1;
    }

    std::cout << "scenarios " << ran << ", missed " << failures << "\n";
    std::cout << "failures = " << failures << "\n";
    if (out_of_range > 0)
        std::cout << "no_fit_flagged = " << (out_of_range_flagged == out_of_range ? 1 : 0) << "\n";
    return 0;
}
