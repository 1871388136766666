// Ring period spread per reference period
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <string>
#include <vector>

#include "edges.hpp"
#include "program.hpp"
#include "waveform.hpp"

using namespace measure;

namespace {

struct ReferencePeriod {
    double start;
    long ring_periods;
    double spread_ps;
    std::vector<double> lengths;
};

long whole_count(const Options& options, const std::string& name)
{
    double value = options.number(name);
    if (value < 1 || value != std::floor(value))
        throw MeasureError("option --" + name + " must be a whole number of at least 1");
    return static_cast<long>(value);
}

std::vector<ReferencePeriod> measure_periods(const Table& table, const Options& options)
{
    const std::vector<double>& time = table.time();
    double level = options.number("threshold");
    double hysteresis = options.number_or("hysteresis", default_hysteresis_v);
    std::vector<double> clock = crossings(time, table.column(options.text("clock")), level,
                                          Direction::rising, hysteresis);
    std::vector<double> reference = crossings(time, table.column(options.text("ref")), level,
                                              Direction::rising, hysteresis);

    // Move the boundaries off the reference edges, near which the injected ring edge lies
    double offset = options.number_or("ref-offset", 0);
    for (double& edge : reference)
        edge += offset;

    // collect the ring periods that start in each reference period
    std::vector<ReferencePeriod> periods;
    for (std::size_t i = 0; i + 1 < reference.size(); ++i) {
        std::vector<double> lengths;
        bool complete = true;
        for (std::size_t j = 0; j < clock.size(); ++j) {
            if (clock[j] < reference[i] || clock[j] >= reference[i + 1])
                continue;
            if (j + 1 == clock.size())
                complete = false;
            else
                lengths.push_back(clock[j + 1] - clock[j]);
        }
        if (!complete)
            break;

        // keep its spread, zero for fewer than two periods
        double spread_ps = 0;
        if (!lengths.empty()) {
            auto [shortest, longest] = std::minmax_element(lengths.begin(), lengths.end());
            spread_ps = (*longest - *shortest) * 1e12;
        }
        periods.push_back({reference[i], static_cast<long>(lengths.size()), spread_ps, lengths});
    }
    return periods;
}

// Keep the last periods, or those that start inside a time span
std::vector<ReferencePeriod> select(const std::vector<ReferencePeriod>& periods, const Options& options)
{
    if (options.has("last") == (options.has("from") || options.has("to")))
        throw MeasureError("give either --last or --from and --to");
    if (options.has("last")) {
        long last = whole_count(options, "last");
        if (static_cast<long>(periods.size()) < last)
            throw MeasureError("only " + std::to_string(periods.size()) + " complete reference periods, need "
                               + std::to_string(last));
        return std::vector<ReferencePeriod>(periods.end() - last, periods.end());
    }
    double from = options.number("from");
    double to = options.number("to");
    if (!(to > from))
        throw MeasureError("option --to must come after --from");
    std::vector<ReferencePeriod> kept;
    for (const ReferencePeriod& period : periods)
        if (period.start >= from && period.start < to)
            kept.push_back(period);
    if (kept.empty())
        throw MeasureError("no complete reference period starts between --from and --to");
    return kept;
}

void write_list(const std::string& path, const std::vector<ReferencePeriod>& periods)
{
    std::ofstream list(path);
    list << "reference start_ns ring period_ps\n";
    for (std::size_t i = 0; i < periods.size(); ++i)
        for (std::size_t j = 0; j < periods[i].lengths.size(); ++j)
            list << i + 1 << ' ' << format_number(periods[i].start * 1e9, 9) << ' ' << j + 1 << ' '
                 << format_number(periods[i].lengths[j] * 1e12, 9) << '\n';
    list.close();
    if (!list)
        throw MeasureError(path + ": cannot write");
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"wave", "clock", "ref", "threshold", "hysteresis", "last", "from", "to",
                                     "expect", "list", "ref-offset"});
        Table table = Table::read(options.text("wave"));
        std::vector<ReferencePeriod> kept = select(measure_periods(table, options), options);
        if (options.has("list"))
            write_list(options.text("list"), kept);

        // take the worst spread and the count range over the kept periods
        double worst_ps = 0;
        long fewest = kept.front().ring_periods;
        long most = fewest;
        for (const ReferencePeriod& period : kept) {
            if (period.ring_periods < 2)
                throw MeasureError("reference period at " + format_number(period.start * 1e9, 9) + " ns holds "
                                   + std::to_string(period.ring_periods) + " ring periods, need 2");
            worst_ps = std::max(worst_ps, period.spread_ps);
            fewest = std::min(fewest, period.ring_periods);
            most = std::max(most, period.ring_periods);
        }

        // print; an uneven count has no single ring_periods_per_ref
        for (const ReferencePeriod& period : kept)
            print_detail("reference period at " + format_number(period.start * 1e9, 9) + " ns: "
                         + std::to_string(period.ring_periods) + " ring periods, spread "
                         + format_number(period.spread_ps) + " ps");
        print_figure("period_error_pp_ps", worst_ps);
        if (fewest == most)
            print_count("ring_periods_per_ref", fewest);
        else
            print_detail("ring periods per reference period vary");
        print_count("ring_periods_per_ref_min", fewest);
        print_count("ring_periods_per_ref_max", most);
        if (options.has("expect")) {
            long expected = whole_count(options, "expect");
            long miscounted = 0;
            for (const ReferencePeriod& period : kept)
                miscounted += period.ring_periods != expected ? 1 : 0;
            print_count("miscounted_cycles", miscounted);
        }
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "period_spread: %s\n", error.what());
        return 2;
    }
}
