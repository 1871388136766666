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

    double least() const { return std::min(rise, fall); }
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

Margins worse(const Margins& a, const Margins& b)
{
    return {std::min(a.rise, b.rise), std::min(a.fall, b.fall), std::min(a.pulses, b.pulses)};
}

// A self-timed stage releases the reference branch after its injected edge. The release must come
// after that edge and before feedback falls, while both inputs of the mux still agree.
struct Release {
    double before_fall = 0;
    double after_edge = 0;
    long pulses = 0;
    long closed = 0;
};

Release release_margins(const std::vector<Pulse>& reference, const std::vector<double>& feedback_rises,
                        const std::vector<double>& feedback_falls, const std::vector<double>& injected)
{
    Release least;
    for (const Pulse& pulse : reference) {
        double edge = nearest(feedback_rises, 0.5 * (pulse.rise + pulse.fall));
        auto fall = std::upper_bound(feedback_falls.begin(), feedback_falls.end(), edge);
        auto inject = std::upper_bound(injected.begin(), injected.end(), pulse.rise);
        if (fall == feedback_falls.end() || inject == injected.end())
            throw MeasureError("no feedback fall or injected edge after a select window");
        double before_fall = *fall - pulse.fall;
        double after_edge = pulse.fall - *inject;

        // a window that closed before any injected edge released nothing, and its close is judged as the window's
        if (after_edge < 0) {
            ++least.closed;
            continue;
        }
        least.before_fall = least.pulses == 0 ? before_fall : std::min(least.before_fall, before_fall);
        least.after_edge = least.pulses == 0 ? after_edge : std::min(least.after_edge, after_edge);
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

// Mirror a signal about the threshold, so that its low pulses become high pulses
std::vector<double> mirrored(const std::vector<double>& value, double level)
{
    std::vector<double> out(value.size());
    std::transform(value.begin(), value.end(), out.begin(), [level](double v) { return 2 * level - v; });
    return out;
}

std::vector<double> edges_of(const Table& table, const std::string& name, double level, Direction direction,
                             double hysteresis)
{
    std::vector<double> edges = crossings(table.time(), table.column(name), level, direction, hysteresis);
    if (edges.empty())
        throw MeasureError(std::string("no ") + (direction == Direction::rising ? "rising" : "falling")
                           + " edge on " + name);
    return edges;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"wave", "sel", "sel-ref", "sel-fb", "window", "sel-pd", "feedback", "mux-out",
                                     "inj-edge", "nat-edge", "threshold", "hysteresis", "from"});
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

        // measure the selects about the replaced feedback edges
        // The injection stage's own selects are judged where given (sel_ref high, sel_fb low
        // over the window), and the select port is then printed for information only.
        bool stage_selects = options.has("sel-ref") || options.has("sel-fb");
        if (stage_selects && !(options.has("sel-ref") && options.has("sel-fb")))
            throw MeasureError("options --sel-ref and --sel-fb go together");
        if (!stage_selects && !options.has("sel"))
            throw MeasureError("no select given: use --sel-ref and --sel-fb, or --sel");
        Margins sel_margins;
        std::vector<Pulse> reference;
        if (stage_selects) {
            reference = pulses_from(
                high_pulses(time, table.column(options.text("sel-ref")), level, hysteresis), from,
                options.text("sel-ref"));
            std::vector<Pulse> feedback_off = pulses_from(
                high_pulses(time, mirrored(table.column(options.text("sel-fb")), level), level, hysteresis), from,
                options.text("sel-fb"));
            sel_margins = worse(window_margins(reference, feedback, period),
                                window_margins(feedback_off, feedback, period));
        }

        // with the stage's own window, the selects open the stage and the window closes it
        // The selects' falls are then the self-timed release, judged against the injected edge
        // and feedback's fall instead of the slot.
        bool self_timed = options.has("window");
        Release release;
        if (self_timed) {
            if (!stage_selects)
                throw MeasureError("option --window needs --sel-ref and --sel-fb");
            if (!options.has("inj-edge"))
                throw MeasureError("option --window needs --inj-edge");
            std::vector<Pulse> window = pulses_from(
                high_pulses(time, table.column(options.text("window")), level, hysteresis), from,
                options.text("window"));
            Margins closing = window_margins(window, feedback, period);
            sel_margins.rise = std::min(sel_margins.rise, closing.rise);
            sel_margins.fall = closing.fall;
            release = release_margins(
                reference, feedback,
                from_time(crossings(time, table.column(options.text("feedback")), level, Direction::falling, hysteresis),
                          from),
                edges_of(table, options.text("inj-edge"), level, Direction::rising, hysteresis));
            if (release.pulses == 0)
                throw MeasureError("no select window held an injected edge");
            if (release.before_fall <= 0)
                throw MeasureError("the stage released the reference branch after feedback fell");
        }
        Margins port_margins;
        if (options.has("sel")) {
            std::vector<Pulse> port = pulses_from(high_pulses(time, table.column(options.text("sel")), level, hysteresis),
                                                  from, options.text("sel"));
            port_margins = window_margins(port, feedback, period);
            if (!stage_selects)
                sel_margins = port_margins;
        }

        // measure sel_pd about the gated edges that leave the injection stage and its replica
        if (!options.has("inj-edge") && !options.has("nat-edge") && !options.has("mux-out"))
            throw MeasureError("no gated edge given: use --inj-edge and --nat-edge, or --mux-out");
        std::vector<std::vector<double>> gated_edges;
        if (options.has("inj-edge"))
            gated_edges.push_back(edges_of(table, options.text("inj-edge"), level, Direction::rising, hysteresis));
        if (options.has("nat-edge"))
            gated_edges.push_back(edges_of(table, options.text("nat-edge"), level, Direction::rising, hysteresis));
        if (options.has("mux-out"))
            gated_edges.push_back(edges_of(table, options.text("mux-out"), level, Direction::falling, hysteresis));
        std::vector<Pulse> sel_pd = pulses_from(
            high_pulses(time, table.column(options.text("sel-pd")), level, hysteresis), from, options.text("sel-pd"));
        std::vector<Margins> gated;
        for (const std::vector<double>& edges : gated_edges)
            gated.push_back(window_margins(sel_pd, edges, period));
        Margins sel_pd_margins = gated.front();
        for (const Margins& margins : gated)
            sel_pd_margins = worse(sel_pd_margins, margins);

        // print
        double least = std::min(sel_margins.least(), sel_pd_margins.least());
        print_detail("ring period " + format_number(period * 1e12) + " ps, " + std::to_string(sel_margins.pulses)
                     + " select windows, " + std::to_string(sel_pd_margins.pulses) + " sel_pd pulses");
        print_figure("sel_margin_ps", least * 1e12);
        print_figure("sel_rise_margin_ps", sel_margins.rise * 1e12);
        print_figure("sel_fall_margin_ps", sel_margins.fall * 1e12);
        print_figure("sel_pd_rise_margin_ps", sel_pd_margins.rise * 1e12);
        print_figure("sel_pd_fall_margin_ps", sel_pd_margins.fall * 1e12);
        if (self_timed) {
            print_figure("release_before_fall_ps", release.before_fall * 1e12);
            print_figure("release_after_edge_ps", release.after_edge * 1e12);
            print_detail(std::to_string(release.closed) + " select windows closed before an injected edge");
        }
        if (stage_selects && options.has("sel"))
            print_detail("select port margins " + format_number(port_margins.rise * 1e12, 4) + " ps rising, "
                         + format_number(port_margins.fall * 1e12, 4) + " ps falling");
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "sel_margin: %s\n", error.what());
        return 2;
    }
}
