// Model agreement tests
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "test_support.hpp"

using namespace test;

namespace {

// VCTRL samples: a base level and a deviation that starts at the step
std::string write_samples(const Setup& setup, const std::string& name, double base, const std::vector<double>& deviation_mv,
                          long first_cycle = 0)
{
    std::string text = "cycle vctrl_v error_ps\n";
    char line[96];
    for (std::size_t n = 0; n < deviation_mv.size(); ++n) {
        std::snprintf(line, sizeof line, "%ld %.12f %s\n", first_cycle + static_cast<long>(n),
                      base + deviation_mv[n] * 1e-3, n == 0 ? "none" : "1.5");
        text += line;
    }
    std::string path = setup.work + "/" + name;
    write_text(path, text);
    return path;
}

// Response after a step at cycle 5: the DN kick, then a decay by 0.88 a cycle
std::vector<double> response(double scale, long cycles)
{
    std::vector<double> deviation;
    for (long n = 0; n < cycles; ++n)
        deviation.push_back(n < 5 ? 0 : -0.8 * scale * std::pow(0.88, n - 5));
    return deviation;
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;
    std::string transistor = write_samples(setup, "transistor.txt", 0.35, response(1, 20));

    // a model 10% short of the transistor response, on its own base level
    std::string model = write_samples(setup, "model.txt", 0.34, response(0.9, 30));
    Run run = run_program(setup, "agreement", {"--transistor", transistor, "--model", model, "--step-cycle", "5"});
    cases.check_figure("10% short response gives 10%", run, "model_error_pct", 10, 1e-6);
    cases.check_figure("transistor peak", run, "transistor_peak_mv", 0.8, 1e-9);
    cases.check_figure("model peak", run, "model_peak_mv", 0.72, 1e-9);
    cases.check_figure("transistor cycles after the step compared", run, "compared_cycles", 15, 0);

    // the largest difference counts wherever it lies
    std::vector<double> late = response(1, 30);
    late[18] += 0.2;
    run = run_program(setup, "agreement", {"--transistor", transistor, "--model",
                                           write_samples(setup, "late.txt", 0.35, late), "--step-cycle", "5"});
    cases.check_figure("late difference found", run, "model_error_pct", 25, 1e-6);
    std::vector<double> early = response(1, 30);
    early[5] -= 0.2;
    early[18] += 0.1;
    run = run_program(setup, "agreement", {"--transistor", transistor, "--model",
                                           write_samples(setup, "early.txt", 0.35, early), "--step-cycle", "5"});
    cases.check_figure("early difference found", run, "model_error_pct", 25, 1e-6);

    // inputs that must fail
    cases.check_fails("model run without the cycles fails",
                      run_program(setup, "agreement", {"--transistor", transistor, "--model",
                                                       write_samples(setup, "short.txt", 0.35, response(1, 12)),
                                                       "--step-cycle", "5"}),
                      "model run has no sample for cycle 12");
    cases.check_fails("no sample before the step fails",
                      run_program(setup, "agreement", {"--transistor", transistor, "--model",
                                                       write_samples(setup, "late_start.txt", 0.35, response(1, 30), 6),
                                                       "--step-cycle", "5"}),
                      "model run has no sample for cycle 4");
    cases.check_fails("still transistor fails",
                      run_program(setup, "agreement", {"--transistor", write_samples(setup, "flat.txt", 0.35,
                                                                                     std::vector<double>(20, 0)),
                                                       "--model", model, "--step-cycle", "5"}),
                      "transistor VCTRL does not move after the step");
    std::string path = setup.work + "/garbled.txt";
    write_text(path, "cycle vctrl_v\n0 0.35\n1 0.35V\n");
    cases.check_fails("garbled sample fails",
                      run_program(setup, "agreement", {"--transistor", path, "--model", model, "--step-cycle", "5"}),
                      "line 3: '0.35V' is not a number");
    write_text(path, "cycle vctrl_v\n0 0.35\n0 0.35\n");
    cases.check_fails("repeated cycle fails",
                      run_program(setup, "agreement", {"--transistor", path, "--model", model, "--step-cycle", "5"}),
                      "cycle 0 repeated");
    write_text(path, "cycle vctrl\n0 0.35\n");
    cases.check_fails("missing column fails",
                      run_program(setup, "agreement", {"--transistor", path, "--model", model, "--step-cycle", "5"}),
                      "no column 'vctrl_v'");
    cases.check_fails("missing file fails",
                      run_program(setup, "agreement", {"--transistor", setup.work + "/none.txt", "--model", model,
                                                       "--step-cycle", "5"}),
                      "cannot open");

    return cases.finish();
}
