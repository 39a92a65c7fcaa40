// ============================================================================
// logic.hpp   Pins of the colvane_logic block as seen by the model
// ============================================================================

#pragma once

#include <cstdint>
#include <memory>

namespace colvane::model {

// Vectors keep the RTL's bit order with the lowest index at bit 0:
// d[10:1] bit 0 is d1, sel[10:3] bit 0 is sel3.
struct LogicInputs {
    bool clk_div8 = false;
    bool rst_n = false;
    std::uint16_t d = 0;
    bool d_verify = false;
    bool d_audit = false;
    bool rail_hi = false;
    bool rail_lo = false;

    bool pclk = false;
    bool presetn = false;
    bool psel = false;
    bool penable = false;
    bool pwrite = false;
    std::uint8_t paddr = 0;
    std::uint32_t pwdata = 0;
};

struct LogicOutputs {
    bool setupb = false;
    bool startb = false;
    bool soft = true;
    bool arm = false;
    std::uint8_t sel = 0;
    std::uint8_t cap = 0;
    bool locked = false;
    bool no_fit = false;
    std::uint8_t state = 0;
    std::uint8_t tap = 0;

    std::uint32_t prdata = 0;
    bool pready = false;
    bool pslverr = false;
};

class Logic {
public:
    virtual ~Logic() = default;

    // Applies the inputs, settles the block and returns its outputs.
    virtual LogicOutputs evaluate(const LogicInputs& inputs) = 0;
};

// The Verilated colvane_logic
std::unique_ptr<Logic> make_verilated_logic();

}  // namespace colvane::model
