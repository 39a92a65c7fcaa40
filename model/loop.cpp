// ============================================================================
// loop.cpp   Reference, line, detector, PFD, pump and logic events
// ============================================================================

#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ostream>
#include <string>

namespace colvane::model {

namespace {

constexpr double first_edge_ps = 1000.0;
constexpr double largest_pump_step_ps = 20.0;
constexpr double largest_pump_step_mv = 1.0;
constexpr int register_reset_cycles = 2;
constexpr int longest_transfer_cycles = 64;

int one_hot_tap(std::uint8_t sel)
{
    if (sel == 0 || (sel & (sel - 1)) != 0)
        return 0;
    int bit = 0;
    while (!(sel & (1u << bit)))
        ++bit;
    return bit + 3;
}

}  // namespace

Loop::Loop(const Parameters& parameters, std::unique_ptr<Logic> logic, double mhz, double duty)
    : parameters_(parameters),
      logic_(std::move(logic)),
      window_lag_ps_(std::max(0.0, -parameters.t_tap_ps)),
      frequency_mhz_(mhz),
      duty_(duty),
      next_frequency_mhz_(mhz),
      next_duty_(duty),
      vctrl_(parameters.vtop_mv),
      line_vctrl_(parameters.vtop_mv)
{
    if (!logic_)
        throw ModelError("loop: no logic");
    cell_input_ps_.fill(std::nan(""));
    set_frequency(mhz);
    set_duty(duty);
    update_rails();

    // Register port reset at power-up, so its fields hold their reset values
    // before the first access starts pclk
    inputs_.presetn = false;
    evaluate_logic();
    inputs_.presetn = true;
    evaluate_logic();

    next_rise_ = first_edge_ps;
    schedule_rise();
}

// ============================================================================
// Reference
// ============================================================================

void Loop::set_frequency(double mhz)
{
    if (!(mhz > 0.0) || !std::isfinite(mhz))
        throw ModelError("reference frequency must be positive");
    next_frequency_mhz_ = mhz;
}

void Loop::set_duty(double duty)
{
    if (!(duty > 0.0 && duty < 1.0))
        throw ModelError("reference duty cycle must lie between 0 and 1");
    next_duty_ = duty;
}

void Loop::phase_step(double step_ps)
{
    if (running_) {
        next_rise_ = std::max(now_, next_rise_ + step_ps);
        schedule_rise();
    }
    if (pending_fall_ > now_) {
        pending_fall_ = std::max(now_, pending_fall_ + step_ps);
        ++fall_generation_;
        schedule(pending_fall_, Kind::reference_fall, 0, 0, fall_generation_);
    }
}

void Loop::stop_reference()
{
    running_ = false;
    ++reference_generation_;
}

void Loop::resume_reference()
{
    if (running_)
        return;
    running_ = true;
    next_rise_ = std::max(now_, pending_fall_ > now_ ? pending_fall_ + 1.0 : now_);
    schedule_rise();
}

void Loop::schedule_rise()
{
    ++reference_generation_;
    if (running_)
        schedule(next_rise_, Kind::reference_rise, 0, 0, reference_generation_);
}

void Loop::on_reference_rise(double t)
{
    frequency_mhz_ = next_frequency_mhz_;
    duty_ = next_duty_;
    double period = period_ps();

    long edge = static_cast<long>(edge_times_.size());
    edge_times_.push_back(t);
    edge_periods_.push_back(period);
    ++edges_;

    pending_fall_ = t + duty_ * period;
    ++fall_generation_;
    schedule(pending_fall_, Kind::reference_fall, 0, 0, fall_generation_);
    next_rise_ = t + period;
    schedule_rise();

    // line input, PFD and the detector's window clock
    schedule(t + parameters_.t_in_ps, Kind::tap, 0, edge);
    pfd_reference(t);
    schedule(t + window_lag_ps_, Kind::window_clock);

    // div8: rises on every eighth edge, falls four edges later
    long phase = edge % 8;
    if (phase == 0)
        schedule(t + divider_delay_ps, Kind::divider, 1);
    else if (phase == 4)
        schedule(t + divider_delay_ps, Kind::divider, 0);
}

void Loop::on_reference_fall(double t)
{
    pending_fall_ = -1.0;
    schedule(t + window_lag_ps_, Kind::arm_sample);
}

// ============================================================================
// Events
// ============================================================================

void Loop::schedule(double time, Kind kind, int index, long edge, std::uint64_t generation)
{
    queue_.push(Event{std::max(time, now_), order_++, kind, index, edge, generation});
}

void Loop::process_next()
{
    Event event = queue_.top();
    queue_.pop();
    advance(event.time);
    handle(event);
}

void Loop::handle(const Event& event)
{
    double t = event.time;
    switch (event.kind) {
    case Kind::reference_rise:
        if (event.generation == reference_generation_)
            on_reference_rise(t);
        break;
    case Kind::reference_fall:
        if (event.generation == fall_generation_)
            on_reference_fall(t);
        break;
    case Kind::tap:
        on_tap(t, event.index, event.edge);
        break;
    case Kind::latch_clock:
        on_latch_clock(t, event.index);
        break;
    case Kind::feedback:
        on_feedback(t, event.edge);
        break;
    case Kind::guard_verify:
        on_guard(t, false);
        break;
    case Kind::guard_audit:
        on_guard(t, true);
        break;
    case Kind::window_clock:
        on_window_clock(t);
        break;
    case Kind::arm_sample:
        on_arm_sample(t);
        break;
    case Kind::pfd_reset:
        if (event.generation == pfd_generation_) {
            note_pulse_end(t);
            end_pulses();
            up_ = false;
            down_ = false;
            resetting_ = false;
        }
        break;
    case Kind::divider:
        inputs_.clk_div8 = event.index != 0;
        evaluate_logic();
        break;
    case Kind::register_clock:
        on_register_clock(event.index != 0);
        break;
    }
}

void Loop::run_until(double time_ps)
{
    while (!queue_.empty() && queue_.top().time <= time_ps)
        process_next();
    advance(time_ps);
}

void Loop::run_cycles(long cycles)
{
    long target = edges_ + cycles;
    while (edges_ < target) {
        if (!running_)
            throw ModelError("run_cycles: the reference is stopped");
        process_next();
    }
}

bool Loop::run_until_locked(long limit_cycles)
{
    long target = edges_ + limit_cycles;
    while (!outputs_.locked && edges_ < target)
        run_cycles(1);
    return outputs_.locked;
}

// ============================================================================
// Line and tap mux
// ============================================================================

// The cell's delay is the table at cell_vctrl_mv() and the running frequency
// as the edge enters it, plus the gap gain's share at that delay and period. A cell whose table delay
// exceeds t_slow at that frequency, or on a dead line, loses the edge. The
// gap term is left out of that test because a longer gap means a larger
// swing, not a smaller one.
void Loop::on_tap(double t, int tap, long edge)
{
    if (tap >= 1) {
        schedule(t + parameters_.t_tap_ps + window_lag_ps_, Kind::latch_clock, tap, edge);
        if (tap == selected_tap_)
            schedule(t + parameters_.t_post_ps, Kind::feedback, 0, edge);
    }
    if (tap == taps)
        return;

    double growth = gap_growth(t, tap, edge);
    double delay = parameters_.cell_delay_at(cell_vctrl_mv(), frequency_mhz_);
    double slow = parameters_.t_slow_ps(frequency_mhz_, duty_);
    if (delay > slow) {
        deaths_.push_back(EdgeDeath{edge + 1 - release_edge_, tap + 1, delay, slow});
        return;
    }
    schedule(t + delay + parameters_.gap_gain_at(delay, frequency_mhz_) * growth, Kind::tap, tap + 1, edge);
}

// Gap at the input of cell tap + 1 since the previous edge there, less the
// period that the gap spans, so a change of frequency adds nothing. The law
// is linear and was characterised on a 100 ps step, so the growth is held at
// half a period, as after a stopped reference or a lost edge. Receiver and
// line_input take no gap gain: the line_lag deck measures g between taps 2
// and 6, and an edge enters cell 1 with the gap it had at ref_in.
double Loop::gap_growth(double t, int tap, long edge)
{
    double& previous = cell_input_ps_[static_cast<std::size_t>(tap)];
    double last = previous;
    previous = t;
    if (edge == 0 || std::isnan(last))
        return 0.0;
    double nominal = edge_periods_[static_cast<std::size_t>(edge - 1)];
    return std::clamp(t - last - nominal, -0.5 * nominal, 0.5 * nominal);
}

void Loop::on_feedback(double t, long edge)
{
    latencies_.push_back(LatencySample{edge + 1 - release_edge_, edge_times_[static_cast<std::size_t>(edge)], t,
                                       edge_periods_[static_cast<std::size_t>(edge)]});
    pfd_feedback(t);
    schedule(t + parameters_.t_gv_ps + window_lag_ps_, Kind::guard_verify);
    schedule(t + parameters_.t_ga_ps + window_lag_ps_, Kind::guard_audit);
}

// ============================================================================
// Edge detector
// ============================================================================

// Latch 0 is the opening edge. Latch i sets on the first clock of tap i after
// latch i - 1 has set, and its d output is 1 only if that came before the close.
void Loop::on_latch_clock(double t, int tap)
{
    if (window_ != Window::open && window_ != Window::closed)
        return;
    std::size_t i = static_cast<std::size_t>(tap);
    if (!latch_set_[i - 1] || latch_set_[i])
        return;
    latch_set_[i] = true;
    latch_time_[i] = t;
    if (window_ == Window::open)
        d_bits_ = static_cast<std::uint16_t>(d_bits_ | (1u << (tap - 1)));
}

// The spine latches sit behind the selected tap's latch and see fb through
// their guards; both arbitrate against the close.
void Loop::on_guard(double, bool audit)
{
    if (window_ != Window::open || selected_tap_ == 0)
        return;
    if (!latch_set_[static_cast<std::size_t>(selected_tap_)])
        return;
    if (audit)
        audit_ = true;
    else
        verify_ = true;
}

void Loop::on_window_clock(double t)
{
    if (window_ == Window::waiting) {
        window_ = Window::open;
        latch_set_[0] = true;
        latch_time_[0] = t;
    } else if (window_ == Window::open) {
        window_ = Window::closed;
        if (trace_) {
            char text[128];
            std::snprintf(text, sizeof text, "%12.1f ps  cycle %6ld  window d %03x verify %d audit %d\n", t, cycle(),
                          d_bits_, verify_, audit_);
            *trace_ << text;
        }
    }
}

// arm is resynchronised on the falling reference edge
void Loop::on_arm_sample(double)
{
    bool arm = outputs_.arm;
    if (arm && !armed_) {
        armed_ = true;
        window_ = Window::waiting;
    } else if (!arm && armed_) {
        armed_ = false;
        clear_window();
    }
}

void Loop::clear_window()
{
    window_ = Window::idle;
    latch_set_.fill(false);
    latch_time_.fill(0.0);
    d_bits_ = 0;
    verify_ = false;
    audit_ = false;
}

// ============================================================================
// Start gate and PFD
// ============================================================================

void Loop::pfd_reference(double t)
{
    if (!started() || up_hold_ || resetting_)
        return;
    if (!up_) {
        up_ = true;
        note_pulse_start(t, false);
    }
    pfd_check(t);
}

// The first fb edge after startb rises starts DOWN and releases the UP side.
void Loop::pfd_feedback(double t)
{
    if (!started() || resetting_)
        return;
    up_hold_ = false;
    if (!down_) {
        down_ = true;
        note_pulse_start(t, true);
    }
    pfd_check(t);
}

void Loop::pfd_check(double t)
{
    if (up_ && down_ && !resetting_) {
        resetting_ = true;
        schedule(t + parameters_.t_reset_ps, Kind::pfd_reset, 0, 0, pfd_generation_);
    }
}

void Loop::pfd_clear()
{
    ++pfd_generation_;
    up_ = false;
    down_ = false;
    resetting_ = false;
    up_charge_uaps_ = 0.0;
    down_charge_uaps_ = 0.0;
}

void Loop::note_pulse_start(double t, bool down)
{
    if (!awaiting_first_pulse_ || first_pulses_.empty())
        return;
    FirstPulse& pulse = first_pulses_.back();
    if (pulse.start_ps >= 0.0)
        return;
    pulse.down = down;
    pulse.start_ps = t;
}

void Loop::note_pulse_end(double t)
{
    if (!awaiting_first_pulse_ || first_pulses_.empty())
        return;
    FirstPulse& pulse = first_pulses_.back();
    if (pulse.start_ps >= 0.0) {
        pulse.width_ps = t - pulse.start_ps;
        awaiting_first_pulse_ = false;
    }
}

void Loop::force_pfd(bool up, bool down)
{
    if (!started())
        return;
    up_ = up;
    down_ = down;
    if (down)
        up_hold_ = false;
    pfd_check(now_);
}

// ============================================================================
// Pump, loop capacitor and rail detectors
// ============================================================================

// The PFD's pulses carry pump_pulse_gain of the DC currents. A DOWN held
// through a reference stop is taken at the same share, so vctrl's fall to
// the rail_lo trip is slower than the DC current would make it by 1 / k.
double Loop::up_current_ua(double mv) const
{
    return started() && up_ ? parameters_.pump_pulse_gain * parameters_.up_current_ua(mv, outputs_.soft) : 0.0;
}

double Loop::down_current_ua(double mv) const
{
    return started() && down_ ? parameters_.pump_pulse_gain * parameters_.down_current_ua(mv, outputs_.soft) : 0.0;
}

double Loop::net_current_ua(double mv) const
{
    return up_current_ua(mv) - down_current_ua(mv);
}

// uA x ps / fF = mV. Midpoint steps of at most 20 ps and about 1 mV follow
// the pump's dependence on vctrl. Between pulses vctrl moves only by the
// pump's memory, which is taken in one exact step.
void Loop::advance(double t)
{
    if (!(t > now_))
        return;
    if (!outputs_.setupb && !vctrl_forced_)
        vctrl_ = parameters_.vtop_mv;
    if (!outputs_.setupb || vctrl_forced_) {
        // a held node takes up the memory's charge
        release_memory(t - now_);
        follow_line(vctrl_, vctrl_, t - now_);
        now_ = t;
        update_rails();
        return;
    }

    double capacitance = parameters_.c_code_ff[static_cast<std::size_t>(code_)];
    double top = parameters_.vdd_mv();
    while (now_ < t) {
        double start = vctrl_;
        double current = net_current_ua(vctrl_);
        if (current == 0.0) {
            double span = t - now_;
            double pending_mv = memory_uaps_ / capacitance;
            double released = release_memory(span);
            vctrl_ = std::clamp(vctrl_ + released / capacitance, 0.0, top);
            follow_memory(start, pending_mv, span);
            now_ = t;
            update_rails();
            break;
        }
        double step = std::min(largest_pump_step_ps, largest_pump_step_mv * capacitance / std::fabs(current));
        bool last = t - now_ <= step;
        if (last)
            step = t - now_;
        double middle = std::clamp(vctrl_ + 0.5 * current * step / capacitance, 0.0, top);
        up_charge_uaps_ += up_current_ua(middle) * step;
        down_charge_uaps_ += down_current_ua(middle) * step;
        double released = release_memory(step);
        vctrl_ = std::clamp(vctrl_ + net_current_ua(middle) * step / capacitance + released / capacitance, 0.0, top);
        follow_line(start, vctrl_, step);
        now_ = last ? t : now_ + step;
        update_rails();
    }
}

// Both pulses end on the PFD's reset. Each adds its extra charge at once and
// leaves its memory share to follow.
void Loop::end_pulses()
{
    bool pumping = started() && outputs_.setupb && !vctrl_forced_;
    double extra = 0.0;
    if (pumping && up_) {
        double charge = parameters_.up_current_ua(vctrl_, outputs_.soft) * parameters_.pump_up_extra_ps;
        up_charge_uaps_ += charge;
        extra += charge;
    }
    if (pumping && down_) {
        double charge = parameters_.down_current_ua(vctrl_, outputs_.soft) * parameters_.pump_dn_extra_ps;
        down_charge_uaps_ += charge;
        extra -= charge;
    }
    if (pumping) {
        double capacitance = parameters_.c_code_ff[static_cast<std::size_t>(code_)];
        vctrl_ = std::clamp(vctrl_ + extra / capacitance, 0.0, parameters_.vdd_mv());
        memory_uaps_ += 0.01 * parameters_.pump_memory_pct * (up_charge_uaps_ - down_charge_uaps_);
        update_rails();
    }
    up_charge_uaps_ = 0.0;
    down_charge_uaps_ = 0.0;
}

// Charge of the memory that reaches vctrl within span (uA ps)
double Loop::release_memory(double span)
{
    if (memory_uaps_ == 0.0)
        return 0.0;
    double left = memory_uaps_ * std::exp(-span / parameters_.pump_memory_tau_ps);
    double released = memory_uaps_ - left;
    memory_uaps_ = left;
    return released;
}

// First-order lag behind vctrl moving linearly from from_mv to to_mv
void Loop::follow_line(double from_mv, double to_mv, double span)
{
    double tau = parameters_.line_lag_ps;
    if (!(tau > 0.0)) {
        line_vctrl_ = vctrl_;
        return;
    }
    double decay = std::exp(-span / tau);
    double slope = (to_mv - from_mv) / span;
    line_vctrl_ = to_mv - slope * tau + (line_vctrl_ - from_mv + slope * tau) * decay;
}

// The same lag behind vctrl = from + pending (1 - exp(-s / tau_m)), the
// memory's own release
void Loop::follow_memory(double from_mv, double pending_mv, double span)
{
    double lag = parameters_.line_lag_ps;
    if (!(lag > 0.0)) {
        line_vctrl_ = vctrl_;
        return;
    }
    double line_decay = std::exp(-span / lag);
    if (pending_mv == 0.0) {
        line_vctrl_ = from_mv + (line_vctrl_ - from_mv) * line_decay;
        return;
    }
    double memory_tau = parameters_.pump_memory_tau_ps;
    double memory_decay = std::exp(-span / memory_tau);
    double final_mv = from_mv + pending_mv;
    double shape;
    if (std::fabs(memory_tau - lag) < 1e-6 * memory_tau)
        shape = span / lag * line_decay;
    else
        shape = memory_tau / (memory_tau - lag) * (memory_decay - line_decay);
    line_vctrl_ = final_mv + (line_vctrl_ - final_mv) * line_decay - pending_mv * shape;
}

// The start gate takes startb and rail_lo: while rail_lo is high the PFD is
// held in reset and the UP side waits for the first fb, as after startb
// rises. vctrl so stops at the rail_lo trip, and rail_lo stays high until
// the logic restarts the sequence. The trip lies above the line's swing
// limit at 250 MHz, but at 500 MHz the edges die above it.
//
// rail_lo follows its comparator's input side after rail_lo_delay_ps, and a
// crossing that turns back within that time is not seen.
void Loop::update_rails()
{
    bool was_started = started();
    bool crossed = rail_lo_crossed_;
    if (!crossed && vctrl_ < parameters_.rail_lo_trip_mv)
        crossed = true;
    else if (crossed && vctrl_ > parameters_.rail_lo_release_mv)
        crossed = false;
    if (crossed != rail_lo_crossed_) {
        rail_lo_crossed_ = crossed;
        rail_lo_crossed_at_ = now_;
    }
    if (rail_lo_ != rail_lo_crossed_ && now_ - rail_lo_crossed_at_ >= parameters_.rail_lo_delay_ps) {
        rail_lo_ = rail_lo_crossed_;
        if (trace_) {
            char text[96];
            std::snprintf(text, sizeof text, "%12.1f ps  rail_lo %d  vctrl %.1f mV\n", now_, rail_lo_, vctrl_);
            *trace_ << text;
        }
    }
    if (outputs_.startb && started() != was_started) {
        pfd_clear();
        up_hold_ = true;
    }
    if (!rail_hi_ && vctrl_ > parameters_.rail_hi_trip_mv)
        rail_hi_ = true;
    else if (rail_hi_ && vctrl_ < parameters_.rail_hi_release_mv)
        rail_hi_ = false;
}

void Loop::preset_vctrl(double mv)
{
    vctrl_ = std::clamp(mv, 0.0, parameters_.vdd_mv());
    line_vctrl_ = vctrl_;
    update_rails();
}

void Loop::force_vctrl(double mv)
{
    vctrl_ = std::clamp(mv, 0.0, parameters_.vdd_mv());
    vctrl_forced_ = true;
    update_rails();
}

void Loop::release_vctrl()
{
    vctrl_forced_ = false;
}

// ============================================================================
// Logic
// ============================================================================

void Loop::evaluate_logic()
{
    inputs_.d = d_bits_;
    inputs_.d_verify = verify_;
    inputs_.d_audit = audit_;
    inputs_.rail_hi = rail_hi_;
    inputs_.rail_lo = rail_lo_;
    apply(logic_->evaluate(inputs_));
}

void Loop::apply(const LogicOutputs& next)
{
    LogicOutputs previous = outputs_;
    outputs_ = next;

    // An added section shares its charge at vtop with vctrl.
    int code = next.cap & 0x7;
    if (code != code_) {
        double before = parameters_.c_code_ff[static_cast<std::size_t>(code_)];
        double after = parameters_.c_code_ff[static_cast<std::size_t>(code)];
        if (after > before)
            vctrl_ = (before * vctrl_ + (after - before) * parameters_.vtop_mv) / after;
        code_ = code;
    }

    selected_tap_ = one_hot_tap(next.sel);
    if (next.sel != previous.sel && selected_tap_ == 0 && next.sel != 0)
        ++select_faults_;

    if (!next.setupb && !vctrl_forced_)
        vctrl_ = parameters_.vtop_mv;
    update_rails();

    if (next.startb != previous.startb) {
        if (awaiting_first_pulse_ && !first_pulses_.empty() && first_pulses_.back().start_ps >= 0.0)
            first_pulses_.back().width_ps = now_ - first_pulses_.back().start_ps;
        awaiting_first_pulse_ = false;
        pfd_clear();
        up_hold_ = next.startb;
        if (next.startb) {
            first_pulses_.push_back(FirstPulse{cycle(), now_, false, -1.0, -1.0});
            awaiting_first_pulse_ = true;
        }
    }

    if (trace_ && (next.setupb != previous.setupb || next.startb != previous.startb || next.soft != previous.soft ||
                   next.arm != previous.arm || next.sel != previous.sel || next.cap != previous.cap ||
                   next.locked != previous.locked || next.no_fit != previous.no_fit || next.state != previous.state)) {
        char text[192];
        std::snprintf(text, sizeof text,
                      "%12.1f ps  cycle %6ld  state %d setupb %d startb %d soft %d arm %d tap %d cap %d locked %d "
                      "no_fit %d vctrl %.1f mV\n",
                      now_, cycle(), next.state, next.setupb, next.startb, next.soft, next.arm, selected_tap_, code_,
                      next.locked, next.no_fit, vctrl_);
        *trace_ << text;
    }

    if (next.locked != previous.locked)
        lock_changes_.push_back(LockChange{cycle(), now_, next.locked});
    if (next.no_fit && !previous.no_fit)
        ++no_fit_rises_;
}

void Loop::assert_reset()
{
    inputs_.rst_n = false;
    evaluate_logic();
}

void Loop::release_reset()
{
    inputs_.rst_n = true;
    release_edge_ = edges_;
    evaluate_logic();
}

// ============================================================================
// Register port
// ============================================================================

void Loop::start_register_clock()
{
    if (register_clock_)
        return;
    register_clock_ = true;
    register_reset_cycles_ = register_reset_cycles;
    inputs_.presetn = false;
    inputs_.pclk = false;
    evaluate_logic();
    schedule(now_ + 0.5 * pclk_period_ps, Kind::register_clock, 1);
}

// Each phase is driven on the falling pclk edge and taken on the rising one.
void Loop::on_register_clock(bool level)
{
    inputs_.pclk = level;
    if (level) {
        bool completing = transfer_ && transfer_->phase == 3;
        if (completing) {
            transfer_->read = outputs_.prdata;
            transfer_->error = outputs_.pslverr || !outputs_.pready;
        }
        evaluate_logic();
        if (completing)
            transfer_->phase = 4;
        else if (transfer_ && transfer_->phase == 1)
            transfer_->phase = 2;
        if (register_reset_cycles_ > 0)
            --register_reset_cycles_;
    } else {
        if (register_reset_cycles_ == 0)
            inputs_.presetn = true;
        if (transfer_ && transfer_->phase == 0 && inputs_.presetn) {
            inputs_.psel = true;
            inputs_.penable = false;
            inputs_.pwrite = transfer_->write;
            inputs_.paddr = static_cast<std::uint8_t>(transfer_->address);
            inputs_.pwdata = transfer_->write ? transfer_->data : 0;
            transfer_->phase = 1;
        } else if (transfer_ && transfer_->phase == 2) {
            inputs_.penable = true;
            transfer_->phase = 3;
        } else if (!transfer_) {
            inputs_.psel = false;
            inputs_.penable = false;
        }
        evaluate_logic();
    }
    schedule(now_ + 0.5 * pclk_period_ps, Kind::register_clock, level ? 0 : 1);
}

void Loop::run_transfer(Transfer& transfer)
{
    if (transfer.address > 0x1f || (transfer.address & 0x3) != 0)
        throw ModelError("register address " + std::to_string(transfer.address) +
                         " is not a word address of the 5-bit port");
    start_register_clock();
    transfer_ = &transfer;
    double limit = now_ + (longest_transfer_cycles + register_reset_cycles) * pclk_period_ps;
    while (transfer.phase != 4) {
        if (queue_.empty() || queue_.top().time > limit) {
            transfer_ = nullptr;
            throw ModelError("register transfer did not complete");
        }
        process_next();
    }
    transfer_ = nullptr;
    apb_error_ = transfer.error;
}

void Loop::apb_write(unsigned address, std::uint32_t data)
{
    Transfer transfer;
    transfer.write = true;
    transfer.address = address;
    transfer.data = data;
    run_transfer(transfer);
}

std::uint32_t Loop::apb_read(unsigned address)
{
    Transfer transfer;
    transfer.address = address;
    run_transfer(transfer);
    return transfer.read;
}

}  // namespace colvane::model
