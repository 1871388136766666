// Injected error after a reference phase step
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "program.hpp"
#include "waveform.hpp"

using namespace measure;

namespace {

long whole_option(const Options& options, const std::string& name, double fallback)
{
    double value = options.number_or(name, fallback);
    if (value < 1 || value != std::floor(value))
        throw MeasureError("option --" + name + " must be a whole number of at least 1");
    return static_cast<long>(value);
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"errors", "step-cycle", "settle-cycle", "clear-cycle"});
        std::vector<ListedError> errors = read_error_list(options.text("errors"));
        long step = whole_option(options, "step-cycle", 1);
        long settle = whole_option(options, "settle-cycle", 8);
        long clear = whole_option(options, "clear-cycle", 3);

        // count cycles from the step's window, which is cycle 1 of the response
        long first_settled = step + settle - 1;
        long first_clear = step + clear - 1;
        long count = static_cast<long>(errors.size());
        if (count < first_settled)
            throw MeasureError("only " + std::to_string(count) + " cycles, the step's cycle " + std::to_string(settle)
                               + " is cycle " + std::to_string(first_settled));
        if (errors[step - 1].wide < 0)
            throw MeasureError("the list has no wide flags");

        // list the response, then take the worst settled error and the late wide flags
        std::string response;
        double worst = 0;
        long wide = 0;
        for (long cycle = step; cycle <= count; ++cycle) {
            const ListedError& error = errors[cycle - 1];
            response += (cycle > step ? ", " : "") + (error.missing ? std::string("missing") : format_number(error.error_ps, 3))
                        + (error.wide == 1 ? " (wide)" : "");
            if (cycle >= first_settled) {
                if (error.missing)
                    throw MeasureError("cycle " + std::to_string(cycle) + " has a missing edge");
                worst = std::max(worst, std::fabs(error.error_ps));
            }
            if (cycle >= first_clear && (error.missing || error.wide == 1))
                ++wide;
        }

        // print
        print_detail("errors from the step on (ps): " + response);
        print_figure("step_error_ps", worst);
        print_count("step_wide_cycles", wide);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "step_response: %s\n", error.what());
        return 2;
    }
}
