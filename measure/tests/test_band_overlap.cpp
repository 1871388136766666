// Band overlap tests
#include <string>
#include <vector>

#include "test_support.hpp"

using namespace test;

namespace {

struct Band {
    int number;
    double low_ghz;
    double high_ghz;
};

// Four rows a band, linear from vref_lo to vref_hi, written in the given band order
std::string write_bands(const Setup& setup, const std::vector<Band>& bands)
{
    std::vector<std::vector<double>> rows;
    for (const Band& band : bands)
        for (int step = 0; step < 4; ++step) {
            double fraction = step / 3.0;
            rows.push_back({double(band.number), 0.2 + 0.3 * fraction,
                            band.low_ghz + (band.high_ghz - band.low_ghz) * fraction});
        }
    std::string path = setup.work + "/bands.txt";
    write_table(path, {"band", "vctrl_v", "freq_ghz"}, rows);
    return path;
}

Run run_bands(const Setup& setup, const std::vector<Band>& bands)
{
    return run_program(setup, "band_overlap", {"--table", write_bands(setup, bands)});
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;

    // take the least overlap over the narrower band, rows out of band order
    Run run = run_bands(setup, {{2, 5.10, 5.40}, {0, 4.60, 4.90}, {1, 4.80, 5.16}});
    cases.check_figure("lowest frequency", run, "f_low_ghz", 4.60, 1e-6);
    cases.check_figure("highest frequency", run, "f_high_ghz", 5.40, 1e-6);
    cases.check_figure("least overlap, upper pair", run, "overlap_min_pct", 20.0, 1e-4);
    cases.check("band detail line", run.out.find("# band 1: 4.8 to 5.16 GHz, tuning 7.5 % of its lowest, gain 1.2 GHz/V")
                                        != std::string::npos,
                run.out);

    // give the smaller overlap to the lower pair
    run = run_bands(setup, {{0, 4.60, 4.90}, {1, 4.84, 5.20}, {2, 5.08, 5.40}});
    cases.check_figure("least overlap, lower pair", run, "overlap_min_pct", 20.0, 1e-4);

    // report a gap as a negative overlap
    run = run_bands(setup, {{0, 4.60, 4.90}, {1, 4.95, 5.31}, {2, 5.10, 5.40}});
    cases.check_figure("gap is negative", run, "overlap_min_pct", -50.0 / 3, 1e-4);

    // fail on bands out of order, a missing band or a single band
    cases.check_fails("slower upper band fails", run_bands(setup, {{0, 4.60, 4.90}, {1, 4.50, 4.85}}),
                      "band 1 is not faster than band 0");
    cases.check_fails("missing band fails", run_bands(setup, {{0, 4.60, 4.90}, {2, 4.80, 5.10}}), "band 1 is missing");
    cases.check_fails("single band fails", run_bands(setup, {{0, 4.60, 4.90}}), "fewer than 2 bands");

    // fail on a missing column, a missing file and a garbled file
    write_text(setup.work + "/no_vctrl.txt", "band vctrl freq_ghz\n0 0.2 4.6\n0 0.5 4.9\n");
    cases.check_fails("missing column fails",
                      run_program(setup, "band_overlap", {"--table", setup.work + "/no_vctrl.txt"}),
                      "no column 'vctrl_v'");
    cases.check_fails("missing file fails", run_program(setup, "band_overlap", {"--table", setup.work + "/none.txt"}),
                      "cannot open");
    cases.check_fails("garbled file fails",
                      run_program(setup, "band_overlap", {"--table", setup.cases + "/band_not_number.txt"}),
                      "line 4: '4.8O' is not a number");

    return cases.finish();
}
