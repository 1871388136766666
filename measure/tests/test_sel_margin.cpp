// Select margin tests
#include <string>
#include <vector>

#include "test_support.hpp"

using namespace test;

namespace {

const double ring_period = 160 * ps;
const double first_feedback = 0.5 * ns;
const double mux_delay = 20 * ps;

// Window edges in ps about the edge they frame
struct Window {
    int cycle;
    double rise_ps;
    double fall_ps;
};

double feedback_edge(int cycle)
{
    return first_feedback + cycle * ring_period;
}

// Ring feedback, the inverting mux output one stage later, and the two windows
std::string write_windows(const Setup& setup, const std::vector<Window>& sel, const std::vector<Window>& sel_pd)
{
    Logic feedback{"v(xdut.fb)", {}, {}};
    Logic mux_out{"v(xdut.inj_out)", {}, {}};
    for (int cycle = 0; cycle < 30; ++cycle) {
        feedback.rises.push_back(feedback_edge(cycle));
        feedback.falls.push_back(feedback_edge(cycle) + ring_period / 2);
        mux_out.falls.push_back(feedback_edge(cycle) + mux_delay);
        mux_out.rises.push_back(feedback_edge(cycle) + ring_period / 2 + mux_delay);
    }
    Logic sel_signal{"v(xdut.sel)", {}, {}};
    for (const Window& window : sel) {
        sel_signal.rises.push_back(feedback_edge(window.cycle) + window.rise_ps * ps);
        sel_signal.falls.push_back(feedback_edge(window.cycle) + window.fall_ps * ps);
    }
    Logic sel_pd_signal{"v(xdut.sel_pd)", {}, {}};
    for (const Window& window : sel_pd) {
        sel_pd_signal.rises.push_back(feedback_edge(window.cycle) + mux_delay + window.rise_ps * ps);
        sel_pd_signal.falls.push_back(feedback_edge(window.cycle) + mux_delay + window.fall_ps * ps);
    }

    std::string path = setup.work + "/wave.txt";
    write_wave(path, {feedback, mux_out, sel_signal, sel_pd_signal}, feedback_edge(30), 1 * ps);
    return path;
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;
    std::vector<std::string> args{"--wave", "", "--sel", "v(xdut.sel)", "--sel-pd", "v(xdut.sel_pd)",
                                  "--feedback", "v(xdut.fb)", "--mux-out", "v(xdut.inj_out)", "--threshold", "0.35"};

    // take the least margin of each kind, pulses in both orders
    std::vector<Window> sel_a{{5, -50, 28}, {21, -26, 40}};
    std::vector<Window> sel_pd_a{{5, -35, 50}, {21, -60, 33}};
    std::vector<Window> sel_b{{5, -26, 40}, {21, -50, 28}};
    std::vector<Window> sel_pd_b{{5, -60, 33}, {21, -35, 50}};
    for (int order = 0; order < 2; ++order) {
        std::string wave = order == 0 ? write_windows(setup, sel_a, sel_pd_a) : write_windows(setup, sel_b, sel_pd_b);
        Run run = run_program(setup, "sel_margin", with(args, "--wave", wave));
        std::string suffix = order == 0 ? ", first order" : ", second order";
        cases.check_figure("sel rise margin" + suffix, run, "sel_rise_margin_ps", 26, 0.01);
        cases.check_figure("sel fall margin" + suffix, run, "sel_fall_margin_ps", 28, 0.01);
        cases.check_figure("sel_pd rise margin" + suffix, run, "sel_pd_rise_margin_ps", 20, 0.01);
        cases.check_figure("sel_pd fall margin" + suffix, run, "sel_pd_fall_margin_ps", 30, 0.01);
        cases.check_figure("least margin" + suffix, run, "sel_margin_ps", 20, 0.01);
    }

    // report a sel rising after the replaced edge as a negative margin
    std::string wave = write_windows(setup, {{5, 5, 60}}, {{5, -35, 50}});
    Run run = run_program(setup, "sel_margin", with(args, "--wave", wave));
    cases.check_figure("late sel rise is negative", run, "sel_rise_margin_ps", -5, 0.01);
    cases.check_figure("late sel sets the least margin", run, "sel_margin_ps", -5, 0.01);

    // skip windows before --from
    wave = write_windows(setup, {{2, -78, 30}, {5, -50, 28}}, {{2, -35, 50}, {5, -35, 50}});
    run = run_program(setup, "sel_margin", with(args, "--wave", wave));
    cases.check_figure("early window counted without --from", run, "sel_rise_margin_ps", 2, 0.01);
    run = run_program(setup, "sel_margin", with(with(args, "--wave", wave), "--from", "1.06e-9"));
    cases.check_figure("early window skipped with --from", run, "sel_rise_margin_ps", 30, 0.01);

    // fail without a sel_pd pulse, on a missing column and on bad files
    wave = write_windows(setup, {{5, -50, 28}}, {});
    cases.check_fails("no sel_pd pulse fails", run_program(setup, "sel_margin", with(args, "--wave", wave)),
                      "no complete pulse on v(xdut.sel_pd)");
    cases.check_fails("missing column fails",
                      run_program(setup, "sel_margin", with(with(args, "--wave", wave), "--mux-out", "v(inj_out)")),
                      "no column 'v(inj_out)'");
    check_bad_waves(cases, setup, "sel_margin",
                    {"--wave", "", "--sel", "a", "--sel-pd", "b", "--feedback", "c", "--mux-out", "d", "--threshold",
                     "0.35"});

    return cases.finish();
}
