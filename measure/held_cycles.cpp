// Held lock cycles from an error list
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
        Options options(argc, argv, {"errors", "lock-ps"});
        double lock_ps = options.number("lock-ps");
        if (!(lock_ps >= 0))
            throw MeasureError("option --lock-ps must not be negative");
        std::vector<ListedError> errors = read_error_list(options.text("errors"));

        // count back from the last cycle while each one is locked
        long held = 0;
        double sum_ps = 0;
        for (auto cycle = errors.rbegin(); cycle != errors.rend(); ++cycle) {
            if (!locked(*cycle, lock_ps))
                break;
            ++held;
            sum_ps += cycle->error_ps;
        }

        // print
        print_detail("cycles in list: " + std::to_string(errors.size()));
        print_count("held_cycles", held);
        if (held > 0)
            print_figure("settled_error_ps", sum_ps / held);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "held_cycles: %s\n", error.what());
        return 2;
    }
}
