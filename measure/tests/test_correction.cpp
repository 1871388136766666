// Correction tests
#include <string>
#include <vector>

#include "test_support.hpp"

using namespace test;

namespace {

// Write an error list in the form injected_error writes it
std::string write_list(const Setup& setup, const std::vector<std::string>& errors)
{
    std::string path = setup.work + "/errors.txt";
    std::string text = "cycle time_ns error_ps\n";
    for (std::size_t i = 0; i < errors.size(); ++i)
        text += std::to_string(i + 1) + " " + std::to_string(1 + 2.5 * i) + " " + errors[i] + "\n";
    write_text(path, text);
    return path;
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;

    // take the fall from cycle 1 to cycle 11 as a share of cycle 1
    std::vector<std::string> decaying{"10", "8.8", "7.7", "6.8", "6", "5.3", "4.6", "4.1", "3.6", "3.2", "2.8", "2.5"};
    Run run = run_program(setup, "correction", {"--errors", write_list(setup, decaying)});
    cases.check_figure("fall of a decaying error", run, "correction_pct", 72, 1e-6);
    cases.check_figure("first error magnitude", run, "first_error_ps", 10, 1e-9);

    // give zero for a dead pump and a negative fall for a reversed one
    run = run_program(setup, "correction",
                      {"--errors", write_list(setup, std::vector<std::string>(11, "9"))});
    cases.check_figure("steady error has no fall", run, "correction_pct", 0, 1e-9);
    std::vector<std::string> growing{"-9", "-10", "-11", "-12", "-13", "-14", "-15", "-16", "-17", "-18", "-22.5"};
    run = run_program(setup, "correction", {"--errors", write_list(setup, growing)});
    cases.check_figure("growing error falls negative", run, "correction_pct", -150, 1e-6);
    cases.check_figure("negative first error as magnitude", run, "first_error_ps", 9, 1e-9);

    // count the span from the option
    run = run_program(setup, "correction", {"--errors", write_list(setup, decaying), "--cycles", "2"});
    cases.check_figure("two-cycle fall", run, "correction_pct", 23, 1e-6);

    // fail on a short list, a missing edge, a zero start and bad files
    cases.check_fails("short list fails",
                      run_program(setup, "correction", {"--errors", write_list(setup, {"10", "8", "6"})}),
                      "only 3 cycles, need 11");
    std::vector<std::string> lost = decaying;
    lost[10] = "missing";
    cases.check_fails("missing edge fails", run_program(setup, "correction", {"--errors", write_list(setup, lost)}),
                      "has a missing edge");
    std::vector<std::string> zero = decaying;
    zero[0] = "0";
    cases.check_fails("zero first error fails", run_program(setup, "correction", {"--errors", write_list(setup, zero)}),
                      "the first error is zero");
    cases.check_fails("missing file fails", run_program(setup, "correction", {"--errors", setup.work + "/none.txt"}),
                      "cannot open");
    cases.check_fails("garbled file fails",
                      run_program(setup, "correction", {"--errors", setup.cases + "/errors_garbled.txt"}),
                      "line 3: '12.4ps' is not a number");
    cases.check_fails("fractional span fails",
                      run_program(setup, "correction", {"--errors", write_list(setup, decaying), "--cycles", "2.5"}),
                      "--cycles must be a whole number");

    return cases.finish();
}
