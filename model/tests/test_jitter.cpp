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

// Known loop with ring timing noise falling by ring_slope dB a decade from -90 dBc/Hz at 1 MHz (-20
// is white) or a silent ring, flat pump noise, and flat reference path noise
std::string loop_file(const Setup& setup, const std::string& name, const KnownLoop& loop, bool silent_ring,
                      double pump_density, double reference_density = 1e-60, double ring_slope = -20)
{
    std::string text = drop_lines(drop_lines(known_parameters(loop), "ring_noise"), "pump_noise");
    char line[160];
    for (double frequency : {1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8, 3e8, 1e9}) {
        double level = silent_ring ? -250 : -90 + ring_slope * std::log10(frequency / 1e6);
        std::snprintf(line, sizeof line, "ring_noise %.0e %.2f\npump_noise %.0e %.3e\nreference_noise %.0e %.3e\n",
                      frequency, level, frequency, pump_density, frequency, reference_density);
        text += line;
    }
    std::snprintf(line, sizeof line, "reference_jitter_s = %.4e\n", std::sqrt(reference_density * reference_hz / 2));
    text += line;
    std::string path = setup.work + "/" + name;
    write_text(path, text);
    return path;
}

// Sum over a reference period's 16 edges, each at its own place, of the steady response to a unit
// phasor at f in one source, from the loop's equations run cycle by cycle:
//   e[m] = x[m-1] + d[m-1] + W[m-1] - r[m], x[m] = r[m] - k e[m], v[m] = v[m-1] - G e[m] + Q[m],
//   d[m] = v[m] + F[m], edge j = x[m] + j d[m] / 16 + the white steps 1..j of period m (j >= 1),
//   edge 0 = r[m]
enum class Source { reference, pump, flicker, white };

std::complex<double> edge_sum(double gain, double transfer, double f, Source source, int step = 0)
{
    const double reference_period = 1 / reference_hz, ring_period = reference_period / n;
    std::complex<double> x = 0, v = 0, d = 0, white_sum = 0, sum = 0;
    const int cycles = 3000;
    for (int m = 0; m <= cycles; ++m) {
        std::complex<double> input = std::polar(1.0, 2 * pi * f * m * reference_period);
        std::complex<double> r = source == Source::reference ? input : 0.0;
        std::complex<double> q = source == Source::pump ? input : 0.0;
        std::complex<double> flicker = source == Source::flicker ? input : 0.0;
        std::complex<double> e = x + d + white_sum - r;
        x = r - transfer * e;
        v = v - gain * e + q;
        d = v + flicker;
        white_sum = source == Source::white ? input : 0.0;
        if (m < cycles)
            continue;
        sum = r;
        for (int j = 1; j < n; ++j) {
            std::complex<double> edge = x + static_cast<double>(j) / n * d;
            if (source == Source::white && step <= j)
                edge += input;
            sum += std::polar(1.0, -2 * pi * f * j * ring_period) * edge;
        }
        sum /= input;
    }
    return sum;
}

// Phase noise in dBc/Hz at the output from a two-sided timing density
double to_dbc(double timing_density, double frequency_hz)
{
    return 10 * std::log10(std::pow(2 * pi * frequency_hz, 2) * timing_density);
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
        std::snprintf(detail, sizeof detail, "%.2f dBc/Hz, expected %.2f", row.size() == 6 ? row[3] : 0.0, low_dbc);
        cases.check("pump share at 10 kHz" + label, row.size() == 6 && std::fabs(row[3] - low_dbc) < 0.05, detail);
    }

    // above the loop's corner the pump share follows G / (1 - (1 - G) z^-1)
    for (double f : {20e6, 100e6, 160e6}) {
        double found = 0, found_too = 0;
        std::vector<double> high = row_near(by_gain[0.14], f, found);
        std::vector<double> low = row_near(by_gain[0.07], f, found_too);
        double expected_db = 10 * std::log10(loop_power(0.14, found) / loop_power(0.07, found));
        char detail[120];
        std::snprintf(detail, sizeof detail, "%.3f dB between the gains, expected %.3f",
                      high.size() == 6 && low.size() == 6 ? high[3] - low[3] : 0.0, expected_db);
        cases.check("pump share against G near " + std::to_string(static_cast<int>(f / 1e6)) + " MHz",
                    high.size() == 6 && low.size() == 6 && std::fabs(high[3] - low[3] - expected_db) < 0.05, detail);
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
        std::snprintf(detail, sizeof detail, "%.2f dBc/Hz, expected %.2f", row.size() == 6 ? row[1] : 0.0, expected_dbc);
        cases.check("white ring noise reset at each injection", run.status == 0 && row.size() == 6
                                                                    && std::fabs(row[1] - expected_dbc) < 0.05, detail);
        cases.check("free-running ring passes through", row.size() == 6 && std::fabs(row[0] - (-90 + 40)) < 0.05,
                    row.size() == 6 ? std::to_string(row[0]) : run.err);
        cases.check("the estimate says how it was made", run.out.find("BSIM-CMG's default flicker") != std::string::npos,
                    run.out);
    }

    // every source against the loop's equations run cycle by cycle, with and without the transfer
    for (double transfer : {0.0, 0.44}) {
        KnownLoop known;
        known.injection_transfer = transfer;
        double gain = 0.14;
        double pump_density_each = 1e-23, reference_density = 1e-30;
        std::string label = " with k " + std::to_string(transfer).substr(0, 4);
        std::string white_file = loop_file(setup, "cycle_white.txt", known, false, 1e-40);
        std::string flicker_file = loop_file(setup, "cycle_flicker.txt", known, false, 1e-40, 1e-60, -30);
        std::string pump_file = loop_file(setup, "cycle_pump.txt", known, true, pump_density_each);
        std::string reference_file = loop_file(setup, "cycle_reference.txt", known, true, 1e-40, reference_density);
        std::map<std::string, std::map<double, std::vector<double>>> tables;
        for (auto [name, file] : std::vector<std::pair<std::string, std::string>>{
                 {"white", white_file}, {"flicker", flicker_file}, {"pump", pump_file}, {"reference", reference_file}}) {
            std::string table = setup.work + "/cycle_" + name + ".table";
            run = run_program(setup, "jitter", {"--params", file, "--gain", "0.14", "--ref-hz", "400e6", "--table", table});
            cases.check("cycle check runs: " + name + label, run.status == 0, run.err);
            tables[name] = read_rows(table);
        }

        double ring_period = 1 / reference_hz / n;
        double pump_current = known.pump_gain_v_per_s * 2.5e-12;
        double white_rate = 2e-9 * 1e12 / (output_hz * output_hz);
        for (double f : {1e6, 1e7, 1e8, 2e8}) {
            std::string where = " near " + std::to_string(static_cast<int>(f / 1e6)) + " MHz" + label;
            double found = 0;

            // reference: the edges see r through their sum, the density halved to two-sided
            std::vector<double> row = row_near(tables["reference"], f, found);
            double expected = std::norm(edge_sum(gain, transfer, found, Source::reference)) * reference_density / 2 / (n * n);
            char detail[160];
            std::snprintf(detail, sizeof detail, "%.3f dBc/Hz, expected %.3f", row.size() == 6 ? row[4] : 0.0,
                          to_dbc(expected, output_hz));
            cases.check("reference share" + where, row.size() == 6 && std::fabs(row[4] - to_dbc(expected, output_hz)) < 0.02,
                        detail);

            // pump: its charge a period moves d by 16 times the ring period's change
            row = row_near(tables["pump"], f, found);
            double scale = gain / reference_hz / (n * pump_current);
            expected = std::norm(edge_sum(gain, transfer, found, Source::pump) * static_cast<double>(n)) * scale * scale
                       * pump_density_each / 2 / (n * n);
            std::snprintf(detail, sizeof detail, "%.3f dBc/Hz, expected %.3f", row.size() == 6 ? row[3] : 0.0,
                          to_dbc(expected, output_hz));
            cases.check("pump share" + where, row.size() == 6 && std::fabs(row[3] - to_dbc(expected, output_hz)) < 0.02,
                        detail);

            // white ring steps, each of its own
            row = row_near(tables["white"], f, found);
            double sum = 0;
            for (int step = 1; step <= n; ++step)
                sum += std::norm(edge_sum(gain, transfer, found, Source::white, step));
            expected = white_rate * ring_period / 2 / reference_hz * sum / (n * n);
            std::snprintf(detail, sizeof detail, "%.3f dBc/Hz, expected %.3f", row.size() == 6 ? row[1] : 0.0,
                          to_dbc(expected, output_hz));
            cases.check("ring white share" + where, row.size() == 6 && std::fabs(row[1] - to_dbc(expected, output_hz)) < 0.02,
                        detail);

            // ring flicker at the table's own frequencies: 1/f^3 less the white floor at 1 GHz
            if (f > 1.5e8)
                continue;
            row = row_near(tables["flicker"], f, found);
            double level = -90 - 30 * std::log10(f / 1e6);
            double rate = 2 * std::pow(10, level / 10) * std::pow(f / output_hz, 2)
                          - 2 * std::pow(10, (-90 - 30 * 3) / 10.0) * std::pow(1e9 / output_hz, 2);
            expected = std::norm(edge_sum(gain, transfer, found, Source::flicker) * static_cast<double>(n)) * ring_period
                       * ring_period * rate / 2 / (n * n);
            std::snprintf(detail, sizeof detail, "%.3f dBc/Hz, expected %.3f", row.size() == 6 ? row[2] : 0.0,
                          to_dbc(expected, output_hz));
            cases.check("ring flicker share" + where, row.size() == 6 && std::fabs(row[2] - to_dbc(expected, output_hz)) < 0.02,
                        detail);
        }
    }

    // reference path noise passes at low offsets, and near 200 MHz k raises it by about (1 + k) / (1 - k)
    {
        std::map<double, double> near_nyquist;
        for (double transfer : {0.0, 0.44}) {
            KnownLoop known;
            known.injection_transfer = transfer;
            std::string file = loop_file(setup, "reference_only.txt", known, true, 1e-40, 1e-30);
            std::string table = setup.work + "/reference_only.table";
            run = run_program(setup, "jitter", {"--params", file, "--gain", "0.06", "--ref-hz", "400e6", "--table", table});
            std::map<double, std::vector<double>> rows = read_rows(table);
            double found = 0;
            std::vector<double> row = row_near(rows, 10e3, found);
            cases.check("reference noise passes at 10 kHz, k " + std::to_string(transfer).substr(0, 4),
                        row.size() == 6 && std::fabs(row[4] - to_dbc(1e-30 / 2, output_hz)) < 0.02,
                        row.size() == 6 ? std::to_string(row[4]) : run.err);
            row = row_near(rows, 200e6, found);
            near_nyquist[transfer] = row.size() == 6 ? row[4] : 0;
            cases.check("reference share printed apart, k " + std::to_string(transfer).substr(0, 4),
                        run.figures.count("jitter_reference_ps") == 1
                            && std::fabs(run.figures["jitter_ps"] - run.figures["jitter_reference_ps"]) < 1e-3,
                        run.out);
        }
        double rise = near_nyquist[0.44] - near_nyquist[0.0];
        double expected = 20 * std::log10(1.44 / 0.56);
        cases.check("reference noise near 200 MHz raised by about (1 + k) / (1 - k)", std::fabs(rise - expected) < 1.0,
                    std::to_string(rise) + " dB, about " + std::to_string(expected));
    }

    // a parameter file without the reference path's noise takes the estimate and says so
    {
        std::string file = setup.work + "/no_reference.txt";
        write_text(file, known_parameters(KnownLoop{}));
        run = run_program(setup, "jitter", {"--params", file, "--gain", "0.14", "--ref-hz", "400e6"});
        cases.check("without the reference path's table the estimate is named",
                    run.status == 0 && run.out.find("no reference_noise table") != std::string::npos
                        && run.figures.count("jitter_reference_ps") == 1,
                    run.out + run.err);
        cases.check("the estimate says what it leaves out", run.out.find("left out:") != std::string::npos, run.out);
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
    KnownLoop alternating;
    alternating.injection_transfer = 0.95;
    std::string growing = loop_file(setup, "growing.txt", alternating, false, 1e-23);
    cases.check_fails("k above 1 - G/2 fails", run_program(setup, "jitter", with(loop_args, "--params", growing)),
                      "alternating mode does not decay");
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
