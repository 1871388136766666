// Tuning fit tests
#include <cstdio>
#include <string>
#include <vector>

#include "test_support.hpp"

using namespace test;

namespace {

// Band rows whose period falls linearly with VCTRL
std::string write_case(const Setup& setup, double period_at_zero, double slope, bool reversed)
{
    std::string text = "band vctrl_v freq_ghz\n";
    std::vector<double> volts{0.30, 0.35, 0.40};
    if (reversed)
        volts = {0.40, 0.35, 0.30};
    char line[80];
    for (double volt : volts) {
        std::snprintf(line, sizeof line, "7 %.3f %.9f\n", volt, 1e-9 / (period_at_zero + slope * volt));
        text += line;
        std::snprintf(line, sizeof line, "8 %.3f %.9f\n", volt, 1.05e-9 / (period_at_zero + slope * volt));
        text += line;
    }
    std::string path = setup.work + "/tuning.txt";
    write_text(path, text);
    return path;
}

// Split the bench's one-line answer
bool read_answer(const Run& run, double& voltage, double& slope)
{
    return run.status == 0 && std::sscanf(run.out.c_str(), "%lf %lf", &voltage, &slope) == 2;
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;

    // recover the voltage of 6.4 GHz and the slope, rows in either order
    for (bool reversed : {false, true}) {
        std::string table = write_case(setup, 170 * ps, -40 * ps, reversed);
        Run run = run_program(setup, "tuning_fit", {"--table", table, "--band", "7", "--freq-ghz", "6.4"});
        double voltage = 0, slope = 0;
        bool read = read_answer(run, voltage, slope);
        std::string order = reversed ? " (rows reversed)" : "";
        cases.check("voltage for 6.4 GHz" + order, read && std::abs(voltage - 0.34375) < 1e-4,
                    run.out + run.err);
        cases.check("period slope" + order, read && std::abs(slope + 40e-12) < 1e-15, run.out);
    }

    // keep to the band asked for
    Run run = run_program(setup, "tuning_fit",
                          {"--table", write_case(setup, 170 * ps, -40 * ps, false), "--band", "8", "--freq-ghz", "6.4"});
    double voltage = 0, slope = 0;
    cases.check("other band gives its own voltage",
                read_answer(run, voltage, slope) && std::abs(voltage - 0.34375) > 0.01, run.out);

    // fail on a rising period, an unknown band, a missing column and bad files
    cases.check_fails("period rising with VCTRL fails",
                      run_program(setup, "tuning_fit",
                                  {"--table", write_case(setup, 150 * ps, 40 * ps, false), "--band", "7", "--freq-ghz",
                                   "6.4"}),
                      "does not fall");
    cases.check_fails("unknown band fails",
                      run_program(setup, "tuning_fit",
                                  {"--table", write_case(setup, 170 * ps, -40 * ps, false), "--band", "3", "--freq-ghz",
                                   "6.4"}),
                      "fewer than 2 points");
    write_text(setup.work + "/no_freq.txt", "band vctrl_v f\n7 0.3 6.0\n7 0.4 6.5\n");
    cases.check_fails("missing column fails",
                      run_program(setup, "tuning_fit",
                                  {"--table", setup.work + "/no_freq.txt", "--band", "7", "--freq-ghz", "6.4"}),
                      "no column");
    cases.check_fails("missing file fails",
                      run_program(setup, "tuning_fit",
                                  {"--table", setup.work + "/none.txt", "--band", "7", "--freq-ghz", "6.4"}),
                      "cannot open");
    cases.check_fails("garbled file fails",
                      run_program(setup, "tuning_fit",
                                  {"--table", setup.cases + "/band_not_number.txt", "--band", "1", "--freq-ghz",
                                   "6.4"}),
                      "not a number");

    return cases.finish();
}
