// ============================================================================
// loop.hpp   Event-driven Colvane loop around the logic
// ============================================================================

#pragma once

#include "logic.hpp"
#include "params.hpp"

#include <array>
#include <cstdint>
#include <iosfwd>
#include <memory>
#include <queue>
#include <vector>

namespace colvane::model {

// One fb edge paired with the reference edge that launched it
struct LatencySample {
    long cycle;           // launching edge, reference cycles from the release of reset
    double t_ref_ps;
    double t_fb_ps;
    double period_ps;     // nominal period when the edge was launched

    double latency_ps() const { return t_fb_ps - t_ref_ps; }
    double error_ps() const { return latency_ps() - period_ps; }
};

struct LockChange {
    long cycle;
    double time_ps;
    bool locked;
};

struct EdgeDeath {
    long cycle;           // launching edge
    int cell;             // 1..10
    double delay_ps;      // infinite on a dead line
    double t_slow_ps;
};

// First pulse of the PFD after each rise of startb
struct FirstPulse {
    long release_cycle;
    double release_ps;
    bool down;
    double start_ps;      // negative until a pulse starts
    double width_ps;      // negative while the pulse is still on
};

// Times in ps, vctrl in mV. The reference runs from construction; rst_n is
// held low until release_reset().
class Loop {
public:
    static constexpr int taps = 10;
    static constexpr double divider_delay_ps = 100.0;
    static constexpr double pclk_period_ps = 10000.0;

    Loop(const Parameters& parameters, std::unique_ptr<Logic> logic, double mhz, double duty = 0.5);

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------

    // Frequency and duty changes take effect at the next rising edge, as
    // through a glitch-free clock switch.
    void set_frequency(double mhz);
    void set_duty(double duty);
    // Every reference edge after now moves by step_ps.
    void phase_step(double step_ps);
    // No rising edge after now; a high reference still falls on time.
    void stop_reference();
    // First rising edge now, or at the pending falling edge if that is later
    void resume_reference();

    double frequency_mhz() const { return frequency_mhz_; }
    double duty() const { return duty_; }
    double period_ps() const { return 1.0e6 / frequency_mhz_; }
    bool reference_running() const { return running_; }

    // ------------------------------------------------------------------------
    // Time
    // ------------------------------------------------------------------------

    void run_until(double time_ps);
    void run_for(double span_ps) { run_until(now_ + span_ps); }
    // Runs until this many more reference rising edges have been handled.
    void run_cycles(long cycles);
    // Runs cycle by cycle until locked or the limit; true when locked.
    bool run_until_locked(long limit_cycles);

    // ------------------------------------------------------------------------
    // Logic pins driven by the model
    // ------------------------------------------------------------------------

    void assert_reset();
    void release_reset();
    bool in_reset() const { return !inputs_.rst_n; }

    // The register port runs on its own clock, started at the first access.
    // presetn is held low for two pclk cycles after the start.
    void apb_write(unsigned address, std::uint32_t data);
    std::uint32_t apb_read(unsigned address);
    bool apb_error() const { return apb_error_; }

    // ------------------------------------------------------------------------
    // Analog presets, for scenarios and tests
    // ------------------------------------------------------------------------

    // Sets vctrl and the line's lagged copy of it, as at a settled point
    void preset_vctrl(double mv);
    // Holds vctrl at a level, as a stiff source on the node would, until
    // release_vctrl(); the pump has no effect meanwhile. The line follows
    // through its lag.
    void force_vctrl(double mv);
    void release_vctrl();
    // Sets the PFD's state now. While startb = 0 the start gate clears it at once.
    void force_pfd(bool up, bool down);

    // ------------------------------------------------------------------------
    // Observers
    // ------------------------------------------------------------------------

    double now() const { return now_; }
    // Reference rising edges since the release of reset
    long cycle() const { return edges_ - release_edge_; }

    bool locked() const { return outputs_.locked; }
    bool no_fit() const { return outputs_.no_fit; }
    int state() const { return outputs_.state; }
    int tap() const { return outputs_.tap; }
    const LogicOutputs& logic_outputs() const { return outputs_; }

    // Tap of the one-hot sel, 0 when sel is not one-hot
    int selected_tap() const { return selected_tap_; }
    int code() const { return code_; }
    double vctrl_mv() const { return vctrl_; }
    // v_lag, vctrl behind a first-order lag of line_lag_ps
    double line_vctrl_mv() const { return line_vctrl_; }
    // vctrl at which the cells take their table delay
    double cell_vctrl_mv() const
    {
        double share = parameters_.line_instant_fraction;
        return share * vctrl_ + (1.0 - share) * line_vctrl_;
    }
    // Pump charge still to reach vctrl (uA ps, positive raises vctrl)
    double pump_memory_uaps() const { return memory_uaps_; }
    bool up() const { return up_; }
    bool down() const { return down_; }
    bool rail_hi() const { return rail_hi_; }
    bool rail_lo() const { return rail_lo_; }
    std::uint16_t window_bits() const { return d_bits_; }
    bool window_verify() const { return verify_; }
    bool window_audit() const { return audit_; }

    const std::vector<LatencySample>& latencies() const { return latencies_; }
    const std::vector<LockChange>& lock_changes() const { return lock_changes_; }
    const std::vector<EdgeDeath>& deaths() const { return deaths_; }
    const std::vector<FirstPulse>& first_pulses() const { return first_pulses_; }
    long no_fit_rises() const { return no_fit_rises_; }
    long select_faults() const { return select_faults_; }
    const Parameters& parameters() const { return parameters_; }

    // Prints every change of the logic's outputs and each closed window.
    void set_trace(std::ostream* trace) { trace_ = trace; }

private:
    enum class Kind {
        reference_rise,
        reference_fall,
        tap,
        latch_clock,
        feedback,
        guard_verify,
        guard_audit,
        window_clock,
        arm_sample,
        pfd_reset,
        divider,
        register_clock,
    };

    struct Event {
        double time;
        std::uint64_t order;
        Kind kind;
        int index;
        long edge;
        std::uint64_t generation;

        bool operator>(const Event& other) const
        {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    enum class Window { idle, waiting, open, closed };

    struct Transfer {
        bool write = false;
        unsigned address = 0;
        std::uint32_t data = 0;
        int phase = 0;        // 0 queued, 1 setup, 2 access, 3 done
        std::uint32_t read = 0;
        bool error = false;
    };

    void schedule(double time, Kind kind, int index = 0, long edge = 0, std::uint64_t generation = 0);
    void process_next();
    void handle(const Event& event);

    // reference and divider
    void schedule_rise();
    void on_reference_rise(double t);
    void on_reference_fall(double t);

    // line, mux and detector
    void on_tap(double t, int tap, long edge);
    double gap_growth(double t, int tap, long edge);
    void on_latch_clock(double t, int tap);
    void on_feedback(double t, long edge);
    void on_guard(double t, bool audit);
    void on_window_clock(double t);
    void on_arm_sample(double t);
    void clear_window();

    // start gate and PFD
    void pfd_reference(double t);
    void pfd_feedback(double t);
    void pfd_check(double t);
    void pfd_clear();
    void note_pulse_start(double t, bool down);
    void note_pulse_end(double t);

    // pump, line lag and rails
    void advance(double t);
    double net_current_ua(double mv) const;
    double up_current_ua(double mv) const;
    double down_current_ua(double mv) const;
    void end_pulses();
    double release_memory(double span);
    void follow_line(double from_mv, double to_mv, double span);
    void follow_memory(double from_mv, double released_mv, double span);
    void update_rails();

    // logic
    void evaluate_logic();
    void apply(const LogicOutputs& next);
    void on_register_clock(bool level);
    void start_register_clock();
    void run_transfer(Transfer& transfer);

    const Parameters parameters_;
    std::unique_ptr<Logic> logic_;
    double window_lag_ps_;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    std::uint64_t order_ = 0;
    double now_ = 0.0;

    // reference
    double frequency_mhz_;
    double duty_;
    double next_frequency_mhz_;
    double next_duty_;
    bool running_ = true;
    double next_rise_ = 0.0;
    double pending_fall_ = -1.0;
    std::uint64_t reference_generation_ = 0;
    std::uint64_t fall_generation_ = 0;
    std::vector<double> edge_times_;
    std::vector<double> edge_periods_;
    long edges_ = 0;
    long release_edge_ = 0;
    std::array<double, taps> cell_input_ps_;      // last edge at the input of cells 1..10

    // logic pins
    LogicInputs inputs_;
    LogicOutputs outputs_;
    int selected_tap_ = 0;
    bool divider_level_ = false;

    // analog state
    double vctrl_;
    double line_vctrl_;
    double memory_uaps_ = 0.0;
    double up_charge_uaps_ = 0.0;
    double down_charge_uaps_ = 0.0;
    int code_ = 0;
    bool up_ = false;
    bool down_ = false;
    bool up_hold_ = false;
    bool resetting_ = false;
    std::uint64_t pfd_generation_ = 0;
    bool rail_hi_ = false;
    bool rail_lo_ = false;
    bool rail_lo_crossed_ = false;
    bool vctrl_forced_ = false;
    double rail_lo_crossed_at_ = 0.0;

    // The PFD and pump run while startb is high and rail_lo is low
    bool started() const { return outputs_.startb && !rail_lo_; }

    // edge detector
    bool armed_ = false;
    Window window_ = Window::idle;
    std::array<bool, taps + 1> latch_set_{};
    std::array<double, taps + 1> latch_time_{};
    std::uint16_t d_bits_ = 0;
    bool verify_ = false;
    bool audit_ = false;

    // register port
    bool register_clock_ = false;
    int register_reset_cycles_ = 0;
    Transfer* transfer_ = nullptr;
    bool apb_error_ = false;

    // records
    std::vector<LatencySample> latencies_;
    std::vector<LockChange> lock_changes_;
    std::vector<EdgeDeath> deaths_;
    std::vector<FirstPulse> first_pulses_;
    bool awaiting_first_pulse_ = false;
    long no_fit_rises_ = 0;
    long select_faults_ = 0;
    std::ostream* trace_ = nullptr;
};

}  // namespace colvane::model
