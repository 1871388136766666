// Injected edge error per window
#include <algorithm>
#include <cstdio>
#include <exception>
#include <fstream>
#include <optional>
#include <string>
#include <vector>

#include "edges.hpp"
#include "program.hpp"
#include "waveform.hpp"

using namespace measure;

namespace {

struct Cycle {
    double window_start;
    bool missing;
    double error_ps;
    int wide;
};

// Sample a column at a time inside the table
double sample(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    auto after = std::lower_bound(time.begin(), time.end(), t);
    std::size_t i = after - time.begin();
    if (i == 0)
        return value.front();
    double share = (t - time[i - 1]) / (time[i] - time[i - 1]);
    return value[i - 1] + share * (value[i] - value[i - 1]);
}

std::optional<double> first_in(const std::vector<double>& rises, const Pulse& window)
{
    for (double t : rises)
        if (t >= window.rise && t <= window.fall)
            return t;
    return std::nullopt;
}

std::vector<Cycle> measure_cycles(const Table& table, const Options& options)
{
    const std::vector<double>& time = table.time();
    double level = options.number("threshold");
    double hysteresis = options.number_or("hysteresis", default_hysteresis_v);

    // find windows and edges
    std::vector<Pulse> windows = high_pulses(time, table.column(options.text("window")), level, hysteresis);
    std::vector<double> injected = crossings(time, table.column(options.text("inj")), level,
                                             Direction::rising, hysteresis);
    std::vector<double> natural = crossings(time, table.column(options.text("nat")), level,
                                            Direction::rising, hysteresis);
    if (windows.empty())
        throw MeasureError("no complete window on " + options.text("window"));

    // Read the PFD's flag a fixed delay after each window closes, once its capture flop has
    // taken the window's sample and before the next window opens.
    bool read_wide = options.has("wide");
    const std::vector<double>* wide = read_wide ? &table.column(options.text("wide")) : nullptr;
    double wide_delay = options.number_or("wide-delay", 300e-12);
    if (!(wide_delay > 0))
        throw MeasureError("option --wide-delay must be positive");

    // take the first edge of each kind inside each window that opens after the start
    double from = options.number_or("from", time.front());
    std::vector<Cycle> cycles;
    for (const Pulse& window : windows) {
        if (window.rise < from)
            continue;
        std::optional<double> t_injected = first_in(injected, window);
        std::optional<double> t_natural = first_in(natural, window);
        Cycle cycle{window.rise, !(t_injected && t_natural), 0, -1};
        if (!cycle.missing)
            cycle.error_ps = (*t_natural - *t_injected) * 1e12;
        if (read_wide) {
            double t = window.fall + wide_delay;
            if (t > time.back()) {
                print_detail("window at " + format_number(window.rise * 1e9, 9) + " ns dropped, the run ends before its flag");
                break;
            }
            cycle.wide = sample(time, *wide, t) > level ? 1 : 0;
        }
        cycles.push_back(cycle);
    }
    if (cycles.empty())
        throw MeasureError("no complete window after " + format_number(from));
    return cycles;
}

void write_list(const std::string& path, const std::vector<Cycle>& cycles)
{
    std::ofstream list(path);
    bool with_wide = !cycles.empty() && cycles.front().wide >= 0;
    list << "cycle time_ns error_ps" << (with_wide ? " wide" : "") << '\n';
    for (std::size_t i = 0; i < cycles.size(); ++i) {
        list << i + 1 << ' ' << format_number(cycles[i].window_start * 1e9, 9) << ' ';
        list << (cycles[i].missing ? std::string("missing") : format_number(cycles[i].error_ps));
        if (with_wide)
            list << ' ' << cycles[i].wide;
        list << '\n';
    }
    list.close();
    if (!list)
        throw MeasureError(path + ": cannot write");
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"wave", "inj", "nat", "window", "threshold", "hysteresis", "list", "from", "wide", "wide-delay"});
        Table table = Table::read(options.text("wave"));
        std::vector<Cycle> cycles = measure_cycles(table, options);

        // write the list before any figure, so a write failure leaves no figure behind
        if (options.has("list"))
            write_list(options.text("list"), cycles);

        // count missing windows and wide flags
        long missing = 0;
        long wide = 0;
        for (const Cycle& cycle : cycles) {
            missing += cycle.missing ? 1 : 0;
            wide += cycle.wide == 1 ? 1 : 0;
        }

        // print; a missing end window has no error figure
        print_count("cycles", static_cast<long>(cycles.size()));
        print_count("missing_cycles", missing);
        if (options.has("wide"))
            print_count("wide_cycles", wide);
        if (cycles.front().missing)
            print_detail("first window has a missing edge");
        else
            print_figure("first_error_ps", cycles.front().error_ps);
        if (cycles.back().missing)
            print_detail("last window has a missing edge");
        else
            print_figure("last_error_ps", cycles.back().error_ps);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "injected_error: %s\n", error.what());
        return 2;
    }
}
