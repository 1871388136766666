// Divider ratio check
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

// Keep the times up to the end of the checked span
std::vector<double> until(std::vector<double> times, double to)
{
    times.erase(std::upper_bound(times.begin(), times.end(), to), times.end());
    return times;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"wave", "fast", "slow", "ratio", "threshold", "hysteresis", "from", "to", "edges",
                                     "min-periods"});
        double ratio = options.number("ratio");
        if (ratio < 1 || ratio != std::floor(ratio))
            throw MeasureError("option --ratio must be a whole number of at least 1");
        std::string edges = options.has("edges") ? options.text("edges") : "rising";
        if (edges != "rising" && edges != "both")
            throw MeasureError("option --edges must be rising or both");
        double min_periods = options.number_or("min-periods", 1);
        if (min_periods < 1 || min_periods != std::floor(min_periods))
            throw MeasureError("option --min-periods must be a whole number of at least 1");
        Table table = Table::read(options.text("wave"));
        const std::vector<double>& time = table.time();
        double level = options.number("threshold");
        double hysteresis = options.number_or("hysteresis", default_hysteresis_v);
        double from = options.number_or("from", time.front());
        double to = options.number_or("to", time.back());
        if (!(to > from))
            throw MeasureError("option --to must be later than --from");

        // find rising edges after the start
        std::vector<double> fast = until(from_time(
            crossings(time, table.column(options.text("fast")), level, Direction::rising, hysteresis), from), to);

        // merge the slow edges of every listed column, both senses where asked
        std::vector<double> slow;
        std::string list = options.text("slow");
        long columns = 0;
        for (std::size_t begin = 0; begin <= list.size();) {
            std::size_t end = std::min(list.find(',', begin), list.size());
            std::string name = list.substr(begin, end - begin);
            if (name.empty())
                throw MeasureError("option --slow has an empty column name");
            const std::vector<double>& wave = table.column(name);
            std::vector<double> rises = until(from_time(crossings(time, wave, level, Direction::rising, hysteresis), from), to);
            slow.insert(slow.end(), rises.begin(), rises.end());
            ++columns;
            if (edges == "both") {
                std::vector<double> falls =
                    until(from_time(crossings(time, wave, level, Direction::falling, hysteresis), from), to);
                slow.insert(slow.end(), falls.begin(), falls.end());
            }
            begin = end + 1;
        }
        std::sort(slow.begin(), slow.end());
        if (slow.size() < 2)
            throw MeasureError(std::string(edges == "rising" ? "fewer than 2 rising edges on " : "fewer than 2 edges on ")
                               + list);
        if (slow.size() < min_periods + 1)
            throw MeasureError("fewer than " + format_number(min_periods) + " whole slow periods on " + list);
        double fast_ghz = mean_frequency_ghz(fast, options.text("fast").c_str());

        // each column makes one rising edge a period of its own, and one more edge with both senses
        double edges_per_period = columns * (edges == "both" ? 2 : 1);
        double slow_ghz = 1e-9 * (slow.size() - 1) / (slow.back() - slow.front()) / edges_per_period;

        // find the fast edge that caused each slow edge
        // The slow edges lag their fast edge by a common delay that may approach a fast period,
        // so each is traced back by the circular mean of the lags rather than to the edge before it.
        std::vector<double> periods(fast.size() - 1);
        for (std::size_t i = 0; i + 1 < fast.size(); ++i)
            periods[i] = fast[i + 1] - fast[i];
        std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
        double fast_period = periods[periods.size() / 2];
        const double turn = 2 * std::acos(-1.0);
        double sum_x = 0;
        double sum_y = 0;
        for (double edge : slow) {
            auto after = std::upper_bound(fast.begin(), fast.end(), edge);
            if (after == fast.begin())
                continue;
            double phase = turn * (edge - *(after - 1)) / fast_period;
            sum_x += std::cos(phase);
            sum_y += std::sin(phase);
        }
        if (sum_x == 0 && sum_y == 0)
            throw MeasureError("no fast edge before a slow edge");
        double lag = std::atan2(sum_y, sum_x) / turn * fast_period;
        if (lag < 0)
            lag += fast_period;
        std::vector<long> cause;
        double worst_spread = 0;
        for (double edge : slow) {
            double target = edge - lag;
            if (target < fast.front() - fast_period / 2 || target > fast.back() + fast_period / 2)
                continue;
            long index = static_cast<long>(std::lower_bound(fast.begin(), fast.end(), target) - fast.begin());
            if (index == static_cast<long>(fast.size()) || (index > 0 && target - fast[index - 1] < fast[index] - target))
                --index;
            worst_spread = std::max(worst_spread, std::fabs(target - fast[index]));
            cause.push_back(index);
        }
        if (worst_spread > 0.4 * fast_period)
            throw MeasureError("slow edges wander by " + format_number(worst_spread * 1e12, 4)
                               + " ps against the fast clock");
        if (cause.size() < min_periods + 1)
            throw MeasureError("fewer than " + format_number(min_periods) + " whole slow periods on " + list);

        // count fast edges between the causes of consecutive slow edges
        long fewest = 0;
        long most = 0;
        bool miscounted = false;
        double first_miscount = 0;
        for (std::size_t i = 0; i + 1 < cause.size(); ++i) {
            long count = cause[i + 1] - cause[i];
            fewest = i == 0 ? count : std::min(fewest, count);
            most = i == 0 ? count : std::max(most, count);
            if (count != static_cast<long>(ratio) && !miscounted) {
                miscounted = true;
                first_miscount = fast[cause[i]];
            }
        }

        // print
        print_detail(std::to_string(cause.size() - 1) + " slow periods checked, slow edges " + format_number(lag * 1e12, 4) + " ps after their fast edge");
        if (miscounted)
            print_detail("first miscounted slow period follows the fast edge at " + format_number(first_miscount * 1e9, 9) + " ns");
        print_count("ratio_min", fewest);
        print_count("ratio_max", most);
        print_count("miscount", miscounted ? 1 : 0);
        print_figure("fast_ghz", fast_ghz);
        print_figure("slow_ghz", slow_ghz);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "division: %s\n", error.what());
        return 2;
    }
}
