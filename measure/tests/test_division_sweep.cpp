// Division sweep tests
#include <cmath>
#include <string>
#include <vector>

#include "test_support.hpp"

using namespace test;

namespace {

const double first_fast = 0.2 * ns;
const double stage_delay = 20 * ps;

// Fast edges whose frequency moves from start_ghz by rate a period, and stages that divide
// them by 2 and 16, with the given fast edges skipped or added in the divide-by-2 stage
struct Sweep {
    double start_ghz = 6.2;
    double rate = 0;
    int fast_edges = 200;
    int slip_after = -1;
    int stop_after = -1;
    int hold = 0;
};

std::string write_sweep(const Setup& setup, const Sweep& sweep)
{
    Logic fast{"v(ckp)", {}, {}};
    double t = first_fast;
    double period = 1e-9 / sweep.start_ghz;
    for (int i = 0; i < sweep.fast_edges; ++i) {
        fast.rises.push_back(t);
        fast.falls.push_back(t + period / 2);
        t += period;
        if (i >= sweep.hold)
            period /= 1 + sweep.rate;
    }

    // divide the fast rises, slipping one fast cycle or stopping where asked
    Logic half{"half", {}, {}};
    Logic slow{"v(fb_clk)", {}, {}};
    int count = 0;
    for (int i = 0; i + 1 < sweep.fast_edges; ++i) {
        if (i == sweep.slip_after || (sweep.stop_after >= 0 && i >= sweep.stop_after))
            continue;
        double edge = fast.rises[i] + stage_delay;
        if (count % 2 == 0)
            half.rises.push_back(edge);
        else
            half.falls.push_back(edge);
        if (count % 16 == 0)
            slow.rises.push_back(edge + stage_delay);
        else if (count % 16 == 8)
            slow.falls.push_back(edge + stage_delay);
        ++count;
    }
    std::string path = setup.work + "/sweep.txt";
    write_wave(path, {fast, half, slow}, fast.rises.back() + 20 * ps, 1 * ps);
    return path;
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;
    std::vector<std::string> args{"--wave", "", "--fast", "v(ckp)", "--fast-threshold", "0.35", "--stages",
                                  "half:2:0.35,v(fb_clk):16:0.35", "--from", "0.1e-9", "--centre", "6.2"};

    // pass a clean divider at a fixed frequency
    Run run = run_program(setup, "division_sweep", with(args, "--wave", write_sweep(setup, {})));
    cases.check_figure("fixed frequency, none below", run, "miscount_below", 0, 0);
    cases.check_figure("fixed frequency, none above", run, "miscount_above", 0, 0);
    cases.check_figure("fixed frequency, lowest", run, "lowest_ghz", 6.2, 1e-4);
    cases.check_figure("fixed frequency, highest", run, "highest_ghz", 6.2, 1e-4);

    // follow a rising sweep through the centre, from the first stage edge to the last slow edge
    // Fast edge 128 is near 6.2 GHz, and the slow stage's last edge follows fast edge 288.
    Sweep rising{4.8, 0.002, 300, -1, -1, 0};
    run = run_program(setup, "division_sweep", with(args, "--wave", write_sweep(setup, rising)));
    cases.check_figure("rising sweep, none below", run, "miscount_below", 0, 0);
    cases.check_figure("rising sweep, none above", run, "miscount_above", 0, 0);
    cases.check_figure("rising sweep, start", run, "start_ghz", 4.8, 1e-4);
    cases.check_figure("rising sweep, lowest", run, "lowest_ghz", 4.8 * 1.002, 1e-4);
    cases.check_figure("rising sweep, highest", run, "highest_ghz", 4.8 * std::pow(1.002, 287), 1e-4);

    // end the range at the start of the first wrong period above the centre
    // The slip after fast edge 250 makes the divide-by-16 period from edge 240 wrong.
    Sweep slipped = rising;
    slipped.slip_after = 250;
    run = run_program(setup, "division_sweep", with(args, "--wave", write_sweep(setup, slipped)));
    cases.check_figure("slip above, none below", run, "miscount_below", 0, 0);
    cases.check_figure("slip above, miscount", run, "miscount_above", 1, 0);
    cases.check_figure("slip above, highest", run, "highest_ghz", 4.8 * std::pow(1.002, 239), 1e-4);

    // start the range at the end of the last wrong period below the centre
    // The slip after fast edge 40 makes the divide-by-16 period up to edge 49 wrong.
    slipped.slip_after = 40;
    run = run_program(setup, "division_sweep", with(args, "--wave", write_sweep(setup, slipped)));
    cases.check_figure("slip below, miscount", run, "miscount_below", 1, 0);
    cases.check_figure("slip below, none above", run, "miscount_above", 0, 0);
    cases.check_figure("slip below, lowest", run, "lowest_ghz", 4.8 * std::pow(1.002, 50), 1e-4);

    // put the centre of a sweep that holds there first at the end of the hold
    Sweep held{6.2, 0.002, 200, -1, -1, 60};
    run = run_program(setup, "division_sweep", with(args, "--wave", write_sweep(setup, held)));
    cases.check_figure("hold at the centre, none below", run, "miscount_below", 0, 0);
    cases.check_figure("hold at the centre, lowest", run, "lowest_ghz", 6.2, 1e-4);
    held.slip_after = 20;
    run = run_program(setup, "division_sweep", with(args, "--wave", write_sweep(setup, held)));
    cases.check_figure("slip in a hold at the centre, below", run, "miscount_below", 1, 0);
    cases.check_figure("slip in a hold at the centre, none above", run, "miscount_above", 0, 0);
    held.slip_after = 70;
    run = run_program(setup, "division_sweep", with(args, "--wave", write_sweep(setup, held)));
    cases.check_figure("slip after a hold at the centre, none below", run, "miscount_below", 0, 0);
    cases.check_figure("slip after a hold at the centre, above", run, "miscount_above", 1, 0);

    // give no range for a slip across the centre
    slipped.slip_after = 128;
    run = run_program(setup, "division_sweep", with(args, "--wave", write_sweep(setup, slipped)));
    cases.check_figure("slip at centre, below", run, "miscount_below", 1, 0);
    cases.check_figure("slip at centre, above", run, "miscount_above", 1, 0);
    cases.check_figure("slip at centre, lowest", run, "lowest_ghz", 6.2, 1e-4);
    cases.check_figure("slip at centre, highest", run, "highest_ghz", 6.2, 1e-4);

    // fail a stage that stops, from its last edge
    Sweep stopped = rising;
    stopped.stop_after = 250;
    run = run_program(setup, "division_sweep", with(args, "--wave", write_sweep(setup, stopped)));
    cases.check_figure("stop, miscount", run, "miscount_above", 1, 0);
    cases.check_figure("stop, highest", run, "highest_ghz", 4.8 * std::pow(1.002, 239), 1e-4);

    // read a falling sweep's slip after the centre as below it
    Sweep falling{7.0, -0.002, 200, 150, -1, 0};
    run = run_program(setup, "division_sweep", with(args, "--wave", write_sweep(setup, falling)));
    cases.check_figure("falling sweep, miscount", run, "miscount_below", 1, 0);
    cases.check_figure("falling sweep, none above", run, "miscount_above", 0, 0);
    cases.check_figure("falling sweep, lowest", run, "lowest_ghz", 7.0 * std::pow(0.998, 143), 1e-4);

    // reject bad options, stage lists and sweeps
    std::string wave = write_sweep(setup, {});
    cases.check_fails("centre missed fails",
                      run_program(setup, "division_sweep", with(with(args, "--wave", wave), "--centre", "7")),
                      "the sweep does not pass 7 GHz");
    cases.check_fails("bad stage fails",
                      run_program(setup, "division_sweep", with(with(args, "--wave", wave), "--stages", "half:2")),
                      "stage 'half:2' is not COLUMN:RATIO:THRESHOLD");
    cases.check_fails("fractional ratio fails",
                      run_program(setup, "division_sweep", with(with(args, "--wave", wave), "--stages", "half:1.5:0.35")),
                      "needs a column and a whole ratio");
    cases.check_fails("late start fails",
                      run_program(setup, "division_sweep", with(with(args, "--wave", wave), "--from", "2e-7")),
                      "fewer than 3 fast edges after --from");
    check_bad_waves(cases, setup, "division_sweep",
                    {"--wave", "", "--fast", "a", "--fast-threshold", "0.35", "--stages", "b:2:0.35", "--from", "0",
                     "--centre", "6.2"});
    return cases.finish();
}
