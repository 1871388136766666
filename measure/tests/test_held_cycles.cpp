// Held cycles tests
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

    // count trailing cycles inside the lock window, the boundary included
    std::string list = write_list(setup, {"25", "12", "-3", "2.5", "-1.5", "1.0"});
    Run run = run_program(setup, "held_cycles", {"--errors", list, "--lock-ps", "3"});
    cases.check_figure("trailing locked cycles", run, "held_cycles", 4, 0);
    cases.check_figure("settled error keeps its sign", run, "settled_error_ps", -0.25, 1e-6);

    // stop at a missing edge
    list = write_list(setup, {"1", "missing", "1", "2"});
    run = run_program(setup, "held_cycles", {"--errors", list, "--lock-ps", "3"});
    cases.check_figure("missing edge breaks the run", run, "held_cycles", 2, 0);
    cases.check_figure("settled error of the run", run, "settled_error_ps", 1.5, 1e-6);

    // stop at a negative error outside the window
    list = write_list(setup, {"1", "-8", "2", "2"});
    run = run_program(setup, "held_cycles", {"--errors", list, "--lock-ps", "3"});
    cases.check_figure("negative error breaks the run", run, "held_cycles", 2, 0);

    // report no settled error when the last cycle is out of lock
    list = write_list(setup, {"1", "1", "5"});
    run = run_program(setup, "held_cycles", {"--errors", list, "--lock-ps", "3"});
    cases.check_figure("unlocked last cycle holds none", run, "held_cycles", 0, 0);
    cases.check_absent("no settled error without held cycles", run, "settled_error_ps");

    // stop at a window that the PFD flagged wide, whatever its error
    write_text(setup.work + "/flags.txt",
               "cycle time_ns error_ps wide\n1 1 1 0\n2 3.5 2 1\n3 6 1 0\n4 8.5 -1 0\n");
    run = run_program(setup, "held_cycles", {"--errors", setup.work + "/flags.txt", "--lock-ps", "3"});
    cases.check_figure("wide flag breaks the run", run, "held_cycles", 2, 0);
    write_text(setup.work + "/flags.txt",
               "cycle time_ns error_ps wide\n1 1 1 0\n2 3.5 5 0\n3 6 1 0\n4 8.5 -1 0\n");
    run = run_program(setup, "held_cycles", {"--errors", setup.work + "/flags.txt", "--lock-ps", "3"});
    cases.check_figure("error beyond the window breaks it with the flag low", run, "held_cycles", 2, 0);
    write_text(setup.work + "/flags.txt", "cycle time_ns error_ps wide\n1 1 1 0\n2 3.5 2 yes\n");
    cases.check_fails("garbled flag fails",
                      run_program(setup, "held_cycles", {"--errors", setup.work + "/flags.txt", "--lock-ps", "3"}),
                      "line 3: wide flag 'yes' is not 0 or 1");

    // fail on an empty list, a missing column and bad files
    list = write_list(setup, {});
    cases.check_fails("empty list fails", run_program(setup, "held_cycles", {"--errors", list, "--lock-ps", "3"}),
                      "no data rows");
    write_text(setup.work + "/no_error.txt", "cycle time_ns error\n1 1.0 2.0\n");
    cases.check_fails("missing column fails",
                      run_program(setup, "held_cycles", {"--errors", setup.work + "/no_error.txt", "--lock-ps", "3"}),
                      "no column 'error_ps'");
    cases.check_fails("missing file fails",
                      run_program(setup, "held_cycles", {"--errors", setup.work + "/none.txt", "--lock-ps", "3"}),
                      "cannot open");
    cases.check_fails("garbled file fails",
                      run_program(setup, "held_cycles",
                                  {"--errors", setup.cases + "/errors_garbled.txt", "--lock-ps", "3"}),
                      "line 3: '12.4ps' is not a number");

    return cases.finish();
}
