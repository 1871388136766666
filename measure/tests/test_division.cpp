// Division tests
#include <string>
#include <vector>

#include "test_support.hpp"

using namespace test;

namespace {

const double fast_period = 156.25 * ps;
const double first_fast = 0.5 * ns;
const double divider_delay = 15 * ps;

// Slow rises a divider delay after the given fast edges. Both duties drift over the run,
// so falling edges would give other counts and frequencies.
std::string write_division(const Setup& setup, const std::vector<int>& slow_edges, int fast_edges)
{
    Logic fast{"v(xdut.ckp)", {}, {}};
    for (int i = 0; i < fast_edges; ++i) {
        double rise = first_fast + i * fast_period;
        fast.rises.push_back(rise);
        fast.falls.push_back(rise + (i < fast_edges / 2 ? 60 : 90) * ps);
    }
    Logic slow{"v(xdut.fb_clk)", {}, {}};
    for (std::size_t i = 0; i < slow_edges.size(); ++i) {
        double rise = first_fast + slow_edges[i] * fast_period + divider_delay;
        slow.rises.push_back(rise);
        slow.falls.push_back(rise + (i < slow_edges.size() / 2 ? 60 : 300) * ps);
    }

    std::string path = setup.work + "/wave.txt";
    write_wave(path, {fast, slow}, first_fast + (fast_edges + 2) * fast_period, 1 * ps);
    return path;
}

// Two Gray-coded state bits that change at the given fast edges in turn, s0 first
std::string write_states(const Setup& setup, const std::vector<double>& changes, int fast_edges)
{
    Logic fast{"v(xdut.ckp)", {}, {}};
    for (int i = 0; i < fast_edges; ++i) {
        double rise = first_fast + i * fast_period;
        fast.rises.push_back(rise);
        fast.falls.push_back(rise + 70 * ps);
    }
    Logic s0{"v(xdut.s0)", {}, {}};
    Logic s1{"v(xdut.s1)", {}, {}};
    for (std::size_t i = 0; i < changes.size(); ++i) {
        double t = first_fast + changes[i] * fast_period + divider_delay;
        Logic& bit = i % 2 == 0 ? s0 : s1;
        (i % 4 < 2 ? bit.rises : bit.falls).push_back(t);
    }
    std::string path = setup.work + "/states.txt";
    write_wave(path, {fast, s0, s1}, first_fast + (fast_edges + 2) * fast_period, 1 * ps);
    return path;
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;
    std::vector<std::string> args{"--wave", "", "--fast", "v(xdut.ckp)", "--slow", "v(xdut.fb_clk)", "--ratio", "4",
                                  "--threshold", "0.35"};

    // count a clean divide by four
    std::string wave = write_division(setup, {0, 4, 8, 12, 16, 20, 24, 28, 32}, 40);
    Run run = run_program(setup, "division", with(args, "--wave", wave));
    cases.check_figure("clean division least", run, "ratio_min", 4, 0);
    cases.check_figure("clean division most", run, "ratio_max", 4, 0);
    cases.check_figure("clean division no miscount", run, "miscount", 0, 0);
    cases.check_figure("fast frequency", run, "fast_ghz", 6.4, 1e-6);
    cases.check_figure("slow frequency", run, "slow_ghz", 1.6, 1e-6);

    // count a slip both ways, in both orders
    wave = write_division(setup, {0, 4, 8, 13, 16, 20, 24}, 30);
    run = run_program(setup, "division", with(args, "--wave", wave));
    cases.check_figure("long period first, least", run, "ratio_min", 3, 0);
    cases.check_figure("long period first, most", run, "ratio_max", 5, 0);
    cases.check_figure("long period first, miscount", run, "miscount", 1, 0);
    wave = write_division(setup, {0, 4, 8, 11, 16, 20, 24}, 30);
    run = run_program(setup, "division", with(args, "--wave", wave));
    cases.check_figure("short period first, least", run, "ratio_min", 3, 0);
    cases.check_figure("short period first, most", run, "ratio_max", 5, 0);

    // skip a start-up slip before --from
    wave = write_division(setup, {0, 5, 9, 13, 17, 21, 25}, 30);
    run = run_program(setup, "division", with(args, "--wave", wave));
    cases.check_figure("start-up slip counted without --from", run, "miscount", 1, 0);
    run = run_program(setup, "division", with(with(args, "--wave", wave), "--from", "1.2e-9"));
    cases.check_figure("start-up slip skipped with --from", run, "miscount", 0, 0);

    // count four fast edges between state changes, edges of both bits and senses merged
    std::vector<std::string> states{"--wave", "", "--fast", "v(xdut.ckp)", "--slow", "v(xdut.s1),v(xdut.s0)",
                                    "--edges", "both", "--ratio", "4", "--threshold", "0.35"};
    wave = write_states(setup, {1, 5, 9, 13, 17, 21}, 26);
    run = run_program(setup, "division", with(states, "--wave", wave));
    cases.check_figure("state changes least", run, "ratio_min", 4, 0);
    cases.check_figure("state changes most", run, "ratio_max", 4, 0);
    cases.check_figure("state changes no miscount", run, "miscount", 0, 0);
    cases.check_figure("state bit frequency", run, "slow_ghz", 0.4, 1e-6);
    cases.check_figure("fast frequency with states", run, "fast_ghz", 6.4, 1e-6);

    // count a long and a short state in both orders
    wave = write_states(setup, {1, 5, 10, 13, 17, 21}, 26);
    run = run_program(setup, "division", with(states, "--wave", wave));
    cases.check_figure("long state first, least", run, "ratio_min", 3, 0);
    cases.check_figure("long state first, most", run, "ratio_max", 5, 0);
    cases.check_figure("long state first, miscount", run, "miscount", 1, 0);
    wave = write_states(setup, {1, 5, 8, 13, 17, 21}, 26);
    run = run_program(setup, "division", with(states, "--wave", wave));
    cases.check_figure("short state first, least", run, "ratio_min", 3, 0);
    cases.check_figure("short state first, most", run, "ratio_max", 5, 0);

    // merge only the rising edges where asked, four and twelve apart
    run = run_program(setup, "division",
                      with(with(states, "--wave", write_states(setup, {1, 5, 9, 13, 17, 21}, 26)), "--edges", "rising"));
    cases.check_figure("rising edges of both bits, least", run, "ratio_min", 4, 0);
    cases.check_figure("rising edges of both bits, most", run, "ratio_max", 12, 0);

    // trace state edges that lag their ckp edge by nearly a period, some landing after the next edge
    wave = write_states(setup, {1.9, 5.95, 9.9, 13.95, 17.9, 21.95}, 26);
    run = run_program(setup, "division", with(states, "--wave", wave));
    cases.check_figure("lag near a period, least", run, "ratio_min", 4, 0);
    cases.check_figure("lag near a period, most", run, "ratio_max", 4, 0);
    cases.check_figure("lag near a period, no miscount", run, "miscount", 0, 0);

    // fail on state edges that drift against the fast clock
    wave = write_states(setup, {1, 5.45, 9.9, 14, 18.45, 22.9}, 26);
    cases.check_fails("drifting state edges fail", run_program(setup, "division", with(states, "--wave", wave)),
                      "slow edges wander");

    // fail on too few whole periods, a bad edge choice and a bad column list
    wave = write_states(setup, {1, 5, 9}, 12);
    cases.check_fails("too few periods fails",
                      run_program(setup, "division", with(with(states, "--wave", wave), "--min-periods", "3")),
                      "fewer than 3 whole slow periods on v(xdut.s1),v(xdut.s0)");
    cases.check_fails("bad edge choice fails",
                      run_program(setup, "division", with(with(states, "--wave", wave), "--edges", "falling")),
                      "option --edges must be rising or both");
    cases.check_fails("empty column name fails",
                      run_program(setup, "division", with(with(states, "--wave", wave), "--slow", "v(xdut.s1),")),
                      "option --slow has an empty column name");
    cases.check_fails("missing second column fails",
                      run_program(setup, "division", with(with(states, "--wave", wave), "--slow", "v(xdut.s1),v(s0)")),
                      "no column 'v(s0)'");

    // stop counting at --to, before a slip
    wave = write_division(setup, {0, 4, 8, 12, 16, 21, 25}, 30);
    run = run_program(setup, "division", with(args, "--wave", wave));
    cases.check_figure("late slip counted without --to", run, "miscount", 1, 0);
    run = run_program(setup, "division", with(with(args, "--wave", wave), "--to", "3.0e-9"));
    cases.check_figure("late slip skipped with --to", run, "miscount", 0, 0);
    cases.check_figure("late slip skipped, most", run, "ratio_max", 4, 0);
    cases.check_fails("span that ends before it starts fails",
                      run_program(setup, "division", with(with(with(args, "--wave", wave), "--from", "2e-9"), "--to", "1e-9")),
                      "option --to must be later than --from");

    // fail with one slow edge, on a missing column and on bad files
    wave = write_division(setup, {4}, 12);
    cases.check_fails("one slow edge fails", run_program(setup, "division", with(args, "--wave", wave)),
                      "fewer than 2 rising edges on v(xdut.fb_clk)");
    cases.check_fails("missing column fails",
                      run_program(setup, "division", with(with(args, "--wave", wave), "--slow", "v(fb_clk)")),
                      "no column 'v(fb_clk)'");
    check_bad_waves(cases, setup, "division",
                    {"--wave", "", "--fast", "a", "--slow", "b", "--ratio", "4", "--threshold", "0.35"});

    return cases.finish();
}
