// Reference capture by the injection stage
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

enum class Place { inside, leads, trails };

struct Window {
    double open;
    double close;
    Place place;
    double reference_s;
};

const char* name(Place place)
{
    switch (place) {
    case Place::inside:
        return "inside";
    case Place::leads:
        return "leads";
    default:
        return "trails";
    }
}

// Place REF against each pulse of the stage's reference enable. REF that rose before the
// enable and is still high leads the opening; REF that rises while the enable is high is
// inside; anything else trails the window.
std::vector<Window> place_reference(const Table& table, const Options& options)
{
    const std::vector<double>& time = table.time();
    double level = options.number("threshold");
    double hysteresis = options.number_or("hysteresis", default_hysteresis_v);
    const std::vector<double>& reference = table.column(options.text("ref"));
    std::vector<Pulse> enables = high_pulses(time, table.column(options.text("enable")), level, hysteresis);
    std::vector<Pulse> highs = high_pulses(time, reference, level, hysteresis);
    std::vector<double> rises = crossings(time, reference, level, Direction::rising, hysteresis);

    double from = options.number_or("from", time.front());
    std::vector<Window> windows;
    for (const Pulse& enable : enables) {
        if (enable.rise < from)
            continue;
        Window window{enable.rise, enable.fall, Place::trails, 0};
        for (double rise : rises)
            if (rise > enable.rise && rise <= enable.fall) {
                window.place = Place::inside;
                window.reference_s = rise;
                break;
            }
        for (const Pulse& high : highs)
            if (high.rise <= enable.rise && high.fall > enable.rise) {
                window.place = Place::leads;
                window.reference_s = high.rise;
            }
        windows.push_back(window);
    }
    if (windows.empty())
        throw MeasureError("no complete reference enable after " + format_number(from));
    return windows;
}

void write_list(const std::string& path, const std::vector<Window>& windows)
{
    std::ofstream list(path);
    list << "window open_ns close_ns place ref_ns\n";
    for (std::size_t i = 0; i < windows.size(); ++i) {
        list << i + 1 << ' ' << format_number(windows[i].open * 1e9, 9) << ' '
             << format_number(windows[i].close * 1e9, 9) << ' ' << name(windows[i].place) << ' ';
        list << (windows[i].place == Place::trails ? std::string("none") : format_number(windows[i].reference_s * 1e9, 9))
             << '\n';
    }
    list.close();
    if (!list)
        throw MeasureError(path + ": cannot write");
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"wave", "ref", "enable", "threshold", "hysteresis", "from", "list"});
        Table table = Table::read(options.text("wave"));
        std::vector<Window> windows = place_reference(table, options);
        if (options.has("list"))
            write_list(options.text("list"), windows);

        // the first window decides the capture; count the rest by place
        long inside = 0, leads = 0, trails = 0;
        for (const Window& window : windows) {
            inside += window.place == Place::inside ? 1 : 0;
            leads += window.place == Place::leads ? 1 : 0;
            trails += window.place == Place::trails ? 1 : 0;
        }
        print_detail("first window at " + format_number(windows.front().open * 1e9, 9) + " ns: REF "
                     + name(windows.front().place));
        print_count("windows", static_cast<long>(windows.size()));
        print_count("first_inside", windows.front().place == Place::inside ? 1 : 0);
        print_count("inside_windows", inside);
        print_count("leading_windows", leads);
        print_count("trailing_windows", trails);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "reference_capture: %s\n", error.what());
        return 2;
    }
}
