// Fall of the injected error over the first cycles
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
        Options options(argc, argv, {"errors", "cycles"});
        double span = options.number_or("cycles", 10);
        if (span < 1 || span != std::floor(span))
            throw MeasureError("option --cycles must be a whole number of at least 1");
        std::size_t last = static_cast<std::size_t>(span);
        std::vector<ListedError> errors = read_error_list(options.text("errors"));
        if (errors.size() <= last)
            throw MeasureError("only " + std::to_string(errors.size()) + " cycles, need "
                               + std::to_string(last + 1));

        // compare the error after the span with the first, sign included
        const ListedError& first = errors.front();
        const ListedError& later = errors[last];
        if (first.missing || later.missing)
            throw MeasureError("cycle 1 or " + std::to_string(last + 1) + " has a missing edge");
        if (first.error_ps == 0)
            throw MeasureError("the first error is zero, so no fall can be taken");
        double fall = 1 - later.error_ps / first.error_ps;

        // print
        print_detail("error " + format_number(first.error_ps) + " ps in cycle 1, " + format_number(later.error_ps)
                     + " ps in cycle " + std::to_string(last + 1));
        print_figure("first_error_ps", std::fabs(first.error_ps));
        print_figure("correction_pct", 100 * fall);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "correction: %s\n", error.what());
        return 2;
    }
}
