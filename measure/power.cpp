// Mean supply power
#include <algorithm>
#include <cstdio>
#include <exception>
#include <vector>

#include "program.hpp"
#include "waveform.hpp"

using namespace measure;

namespace {

double interpolate(const std::vector<double>& time, const std::vector<double>& value, std::size_t i, double t)
{
    double fraction = (t - time[i]) / (time[i + 1] - time[i]);
    return value[i] + fraction * (value[i + 1] - value[i]);
}

// Mean of the current over [from, to], trapezoidal between samples
double mean_current(const std::vector<double>& time, const std::vector<double>& current, double from, double to)
{
    if (!(to > from))
        throw MeasureError("--to must be later than --from");
    if (from < time.front() || to > time.back())
        throw MeasureError("interval " + format_number(from) + " to " + format_number(to)
                           + " s is not inside the run " + format_number(time.front()) + " to "
                           + format_number(time.back()) + " s");

    // integrate each sample step clipped to the interval
    double charge = 0;
    for (std::size_t i = 0; i + 1 < time.size(); ++i) {
        double begin = std::max(time[i], from);
        double end = std::min(time[i + 1], to);
        if (end <= begin)
            continue;
        double at_begin = interpolate(time, current, i, begin);
        double at_end = interpolate(time, current, i, end);
        charge += 0.5 * (at_begin + at_end) * (end - begin);
    }
    return charge / (to - from);
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"wave", "current", "vdd", "from", "to"});
        double vdd = options.number("vdd");
        double from = options.number("from");
        double to = options.number("to");
        Table table = Table::read(options.text("wave"));

        // a supply's current flows out of its + terminal, so ngspice gives it negative
        double current = mean_current(table.time(), table.column(options.text("current")), from, to);
        double power_mw = -current * vdd * 1e3;

        // print
        print_detail("mean current " + format_number(current * 1e6) + " uA into the + terminal");
        print_figure("power_mw", power_mw);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "power: %s\n", error.what());
        return 2;
    }
}
