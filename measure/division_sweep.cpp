// Divider chain over a frequency sweep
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

struct Stage {
    std::string column;
    double ratio;
    double threshold;
};

// Parse "COLUMN:RATIO:THRESHOLD,..." into stages
std::vector<Stage> parse_stages(const std::string& list)
{
    std::vector<Stage> stages;
    for (std::size_t begin = 0; begin <= list.size();) {
        std::size_t end = std::min(list.find(',', begin), list.size());
        std::string item = list.substr(begin, end - begin);
        std::size_t first = item.find(':');
        std::size_t second = first == std::string::npos ? first : item.find(':', first + 1);
        if (second == std::string::npos || item.find(':', second + 1) != std::string::npos)
            throw MeasureError("stage '" + item + "' is not COLUMN:RATIO:THRESHOLD");
        Stage stage{item.substr(0, first), parse_number(item.substr(first + 1, second - first - 1), "ratio of " + item),
                    parse_number(item.substr(second + 1), "threshold of " + item)};
        if (stage.column.empty() || stage.ratio < 1 || stage.ratio != std::floor(stage.ratio))
            throw MeasureError("stage '" + item + "' needs a column and a whole ratio of at least 1");
        stages.push_back(stage);
        begin = end + 1;
    }
    return stages;
}

// Fast cycles elapsed at time t, counted from the first fast edge
double fast_phase(const std::vector<double>& fast, double t)
{
    auto after = std::upper_bound(fast.begin(), fast.end(), t);
    std::size_t k = static_cast<std::size_t>(after - fast.begin());
    if (k == 0 || k == fast.size())
        throw MeasureError("time outside the fast edges");
    return (k - 1) + (t - fast[k - 1]) / (fast[k] - fast[k - 1]);
}

// Frequency of the fast period that holds time t
double fast_ghz_at(const std::vector<double>& fast, double t)
{
    auto after = std::upper_bound(fast.begin(), fast.end(), t);
    if (after == fast.begin())
        after = fast.begin() + 1;
    if (after == fast.end())
        after = fast.end() - 1;
    return 1e-9 / (*after - *(after - 1));
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"wave", "fast", "fast-threshold", "stages", "from", "centre", "hysteresis"});
        Table table = Table::read(options.text("wave"));
        const std::vector<double>& time = table.time();
        double hysteresis = options.number_or("hysteresis", default_hysteresis_v);
        double from = options.number("from");
        double centre_ghz = options.number("centre");
        std::vector<Stage> stages = parse_stages(options.text("stages"));

        // take the fast edges and find where the sweep passes the centre
        std::vector<double> fast = crossings(time, table.column(options.text("fast")),
                                             options.number("fast-threshold"), Direction::rising, hysteresis);
        fast.erase(fast.begin(), std::lower_bound(fast.begin(), fast.end(), from));
        if (fast.size() < 3)
            throw MeasureError("fewer than 3 fast edges after --from");
        // A sweep that holds at the centre before it moves has its centre at the end of the hold.
        double centre = -1;
        for (std::size_t k = 0; k + 1 < fast.size() && centre < 0; ++k) {
            double ghz = 1e-9 / (fast[k + 1] - fast[k]);
            double next = k + 2 < fast.size() ? 1e-9 / (fast[k + 2] - fast[k + 1]) : ghz;
            bool holding = std::fabs(ghz - centre_ghz) < 1e-3 * centre_ghz;
            if (!holding && (ghz - centre_ghz) * (next - centre_ghz) > 0)
                continue;
            while (holding && k + 2 < fast.size() && std::fabs(next - centre_ghz) < 1e-3 * centre_ghz) {
                ++k;
                next = k + 2 < fast.size() ? 1e-9 / (fast[k + 2] - fast[k + 1]) : next;
            }
            centre = fast[k + 1];
        }
        if (centre < 0)
            throw MeasureError("the sweep does not pass " + format_number(centre_ghz) + " GHz");

        // count each stage's periods in fast cycles
        // A stage period is right when it holds its ratio of fast cycles to a quarter cycle. A stage
        // that starts late or stops is wrong from the start or from its last edge.
        double end = fast.back();
        double low_end = fast.front();
        double high_end = end;
        bool wrong_before = false;
        bool wrong_after = false;
        bool wrong_at_centre = false;
        long periods = 0;
        auto wrong = [&](double begin, double finish, const std::string& what) {
            print_detail(what);
            if (finish <= centre) {
                wrong_before = true;
                low_end = std::max(low_end, finish);
            } else if (begin >= centre) {
                wrong_after = true;
                high_end = std::min(high_end, begin);
            } else {
                wrong_at_centre = true;
            }
        };
        for (const Stage& stage : stages) {
            std::vector<double> edges =
                from_time(crossings(time, table.column(stage.column), stage.threshold, Direction::rising, hysteresis),
                          fast.front());
            edges.erase(std::lower_bound(edges.begin(), edges.end(), end), edges.end());
            if (edges.size() < 2) {
                wrong(fast.front(), end, stage.column + " makes fewer than 2 edges");
                continue;
            }
            if (fast_phase(fast, edges.front()) > stage.ratio + 1)
                wrong(fast.front(), edges.front(), stage.column + " starts late");
            for (std::size_t i = 0; i + 1 < edges.size(); ++i) {
                double count = fast_phase(fast, edges[i + 1]) - fast_phase(fast, edges[i]);
                ++periods;
                if (std::fabs(count - stage.ratio) > 0.25)
                    wrong(edges[i], edges[i + 1], stage.column + " counts " + format_number(count, 4)
                                                      + " fast cycles from " + format_number(edges[i] * 1e9, 6) + " ns");
            }
            if (end - edges.back() > (stage.ratio + 1) / fast_ghz_at(fast, end) * 1e-9)
                wrong(edges.back(), end, stage.column + " stops after " + format_number(edges.back() * 1e9, 6) + " ns");
            low_end = std::max(low_end, edges.front());
            high_end = std::min(high_end, edges.back());
        }

        // report the range of fast frequencies counted right on both sides of the centre
        double lowest = centre_ghz;
        double highest = centre_ghz;
        if (!wrong_at_centre) {
            for (std::size_t k = 0; k + 1 < fast.size(); ++k) {
                if (fast[k] < low_end || fast[k + 1] > high_end)
                    continue;
                double ghz = 1e-9 / (fast[k + 1] - fast[k]);
                lowest = std::min(lowest, ghz);
                highest = std::max(highest, ghz);
            }
        } else {
            print_detail("a stage miscounts across the centre, so no range is counted");
        }
        print_detail(std::to_string(periods) + " stage periods checked; counted right from "
                     + format_number(low_end * 1e9, 6) + " to " + format_number(high_end * 1e9, 6) + " ns");
        bool rising = fast_ghz_at(fast, end) > fast_ghz_at(fast, fast.front());
        print_count("miscount_below", (rising ? wrong_before : wrong_after) || wrong_at_centre ? 1 : 0);
        print_count("miscount_above", (rising ? wrong_after : wrong_before) || wrong_at_centre ? 1 : 0);
        print_figure("start_ghz", fast_ghz_at(fast, fast.front()));
        print_figure("end_ghz", fast_ghz_at(fast, end));
        print_figure("lowest_ghz", lowest);
        print_figure("highest_ghz", highest);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "division_sweep: %s\n", error.what());
        return 2;
    }
}
