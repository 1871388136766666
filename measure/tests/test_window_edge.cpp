// Window edge tests
#include <string>
#include <vector>

#include "test_support.hpp"

using namespace test;

namespace {

const double ring_period = 160 * ps;

// Ring feedback, a select pulse about one edge, and a reference with its received copy
std::string write_case(const Setup& setup, int window_cycle, double receiver_delay, bool inverting,
                       double stage_delay = 23 * ps, bool first_empty = false)
{
    Logic feedback{"v(fb)", {}, {}};
    for (int cycle = 0; cycle < 40; ++cycle) {
        feedback.rises.push_back(1 * ns + cycle * ring_period);
        feedback.falls.push_back(1 * ns + cycle * ring_period + ring_period / 2);
    }
    double edge = 1 * ns + window_cycle * ring_period;
    double next = edge + 16 * ring_period;
    Logic sel{"v(sel)", {edge - 40 * ps, next - 40 * ps}, {edge + 40 * ps, next + 40 * ps}};
    if (first_empty) {
        sel.rises.front() = edge + 30 * ps;
        sel.falls.front() = edge + 110 * ps;
    }
    Logic ref{"v(ref)", {0.3 * ns}, {0.9 * ns}};
    Logic received{"v(rx)", {}, {}};
    if (inverting) {
        received.falls.push_back(0.3 * ns + receiver_delay);
        received.rises.push_back(0.9 * ns + receiver_delay);
    } else {
        received.rises.push_back(0.3 * ns + receiver_delay);
        received.falls.push_back(0.9 * ns + receiver_delay);
    }
    Logic natural{"v(nat)", {}, {}};
    for (int cycle = 0; cycle < 40; ++cycle) {
        natural.falls.push_back(1 * ns + cycle * ring_period + stage_delay + 7 * ps);
        natural.rises.push_back(1 * ns + cycle * ring_period + ring_period / 2 + stage_delay + 7 * ps);
    }
    Logic inject{"v(inj)", {}, {}};
    for (int cycle = 0; cycle < 40; ++cycle) {
        inject.falls.push_back(1 * ns + cycle * ring_period + stage_delay);
        inject.rises.push_back(1 * ns + cycle * ring_period + ring_period / 2 + stage_delay + 5 * ps);
    }
    std::string path = setup.work + "/wave.txt";
    write_wave(path, {sel, feedback, ref, received, inject, natural}, 5 * ns, 1 * ps);
    return path;
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;
    std::vector<std::string> args{"--wave", "", "--sel", "v(sel)", "--feedback", "v(fb)", "--ref", "v(ref)",
                                  "--ref-rx", "v(rx)", "--threshold", "0.35", "--from", "1.5e-9"};

    // find the edge inside the first window after the start time
    Run run = run_program(setup, "window_edge", with(args, "--wave", write_case(setup, 5, 31 * ps, false)));
    cases.check_figure("replaced edge inside the window", run, "replaced_edge_ns", 1.8, 1e-4);
    cases.check_figure("select rise", run, "sel_rise_ns", 1.76, 1e-4);
    cases.check_figure("select fall", run, "sel_fall_ns", 1.84, 1e-4);
    cases.check_figure("receiver delay", run, "receiver_delay_ps", 31, 0.05);

    // time an inverting receiver from its falling copy
    run = run_program(setup, "window_edge", with(args, "--wave", write_case(setup, 5, 17 * ps, true)));
    cases.check_figure("inverting receiver delay", run, "receiver_delay_ps", 17, 0.05);

    // skip a window that opens before the start time
    run = run_program(setup, "window_edge",
                      with(with(args, "--wave", write_case(setup, 5, 31 * ps, false)), "--from", "2e-9"));
    cases.check_figure("later window taken", run, "replaced_edge_ns", 1.0 + 21 * 0.16, 1e-4);

    // time the injection stage on the first feedback edge after the window
    std::vector<std::string> staged = with(args, "--inject", "v(inj)");
    run = run_program(setup, "window_edge", with(staged, "--wave", write_case(setup, 5, 31 * ps, false, 23 * ps)));
    cases.check_figure("stage delay from the falling copy", run, "stage_delay_ps", 23, 0.05);
    run = run_program(setup, "window_edge", with(staged, "--wave", write_case(setup, 5, 31 * ps, false, 41 * ps)));
    cases.check_figure("longer stage delay", run, "stage_delay_ps", 41, 0.05);
    cases.check_absent("no stage delay without the stage", run_program(setup, "window_edge",
                       with(args, "--wave", write_case(setup, 5, 31 * ps, false))), "stage_delay_ps");
    cases.check_fails("missing stage column fails",
                      run_program(setup, "window_edge",
                                  with(with(staged, "--wave", write_case(setup, 5, 31 * ps, false)), "--inject", "v(x)")),
                      "no column");

    // take the natural edge that follows the replaced edge
    run = run_program(setup, "window_edge", with(with(args, "--natural", "v(nat)"), "--wave",
                                                 write_case(setup, 5, 31 * ps, false, 23 * ps)));
    cases.check_figure("natural edge after the replaced one", run, "natural_edge_ns", 1.83, 1e-4);
    cases.check_figure("no window skipped", run, "skipped_windows", 0, 0);

    // pass over a window that holds no feedback edge
    run = run_program(setup, "window_edge", with(args, "--wave", write_case(setup, 5, 31 * ps, false, 23 * ps, true)));
    cases.check_figure("empty window passed over", run, "replaced_edge_ns", 1.0 + 21 * 0.16, 1e-4);
    cases.check_figure("empty window counted", run, "skipped_windows", 1, 0);

    // leave the receiver out where no reference is named
    std::vector<std::string> bare{"--wave", write_case(setup, 5, 31 * ps, false), "--sel", "v(sel)", "--feedback",
                                  "v(fb)", "--threshold", "0.35", "--from", "1.5e-9"};
    run = run_program(setup, "window_edge", bare);
    cases.check_figure("edge without a reference", run, "replaced_edge_ns", 1.8, 1e-4);
    cases.check_absent("no receiver delay without a reference", run, "receiver_delay_ps");
    bare.push_back("--ref");
    bare.push_back("v(ref)");
    cases.check_fails("reference without its copy fails", run_program(setup, "window_edge", bare), "go together");

    // fail where no window follows the start time
    cases.check_fails("no window fails",
                      run_program(setup, "window_edge",
                                  with(with(args, "--wave", write_case(setup, 5, 31 * ps, false)), "--from", "5e-9")),
                      "no select pulse");

    // fail on a missing column and on bad files
    cases.check_fails("missing column fails",
                      run_program(setup, "window_edge",
                                  with(with(args, "--wave", write_case(setup, 5, 31 * ps, false)), "--sel", "v(x)")),
                      "no column");
    std::vector<std::string> letters{"--wave", "", "--sel", "a", "--feedback", "b", "--ref", "c",
                                     "--ref-rx", "d", "--threshold", "0.35"};
    check_bad_waves(cases, setup, "window_edge", letters);

    return cases.finish();
}
