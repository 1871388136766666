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

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"wave", "fast", "slow", "ratio", "threshold", "hysteresis", "from"});
        double ratio = options.number("ratio");
        if (ratio < 1 || ratio != std::floor(ratio))
            throw MeasureError("option --ratio must be a whole number of at least 1");
        Table table = Table::read(options.text("wave"));
        const std::vector<double>& time = table.time();
        double level = options.number("threshold");
        double hysteresis = options.number_or("hysteresis", default_hysteresis_v);
        double from = options.number_or("from", time.front());

        // find rising edges after the start
        std::vector<double> fast = from_time(
            crossings(time, table.column(options.text("fast")), level, Direction::rising, hysteresis), from);
        std::vector<double> slow = from_time(
            crossings(time, table.column(options.text("slow")), level, Direction::rising, hysteresis), from);
        double fast_ghz = mean_frequency_ghz(fast, options.text("fast").c_str());
        double slow_ghz = mean_frequency_ghz(slow, options.text("slow").c_str());

        // count fast edges in each complete slow period
        long fewest = 0;
        long most = 0;
        bool miscounted = false;
        double first_miscount = 0;
        for (std::size_t i = 0; i + 1 < slow.size(); ++i) {
            long count = static_cast<long>(count_between(fast, slow[i], slow[i + 1]));
            fewest = i == 0 ? count : std::min(fewest, count);
            most = i == 0 ? count : std::max(most, count);
            if (count != static_cast<long>(ratio) && !miscounted) {
                miscounted = true;
                first_miscount = slow[i];
            }
        }

        // print
        print_detail(std::to_string(slow.size() - 1) + " slow periods checked");
        if (miscounted)
            print_detail("first miscounted slow period starts at " + format_number(first_miscount * 1e9, 9) + " ns");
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
