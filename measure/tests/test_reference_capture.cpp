// Reference capture tests
#include <string>
#include <vector>

#include "test_support.hpp"

using namespace test;

namespace {

const double reference_period = 2.5 * ns;
const double enable_width = 100 * ps;

// One enable pulse a reference period; REF rises at the given offset from each opening
std::vector<Logic> make_signals(const std::vector<double>& offsets_ps)
{
    Logic enable{"v(xtop.xring.sel_ref)", {}, {}};
    Logic reference{"v(xtop.xring.ref_in)", {}, {}};
    for (std::size_t k = 0; k < offsets_ps.size(); ++k) {
        double open = 1 * ns + k * reference_period;
        enable.rises.push_back(open);
        enable.falls.push_back(open + enable_width);
        double rise = open + offsets_ps[k] * ps;
        reference.rises.push_back(rise);
        reference.falls.push_back(rise + reference_period / 2);
    }
    return {enable, reference};
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;
    std::string wave = setup.work + "/wave.txt";
    std::string list = setup.work + "/windows.txt";
    std::vector<std::string> args{"--wave", wave, "--ref", "v(xtop.xring.ref_in)", "--enable", "v(xtop.xring.sel_ref)",
                                  "--threshold", "0.35", "--list", list};

    // REF inside, trailing the window and leading its opening, in both orders
    write_wave(wave, make_signals({40, 160, -30, 60}), 11.5 * ns, 1 * ps);
    Run run = run_program(setup, "reference_capture", args);
    cases.check_figure("four windows", run, "windows", 4, 0);
    cases.check_figure("first window inside", run, "first_inside", 1, 0);
    cases.check_figure("two inside", run, "inside_windows", 2, 0);
    cases.check_figure("one trailing", run, "trailing_windows", 1, 0);
    cases.check_figure("one leading", run, "leading_windows", 1, 0);
    std::vector<std::string> lines = read_lines(list);
    cases.check("list has a header and four rows", lines.size() == 5 && lines[0] == "window open_ns close_ns place ref_ns",
                std::to_string(lines.size()) + " lines");
    cases.check("trailing window listed without REF", lines.size() == 5 && lines[2] == "2 3.5 3.6 trails none",
                lines.size() == 5 ? lines[2] : "");
    cases.check("leading window listed with REF's rise", lines.size() == 5 && lines[3] == "3 6 6.1 leads 5.97",
                lines.size() == 5 ? lines[3] : "");

    write_wave(wave, make_signals({160, -30, 40}), 9 * ns, 1 * ps);
    run = run_program(setup, "reference_capture", args);
    cases.check_figure("trailing first window is no capture", run, "first_inside", 0, 0);
    cases.check_figure("one inside after it", run, "inside_windows", 1, 0);

    // a REF edge just after the close trails, and one just after the opening is inside
    write_wave(wave, make_signals({104, 4}), 6 * ns, 1 * ps);
    run = run_program(setup, "reference_capture", args);
    cases.check_figure("edge after the close trails", run, "first_inside", 0, 0);
    cases.check_figure("edge after the opening inside", run, "inside_windows", 1, 0);

    // skip windows before the start time
    write_wave(wave, make_signals({160, 40, 40}), 9 * ns, 1 * ps);
    run = run_program(setup, "reference_capture", with(args, "--from", "2e-9"));
    cases.check_figure("windows after the start", run, "windows", 2, 0);
    cases.check_figure("first window after the start inside", run, "first_inside", 1, 0);
    cases.check_fails("no window after the start fails",
                      run_program(setup, "reference_capture", with(args, "--from", "20e-9")), "no complete reference enable");

    // fail on a missing column and on bad files
    cases.check_fails("missing column fails",
                      run_program(setup, "reference_capture", with(args, "--enable", "v(sel_ref)")),
                      "no column 'v(sel_ref)'");
    check_bad_waves(cases, setup, "reference_capture",
                    {"--wave", "", "--ref", "a", "--enable", "b", "--threshold", "0.35"});

    return cases.finish();
}
