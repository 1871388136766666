// Ring period spread per reference period
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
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
        periods.push_back({reference[i], static_cast<long>(lengths.size()), spread_ps});
    }
    return periods;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"wave", "clock", "ref", "threshold", "hysteresis", "last"});
        long last = whole_count(options, "last");
        Table table = Table::read(options.text("wave"));
        std::vector<ReferencePeriod> periods = measure_periods(table, options);
        if (static_cast<long>(periods.size()) < last)
            throw MeasureError("only " + std::to_string(periods.size()) + " complete reference periods, need "
                               + std::to_string(last));

        // take the worst spread and the count range over the last periods
        std::vector<ReferencePeriod> kept(periods.end() - last, periods.end());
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
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "period_spread: %s\n", error.what());
        return 2;
    }
}
