// Select window margins
#include <algorithm>
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "edges.hpp"
#include "program.hpp"
#include "waveform.hpp"

using namespace measure;

namespace {

struct Margins {
    double rise = 0;
    double fall = 0;
    long pulses = 0;
};

// Each window edge must lie in its half period slot about the edge it frames
Margins window_margins(const std::vector<Pulse>& pulses, const std::vector<double>& framed, double period)
{
    Margins least;
    for (const Pulse& pulse : pulses) {
        double edge = nearest(framed, 0.5 * (pulse.rise + pulse.fall));
        double rise = std::min(pulse.rise - (edge - period / 2), edge - pulse.rise);
        double fall = std::min(pulse.fall - edge, (edge + period / 2) - pulse.fall);
        least.rise = least.pulses == 0 ? rise : std::min(least.rise, rise);
        least.fall = least.pulses == 0 ? fall : std::min(least.fall, fall);
        ++least.pulses;
    }
    return least;
}

std::vector<Pulse> pulses_from(const std::vector<Pulse>& pulses, double from, const std::string& name)
{
    std::vector<Pulse> kept;
    for (const Pulse& pulse : pulses)
        if (pulse.rise >= from)
            kept.push_back(pulse);
    if (kept.empty())
        throw MeasureError("no complete pulse on " + name);
    return kept;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"wave", "sel", "sel-pd", "feedback", "mux-out", "threshold", "hysteresis", "from"});
        Table table = Table::read(options.text("wave"));
        const std::vector<double>& time = table.time();
        double level = options.number("threshold");
        double hysteresis = options.number_or("hysteresis", default_hysteresis_v);
        double from = options.number_or("from", time.front());

        // find the ring period from the feedback
        std::vector<double> feedback = crossings(time, table.column(options.text("feedback")), level,
                                                 Direction::rising, hysteresis);
        std::vector<double> settled = from_time(feedback, from);
        if (settled.size() < 2)
            throw MeasureError("fewer than 2 rising edges on " + options.text("feedback"));
        double period = (settled.back() - settled.front()) / (settled.size() - 1);

        // measure sel about the replaced feedback edges
        std::vector<Pulse> sel = pulses_from(high_pulses(time, table.column(options.text("sel")), level, hysteresis),
                                             from, options.text("sel"));
        Margins sel_margins = window_margins(sel, feedback, period);

        // measure sel_pd about the gated mux output edges
        std::vector<double> gated = crossings(time, table.column(options.text("mux-out")), level,
                                              Direction::falling, hysteresis);
        if (gated.empty())
            throw MeasureError("no falling edge on " + options.text("mux-out"));
        std::vector<Pulse> sel_pd = pulses_from(
            high_pulses(time, table.column(options.text("sel-pd")), level, hysteresis), from, options.text("sel-pd"));
        Margins sel_pd_margins = window_margins(sel_pd, gated, period);

        // print
        double least = std::min({sel_margins.rise, sel_margins.fall, sel_pd_margins.rise, sel_pd_margins.fall});
        print_detail("ring period " + format_number(period * 1e12) + " ps, " + std::to_string(sel_margins.pulses)
                     + " sel pulses, " + std::to_string(sel_pd_margins.pulses) + " sel_pd pulses");
        print_figure("sel_margin_ps", least * 1e12);
        print_figure("sel_rise_margin_ps", sel_margins.rise * 1e12);
        print_figure("sel_fall_margin_ps", sel_margins.fall * 1e12);
        print_figure("sel_pd_rise_margin_ps", sel_pd_margins.rise * 1e12);
        print_figure("sel_pd_fall_margin_ps", sel_pd_margins.fall * 1e12);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "sel_margin: %s\n", error.what());
        return 2;
    }
}
