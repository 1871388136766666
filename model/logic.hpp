// Control logic as the loop sees it
#pragma once

#include <memory>
#include <vector>

namespace model {

struct LogicInputs {
    bool rst_n = false;
    bool ref_clk = false;
    bool fb_clk = false;
    unsigned div_state = 0;
    bool i_phase = false;
    bool q_phase = false;
    bool early = false;
    bool wide = false;
    bool vhi = false;
    bool vlo = false;
};

struct LogicOutputs {
    int band = 0;
    int trim = 0;
    bool hold = true;
    bool count_i = false;
    bool pump_en = false;
    bool acq_up = false;
    bool acq_dn = false;
    bool inj_en = false;
    bool swap = false;
    int sel_code = 0;
    bool lock = false;
    bool lol = false;
    bool search_fail = false;
    bool trim_done = false;
    bool trim_fail = false;
    int state = 0;
};

// Register field written once the logic is out of reset
struct RegisterWrite {
    unsigned address;
    unsigned mask;
    unsigned value;
};

// Sequencer states as STATUS reads them
constexpr int state_reset = 0;
constexpr int state_search = 1;
constexpr int state_acquire = 2;
constexpr int state_close = 3;
constexpr int state_lock = 4;
constexpr int state_trim = 5;
constexpr int state_run = 6;
constexpr int state_fail = 7;

constexpr unsigned status_address = 3;
constexpr unsigned config2_address = 6;
constexpr unsigned sel_offset_mask = 0xf;

class Logic {
public:
    virtual ~Logic() = default;

    // Called at every clock edge with the inputs' values at that instant
    virtual LogicOutputs evaluate(const LogicInputs& inputs) = 0;

    virtual void write_registers(const std::vector<RegisterWrite>& writes) = 0;
};

// Fixed codes with the loop closed, for the loop's own responses
class FixedLogic : public Logic {
public:
    FixedLogic(int band, int trim, int sel_code);
    LogicOutputs evaluate(const LogicInputs& inputs) override;
    void write_registers(const std::vector<RegisterWrite>&) override {}

private:
    LogicOutputs outputs_;
};

// The Verilated seiquad_ctrl
std::unique_ptr<Logic> make_verilated_logic();

}  // namespace model
