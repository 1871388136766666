// Injected error tests
#include <sstream>
#include <string>
#include <vector>

#include "test_support.hpp"

using namespace test;

namespace {

const double reference_period = 2.5 * ns;
const double window_width = 80 * ps;
const double missing_edge = -1;

// One window per error; each window also holds a later injected edge and falling edges
std::vector<Logic> make_signals(const std::vector<double>& errors_ps)
{
    Logic window{"v(xdut.sel_pd)", {}, {}};
    Logic injected{"v(xdut.inj_edge)", {}, {}};
    Logic natural{"v(xdut.nat_edge)", {}, {}};
    for (std::size_t k = 0; k < errors_ps.size(); ++k) {
        double start = 1 * ns + k * reference_period;
        window.rises.push_back(start);
        window.falls.push_back(start + window_width);

        // first injected edge, a second one inside the window, and one outside
        double t_injected = start + 30 * ps;
        injected.rises.insert(injected.rises.end(), {t_injected, start + 62 * ps, start + 1.2 * ns});
        injected.falls.insert(injected.falls.end(), {t_injected + 14 * ps, start + 72 * ps, start + 1.3 * ns});

        // natural edge at the given error, or none
        natural.rises.push_back(start + 1.2 * ns);
        natural.falls.push_back(start + 1.3 * ns);
        if (errors_ps[k] != missing_edge) {
            natural.rises.push_back(t_injected + errors_ps[k] * ps);
            natural.falls.push_back(start + 76 * ps);
        }
    }
    return {window, injected, natural};
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;
    std::string wave = setup.work + "/wave.txt";
    std::string list = setup.work + "/errors.txt";
    std::vector<std::string> args{"--wave", wave, "--inj", "v(xdut.inj_edge)", "--nat", "v(xdut.nat_edge)",
                                  "--window", "v(xdut.sel_pd)", "--threshold", "0.35", "--list", list};

    // measure errors of both signs
    write_wave(wave, make_signals({20.0, 12.5, -3.25, 6.0, 1.5}), 13.5 * ns, 1 * ps);
    Run run = run_program(setup, "injected_error", args);
    cases.check_figure("five windows counted", run, "cycles", 5, 0);
    cases.check_figure("no missing window", run, "missing_cycles", 0, 0);
    cases.check_figure("first error, natural edge later", run, "first_error_ps", 20.0, 0.01);
    cases.check_figure("last error", run, "last_error_ps", 1.5, 0.01);
    std::vector<std::string> lines = read_lines(list);
    cases.check("list has header and five rows", lines.size() == 6 && lines[0] == "cycle time_ns error_ps",
                std::to_string(lines.size()) + " lines");
    cases.check("list row of a natural edge first", lines.size() == 6 && lines[3] == "3 6 -3.25", lines.size() == 6 ? lines[3] : "");

    // skip windows that open before the start time
    run = run_program(setup, "injected_error", with(args, "--from", "2e-9"));
    cases.check_figure("windows after the start counted", run, "cycles", 4, 0);
    cases.check_figure("first error after the start", run, "first_error_ps", 12.5, 0.01);
    cases.check_fails("no window after the start fails",
                      run_program(setup, "injected_error", with(args, "--from", "20e-9")), "no complete window after");

    // list a window without a natural edge as missing
    write_wave(wave, make_signals({20.0, missing_edge, 4.0}), 8.5 * ns, 1 * ps);
    run = run_program(setup, "injected_error", args);
    cases.check_figure("missing window counted", run, "missing_cycles", 1, 0);
    lines = read_lines(list);
    cases.check("missing window listed", lines.size() == 4 && lines[2] == "2 3.5 missing", lines.size() == 4 ? lines[2] : "");
    cases.check_figure("last error after a missing window", run, "last_error_ps", 4.0, 0.01);

    // print no error figure for a missing last window
    write_wave(wave, make_signals({20.0, 4.0, missing_edge}), 8.5 * ns, 1 * ps);
    run = run_program(setup, "injected_error", args);
    cases.check_absent("missing last window has no last error", run, "last_error_ps");
    cases.check_figure("first error before a missing last window", run, "first_error_ps", 20.0, 0.01);

    // read the wide flag after each window, and list it
    std::vector<Logic> flagged = make_signals({20.0, 12.5, -3.25});
    Logic wide{"v(xdut.wide)", {1 * ns + 140 * ps, 6 * ns + 140 * ps}, {3.5 * ns + 140 * ps}};
    flagged.push_back(wide);
    write_wave(wave, flagged, 8.5 * ns, 1 * ps);
    run = run_program(setup, "injected_error", with(args, "--wide", "v(xdut.wide)"));
    cases.check_figure("two wide windows", run, "wide_cycles", 2, 0);
    lines = read_lines(list);
    cases.check("list carries the flag", lines.size() == 4 && lines[0] == "cycle time_ns error_ps wide"
                && lines[1] == "1 1 20 1" && lines[2] == "2 3.5 12.5 0" && lines[3] == "3 6 -3.25 1",
                lines.size() == 4 ? lines[1] + " | " + lines[2] + " | " + lines[3] : "");

    // sample the flag later, where the first window's flag has fallen
    run = run_program(setup, "injected_error", with(with(args, "--wide", "v(xdut.wide)"), "--wide-delay", "2.6e-9"));
    cases.check_figure("later sample sees one flag", run, "wide_cycles", 1, 0);
    cases.check_figure("window whose flag is past the end dropped", run, "cycles", 2, 0);
    cases.check_fails("missing flag column fails",
                      run_program(setup, "injected_error", with(args, "--wide", "v(wide)")), "no column 'v(wide)'");

    // fail without a complete window
    write_wave(wave, {Logic{"v(xdut.sel_pd)", {1 * ns}, {}}, Logic{"v(xdut.inj_edge)", {1.1 * ns}, {}},
                      Logic{"v(xdut.nat_edge)", {1.2 * ns}, {}}},
               2 * ns, 1 * ps);
    cases.check_fails("no complete window fails", run_program(setup, "injected_error", args), "no complete window");

    // fail on a missing column and on bad files
    write_wave(wave, make_signals({20.0, 10.0}), 6 * ns, 1 * ps);
    cases.check_fails("missing column fails", run_program(setup, "injected_error", with(args, "--nat", "v(nat_edge)")),
                      "no column 'v(nat_edge)'");
    check_bad_waves(cases, setup, "injected_error",
                    {"--wave", "", "--inj", "a", "--nat", "b", "--window", "c", "--threshold", "0.35"});

    return cases.finish();
}
