// Verilated seiquad_ctrl
#include <deque>
#include <memory>

#include "Vseiquad_ctrl.h"
#include "logic.hpp"
#include "verilated.h"

namespace model {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : top_(&context_, "seiquad_ctrl")
    {
        top_.reg_addr = status_address;
        top_.reg_write = 0;
        top_.reg_wdata = 0;
    }

    ~VerilatedLogic() override { top_.final(); }

    void write_registers(const std::vector<RegisterWrite>& writes) override
    {
        pending_.insert(pending_.end(), writes.begin(), writes.end());
    }

    LogicOutputs evaluate(const LogicInputs& inputs) override
    {
        // Write one register field a rising edge, read-modify-write, once the logic's reset synchroniser
        // has let go; a write in the first edges after reset would be lost.
        bool rising = inputs.ref_clk && !top_.ref_clk;
        released_edges_ = inputs.rst_n ? released_edges_ + (rising ? 1 : 0) : 0;
        top_.reg_addr = status_address;
        top_.reg_write = 0;
        if (rising && released_edges_ > 3 && !pending_.empty()) {
            RegisterWrite write = pending_.front();
            pending_.pop_front();
            top_.reg_addr = write.address & 0b111;
            top_.eval();
            top_.reg_wdata = (top_.reg_rdata & ~write.mask) | (write.value & write.mask);
            top_.reg_write = 1;
        }

        top_.rst_n = inputs.rst_n;
        top_.ref_clk = inputs.ref_clk;
        top_.fb_clk = inputs.fb_clk;
        top_.div_state = inputs.div_state & 0b11;
        top_.i_phase = inputs.i_phase;
        top_.q_phase = inputs.q_phase;
        top_.early = inputs.early;
        top_.wide = inputs.wide;
        top_.vhi = inputs.vhi;
        top_.vlo = inputs.vlo;
        top_.eval();

        // sign-extend the 7-bit trim code
        LogicOutputs outputs;
        outputs.band = top_.band & 0xf;
        int trim = top_.trim & 0x7f;
        outputs.trim = trim >= 64 ? trim - 128 : trim;
        outputs.hold = top_.hold;
        outputs.count_i = top_.count_i;
        outputs.pump_en = top_.pump_en;
        outputs.acq_up = top_.acq_up;
        outputs.acq_dn = top_.acq_dn;
        outputs.inj_en = top_.inj_en;
        outputs.swap = top_.swap;
        outputs.sel_code = top_.sel_code & 0xf;
        outputs.lock = top_.lock;
        outputs.lol = top_.lol;
        outputs.search_fail = top_.search_fail;
        outputs.trim_done = top_.trim_done;
        outputs.trim_fail = top_.trim_fail;

        // sequencer state from STATUS, read back unless a write is under way
        if (!top_.reg_write)
            state_ = (top_.reg_rdata >> 8) & 0b111;
        outputs.state = state_;
        return outputs;
    }

private:
    VerilatedContext context_;
    Vseiquad_ctrl top_;
    std::deque<RegisterWrite> pending_;
    int released_edges_ = 0;
    int state_ = 0;
};

}  // namespace

std::unique_ptr<Logic> make_verilated_logic()
{
    return std::make_unique<VerilatedLogic>();
}

}  // namespace model
