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

// A logic signal that is high over the given windows about edges at an offset from the feedback
Logic windows(const std::string& name, const std::vector<Window>& list, double offset)
{
    Logic signal{name, {}, {}};
    for (const Window& window : list) {
        signal.rises.push_back(feedback_edge(window.cycle) + offset + window.rise_ps * ps);
        signal.falls.push_back(feedback_edge(window.cycle) + offset + window.fall_ps * ps);
    }
    return signal;
}

// A logic signal that is low over the given windows
Logic low_windows(const std::string& name, const std::vector<Window>& list)
{
    Logic high = windows(name, list, 0);
    return {name, high.falls, high.rises};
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
    std::string path = setup.work + "/wave.txt";
    write_wave(path, {feedback, mux_out, windows("v(xdut.sel)", sel, 0), windows("v(xdut.sel_pd)", sel_pd, mux_delay)},
               feedback_edge(30), 1 * ps);
    return path;
}

// The injection stage's selects, with the gated edges at inj_edge and nat_edge
struct StageWave {
    std::vector<Window> sel_ref;
    std::vector<Window> sel_fb;
    std::vector<Window> sel_pd;
    double inj_ps;
    double nat_ps;
    std::vector<Window> window = {};
};

std::string write_stage(const Setup& setup, const StageWave& wave)
{
    Logic feedback{"v(xdut.fb)", {}, {}};
    Logic inj{"v(xdut.inj_edge)", {}, {}};
    Logic nat{"v(xdut.nat_edge)", {}, {}};
    for (int cycle = 0; cycle < 30; ++cycle) {
        feedback.rises.push_back(feedback_edge(cycle));
        feedback.falls.push_back(feedback_edge(cycle) + ring_period / 2);
        inj.rises.push_back(feedback_edge(cycle) + wave.inj_ps * ps);
        inj.falls.push_back(feedback_edge(cycle) + wave.inj_ps * ps + ring_period / 2);
        nat.rises.push_back(feedback_edge(cycle) + wave.nat_ps * ps);
        nat.falls.push_back(feedback_edge(cycle) + wave.nat_ps * ps + ring_period / 2);
    }
    std::string path = setup.work + "/stage.txt";
    std::vector<Logic> signals{feedback, inj, nat, windows("v(xdut.sel)", wave.sel_ref, -15 * ps),
                               windows("v(xdut.sel_ref)", wave.sel_ref, 0), low_windows("v(xdut.sel_fb)", wave.sel_fb),
                               windows("v(xdut.sel_pd)", wave.sel_pd, 0)};
    if (!wave.window.empty())
        signals.push_back(windows("v(xdut.win)", wave.window, 0));
    write_wave(path, signals, feedback_edge(30), 1 * ps);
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

    // judge the stage's two selects, the worse of them and of their windows, in both orders
    // The feedback select falls first and rises first, as in the injection stage.
    std::vector<std::string> stage_args{"--wave", "", "--sel-ref", "v(xdut.sel_ref)", "--sel-fb", "v(xdut.sel_fb)",
                                        "--sel-pd", "v(xdut.sel_pd)", "--feedback", "v(xdut.fb)",
                                        "--inj-edge", "v(xdut.inj_edge)", "--nat-edge", "v(xdut.nat_edge)",
                                        "--threshold", "0.35"};
    StageWave stage_a{{{5, -34, 33}, {21, -26, 41}}, {{5, -52, 22}, {21, -45, 30}}, {{5, -15, 70}, {21, -20, 58}}, 20, 26};
    StageWave stage_b{{{5, -26, 41}, {21, -34, 33}}, {{5, -45, 30}, {21, -52, 22}}, {{5, -20, 58}, {21, -15, 70}}, 26, 20};
    for (int order = 0; order < 2; ++order) {
        const StageWave& stage = order == 0 ? stage_a : stage_b;
        run = run_program(setup, "sel_margin", with(stage_args, "--wave", write_stage(setup, stage)));
        std::string suffix = order == 0 ? ", first order" : ", second order";
        cases.check_figure("stage select rise margin" + suffix, run, "sel_rise_margin_ps", 26, 0.01);
        cases.check_figure("stage select fall margin" + suffix, run, "sel_fall_margin_ps", 22, 0.01);
        cases.check_figure("sel_pd rise margin against both gated edges" + suffix, run, "sel_pd_rise_margin_ps", 34,
                           0.01);
        cases.check_figure("sel_pd fall margin against both gated edges" + suffix, run, "sel_pd_fall_margin_ps", 30,
                           0.01);
        cases.check_figure("stage least margin" + suffix, run, "sel_margin_ps", 22, 0.01);
        Run port = run_program(setup, "sel_margin",
                               with(with(stage_args, "--wave", setup.work + "/stage.txt"), "--sel", "v(xdut.sel)"));
        cases.check("port margins printed as a detail" + suffix,
                    port.out.find("# select port margins") != std::string::npos, port.out + port.err);
    }

    // with the stage's window, take the closing edge from it and judge the self-timed release
    StageWave timed{{{5, -34, 40}, {21, -26, 45}}, {{5, -52, 38}, {21, -45, 44}}, {{5, -15, 70}, {21, -20, 58}}, 20, 26,
                    {{5, -60, 50}, {21, -50, 55}}};
    std::vector<std::string> timed_args = with(stage_args, "--window", "v(xdut.win)");
    run = run_program(setup, "sel_margin", with(timed_args, "--wave", write_stage(setup, timed)));
    cases.check_figure("opening margin includes the window's rise", run, "sel_rise_margin_ps", 20, 0.01);
    cases.check_figure("closing margin from the window", run, "sel_fall_margin_ps", 25, 0.01);
    cases.check_figure("release before feedback falls", run, "release_before_fall_ps", 35, 0.01);
    cases.check_figure("release after the injected edge", run, "release_after_edge_ps", 20, 0.01);
    cases.check_figure("self-timed least margin", run, "sel_margin_ps", 20, 0.01);
    StageWave late_release = timed;
    late_release.sel_ref[1].fall_ps = 85;
    cases.check_fails("release after feedback falls fails",
                      run_program(setup, "sel_margin", with(timed_args, "--wave", write_stage(setup, late_release))),
                      "after feedback fell");
    StageWave closed_early = timed;
    closed_early.sel_ref[0].fall_ps = 10;
    run = run_program(setup, "sel_margin", with(timed_args, "--wave", write_stage(setup, closed_early)));
    cases.check_figure("window closed before its edge left out of the release", run, "release_before_fall_ps", 35, 0.01);
    cases.check("window closed before its edge counted", run.out.find("# 1 select windows closed") != std::string::npos,
                run.out + run.err);
    StageWave none_injected = timed;
    none_injected.sel_ref[0].fall_ps = 10;
    none_injected.sel_ref[1].fall_ps = 10;
    cases.check_fails("no window with an injected edge fails",
                      run_program(setup, "sel_margin", with(timed_args, "--wave", write_stage(setup, none_injected))),
                      "no select window held an injected edge");

    // fail on half a pair of selects, no select, no gated edge and a feedback select with no window
    std::string stage = write_stage(setup, stage_a);
    std::vector<std::string> no_fb{"--wave", stage, "--sel-ref", "v(xdut.sel_ref)", "--sel-pd", "v(xdut.sel_pd)",
                                   "--feedback", "v(xdut.fb)", "--inj-edge", "v(xdut.inj_edge)", "--threshold", "0.35"};
    cases.check_fails("sel-ref without sel-fb fails", run_program(setup, "sel_margin", no_fb),
                      "options --sel-ref and --sel-fb go together");
    std::vector<std::string> no_select{"--wave", stage, "--sel-pd", "v(xdut.sel_pd)", "--feedback", "v(xdut.fb)",
                                       "--inj-edge", "v(xdut.inj_edge)", "--threshold", "0.35"};
    cases.check_fails("no select fails", run_program(setup, "sel_margin", no_select), "no select given");
    std::vector<std::string> no_gated{"--wave", stage, "--sel-ref", "v(xdut.sel_ref)", "--sel-fb", "v(xdut.sel_fb)",
                                      "--sel-pd", "v(xdut.sel_pd)", "--feedback", "v(xdut.fb)", "--threshold", "0.35"};
    cases.check_fails("no gated edge fails", run_program(setup, "sel_margin", no_gated), "no gated edge given");
    StageWave stage_c = stage_a;
    stage_c.sel_fb.clear();
    cases.check_fails("feedback select with no window fails",
                      run_program(setup, "sel_margin", with(stage_args, "--wave", write_stage(setup, stage_c))),
                      "no complete pulse on v(xdut.sel_fb)");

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
