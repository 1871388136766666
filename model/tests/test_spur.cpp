// Reference spur tests
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "test_support.hpp"

using namespace test;

namespace {

const double pi = 3.141592653589793;
const double ring_period = 156.25e-12;

// Reference periods of 16 ring periods, one of them short by the error
std::string write_periods(const Setup& setup, double error_s, int short_index, int references)
{
    std::string text = "period_s\n";
    char line[64];
    for (int k = 0; k < references; ++k)
        for (int n = 0; n < 16; ++n) {
            std::snprintf(line, sizeof line, "%.15e\n", ring_period - (n == short_index ? error_s : 0));
            text += line;
        }
    std::string path = setup.work + "/periods.txt";
    write_text(path, text);
    return path;
}

// Sawtooth phase of 16 samples: fundamental dT / (16 sin(pi/16)), sidebands half of it in radians
double expected_dbc(double error_s)
{
    double mean = ring_period - error_s / 16;
    double amplitude = error_s / (16 * std::sin(pi / 16));
    return 20 * std::log10(pi * std::fabs(amplitude) / mean);
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;

    // a 2 ps injected-cycle error is about 20 log10(dT/T), in either place of the 16
    for (int index : {0, 15}) {
        Run run = run_program(setup, "spur", {"--periods", write_periods(setup, 2e-12, index, 8)});
        std::string where = " (short period at " + std::to_string(index) + ")";
        cases.check_figure("2 ps error gives its spur" + where, run, "spur_dbc", expected_dbc(2e-12), 0.01);
        cases.check_figure("2 ps error near 20 log10(dT/T)" + where, run, "spur_dbc",
                           20 * std::log10(2e-12 / ring_period), 0.1);
        cases.check_figure("reference periods counted" + where, run, "reference_periods", 8, 0);
    }

    // twice the error is 6 dB more
    Run run = run_program(setup, "spur", {"--periods", write_periods(setup, 4e-12, 3, 4)});
    cases.check_figure("4 ps error gives its spur", run, "spur_dbc", expected_dbc(4e-12), 0.01);

    // a long period spurs like a short one
    run = run_program(setup, "spur", {"--periods", write_periods(setup, -2e-12, 7, 4)});
    cases.check_figure("2 ps long period gives the same spur", run, "spur_dbc", expected_dbc(-2e-12), 0.01);

    // named column
    std::string path = setup.work + "/named.txt";
    write_text(path, "cycle ring_s\n1 156e-12\n");
    cases.check_fails("one row is not a reference period", run_program(setup, "spur", {"--periods", path, "--column", "ring_s"}),
                      "1 ring periods are not a whole number of reference periods of 16");

    // bad inputs
    std::string text = "period_s\n";
    for (int n = 0; n < 16; ++n)
        text += n == 4 ? "-1e-12\n" : "156e-12\n";
    write_text(path, text);
    cases.check_fails("negative period fails", run_program(setup, "spur", {"--periods", path}), "is not positive");
    for (int n = 0; n < 16; ++n)
        text += "156e-12\n";
    write_text(path, "period_s\n" + std::string(16 * 8, ' ') + "\n");
    cases.check_fails("no rows fails", run_program(setup, "spur", {"--periods", path}), "no data rows");
    text = "period_s\n";
    for (int n = 0; n < 16; ++n)
        text += n == 9 ? "156ps\n" : "156e-12\n";
    write_text(path, text);
    cases.check_fails("garbled period fails", run_program(setup, "spur", {"--periods", path}), "'156ps' is not a number");
    text = "period_s\n";
    for (int n = 0; n < 16; ++n)
        text += "156e-12\n";
    write_text(path, text);
    cases.check_fails("even periods have no spur", run_program(setup, "spur", {"--periods", path}),
                      "no phase modulation at the reference frequency");
    cases.check_fails("missing column fails", run_program(setup, "spur", {"--periods", path, "--column", "t"}),
                      "no column 't'");
    cases.check_fails("missing file fails", run_program(setup, "spur", {"--periods", setup.work + "/none.txt"}),
                      "cannot open");

    return cases.finish();
}
