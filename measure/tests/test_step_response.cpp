// Step response tests
#include <string>
#include <vector>

#include "test_support.hpp"

using namespace test;

namespace {

// Write an error list with wide flags in the form injected_error writes it
std::string write_list(const Setup& setup, const std::vector<std::string>& errors, const std::vector<int>& wide)
{
    std::string path = setup.work + "/errors.txt";
    std::string text = "cycle time_ns error_ps wide\n";
    for (std::size_t i = 0; i < errors.size(); ++i)
        text += std::to_string(i + 1) + " " + std::to_string(1 + 2.5 * i) + " " + errors[i] + " "
                + std::to_string(wide[i]) + "\n";
    write_text(path, text);
    return path;
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;

    // take the worst error from the step's eighth cycle on, and the wide flags after its second
    std::vector<std::string> settling{"0.2", "0.3", "-10.4", "3.1", "0.9", "0.5", "0.4", "0.3", "0.25", "-1.5", "0.2", "0.1"};
    std::vector<int> flags{0, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0};
    Run run = run_program(setup, "step_response",
                          {"--errors", write_list(setup, settling, flags), "--step-cycle", "3"});
    cases.check_figure("worst settled error", run, "step_error_ps", 1.5, 1e-9);
    cases.check_figure("no late wide flag", run, "step_wide_cycles", 0, 0);

    // count the step's window as its first cycle, so a large error in cycle 7 is not settled
    std::vector<std::string> slow = settling;
    slow[9] = "4";
    run = run_program(setup, "step_response", {"--errors", write_list(setup, slow, flags), "--step-cycle", "3"});
    cases.check_figure("eighth cycle after the step counts", run, "step_error_ps", 4, 1e-9);
    slow = settling;
    slow[8] = "-6";
    run = run_program(setup, "step_response", {"--errors", write_list(setup, slow, flags), "--step-cycle", "3"});
    cases.check_figure("seventh cycle after the step does not count", run, "step_error_ps", 1.5, 1e-9);

    // count wide flags and missing edges from the step's third cycle, not its second
    std::vector<int> late{0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 0, 0};
    run = run_program(setup, "step_response", {"--errors", write_list(setup, settling, late), "--step-cycle", "3"});
    cases.check_figure("wide flags after the second cycle", run, "step_wide_cycles", 2, 0);
    std::vector<std::string> lost = settling;
    lost[5] = "missing";
    run = run_program(setup, "step_response", {"--errors", write_list(setup, lost, flags), "--step-cycle", "3"});
    cases.check_figure("missing edge counts as wide", run, "step_wide_cycles", 1, 0);

    // fail on a short list, a missing settled edge, no flags and bad files
    cases.check_fails("short list fails",
                      run_program(setup, "step_response",
                                  {"--errors", write_list(setup, settling, flags), "--step-cycle", "6"}),
                      "only 12 cycles");
    lost = settling;
    lost[11] = "missing";
    cases.check_fails("missing settled edge fails",
                      run_program(setup, "step_response", {"--errors", write_list(setup, lost, flags), "--step-cycle", "3"}),
                      "cycle 12 has a missing edge");
    std::string plain = setup.work + "/plain.txt";
    write_text(plain, "cycle time_ns error_ps\n1 1 0.2\n2 3.5 0.1\n3 6 -10\n4 8.5 3\n5 11 1\n6 13.5 0.5\n7 16 0.4\n8 18.5 0.3\n");
    cases.check_fails("list without flags fails", run_program(setup, "step_response", {"--errors", plain}),
                      "no wide flags");
    cases.check_fails("missing file fails", run_program(setup, "step_response", {"--errors", setup.work + "/none.txt"}),
                      "cannot open");
    cases.check_fails("garbled file fails",
                      run_program(setup, "step_response", {"--errors", setup.cases + "/errors_garbled.txt"}),
                      "is not a number");
    cases.check_fails("fractional step cycle fails",
                      run_program(setup, "step_response",
                                  {"--errors", write_list(setup, settling, flags), "--step-cycle", "2.5"}),
                      "--step-cycle must be a whole number");

    return cases.finish();
}
