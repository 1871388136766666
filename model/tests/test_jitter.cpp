// Jitter estimate tests
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "model_cases.hpp"
#include "test_support.hpp"

using namespace test;

namespace {

const double pi = 3.141592653589793;
const double reference_hz = 400e6;
const double output_hz = 6.4e9;
const int n = 16;

std::string write_spectrum(const Setup& setup, const std::string& name, const std::string& rows)
{
    std::string path = setup.work + "/" + name;
    write_text(path, "freq_hz dbc_per_hz\n" + rows);
    return path;
}

// Known loop with white ring timing noise (-90 dBc/Hz at 1 MHz, -20 dB a decade) or a silent
// ring, and flat pump noise
std::string loop_file(const Setup& setup, const std::string& name, const KnownLoop& loop, bool silent_ring,
                      double pump_density)
{
    std::string text = drop_lines(drop_lines(known_parameters(loop), "ring_noise"), "pump_noise");
    char line[80];
    for (double frequency : {1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8, 3e8, 1e9}) {
        double level = silent_ring ? -250 : -90 - 20 * std::log10(frequency / 1e6);
        std::snprintf(line, sizeof line, "ring_noise %.0e %.2f\npump_noise %.0e %.3e\n", frequency, level, frequency,
                      pump_density);
        text += line;
    }
    std::string path = setup.work + "/" + name;
    write_text(path, text);
    return path;
}

// Rows of the phase-noise table by frequency
std::map<double, std::vector<double>> read_rows(const std::string& path)
{
    std::map<double, std::vector<double>> rows;
    std::ifstream input(path);
    std::string line;
    std::getline(input, line);
    while (std::getline(input, line)) {
        std::istringstream fields(line);
        double frequency;
        std::vector<double> values;
        double value;
        fields >> frequency;
        while (fields >> value)
            values.push_back(value);
        rows[frequency] = values;
    }
    return rows;
}

// Row nearest a frequency, and its frequency
std::vector<double> row_near(const std::map<double, std::vector<double>>& rows, double frequency, double& found)
{
    double best = 1e300;
    std::vector<double> values;
    for (const auto& [f, row] : rows)
        if (std::fabs(std::log(f / frequency)) < best) {
            best = std::fabs(std::log(f / frequency));
            values = row;
            found = f;
        }
    return values;
}

// Loop transfer G / (1 - (1 - G) z^-1) squared, with z one reference period
double loop_power(double gain, double f)
{
    double angle = 2 * pi * f / reference_hz;
    double real = 1 - (1 - gain) * std::cos(angle), imaginary = (1 - gain) * std::sin(angle);
    return gain * gain / (real * real + imaginary * imaginary);
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;

    // flat -100 dBc/Hz over 10 kHz to 200 MHz: sqrt(2e-10 * 199.99 MHz) rad at 6.4 GHz
    std::string flat = write_spectrum(setup, "flat.txt", "1e3 -100\n1e10 -100\n");
    Run run = run_program(setup, "jitter", {"--spectrum", flat, "--output-hz", "6.4e9"});
    double expected = std::sqrt(2e-10 * (200e6 - 10e3)) / (2 * pi * output_hz) * 1e12;
    cases.check_figure("flat spectrum integrates to its area", run, "jitter_ps", expected, 0.002 * expected);

    // -20 dB a decade through -100 dBc/Hz at 1 MHz: 2e2 (1/10 kHz - 1/200 MHz) rad^2
    std::string falling = write_spectrum(setup, "falling.txt", "1e3 -40\n1e6 -100\n1e10 -180\n");
    run = run_program(setup, "jitter", {"--spectrum", falling, "--output-hz", "6.4e9"});
    expected = std::sqrt(2e2 * (1 / 10e3 - 1 / 200e6)) / (2 * pi * output_hz) * 1e12;
    cases.check_figure("1/f^2 spectrum integrates to its area", run, "jitter_ps", expected, 0.002 * expected);

    // the band limits count: a quarter of the flat band is half the jitter
    run = run_program(setup, "jitter", {"--spectrum", flat, "--output-hz", "6.4e9", "--to-hz", "50.0025e6"});
    expected = std::sqrt(2e-10 * (50.0025e6 - 10e3)) / (2 * pi * output_hz) * 1e12;
    cases.check_figure("a quarter of the flat band", run, "jitter_ps", expected, 0.002 * expected);

    // pump noise alone: at low offsets a period's charge noise times 15/2 ring periods of its effect, whatever G
    KnownLoop loop;
    double pump_density = 1e-23;
    double pump_current = loop.pump_gain_v_per_s * 2.5e-12;
    double reference_period = 1 / reference_hz;
    double low_density = std::pow((n - 1) / 2.0 * reference_period / (n * pump_current), 2) * pump_density / 2;
    double low_dbc = 10 * std::log10(std::pow(2 * pi * output_hz, 2) * low_density);
    std::string pump_only = loop_file(setup, "pump_only.txt", loop, true, pump_density);
    std::map<double, std::map<double, std::vector<double>>> by_gain;
    for (double gain : {0.14, 0.07}) {
        std::string table = setup.work + (gain > 0.1 ? "/pump_table_14.txt" : "/pump_table_07.txt");
        std::string label = gain > 0.1 ? " at G 0.14" : " at G 0.07";
        run = run_program(setup, "jitter", {"--params", pump_only, "--gain", std::to_string(gain), "--ref-hz", "400e6",
                                            "--table", table});
        cases.check("pump alone sets the total" + label,
                    run.status == 0 && run.figures.count("jitter_ps") && run.figures.count("jitter_pump_ps")
                        && std::fabs(run.figures["jitter_ps"] - run.figures["jitter_pump_ps"]) < 1e-3,
                    run.out + run.err);
        by_gain[gain] = read_rows(table);
        double found = 0;
        std::vector<double> row = row_near(by_gain[gain], 10e3, found);
        char detail[120];
        std::snprintf(detail, sizeof detail, "%.2f dBc/Hz, expected %.2f", row.size() == 5 ? row[3] : 0.0, low_dbc);
        cases.check("pump share at 10 kHz" + label, row.size() == 5 && std::fabs(row[3] - low_dbc) < 0.05, detail);
    }

    // above the loop's corner the pump share follows G / (1 - (1 - G) z^-1)
    for (double f : {20e6, 100e6, 160e6}) {
        double found = 0, found_too = 0;
        std::vector<double> high = row_near(by_gain[0.14], f, found);
        std::vector<double> low = row_near(by_gain[0.07], f, found_too);
        double expected_db = 10 * std::log10(loop_power(0.14, found) / loop_power(0.07, found));
        char detail[120];
        std::snprintf(detail, sizeof detail, "%.3f dB between the gains, expected %.3f",
                      high.size() == 5 && low.size() == 5 ? high[3] - low[3] : 0.0, expected_db);
        cases.check("pump share against G near " + std::to_string(static_cast<int>(f / 1e6)) + " MHz",
                    high.size() == 5 && low.size() == 5 && std::fabs(high[3] - low[3] - expected_db) < 0.05, detail);
    }

    // white ring noise alone: (N^2 - 1) / 12 N of the period variance over a reference period at low offsets
    {
        std::string ring_white = loop_file(setup, "ring_white.txt", loop, false, 1e-40);
        std::string table = setup.work + "/ring_white_table.txt";
        run = run_program(setup, "jitter", {"--params", ring_white, "--gain", "0.14", "--ref-hz", "400e6", "--table", table});
        double rate = 2e-9 * 1e12 / (output_hz * output_hz);
        double ring_period = 1 / reference_hz / n;
        double density = (1 / reference_hz) * rate * ring_period / 2 * (n * n - 1) / (12.0 * n);
        double expected_dbc = 10 * std::log10(std::pow(2 * pi * output_hz, 2) * density);
        double found = 0;
        std::vector<double> row = row_near(read_rows(table), 10e3, found);
        char detail[120];
        std::snprintf(detail, sizeof detail, "%.2f dBc/Hz, expected %.2f", row.size() == 5 ? row[1] : 0.0, expected_dbc);
        cases.check("white ring noise reset at each injection", run.status == 0 && row.size() == 5
                                                                    && std::fabs(row[1] - expected_dbc) < 0.05, detail);
        cases.check("free-running ring passes through", row.size() == 5 && std::fabs(row[0] - (-90 + 40)) < 0.05,
                    row.size() == 5 ? std::to_string(row[0]) : run.err);
        cases.check("the estimate says how it was made", run.out.find("BSIM-CMG's default flicker") != std::string::npos,
                    run.out);
    }

    // missing and garbled input must fail
    std::string good = loop_file(setup, "good.txt", loop, false, 1e-23);
    std::vector<std::string> loop_args{"--params", good, "--gain", "0.14", "--ref-hz", "400e6"};
    cases.check_fails("missing parameter file fails",
                      run_program(setup, "jitter", with(loop_args, "--params", setup.work + "/none.txt")), "cannot open");
    std::string text = known_parameters(loop);
    write_text(setup.work + "/garbled.txt", replace_line(text, "pump_noise 1e+04", "pump_noise 1e+04 lots"));
    cases.check_fails("garbled pump noise fails",
                      run_program(setup, "jitter", with(loop_args, "--params", setup.work + "/garbled.txt")),
                      "is not a number");
    write_text(setup.work + "/no_ring.txt", drop_lines(text, "ring_noise"));
    cases.check_fails("missing ring noise fails",
                      run_program(setup, "jitter", with(loop_args, "--params", setup.work + "/no_ring.txt")),
                      "no table 'ring_noise'");
    cases.check_fails("gain of 2 fails", run_program(setup, "jitter", with(loop_args, "--gain", "2")),
                      "loop gain must lie between 0 and 2");
    cases.check_fails("missing gain fails", run_program(setup, "jitter", {"--params", good, "--ref-hz", "400e6"}),
                      "option --gain is required");
    cases.check_fails("band past half the reference fails",
                      run_program(setup, "jitter", with(loop_args, "--to-hz", "250e6")), "half the reference");
    std::string bad = write_spectrum(setup, "bad.txt", "1e3 -100\n1e2 -100\n");
    cases.check_fails("spectrum with falling frequencies fails",
                      run_program(setup, "jitter", {"--spectrum", bad, "--output-hz", "6.4e9"}), "rising");
    std::string short_row = write_spectrum(setup, "short.txt", "1e3 -100\n1e9\n");
    cases.check_fails("spectrum with a short row fails",
                      run_program(setup, "jitter", {"--spectrum", short_row, "--output-hz", "6.4e9"}), "fields");
    cases.check_fails("spectrum with a unit on a number fails",
                      run_program(setup, "jitter", {"--spectrum", setup.cases + "/jitter_spectrum_garbled.txt",
                                                    "--output-hz", "6.4e9"}),
                      "'-100dB' is not a number");
    return cases.finish();
}
