// Fixed codes with the loop closed
#include "logic.hpp"

namespace model {

FixedLogic::FixedLogic(int band, int trim, int sel_code)
{
    outputs_.band = band;
    outputs_.trim = trim;
    outputs_.hold = false;
    outputs_.count_i = true;
    outputs_.pump_en = true;
    outputs_.inj_en = true;
    outputs_.sel_code = sel_code;
    outputs_.lock = true;
    outputs_.state = state_run;
}

LogicOutputs FixedLogic::evaluate(const LogicInputs&)
{
    return outputs_;
}

}  // namespace model
