// Period spread tests
#include <cmath>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "test_support.hpp"

using namespace test;

namespace {

const double reference_period = 2.5 * ns;
const double first_reference = 1 * ns;

// Ring periods for one reference period: one long and one short by half the spread each
std::vector<double> spread_periods(double spread_ps, int count)
{
    std::vector<double> periods(count, reference_period / count);
    periods[3] += spread_ps / 2 * ps;
    periods[9] -= spread_ps / 2 * ps;
    return periods;
}

// Clock at half duty, so fall-to-fall periods would show half the spread
std::string write_clock(const Setup& setup, const std::vector<std::vector<double>>& periods_per_reference)
{
    Logic clock{"v(xdut.ckp)", {}, {}};
    Logic reference{"v(ref)", {}, {}};
    double t = first_reference + 30 * ps;
    std::vector<double> periods;
    for (std::size_t i = 0; i < periods_per_reference.size(); ++i) {
        reference.rises.push_back(first_reference + i * reference_period);
        reference.falls.push_back(first_reference + (i + 0.5) * reference_period);
        periods.insert(periods.end(), periods_per_reference[i].begin(), periods_per_reference[i].end());
    }

    // close the last reference period and the ring periods that start in it
    reference.rises.push_back(first_reference + periods_per_reference.size() * reference_period);
    periods.push_back(reference_period / 16);
    periods.push_back(reference_period / 16);
    for (double period : periods) {
        clock.rises.push_back(t);
        clock.falls.push_back(t + period / 2);
        t += period;
    }

    std::string path = setup.work + "/wave.txt";
    write_wave(path, {clock, reference}, t + 100 * ps, 1 * ps);
    return path;
}

std::vector<std::vector<double>> spreads(const std::vector<double>& spreads_ps)
{
    std::vector<std::vector<double>> periods;
    for (double spread : spreads_ps)
        periods.push_back(spread_periods(spread, 16));
    return periods;
}

// Read the period_ps column of a period list, one value a row
std::vector<double> listed_periods(const std::string& path)
{
    std::ifstream input(path);
    std::string line;
    std::vector<double> periods;
    std::getline(input, line);
    while (std::getline(input, line)) {
        std::istringstream fields(line);
        double reference = 0, start = 0, ring = 0, period = 0;
        if (fields >> reference >> start >> ring >> period)
            periods.push_back(period);
    }
    return periods;
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;
    std::vector<std::string> args{"--wave", "", "--clock", "v(xdut.ckp)", "--ref", "v(ref)", "--threshold", "0.35",
                                  "--last", "4"};

    // take the worst of the last periods, not of the early ones
    std::string wave = write_clock(setup, spreads({10, 4, 1.5, 3.0, 2.0, 0.5}));
    Run run = run_program(setup, "period_spread", with(args, "--wave", wave));
    cases.check_figure("worst spread, largest first", run, "period_error_pp_ps", 3.0, 0.01);
    cases.check_figure("sixteen ring periods per reference", run, "ring_periods_per_ref", 16, 0);

    // give the same spreads in the other order
    wave = write_clock(setup, spreads({10, 4, 0.5, 2.0, 3.0, 1.5}));
    run = run_program(setup, "period_spread", with(args, "--wave", wave));
    cases.check_figure("worst spread, largest later", run, "period_error_pp_ps", 3.0, 0.01);

    // report an uneven count without a single figure
    std::vector<std::vector<double>> uneven = spreads({1, 1, 1, 1, 1});
    uneven.push_back(std::vector<double>(17, reference_period / 17));
    wave = write_clock(setup, uneven);
    run = run_program(setup, "period_spread", with(args, "--wave", wave));
    cases.check_absent("uneven count has no ring_periods_per_ref", run, "ring_periods_per_ref");
    cases.check_figure("uneven count least", run, "ring_periods_per_ref_min", 16, 0);
    cases.check_figure("uneven count most", run, "ring_periods_per_ref_max", 17, 0);

    // count periods that hold other than sixteen ring periods, in a time span
    std::vector<std::vector<double>> slipped = spreads({1, 1, 1, 1, 1});
    slipped[1] = std::vector<double>(15, reference_period / 15);
    slipped[3] = std::vector<double>(17, reference_period / 17);
    wave = write_clock(setup, slipped);
    std::vector<std::string> span{"--wave", wave, "--clock", "v(xdut.ckp)", "--ref", "v(ref)", "--threshold", "0.35",
                                  "--from", "0", "--to", "1", "--expect", "16", "--list", setup.work + "/periods.txt"};
    run = run_program(setup, "period_spread", span);
    cases.check_figure("two miscounted periods in the run", run, "miscounted_cycles", 2, 0);
    run = run_program(setup, "period_spread", with(with(span, "--from", "5e-9"), "--to", "9e-9"));
    cases.check_figure("span keeps only the late periods", run, "miscounted_cycles", 1, 0);
    cases.check_figure("span of one count", run, "ring_periods_per_ref_min", 16, 0);
    run = run_program(setup, "period_spread", with(with(span, "--from", "3e-9"), "--to", "9e-9"));
    cases.check_figure("span from the second period", run, "ring_periods_per_ref_min", 15, 0);

    // move the boundaries half a ring period later: the same periods, listed from the later start
    wave = write_clock(setup, spreads({4, 4}));
    run = run_program(setup, "period_spread", with(with(span, "--wave", wave), "--ref-offset", "78e-12"));
    cases.check_figure("offset keeps the spread", run, "period_error_pp_ps", 4.0, 0.01);
    cases.check_figure("offset keeps sixteen periods", run, "miscounted_cycles", 0, 0);
    std::ifstream offset_list(setup.work + "/periods.txt");
    std::string header, first_row;
    std::getline(offset_list, header);
    std::getline(offset_list, first_row);
    cases.check("offset list starts at the moved boundary", first_row.rfind("1 1.078 1 ", 0) == 0, first_row);

    // list every ring period of the span with its length
    wave = write_clock(setup, spreads({4, 4}));
    run = run_program(setup, "period_spread", with(span, "--wave", wave));
    std::vector<double> periods = listed_periods(setup.work + "/periods.txt");
    cases.check("list holds 32 ring periods", periods.size() == 32, std::to_string(periods.size()) + " rows");
    cases.check("list gives the long period", periods.size() == 32 && std::fabs(periods[3] - (156.25 + 2)) < 0.01,
                periods.size() == 32 ? std::to_string(periods[3]) : "");

    // fail on both selections, an empty span and a reversed span
    cases.check_fails("both selections fail", run_program(setup, "period_spread", with(span, "--last", "1")),
                      "give either --last or --from and --to");
    cases.check_fails("empty span fails",
                      run_program(setup, "period_spread", with(with(span, "--from", "50e-9"), "--to", "60e-9")),
                      "no complete reference period starts");
    cases.check_fails("reversed span fails",
                      run_program(setup, "period_spread", with(with(span, "--from", "6e-9"), "--to", "2e-9")),
                      "--to must come after --from");

    // fail with too few reference periods, a missing column and bad files
    wave = write_clock(setup, spreads({1, 1, 1}));
    cases.check_fails("too few reference periods fails", run_program(setup, "period_spread", with(args, "--wave", wave)),
                      "only 3 complete reference periods, need 4");
    cases.check_fails("missing column fails",
                      run_program(setup, "period_spread", with(with(args, "--wave", wave), "--ref", "v(xdut.ref)")),
                      "no column 'v(xdut.ref)'");
    check_bad_waves(cases, setup, "period_spread",
                    {"--wave", "", "--clock", "a", "--ref", "b", "--threshold", "0.35", "--last", "1"});

    return cases.finish();
}
