// Injection shift tests
#include <cmath>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "test_support.hpp"

using namespace test;

namespace {

const double period = 156 * ps;
const double replaced = 0.26 * ns;
const double stop = 1.2 * ns;

// One injected run: its error, the stretch of the half period after it, and the
// shift of its first period and of every later one
struct Injection {
    double error_ps;
    double stretch_ps;
    double shift_ps;
    double first_shift_ps;
};

// Ring edges at the injection stage: free-running before the replaced fall, then moved
Logic ring(const Injection& injection)
{
    Logic inject{"v(xring.inject)", {}, {}};
    double injected = replaced - injection.error_ps * ps;
    for (int n = -1; n >= -2; --n) {
        inject.falls.push_back(replaced + n * period);
        inject.rises.push_back(replaced + n * period + period / 2);
    }
    inject.falls.push_back(injected);
    inject.rises.push_back(injected + period / 2 + injection.stretch_ps * ps);
    for (int n = 1; n <= 5; ++n) {
        double fall = injected + n * period + (n == 1 ? injection.first_shift_ps : injection.shift_ps) * ps;
        inject.falls.push_back(fall);
        inject.rises.push_back(fall + period / 2);
    }
    return inject;
}

std::string write_run(const Setup& setup, const std::string& name, const Injection& injection)
{
    write_wave(setup.work + "/" + name, {ring(injection)}, stop, 1 * ps);
    return name;
}

// A sweep whose transfer is 0.1, 0.3, 0.5, 0.9 and 0.8 from the late end to the early one
std::vector<Injection> sweep()
{
    return {{-22, 4.0, 6.0, 6.0}, {-12, 3.0, 5.0, 5.0}, {-4, 1.5, 2.6, 2.6},
            {2, -0.5, -0.4, -0.1}, {12, -3.0, -9.4, -9.4}, {22, -6.0, -17.4, -17.4}};
}

// A sweep whose transfer is 0.8, 0.6, 0.5, 0.3 and 0.1, its largest at the late end
std::vector<Injection> mirrored()
{
    return {{-22, 4.0, 10.2, 10.2}, {-12, 3.0, 2.2, 2.2}, {-4, 1.5, -2.6, -2.6},
            {2, -0.5, -5.6, -5.6}, {12, -3.0, -8.6, -8.6}, {22, -6.0, -9.6, -9.6}};
}

// Write every run and the list, in the order given, held where asked
std::string write_runs(const Setup& setup, const std::vector<Injection>& runs, const std::string& list_name,
                       int held_index = -1)
{
    std::string text = "wave held\n";
    for (std::size_t i = 0; i < runs.size(); ++i)
        text += write_run(setup, list_name + "_" + std::to_string(i) + ".txt", runs[i]) + " "
                + (static_cast<int>(i) == held_index ? "1" : "0") + "\n";
    write_text(setup.work + "/" + list_name + ".txt", text);
    return setup.work + "/" + list_name + ".txt";
}

// Rows of the written table as numbers, after its header
std::vector<std::vector<double>> read_rows(const std::string& path, std::string& header)
{
    std::ifstream input(path);
    std::getline(input, header);
    std::vector<std::vector<double>> rows;
    std::string line;
    while (std::getline(input, line)) {
        std::istringstream fields(line);
        std::vector<double> row;
        double value;
        while (fields >> value)
            row.push_back(value);
        rows.push_back(row);
    }
    return rows;
}

bool row_is(const std::vector<double>& row, const std::vector<double>& expected)
{
    if (row.size() != expected.size())
        return false;
    for (std::size_t i = 0; i < row.size(); ++i)
        if (std::fabs(row[i] - expected[i]) > (i < 4 ? 0.005 * ps : 0))
            return false;
    return true;
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;
    std::string natural = setup.work + "/" + write_run(setup, "natural.txt", {0, 0, 0, 0});
    std::string table = setup.work + "/table.txt";
    std::vector<std::string> args{"--wave", natural, "--runs", "", "--node", "v(xring.inject)", "--threshold", "0.35",
                                  "--from", "0.2e-9", "--edge", "2", "--span", "20e-12", "--table", table};

    // recover the sweep, listed out of order with one run held
    std::vector<Injection> runs = sweep();
    std::vector<Injection> shuffled{runs[3], runs[0], runs[5], runs[1], runs[4], runs[2]};
    Run run = run_program(setup, "injection_shift", with(args, "--runs", write_runs(setup, shuffled, "sweep", 2)));
    cases.check_figure("every run counted", run, "points", 6, 0);
    cases.check_figure("held run counted", run, "held_points", 1, 0);
    cases.check_figure("latest injected edge, negative error", run, "error_low_ps", -22, 0.01);
    cases.check_figure("earliest injected edge, positive error", run, "error_high_ps", 22, 0.01);
    cases.check_figure("stretch at zero error, interpolated", run, "stretch_ps", 1.5 - 2.0 * 4 / 6, 0.01);
    cases.check_figure("transfer on the segment holding zero", run, "transfer", 0.5, 0.005);
    cases.check_figure("segment holding zero", run, "zero_segment_ps", 6, 0.01);
    cases.check_figure("largest transfer at the early end", run, "transfer_max", 0.9, 0.005);
    cases.check_figure("largest transfer placed", run, "transfer_max_at_ps", 7, 0.01);
    cases.check_figure("smallest transfer", run, "transfer_min", 0.1, 0.005);
    cases.check_figure("every run reaches its third period", run, "settle_points", 6, 0);
    cases.check_figure("settled from the second period to the third", run, "settle_ps", 0, 0.001);
    std::string header;
    std::vector<std::vector<double>> rows = read_rows(table, header);
    cases.check("table header", header == "error_s shift_s stretch_s settle_s held", header);
    cases.check("table sorted by error with the held flag", rows.size() == 6
                && row_is(rows[0], {-22 * ps, 6.0 * ps, 4.0 * ps, 0, 0}) && row_is(rows[2], {-4 * ps, 2.6 * ps, 1.5 * ps, 0, 0})
                && row_is(rows[3], {2 * ps, -0.4 * ps, -0.5 * ps, 0, 0}) && row_is(rows[5], {22 * ps, -17.4 * ps, -6.0 * ps, 0, 1}),
                std::to_string(rows.size()) + " rows");

    // the mirrored sweep puts its largest transfer at the late end
    run = run_program(setup, "injection_shift", with(args, "--runs", write_runs(setup, mirrored(), "mirrored")));
    cases.check_figure("largest transfer at the late end", run, "transfer_max", 0.8, 0.005);
    cases.check_figure("late largest transfer placed", run, "transfer_max_at_ps", -17, 0.01);
    cases.check_figure("mirrored transfer at zero", run, "transfer", 0.5, 0.005);
    cases.check_figure("mirrored smallest transfer", run, "transfer_min", 0.1, 0.005);

    // a segment counts while it reaches into the span
    run = run_program(setup, "injection_shift", with(with(args, "--runs", setup.work + "/mirrored.txt"), "--span", "15e-12"));
    cases.check_figure("outer segment reaching into the span", run, "transfer_max", 0.8, 0.005);
    run = run_program(setup, "injection_shift", with(with(args, "--runs", setup.work + "/mirrored.txt"), "--span", "11e-12"));
    cases.check_figure("outer segment outside the span", run, "transfer_max", 0.6, 0.005);
    run = run_program(setup, "injection_shift", with(with(args, "--runs", setup.work + "/sweep.txt"), "--span", "3e-12"));
    cases.check_figure("inner segments only", run, "transfer_max", 0.9, 0.005);
    cases.check_figure("inner smallest", run, "transfer_min", 0.5, 0.005);

    // the first period is read with --edge 1 and compared with the second, and later ones all agree
    run = run_program(setup, "injection_shift", with(with(args, "--runs", setup.work + "/sweep.txt"), "--edge", "1"));
    cases.check_figure("transfer from the first period", run, "transfer", (2.6 + 0.1) / 6, 0.005);
    cases.check_figure("first period not settled", run, "settle_ps", 0.3, 0.01);
    run = run_program(setup, "injection_shift", with(with(args, "--runs", setup.work + "/sweep.txt"), "--edge", "4"));
    cases.check_figure("fourth period as the second", run, "transfer", 0.5, 0.005);
    cases.check_figure("fourth period settled", run, "settle_ps", 0, 0.01);

    // runs that end before the period after the edge give no settling
    run = run_program(setup, "injection_shift", with(with(args, "--runs", setup.work + "/sweep.txt"), "--edge", "5"));
    cases.check_figure("no run reaches the sixth period", run, "settle_points", 0, 0);
    cases.check_absent("no settling without the next period", run, "settle_ps");
    cases.check_figure("fifth period as the second", run, "transfer", 0.5, 0.005);

    // fail on runs that cannot be read as a sweep
    cases.check_fails("run shorter than the edge fails",
                      run_program(setup, "injection_shift", with(with(args, "--runs", setup.work + "/sweep.txt"), "--edge", "6")),
                      "the run ends before 6 periods");
    cases.check_fails("span beyond the sweep fails",
                      run_program(setup, "injection_shift", with(with(args, "--runs", setup.work + "/sweep.txt"), "--span", "25e-12")),
                      "short of 25 ps each way");
    std::vector<Injection> late_only{runs[0], runs[1], runs[2]};
    cases.check_fails("sweep on one side of zero fails",
                      run_program(setup, "injection_shift", with(with(args, "--runs", write_runs(setup, late_only, "late")), "--span", "1e-12")),
                      "short of 1 ps each way");
    std::vector<Injection> repeated{runs[0], runs[2], runs[2], runs[5]};
    cases.check_fails("two runs at one error fail",
                      run_program(setup, "injection_shift", with(args, "--runs", write_runs(setup, repeated, "repeated"))),
                      "gave the same error");
    cases.check_fails("two runs are too few",
                      run_program(setup, "injection_shift", with(args, "--runs", write_runs(setup, {runs[0], runs[5]}, "two"))),
                      "only 2 runs");
    write_text(setup.work + "/missing_wave.txt", "wave held\nsweep_0.txt 0\nno_such_run.txt 0\nsweep_2.txt 0\n");
    cases.check_fails("missing run wave fails",
                      run_program(setup, "injection_shift", with(args, "--runs", setup.work + "/missing_wave.txt")),
                      "no_such_run.txt: cannot open");
    cases.check_fails("garbled run list fails",
                      run_program(setup, "injection_shift", with(args, "--runs", setup.cases + "/injection_runs_garbled.txt")),
                      "line 3: held flag 'yes' is not 0 or 1");
    cases.check_fails("missing run list fails",
                      run_program(setup, "injection_shift", with(args, "--runs", setup.work + "/none.txt")), "cannot open");
    cases.check_fails("missing node column fails",
                      run_program(setup, "injection_shift", with(with(args, "--runs", setup.work + "/sweep.txt"), "--node", "v(inject)")),
                      "no column 'v(inject)'");
    cases.check_fails("no replaced edge after the start fails",
                      run_program(setup, "injection_shift", with(with(args, "--runs", setup.work + "/sweep.txt"), "--from", "2e-9")),
                      "no falling edge after 2e-09");
    check_bad_waves(cases, setup, "injection_shift",
                    {"--wave", "", "--runs", setup.work + "/sweep.txt", "--node", "a", "--threshold", "0.35", "--from", "0",
                     "--edge", "2", "--span", "20e-12"});

    return cases.finish();
}
