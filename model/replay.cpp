// ============================================================================
// replay.cpp   Reader and runner of reference sequences
// ============================================================================

#include "replay.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <istream>
#include <ostream>
#include <sstream>

namespace colvane::model {

namespace {

[[noreturn]] void fail_at(const std::string& source, std::size_t line, const std::string& message)
{
    throw ModelError(source + ":" + std::to_string(line) + ": " + message);
}

double number(const std::string& source, std::size_t line, const std::string& text)
{
    try {
        std::size_t used = 0;
        double value = std::stod(text, &used);
        if (used != text.size() || !std::isfinite(value))
            throw std::invalid_argument(text);
        return value;
    } catch (const std::exception&) {
        fail_at(source, line, "not a number: '" + text + "'");
    }
}

std::uint32_t word(const std::string& source, std::size_t line, const std::string& text)
{
    try {
        std::size_t used = 0;
        unsigned long value = std::stoul(text, &used, 0);
        if (used != text.size() || value > 0xffffffffUL)
            throw std::invalid_argument(text);
        return static_cast<std::uint32_t>(value);
    } catch (const std::exception&) {
        fail_at(source, line, "not a 32-bit word: '" + text + "'");
    }
}

std::string fixed_text(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.1f", value);
    return text;
}

}  // namespace

// ============================================================================
// Reader
// ============================================================================

Sequence parse_sequence(std::istream& input, const std::string& source)
{
    Sequence sequence;
    bool have_frequency = false;
    bool have_end = false;
    double last_ns = 0.0;
    std::string line;
    std::size_t number_of_line = 0;

    while (std::getline(input, line)) {
        ++number_of_line;
        std::istringstream fields(line.substr(0, line.find('#')));
        std::vector<std::string> words;
        for (std::string w; fields >> w;)
            words.push_back(w);
        if (words.empty())
            continue;
        if (have_end)
            fail_at(source, number_of_line, "statement after 'end'");

        auto expect = [&](std::size_t count) {
            if (words.size() != count)
                fail_at(source, number_of_line, "'" + words[0] + (words.size() > 2 ? " " + words[2] : "") +
                        "' takes " + std::to_string(count - 1) + " fields");
        };

        if (words[0] == "freq") {
            expect(2);
            if (have_frequency || !sequence.steps.empty())
                fail_at(source, number_of_line, "the start frequency must come once, before the steps");
            sequence.start_mhz = number(source, number_of_line, words[1]);
            if (!(sequence.start_mhz > 0.0))
                fail_at(source, number_of_line, "frequency must be positive");
            have_frequency = true;
        } else if (words[0] == "duty") {
            expect(2);
            if (!sequence.steps.empty())
                fail_at(source, number_of_line, "the start duty cycle must come before the steps");
            sequence.start_duty = number(source, number_of_line, words[1]);
            if (!(sequence.start_duty > 0.0 && sequence.start_duty < 1.0))
                fail_at(source, number_of_line, "duty cycle must lie between 0 and 1");
        } else if (words[0] == "end") {
            expect(2);
            sequence.end_ns = number(source, number_of_line, words[1]);
            if (!(sequence.end_ns > last_ns))
                fail_at(source, number_of_line, "end must come after the last step");
            have_end = true;
        } else if (words[0] == "at") {
            if (words.size() < 3)
                fail_at(source, number_of_line, "expected 'at NS ACTION ...'");
            if (!have_frequency)
                fail_at(source, number_of_line, "the start frequency must come first");
            SequenceStep step;
            step.at_ns = number(source, number_of_line, words[1]);
            if (!(step.at_ns > last_ns))
                fail_at(source, number_of_line, "step times must increase and be positive");
            last_ns = step.at_ns;

            const std::string& action = words[2];
            if (action == "freq") {
                expect(4);
                step.action = SequenceStep::Action::frequency;
                step.value = number(source, number_of_line, words[3]);
                if (!(step.value > 0.0))
                    fail_at(source, number_of_line, "frequency must be positive");
            } else if (action == "phase") {
                expect(4);
                step.action = SequenceStep::Action::phase;
                step.value = number(source, number_of_line, words[3]);
            } else if (action == "stop") {
                expect(3);
                step.action = SequenceStep::Action::stop;
            } else if (action == "resume") {
                expect(3);
                step.action = SequenceStep::Action::resume;
            } else if (action == "duty") {
                expect(4);
                step.action = SequenceStep::Action::duty;
                step.value = number(source, number_of_line, words[3]);
                if (!(step.value > 0.0 && step.value < 1.0))
                    fail_at(source, number_of_line, "duty cycle must lie between 0 and 1");
            } else if (action == "write") {
                expect(5);
                step.action = SequenceStep::Action::write;
                step.address = word(source, number_of_line, words[3]);
                step.data = word(source, number_of_line, words[4]);
            } else {
                fail_at(source, number_of_line, "unknown action '" + action + "'");
            }
            for (std::size_t i = 2; i < words.size(); ++i)
                step.text += (i > 2 ? " " : "") + words[i];
            sequence.steps.push_back(step);
        } else {
            fail_at(source, number_of_line, "unknown statement '" + words[0] + "'");
        }
    }
    if (input.bad())
        throw ModelError(source + ": read error");
    if (!have_frequency)
        throw ModelError(source + ": no start frequency ('freq MHZ')");
    if (!have_end)
        throw ModelError(source + ": no 'end NS' line");
    return sequence;
}

Sequence read_sequence(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw ModelError(path + ": cannot open");
    return parse_sequence(input, path);
}

// ============================================================================
// Runner
// ============================================================================

namespace {

constexpr unsigned status_address = 0x10;

struct Mark {
    long cycle;
    std::size_t changes;
    long no_fit_rises;
    std::size_t pulses;
    bool stop;
    bool locked;
    double time_ps;
};

Mark mark_of(const Loop& loop, bool stop = false)
{
    return Mark{loop.cycle(), loop.lock_changes().size(), loop.no_fit_rises(), loop.first_pulses().size(),
                stop,         loop.locked(),              loop.now()};
}

StepOutcome outcome(const Loop& loop, const std::string& label, const Mark& mark)
{
    StepOutcome result;
    result.label = label;
    result.locked = loop.locked();
    result.running = loop.reference_running();
    result.tap = loop.tap();
    result.state = loop.state();
    result.no_fit = loop.no_fit();

    const std::vector<LockChange>& changes = loop.lock_changes();
    long last_lock = -1;
    for (std::size_t i = mark.changes; i < changes.size(); ++i) {
        if (changes[i].locked)
            last_lock = changes[i].cycle;
        else
            ++result.losses;
    }

    if (mark.stop) {
        result.stop = true;
        result.locked_at_stop = mark.locked;
        for (std::size_t i = mark.changes; i < changes.size() && result.lock_fall_ns < 0.0; ++i)
            if (!changes[i].locked)
                result.lock_fall_ns = (changes[i].time_ps - mark.time_ps) / 1000.0;
    }
    if (result.locked)
        result.cycles_to_lock = last_lock >= 0 ? last_lock - mark.cycle : 0;
    result.no_fit_rises = loop.no_fit_rises() - mark.no_fit_rises;

    const std::vector<FirstPulse>& pulses = loop.first_pulses();
    if (pulses.size() > mark.pulses) {
        result.released = true;
        result.first_down = pulses.back().down;
        result.first_width_ps = pulses.back().start_ps >= 0.0 ? pulses.back().width_ps : -1.0;
    }

    if (result.running) {
        long last = loop.cycle() - 2;
        LatencyWindow window = latency_window(loop, last - 15, last);
        result.periods = window.samples > 0 ? window.periods : -1;
    }
    return result;
}

}  // namespace

std::vector<StepOutcome> replay(const Parameters& parameters, const LogicFactory& factory,
                                const Sequence& sequence, std::ostream* trace)
{
    Loop loop(parameters, factory(), sequence.start_mhz, sequence.start_duty);
    loop.set_trace(trace);
    loop.apb_read(status_address);
    loop.run_cycles(reset_cycles);
    loop.release_reset();
    double release_ps = loop.now();

    std::vector<StepOutcome> outcomes;
    char label[96];
    std::snprintf(label, sizeof label, "start %g MHz", sequence.start_mhz);
    std::string current = label;
    Mark mark = mark_of(loop);

    for (std::size_t i = 0; i < sequence.steps.size(); ++i) {
        const SequenceStep& step = sequence.steps[i];
        loop.run_until(release_ps + 1000.0 * step.at_ns);
        outcomes.push_back(outcome(loop, current, mark));

        mark = mark_of(loop, step.action == SequenceStep::Action::stop);
        std::snprintf(label, sizeof label, "at %g ns ", step.at_ns);
        current = label + step.text;
        switch (step.action) {
        case SequenceStep::Action::frequency:
            loop.set_frequency(step.value);
            break;
        case SequenceStep::Action::phase:
            loop.phase_step(step.value);
            break;
        case SequenceStep::Action::stop:
            loop.stop_reference();
            break;
        case SequenceStep::Action::resume:
            loop.resume_reference();
            break;
        case SequenceStep::Action::duty:
            loop.set_duty(step.value);
            break;
        case SequenceStep::Action::write:
            loop.apb_write(step.address, step.data);
            if (loop.apb_error())
                throw ModelError("register write to " + std::to_string(step.address) + " returned pslverr");
            break;
        }
    }
    loop.run_until(release_ps + 1000.0 * sequence.end_ns);
    outcomes.push_back(outcome(loop, current, mark));
    return outcomes;
}

void print_outcomes(std::ostream& out, const std::vector<StepOutcome>& outcomes)
{
    for (std::size_t i = 0; i < outcomes.size(); ++i) {
        const StepOutcome& o = outcomes[i];
        out << "step " << i << " (" << o.label << "): state " << o.state << ", locked " << o.locked << ", periods ";
        if (o.running && o.periods >= 0)
            out << o.periods;
        else
            out << "none";
        out << ", tap " << o.tap << ", cycles_to_lock ";
        if (o.cycles_to_lock >= 0)
            out << o.cycles_to_lock;
        else
            out << "none";
        out << ", losses " << o.losses << ", no_fit " << o.no_fit << " (raised " << o.no_fit_rises << "x)";
        if (o.released) {
            out << ", first pulse after release ";
            if (o.first_width_ps < 0.0)
                out << "none";
            else
                out << (o.first_down ? "DOWN " : "UP ") << fixed_text(o.first_width_ps) << " ps";
        }
        if (o.stop) {
            if (!o.locked_at_stop)
                out << ", not locked at the stop";
            else if (o.lock_fall_ns < 0.0)
                out << ", locked never fell";
            else
                out << ", locked fell " << fixed_text(o.lock_fall_ns) << " ns after the stop";
        }
        out << "\n";
    }
}

}  // namespace colvane::model
