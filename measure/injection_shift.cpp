// Ring phase after an injected edge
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

// Two runs closer than this in error give no slope
const double least_error_step_s = 0.01e-12;

// The replaced fall, the falls after it and the rise that ends its half period
struct Edges {
    double replaced;
    double rise_after;
    std::vector<double> falls_after;
};

// settle is the change of the shift over the next period, negative where the run ends before it
struct Point {
    std::string wave;
    bool held;
    double error;
    double shift;
    double stretch;
    double settle;
};

// Read the replaced fall and COUNT periods after it, and one more where the run reaches it
Edges read_edges(const std::string& path, const Options& options, std::size_t count)
{
    Table table = Table::read(path);
    const std::vector<double>& time = table.time();
    const std::vector<double>& node = table.column(options.text("node"));
    double level = options.number("threshold");
    double hysteresis = options.number_or("hysteresis", default_hysteresis_v);
    double from = options.number("from");

    std::vector<double> falls = from_time(crossings(time, node, level, Direction::falling, hysteresis), from);
    if (falls.empty())
        throw MeasureError(path + ": no falling edge after " + format_number(from));
    std::vector<double> rises = from_time(crossings(time, node, level, Direction::rising, hysteresis), falls.front());
    if (falls.size() < count + 1 || rises.empty())
        throw MeasureError(path + ": the run ends before " + std::to_string(count) + " periods after the replaced edge");

    Edges edges{falls.front(), rises.front(), {}};
    for (std::size_t n = 1; n <= count + 1 && n < falls.size(); ++n)
        edges.falls_after.push_back(falls[n]);
    return edges;
}

// Rows of "wave held", where held marks a run whose select window was widened about its edge
std::vector<std::pair<std::string, bool>> read_runs(const std::string& path)
{
    RawTable raw = read_raw_table(path);
    std::size_t wave = raw.index_of("wave");
    std::size_t held = raw.index_of("held");
    std::string folder = path.find('/') == std::string::npos ? "" : path.substr(0, path.rfind('/') + 1);
    std::vector<std::pair<std::string, bool>> runs;
    for (std::size_t row = 0; row < raw.rows.size(); ++row) {
        const std::string& flag = raw.rows[row][held];
        if (flag != "0" && flag != "1")
            throw MeasureError(path + ": line " + std::to_string(raw.line_numbers[row]) + ": held flag '" + flag
                               + "' is not 0 or 1");
        const std::string& name = raw.rows[row][wave];
        runs.push_back({name.front() == '/' ? name : folder + name, flag == "1"});
    }
    return runs;
}

Point measure_point(const Edges& natural, const Edges& injected, const std::string& wave, bool held, std::size_t count)
{
    Point point{wave, held, natural.replaced - injected.replaced, 0, 0, -1};
    point.stretch = (injected.rise_after - injected.replaced) - (natural.rise_after - natural.replaced);
    auto shift = [&](std::size_t n) {
        return (injected.falls_after[n - 1] - injected.replaced) - (natural.falls_after[n - 1] - natural.replaced);
    };
    point.shift = shift(count);
    if (injected.falls_after.size() > count && natural.falls_after.size() > count)
        point.settle = std::fabs(shift(count + 1) - point.shift);
    return point;
}

// Transfer between neighbouring points: minus the slope of the shift
double transfer(const Point& low, const Point& high)
{
    return -(high.shift - low.shift) / (high.error - low.error);
}

void write_table(const std::string& path, const std::vector<Point>& points)
{
    std::ofstream table(path);
    table << "error_s shift_s stretch_s settle_s held\n";
    for (const Point& point : points)
        table << format_number(point.error) << ' ' << format_number(point.shift) << ' ' << format_number(point.stretch)
              << ' ' << format_number(point.settle) << ' ' << (point.held ? 1 : 0) << '\n';
    table.close();
    if (!table)
        throw MeasureError(path + ": cannot write");
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"wave", "runs", "node", "threshold", "hysteresis", "from", "edge", "span", "table"});
        double edge = options.number("edge");
        if (edge < 1 || edge != std::floor(edge))
            throw MeasureError("option --edge must be a whole number of periods, at least 1");
        double span = options.number("span");
        if (!(span > 0))
            throw MeasureError("option --span must be positive");
        std::size_t count = static_cast<std::size_t>(edge);

        // measure every run against the natural one
        Edges natural = read_edges(options.text("wave"), options, count);
        std::vector<Point> points;
        for (const auto& [wave, held] : read_runs(options.text("runs")))
            points.push_back(measure_point(natural, read_edges(wave, options, count), wave, held, count));
        if (points.size() < 3)
            throw MeasureError("only " + std::to_string(points.size()) + " runs, at least 3 are needed");

        // sort by error, and refuse two runs at the same error
        std::sort(points.begin(), points.end(), [](const Point& a, const Point& b) { return a.error < b.error; });
        for (std::size_t i = 1; i < points.size(); ++i)
            if (points[i].error - points[i - 1].error < least_error_step_s)
                throw MeasureError(points[i - 1].wave + " and " + points[i].wave + " gave the same error, "
                                   + format_number(points[i].error * 1e12) + " ps");

        // insist on the span, both signs
        double lowest = points.front().error;
        double highest = points.back().error;
        if (lowest > -span || highest < span)
            throw MeasureError("the errors run from " + format_number(lowest * 1e12, 4) + " to "
                               + format_number(highest * 1e12, 4) + " ps, short of " + format_number(span * 1e12, 4)
                               + " ps each way");

        // interpolate the stretch and take the slope on the segment that holds zero error
        std::size_t zero = 1;
        while (points[zero].error < 0)
            ++zero;
        const Point& below = points[zero - 1];
        const Point& above = points[zero];
        double share = -below.error / (above.error - below.error);
        double stretch = below.stretch + share * (above.stretch - below.stretch);

        // largest transfer over the segments that reach into the span
        double largest = 0;
        double largest_at = 0;
        double smallest = 0;
        bool found = false;
        for (std::size_t i = 1; i < points.size(); ++i) {
            if (points[i].error <= -span || points[i - 1].error >= span)
                continue;
            double k = transfer(points[i - 1], points[i]);
            double middle = (points[i].error + points[i - 1].error) / 2;
            if (!found || k > largest) {
                largest = k;
                largest_at = middle;
            }
            if (!found || k < smallest)
                smallest = k;
            found = true;
        }

        double settle = 0;
        long settled = 0;
        long held = 0;
        for (const Point& point : points) {
            if (point.settle >= 0) {
                settle = std::max(settle, point.settle);
                ++settled;
            }
            held += point.held ? 1 : 0;
        }

        if (options.has("table"))
            write_table(options.text("table"), points);

        // print
        print_count("points", static_cast<long>(points.size()));
        print_count("held_points", held);
        print_figure("error_low_ps", lowest * 1e12);
        print_figure("error_high_ps", highest * 1e12);
        print_figure("stretch_ps", stretch * 1e12);
        print_figure("transfer", transfer(below, above));
        print_figure("zero_segment_ps", (above.error - below.error) * 1e12);
        print_figure("transfer_max", largest);
        print_figure("transfer_max_at_ps", largest_at * 1e12);
        print_figure("transfer_min", smallest);
        print_count("settle_points", settled);
        if (settled > 0)
            print_figure("settle_ps", settle * 1e12);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "injection_shift: %s\n", error.what());
        return 2;
    }
}
