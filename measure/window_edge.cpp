// Replaced edge of the first select window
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
        Options options(argc, argv, {"wave", "sel", "feedback", "inject", "natural", "ref", "ref-rx", "threshold", "from",
                                     "hysteresis"});
        Table table = Table::read(options.text("wave"));
        const std::vector<double>& time = table.time();
        double level = options.number("threshold");
        double hysteresis = options.number_or("hysteresis", default_hysteresis_v);
        double from = options.number_or("from", time.front());

        // Take the first whole select pulse after the start time that holds a feedback edge. A window
        // without one comes from a divider still starting up, and is counted and passed over.
        std::vector<Pulse> windows = high_pulses(time, table.column(options.text("sel")), level, hysteresis);
        std::vector<double> feedback = crossings(time, table.column(options.text("feedback")), level,
                                                 Direction::rising, hysteresis);
        const Pulse* window = nullptr;
        double replaced = 0;
        long skipped = 0;
        for (const Pulse& pulse : windows) {
            if (pulse.rise < from)
                continue;
            double edge = feedback.empty() ? -1 : nearest(feedback, 0.5 * (pulse.rise + pulse.fall));
            if (edge >= pulse.rise && edge <= pulse.fall) {
                window = &pulse;
                replaced = edge;
                break;
            }
            ++skipped;
        }
        if (!window && skipped > 0)
            throw MeasureError("no feedback edge inside any of the " + std::to_string(skipped)
                               + " select pulses after " + format_number(from));
        if (!window)
            throw MeasureError("no select pulse after " + format_number(from));
        double middle = 0.5 * (window->rise + window->fall);

        // take the replica's natural edge of either sense, the first after the replaced feedback edge
        double natural = -1;
        if (options.has("natural")) {
            const std::vector<double>& natural_wave = table.column(options.text("natural"));
            std::vector<double> natural_edges = crossings(time, natural_wave, level, Direction::rising, hysteresis);
            std::vector<double> natural_falls = crossings(time, natural_wave, level, Direction::falling, hysteresis);
            natural_edges.insert(natural_edges.end(), natural_falls.begin(), natural_falls.end());
            for (double t : natural_edges)
                if (t > replaced && (natural < 0 || t < natural))
                    natural = t;
            if (natural < 0)
                throw MeasureError("no natural edge after the replaced edge at " + format_number(replaced));
        }

        // Time the injection stage, where asked, from the first feedback edge after the window,
        // which the stage passes unreplaced, to the stage's inverted copy of it
        double stage_delay = -1;
        if (options.has("inject")) {
            double after = -1;
            for (double t : feedback)
                if (t > window->fall) {
                    after = t;
                    break;
                }
            if (after < 0)
                throw MeasureError("no feedback edge after the select pulse at " + format_number(middle));
            std::vector<double> injected = crossings(time, table.column(options.text("inject")), level,
                                                     Direction::falling, hysteresis);
            for (double t : injected)
                if (t > after) {
                    stage_delay = t - after;
                    break;
                }
            if (stage_delay < 0)
                throw MeasureError("the injection stage never follows the feedback edge at " + format_number(after));
        }

        // time the receiver, where asked, from the first reference edge to its first copy of either sense
        double receiver_delay = -1;
        if (options.has("ref") != options.has("ref-rx"))
            throw MeasureError("options --ref and --ref-rx go together");
        if (options.has("ref")) {
            std::vector<double> reference = crossings(time, table.column(options.text("ref")), level,
                                                      Direction::rising, hysteresis);
            if (reference.empty())
                throw MeasureError("no rising edge on " + options.text("ref"));
            const std::vector<double>& received_wave = table.column(options.text("ref-rx"));
            std::vector<double> received = crossings(time, received_wave, level, Direction::rising, hysteresis);
            std::vector<double> received_falls = crossings(time, received_wave, level, Direction::falling, hysteresis);
            received.insert(received.end(), received_falls.begin(), received_falls.end());
            for (double t : received)
                if (t > reference.front() && (receiver_delay < 0 || t - reference.front() < receiver_delay))
                    receiver_delay = t - reference.front();
            if (receiver_delay < 0)
                throw MeasureError("the received reference never follows its first edge");
        }

        // print
        print_count("skipped_windows", skipped);
        print_figure("replaced_edge_ns", replaced * 1e9);
        if (natural >= 0)
            print_figure("natural_edge_ns", natural * 1e9);
        print_figure("sel_rise_ns", window->rise * 1e9);
        print_figure("sel_fall_ns", window->fall * 1e9);
        if (stage_delay >= 0)
            print_figure("stage_delay_ps", stage_delay * 1e12);
        if (receiver_delay >= 0)
            print_figure("receiver_delay_ps", receiver_delay * 1e12);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "window_edge: %s\n", error.what());
        return 2;
    }
}
