// Supply power tests
#include <algorithm>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

#include "test_support.hpp"

using namespace test;

namespace {

std::string write_current(const Setup& setup, const std::function<double(double)>& current)
{
    std::vector<std::vector<double>> rows;
    for (int i = 0; i <= 1000; ++i) {
        double t = i * 10 * ps;
        rows.push_back({t, 0.3, current(t)});
    }
    std::string path = setup.work + "/wave.txt";
    write_table(path, {"time", "v(xdut.vctrl)", "i(vdd)"}, rows);
    return path;
}

std::string text(double value)
{
    char field[32];
    std::snprintf(field, sizeof field, "%.12g", value);
    return field;
}

// Supply current drawn, negative as ngspice gives it: 0 at 3 ns, 1 mA from 3.1 to 3.9 ns, 0 at 4 ns
double pulse(double t)
{
    double rise = (t - 3.0 * ns) / (0.1 * ns);
    double fall = (4.0 * ns - t) / (0.1 * ns);
    return -1e-3 * std::max(0.0, std::min({1.0, rise, fall}));
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;
    std::vector<std::string> args{"--wave", "", "--current", "i(vdd)", "--vdd", "0.7", "--from", "", "--to", ""};

    // average a current ramp between off-grid limits
    std::string wave = write_current(setup, [](double t) { return -(100e-6 + 50e-6 * t / (10 * ns)); });
    double from = 2.005 * ns;
    double to = 6.0033 * ns;
    double expected_mw = 0.7 * (100e-6 + 50e-6 * (from + to) / 2 / (10 * ns)) * 1e3;
    Run run = run_program(setup, "power",
                          with(with(with(args, "--wave", wave), "--from", text(from)), "--to",
                               text(to)));
    cases.check_figure("ramp power is positive for a drawn current", run, "power_mw", expected_mw, 1e-6);

    // average a current pulse only inside the interval
    wave = write_current(setup, pulse);
    args = with(args, "--wave", wave);
    run = run_program(setup, "power", with(with(args, "--from", "2.5e-9"), "--to", "4.5e-9"));
    cases.check_figure("pulse inside interval", run, "power_mw", 0.7 * 0.45, 1e-6);
    run = run_program(setup, "power", with(with(args, "--from", "3.5e-9"), "--to", "3.9e-9"));
    cases.check_figure("interval inside pulse", run, "power_mw", 0.7 * 1.0, 1e-6);
    run = run_program(setup, "power", with(with(args, "--from", "5e-9"), "--to", "8e-9"));
    cases.check_figure("pulse outside interval", run, "power_mw", 0, 1e-9);

    // fail on an interval outside the run or backwards
    cases.check_fails("interval past the end fails",
                      run_program(setup, "power", with(with(args, "--from", "5e-9"), "--to", "11e-9")), "not inside");
    cases.check_fails("interval before the start fails",
                      run_program(setup, "power", with(with(args, "--from", "-1e-9"), "--to", "1e-9")), "not inside");
    cases.check_fails("backward interval fails",
                      run_program(setup, "power", with(with(args, "--from", "4e-9"), "--to", "2e-9")),
                      "--to must be later");

    // fail on a missing column and bad files
    args = with(with(args, "--from", "0"), "--to", "2e-12");
    cases.check_fails("missing column fails", run_program(setup, "power", with(args, "--current", "i(vvdd)")),
                      "no column 'i(vvdd)'");
    check_bad_waves(cases, setup, "power", with(args, "--current", "a"));

    return cases.finish();
}
