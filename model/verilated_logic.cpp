// ============================================================================
// verilated_logic.cpp   colvane_logic through Verilator
// ============================================================================

#include "logic.hpp"

#include "Vcolvane_logic.h"
#include "verilated.h"

namespace colvane::model {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context_(std::make_unique<VerilatedContext>())
    {
        context_->randReset(0);
        top_ = std::make_unique<Vcolvane_logic>(context_.get(), "colvane_logic");
    }

    ~VerilatedLogic() override
    {
        top_->final();
    }

    LogicOutputs evaluate(const LogicInputs& in) override
    {
        top_->clk_div8 = in.clk_div8;
        top_->rst_n = in.rst_n;
        top_->d = in.d & 0x3ff;
        top_->d_verify = in.d_verify;
        top_->d_audit = in.d_audit;
        top_->rail_hi = in.rail_hi;
        top_->rail_lo = in.rail_lo;
        top_->pclk = in.pclk;
        top_->presetn = in.presetn;
        top_->psel = in.psel;
        top_->penable = in.penable;
        top_->pwrite = in.pwrite;
        top_->paddr = in.paddr & 0x1f;
        top_->pwdata = in.pwdata;
        top_->eval();

        LogicOutputs out;
        out.setupb = top_->setupb;
        out.startb = top_->startb;
        out.soft = top_->soft;
        out.arm = top_->arm;
        out.sel = top_->sel;
        out.cap = top_->cap & 0x7;
        out.locked = top_->locked;
        out.no_fit = top_->no_fit;
        out.state = top_->state & 0x7;
        out.tap = top_->tap & 0xf;
        out.prdata = top_->prdata;
        out.pready = top_->pready;
        out.pslverr = top_->pslverr;
        return out;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vcolvane_logic> top_;
};

}  // namespace

std::unique_ptr<Logic> make_verilated_logic()
{
    return std::make_unique<VerilatedLogic>();
}

}  // namespace colvane::model
