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
