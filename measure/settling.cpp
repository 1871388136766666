// Settling cycle and loop gain from an error list
#include <cmath>
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "program.hpp"
#include "waveform.hpp"

using namespace measure;

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"errors", "lock-ps", "fit-below-ps"});
        double lock_ps = options.number("lock-ps");
        double floor_ps = options.number("fit-below-ps");
        if (!(lock_ps >= 0))
            throw MeasureError("option --lock-ps must not be negative");
        if (!(floor_ps > 0))
            throw MeasureError("option --fit-below-ps must be positive");
        std::vector<ListedError> errors = read_error_list(options.text("errors"));
        if (errors.front().missing)
            throw MeasureError("the first cycle has a missing edge");

        // Fit ln|error| against the cycle number up to the first cycle below the floor
        std::size_t fit_end = 0;
        while (fit_end < errors.size() && (errors[fit_end].missing || std::fabs(errors[fit_end].error_ps) >= floor_ps)) {
            if (errors[fit_end].missing)
                throw MeasureError("cycle " + std::to_string(fit_end + 1) + " has a missing edge before the error fell below "
                                   + format_number(floor_ps) + " ps");
            ++fit_end;
        }
        if (fit_end < 3)
            throw MeasureError("fewer than 3 cycles above " + format_number(floor_ps) + " ps to fit");
        double n = fit_end, sum_k = 0, sum_y = 0, sum_kk = 0, sum_ky = 0;
        for (std::size_t k = 0; k < fit_end; ++k) {
            double y = std::log(std::fabs(errors[k].error_ps));
            sum_k += k;
            sum_y += y;
            sum_kk += double(k) * k;
            sum_ky += k * y;
        }
        double slope = (n * sum_ky - sum_k * sum_y) / (n * sum_kk - sum_k * sum_k);

        // count back from the last cycle while each one is locked
        std::size_t first_locked = errors.size();
        while (first_locked > 0 && locked(errors[first_locked - 1], lock_ps))
            --first_locked;

        // print; an unsettled run has no settling cycle
        print_detail("cycles in list: " + std::to_string(errors.size()) + ", fitted: " + std::to_string(fit_end));
        print_figure("first_error_ps", errors.front().error_ps);
        if (errors.back().missing)
            print_detail("last cycle has a missing edge");
        else
            print_figure("last_error_ps", errors.back().error_ps);
        print_figure("gain", 1 - std::exp(slope));
        if (first_locked < errors.size())
            print_count("settle_cycles", static_cast<long>(first_locked + 1));
        else
            print_detail("the last cycle is outside the lock window");
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "settling: %s\n", error.what());
        return 2;
    }
}
