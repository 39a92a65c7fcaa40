// ============================================================================
// replay.hpp   Timed reference sequences and their outcomes
// ============================================================================

#pragma once

#include "runs.hpp"

#include <cstdint>
#include <iosfwd>
#include <string>
#include <vector>

namespace colvane::model {

// A sequence file holds one statement a line, '#' starting a comment:
//
//   freq MHZ                  reference frequency at the start (required, first)
//   duty D                    reference duty cycle at the start (default 0.5)
//   at NS freq MHZ            frequency step
//   at NS phase PS            phase step of every later reference edge
//   at NS stop                reference stops (low)
//   at NS resume              reference restarts at its last frequency
//   at NS duty D              duty cycle from the next rising edge
//   at NS write ADDR DATA     register write (hexadecimal with 0x)
//   end NS                    end of the run (required, last)
//
// Times are in ns from the release of reset and must increase. The loop is
// held in reset for two clk_div8 cycles before that.
struct SequenceStep {
    enum class Action { frequency, phase, stop, resume, duty, write };

    double at_ns = 0.0;
    Action action = Action::frequency;
    double value = 0.0;
    unsigned address = 0;
    std::uint32_t data = 0;
    std::string text;
};

struct Sequence {
    double start_mhz = 0.0;
    double start_duty = 0.5;
    std::vector<SequenceStep> steps;
    double end_ns = 0.0;
};

Sequence read_sequence(const std::string& path);
Sequence parse_sequence(std::istream& input, const std::string& source);

// State at the end of each step, that is at the next step's time or the end.
// Step 0 is the start from reset.
struct StepOutcome {
    std::string label;
    bool locked = false;
    bool running = true;
    long periods = -1;            // -1 without fb edges in the last 16 cycles
    int tap = 0;
    int state = 0;                // logic state, 0 SETUP .. 4 LOCKED
    long cycles_to_lock = -1;     // from the step to the lock that holds, 0 if held through, -1 if not locked
    bool no_fit = false;
    long no_fit_rises = 0;        // during the step
    long losses = 0;              // lock losses during the step
    bool released = false;        // startb rose during the step
    bool first_down = false;      // first PFD pulse after the last rise of startb
    double first_width_ps = -1.0;

    // a stop step: locked when it began, and when locked first fell after it
    bool stop = false;
    bool locked_at_stop = false;
    double lock_fall_ns = -1.0;   // from the stop, -1 if locked never fell
};

// pclk runs from power-up, as in the macro, so the logic's stop detector
// works. trace, when given, receives every change of the logic's outputs.
std::vector<StepOutcome> replay(const Parameters& parameters, const LogicFactory& factory,
                                const Sequence& sequence, std::ostream* trace = nullptr);

void print_outcomes(std::ostream& out, const std::vector<StepOutcome>& outcomes);

}  // namespace colvane::model
