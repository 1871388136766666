// Replica offset tests
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "test_support.hpp"

using namespace test;

namespace {

// Rising edges of inj_edge one period apart from 20 ps, the natural edge trailing each by its
// offset; a negative offset puts the natural edge first
std::string write_band(const Setup& setup, const std::string& name, double period_ps,
                       const std::vector<double>& offsets_ps, double stop_ns = 1.0)
{
    Logic injected{"v(inj_edge)", {}, {}};
    Logic natural{"v(nat_edge)", {}, {}};
    for (std::size_t k = 0; k < offsets_ps.size(); ++k) {
        double rise = 20 * ps + k * period_ps * ps;
        injected.rises.push_back(rise);
        injected.falls.push_back(rise + period_ps / 2 * ps);
        natural.rises.push_back(rise + offsets_ps[k] * ps);
        natural.falls.push_back(rise + offsets_ps[k] * ps + period_ps / 2 * ps);
    }
    write_wave(setup.work + "/" + name, {injected, natural}, stop_ns * ns, 0.5 * ps);
    return name;
}

std::string write_list(const Setup& setup, const std::string& name, const std::vector<std::string>& rows)
{
    std::string text = "band wave\n";
    for (const std::string& row : rows)
        text += row + "\n";
    write_text(setup.work + "/" + name, text);
    return setup.work + "/" + name;
}

Run offset(const Setup& setup, const std::string& list)
{
    return run_program(setup, "replica_offset",
                       {"--runs", list, "--inj", "v(inj_edge)", "--nat", "v(nat_edge)", "--threshold", "0.35"});
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;

    // take each band's last edge, after a start-up edge further apart
    write_band(setup, "slow.txt", 280, {4.0, 2.0, 1.5});
    write_band(setup, "lock.txt", 156, {3.0, -0.2, -0.4, -0.4, -0.4});
    write_band(setup, "fast.txt", 110, {2.5, 0.9, 0.9, 0.9, 0.9, 0.9});
    Run run = offset(setup, write_list(setup, "first_worst.txt", {"0 slow.txt", "10 lock.txt", "15 fast.txt"}));
    cases.check_figure("largest offset, natural edge late", run, "replica_offset_s", 1.5e-12, 0.005e-12);
    cases.check_figure("band of the largest", run, "replica_offset_band", 0, 0);
    cases.check("each band reported", run.out.find("# band 10: -0.4 ps") != std::string::npos
                && run.out.find("# band 15: 0.9 ps") != std::string::npos, run.out);

    // the largest last, with the natural edge early, keeps its sign
    write_band(setup, "slow_small.txt", 280, {4.0, 0.4, 0.4});
    write_band(setup, "fast_early.txt", 110, {2.5, -1.6, -1.6, -1.6, -1.6, -1.6});
    run = offset(setup, write_list(setup, "last_worst.txt", {"0 slow_small.txt", "10 lock.txt", "15 fast_early.txt"}));
    cases.check_figure("largest offset, natural edge early", run, "replica_offset_s", -1.6e-12, 0.005e-12);
    cases.check_figure("band of the last largest", run, "replica_offset_band", 15, 0);

    // an injected rise whose natural rise is cut off by the end falls back to the one before
    write_band(setup, "cut.txt", 156, {3.0, 0.7, 0.7, 30.0}, 0.5);
    run = offset(setup, write_list(setup, "cut_list.txt", {"10 cut.txt"}));
    cases.check_figure("cut-off pair skipped", run, "replica_offset_s", 0.7e-12, 0.005e-12);

    // fail on too short a run, a missing or garbled input
    write_band(setup, "short.txt", 280, {4.0, 2.0});
    cases.check_fails("run without a third rise fails", offset(setup, write_list(setup, "short_list.txt", {"10 lock.txt", "0 short.txt"})),
                      "the run must reach its third");
    cases.check_fails("missing wave fails", offset(setup, write_list(setup, "missing.txt", {"0 slow.txt", "15 none.txt"})),
                      "none.txt: cannot open");
    cases.check_fails("garbled list fails", offset(setup, setup.cases + "/replica_runs_garbled.txt"), "line 3: '1O' is not a number");
    cases.check_fails("missing list fails", offset(setup, setup.work + "/none_list.txt"), "cannot open");
    cases.check_fails("missing column fails",
                      run_program(setup, "replica_offset", {"--runs", setup.work + "/first_worst.txt", "--inj", "v(inj_edge)",
                                                           "--nat", "v(natural)", "--threshold", "0.35"}),
                      "no column 'v(natural)'");
    std::ifstream bad_case(setup.cases + "/wave_not_number.txt");
    std::ostringstream bad_text;
    bad_text << bad_case.rdbuf();
    write_text(setup.work + "/wave_not_number.txt", bad_text.str());
    cases.check_fails("bad wave fails",
                      run_program(setup, "replica_offset", {"--runs", write_list(setup, "bad.txt", {"0 wave_not_number.txt"}),
                                                           "--inj", "a", "--nat", "b", "--threshold", "0.35"}),
                      "'0.7v' is not a number");

    return cases.finish();
}
