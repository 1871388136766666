// Settling tests
#include <cmath>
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

// Geometric decay from first_ps by (1 - gain) a cycle
std::vector<std::string> decay(double first_ps, double gain, int count)
{
    std::vector<std::string> errors;
    for (int k = 0; k < count; ++k)
        errors.push_back(std::to_string(first_ps * std::pow(1 - gain, k)));
    return errors;
}

Run settle(const Setup& setup, const std::string& list)
{
    return run_program(setup, "settling", {"--errors", list, "--lock-ps", "8", "--fit-below-ps", "2"});
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;

    // recover the gain of a clean decay; 20 ps * 0.88^7 = 8.12 ps, 0.88^8 = 7.16 ps
    Run run = settle(setup, write_list(setup, decay(20, 0.12, 40)));
    cases.check_figure("gain of a slow decay", run, "gain", 0.12, 1e-4);
    cases.check_figure("settles at the first cycle inside", run, "settle_cycles", 9, 0);
    cases.check_figure("first error", run, "first_error_ps", 20, 1e-4);
    cases.check_figure("last error", run, "last_error_ps", 20 * std::pow(0.88, 39), 1e-4);

    // a faster loop and a start with the ring fast give their own gain and sign; 20 ps * 0.76^4 = 6.67 ps
    run = settle(setup, write_list(setup, decay(-20, 0.24, 40)));
    cases.check_figure("gain of a fast decay", run, "gain", 0.24, 1e-4);
    cases.check_figure("negative first error keeps its sign", run, "first_error_ps", -20, 1e-4);
    cases.check_figure("fast decay settles sooner", run, "settle_cycles", 5, 0);

    // a cycle that leaves the window again moves the settling cycle, the boundary inside
    run = settle(setup, write_list(setup, {"20", "7", "9", "-8", "5", "1", "0.5"}));
    cases.check_figure("late excursion counts", run, "settle_cycles", 4, 0);

    // a missing edge after the fit is an unlocked cycle
    run = settle(setup, write_list(setup, {"20", "15", "11", "1", "missing", "1", "1"}));
    cases.check_figure("missing edge after the fit breaks lock", run, "settle_cycles", 6, 0);

    // no settling cycle when the last cycle is out of lock
    run = settle(setup, write_list(setup, {"20", "15", "11", "9", "8.5"}));
    cases.check_absent("unsettled run has no settling cycle", run, "settle_cycles");
    cases.check_figure("unsettled run still gives its last error", run, "last_error_ps", 8.5, 1e-6);

    // fail on a missing edge inside the fit, too short a fit and bad files
    cases.check_fails("missing edge inside the fit fails",
                      settle(setup, write_list(setup, {"20", "missing", "11", "1"})), "cycle 2 has a missing edge");
    cases.check_fails("short fit fails", settle(setup, write_list(setup, {"20", "3", "1.5", "1"})),
                      "fewer than 3 cycles");
    cases.check_fails("empty list fails", settle(setup, write_list(setup, {})), "no data rows");
    write_text(setup.work + "/no_error.txt", "cycle time_ns error\n1 1.0 2.0\n");
    cases.check_fails("missing column fails", settle(setup, setup.work + "/no_error.txt"), "no column 'error_ps'");
    cases.check_fails("missing file fails", settle(setup, setup.work + "/none.txt"), "cannot open");
    cases.check_fails("garbled file fails", settle(setup, setup.cases + "/errors_garbled.txt"),
                      "line 3: '12.4ps' is not a number");

    return cases.finish();
}
