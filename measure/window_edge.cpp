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
        Options options(argc, argv, {"wave", "sel", "feedback", "ref", "ref-rx", "threshold", "from", "hysteresis"});
        Table table = Table::read(options.text("wave"));
        const std::vector<double>& time = table.time();
        double level = options.number("threshold");
        double hysteresis = options.number_or("hysteresis", default_hysteresis_v);
        double from = options.number_or("from", time.front());

        // take the first whole select pulse after the start time
        std::vector<Pulse> windows = high_pulses(time, table.column(options.text("sel")), level, hysteresis);
        const Pulse* window = nullptr;
        for (const Pulse& pulse : windows)
            if (pulse.rise >= from) {
                window = &pulse;
                break;
            }
        if (!window)
            throw MeasureError("no select pulse after " + format_number(from));

        // find the feedback edge that the window replaces
        std::vector<double> feedback = crossings(time, table.column(options.text("feedback")), level,
                                                 Direction::rising, hysteresis);
        double middle = 0.5 * (window->rise + window->fall);
        double replaced = nearest(feedback, middle);
        if (replaced < window->rise || replaced > window->fall)
            throw MeasureError("no feedback edge inside the select pulse at " + format_number(middle));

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
        print_figure("replaced_edge_ns", replaced * 1e9);
        print_figure("sel_rise_ns", window->rise * 1e9);
        print_figure("sel_fall_ns", window->fall * 1e9);
        if (receiver_delay >= 0)
            print_figure("receiver_delay_ps", receiver_delay * 1e12);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "window_edge: %s\n", error.what());
        return 2;
    }
}
