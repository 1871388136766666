// Integrated jitter of the locked MDLL
#include <cmath>
#include <complex>
#include <cstdio>
#include <exception>
#include <fstream>
#include <string>
#include <vector>

#include "parameters.hpp"
#include "program.hpp"
#include "waveform.hpp"

using namespace measure;
using model::TablePoint;

namespace {

const double pi = 3.141592653589793;
const int periods_per_reference = 16;
const int points_per_decade = 400;

// White jitter an edge of the reference receiver and the injection stage's reference branch, for
// parameter files without the reference path's noise. It is the figure of one development run of
// benches/characterise/reference_noise.sh at tt, whose flicker part adds about 0.01 ps.
const double estimated_reference_jitter_s = 0.103e-12;

// Log-log interpolation of a spectrum, held flat past its ends
double log_interpolate(const std::vector<TablePoint>& table, double frequency)
{
    if (frequency <= table.front().x)
        return table.front().y;
    if (frequency >= table.back().x)
        return table.back().y;
    std::size_t i = 0;
    while (table[i + 1].x < frequency)
        ++i;
    double where = std::log(frequency / table[i].x) / std::log(table[i + 1].x / table[i].x);
    return std::exp(std::log(table[i].y) + where * std::log(table[i + 1].y / table[i].y));
}

// Phase noise in dBc/Hz from a two-sided timing density at the output frequency
double to_dbc(double timing_density, double output_hz)
{
    return 10 * std::log10(std::pow(2 * pi * output_hz, 2) * timing_density);
}

// Read "frequency dBc/Hz" rows of a phase-noise spectrum
std::vector<TablePoint> read_spectrum(const std::string& path)
{
    Table table = Table::read(path);
    const std::vector<double>& frequency = table.column("freq_hz");
    const std::vector<double>& level = table.column("dbc_per_hz");
    std::vector<TablePoint> points;
    for (std::size_t row = 0; row < table.rows(); ++row) {
        if (!(frequency[row] > 0) || (!points.empty() && !(frequency[row] > points.back().x)))
            throw MeasureError(path + ": frequencies must be positive and rising");
        points.push_back({frequency[row], std::pow(10, level[row] / 10)});
    }
    if (points.size() < 2)
        throw MeasureError(path + ": a spectrum needs two rows");
    return points;
}

// Timing variance of the output between two offsets, from a two-sided density
template <typename Density>
double integrate(Density density, double from_hz, double to_hz)
{
    int steps = static_cast<int>(std::ceil(std::log10(to_hz / from_hz) * points_per_decade));
    double ratio = std::log(to_hz / from_hz) / steps;
    double variance = 0;
    double last = density(from_hz);
    for (int i = 1; i <= steps; ++i) {
        double f0 = from_hz * std::exp(ratio * (i - 1));
        double f1 = from_hz * std::exp(ratio * i);
        double next = density(f1);

        // each step is a power law between its ends, integrated exactly
        double exponent = std::log(next / last) / std::log(f1 / f0);
        if (std::fabs(exponent + 1) < 1e-9)
            variance += last * f0 * std::log(f1 / f0);
        else
            variance += last * f0 / (exponent + 1) * (std::pow(f1 / f0, exponent + 1) - 1);
        last = next;
    }
    return 2 * variance;
}

// Output timing densities of the locked loop, by source
// Reference period m injects an edge at the reference's time plus the reference path's noise r,
// with error e = t_natural - t_injected. The ring's edges j = 1..15 after it follow at
// x + j P, where x = r - k e is the ring's phase after the injection's shift and P the period,
// plus the ring's white timing noise summed since the injection. Per reference period
//   e[m] = x[m-1] + d[m-1] + W[m-1] - r[m],   x[m] = r[m] - k e[m],
//   d[m] = d[m-1] - G e[m] + Q[m] (+ flicker),
// where d is 16 P less the reference period, W the ring's white noise over a reference period
// and Q the pump's. In z, with A(z) = 1 - (1 - G - k) z^-1 - k z^-2, every source reaches the
// edges through A. Averaged over the 16 positions this gives the time-averaged density seen at
// the output.
struct Shaping {
    int n = periods_per_reference;
    double gain = 0;
    double transfer = 0;
    double reference_period = 0;
    double ring_period = 0;
    double ring_white_rate = 0;        // timing-rate density of the ring's white noise, one-sided, per Hz
    std::vector<TablePoint> ring_flicker_rate;  // the same for its excess over white
    std::vector<TablePoint> pump_current;       // pump and bias current density into VCTRL, one-sided
    double pump_current_a = 0;
    std::vector<TablePoint> reference_timing;   // reference path timing density, one-sided

    std::complex<double> delay(double f) const { return std::polar(1.0, -2 * pi * f * reference_period); }

    std::complex<double> position(double f, int j) const { return std::polar(1.0, -2 * pi * f * j * ring_period); }

    std::complex<double> characteristic(double f) const
    {
        std::complex<double> z1 = delay(f);
        return 1.0 - (1.0 - gain - transfer) * z1 - transfer * z1 * z1;
    }

    // edges of a reference period after a step of one in every ring period from then on
    std::complex<double> period_path(double f) const
    {
        std::complex<double> z1 = delay(f), sum = 0;
        for (int j = 1; j < n; ++j)
            sum += position(f, j) * (-transfer * n * z1 + static_cast<double>(j) * (1.0 + transfer * z1));
        return sum / characteristic(f);
    }

    double ring_white(double f) const
    {
        // each ring period's white step moves the later edges of its reference period and,
        // through e, those of the periods after it
        std::complex<double> z1 = delay(f), through_loop = 0;
        for (int j = 1; j < n; ++j)
            through_loop += position(f, j) * (-transfer * (1.0 - z1) - gain * j / n);
        through_loop *= z1 / characteristic(f);
        double variance = ring_white_rate * ring_period / 2;
        double sum = 0;
        for (int step = 1; step <= n; ++step) {
            std::complex<double> weight = through_loop;
            for (int j = step; j < n; ++j)
                weight += position(f, j);
            sum += std::norm(weight);
        }
        return reference_period * variance * sum / (n * n);
    }

    double ring_flicker(double f) const
    {
        double period_noise = ring_period * ring_period * log_interpolate(ring_flicker_rate, f) / 2;
        return std::norm((1.0 - delay(f)) * period_path(f)) * period_noise / (n * n);
    }

    double pump(double f) const
    {
        double scale = gain * reference_period / (n * pump_current_a);
        double period_noise = scale * scale * log_interpolate(pump_current, f) / 2;
        return std::norm(period_path(f)) * period_noise / (n * n);
    }

    double reference(double f) const
    {
        // the injected edge itself, then the ring's phase and period as the loop moves them
        std::complex<double> z1 = delay(f), a = characteristic(f);
        std::complex<double> phase = 1.0 + transfer * (1.0 - z1) * (1.0 - z1) / a;
        std::complex<double> period = gain * (1.0 - z1) / a / static_cast<double>(n);
        std::complex<double> sum = 1;
        for (int j = 1; j < n; ++j)
            sum += position(f, j) * (phase + static_cast<double>(j) * period);
        return std::norm(sum) * log_interpolate(reference_timing, f) / 2 / (n * n);
    }
};

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"params", "gain", "ref-hz", "table", "spectrum", "output-hz", "from-hz", "to-hz"});
        double from_hz = options.number_or("from-hz", 10e3);
        double to_hz = options.number_or("to-hz", 200e6);
        if (!(from_hz > 0 && to_hz > from_hz))
            throw MeasureError("the band must run from a positive frequency upwards");

        // integrate a given phase-noise spectrum alone
        if (options.has("spectrum")) {
            if (options.has("params") || options.has("gain") || options.has("ref-hz"))
                throw MeasureError("option --spectrum takes no loop");
            double output_hz = options.number("output-hz");
            if (!(output_hz > 0))
                throw MeasureError("option --output-hz must be positive");
            std::vector<TablePoint> spectrum = read_spectrum(options.text("spectrum"));
            double scale = 1 / std::pow(2 * pi * output_hz, 2);
            double variance = integrate([&](double f) { return log_interpolate(spectrum, f) * scale; }, from_hz, to_hz);
            print_figure("jitter_ps", std::sqrt(variance) * 1e12);
            return 0;
        }

        // loop gain, reference and the corner's blocks
        double gain = options.number("gain");
        if (!(gain > 0 && gain < 2))
            throw MeasureError("the loop gain must lie between 0 and 2");
        double reference_hz = options.number("ref-hz");
        if (!(reference_hz > 0))
            throw MeasureError("option --ref-hz must be positive");
        if (options.has("output-hz"))
            throw MeasureError("option --output-hz goes with --spectrum");
        if (to_hz > reference_hz / 2)
            throw MeasureError("the band must end at or below half the reference frequency");
        model::CornerParameters parameters = model::read_parameters(options.text("params"));

        // the loop's two modes must decay: G > 0 and k < 1 - G/2
        double transfer = parameters.injection_transfer;
        if (!(transfer < 1 - gain / 2))
            throw MeasureError("with G " + format_number(gain) + " and k " + format_number(transfer)
                               + " the loop's alternating mode does not decay");

        Shaping shaping;
        shaping.gain = gain;
        shaping.transfer = transfer;
        shaping.reference_period = 1 / reference_hz;
        shaping.ring_period = shaping.reference_period / periods_per_reference;
        double output_hz = reference_hz * periods_per_reference;

        // split the free-running ring's timing rate into its white floor and the excess over it
        std::vector<TablePoint> rate;
        for (const TablePoint& point : parameters.ring_noise)
            rate.push_back({point.x, 2 * std::pow(10, point.y / 10) * std::pow(point.x / output_hz, 2)});
        shaping.ring_white_rate = rate.back().y;
        for (TablePoint& point : rate)
            point.y = std::max(point.y - shaping.ring_white_rate, shaping.ring_white_rate * 1e-9);
        shaping.ring_flicker_rate = rate;

        // pump current as the loop sees it
        shaping.pump_current = parameters.pump_noise;
        shaping.pump_current_a = (parameters.pump_gain_up_v_per_s + parameters.pump_gain_dn_v_per_s) / 2
                                 * parameters.loop_capacitance_f;

        // reference receiver and reference branch, measured or estimated
        std::string reference_source;
        if (parameters.has_reference_noise) {
            shaping.reference_timing = parameters.reference_noise;
            reference_source = "the reference path's characterised noise, " + format_number(parameters.reference_jitter_s * 1e12)
                               + " ps white an edge";
        } else {
            double density = 2 * estimated_reference_jitter_s * estimated_reference_jitter_s * shaping.reference_period;
            shaping.reference_timing = {{from_hz, density}, {to_hz, density}};
            reference_source = "an estimate of the reference path's white noise, " + format_number(estimated_reference_jitter_s * 1e12)
                               + " ps an edge from a development run at tt, because the parameters have no reference_noise table";
        }

        // integrate each source and the sum
        double ring_white = integrate([&](double f) { return shaping.ring_white(f); }, from_hz, to_hz);
        double ring_flicker = integrate([&](double f) { return shaping.ring_flicker(f); }, from_hz, to_hz);
        double pump = integrate([&](double f) { return shaping.pump(f); }, from_hz, to_hz);
        double reference = integrate([&](double f) { return shaping.reference(f); }, from_hz, to_hz);
        double total = ring_white + ring_flicker + pump + reference;

        // phase noise by source for the plot
        if (options.has("table")) {
            std::ofstream table(options.text("table"));
            if (!table)
                throw MeasureError("cannot write " + options.text("table"));
            table << "freq_hz free_ring_dbc ring_white_dbc ring_flicker_dbc pump_dbc reference_dbc total_dbc\n";
            char row[200];
            for (double f = from_hz; f <= to_hz * 1.0001; f *= std::pow(10.0, 0.1)) {
                double white = shaping.ring_white(f), flicker = shaping.ring_flicker(f), charge = shaping.pump(f);
                double edge = shaping.reference(f);
                double free_ring = 10 * std::log10(log_interpolate(rate, f) + shaping.ring_white_rate)
                                   + 20 * std::log10(output_hz / f) - 10 * std::log10(2);
                std::snprintf(row, sizeof row, "%.6e %.2f %.2f %.2f %.2f %.2f %.2f\n", f, free_ring,
                              to_dbc(white, output_hz), to_dbc(flicker, output_hz), to_dbc(charge, output_hz),
                              to_dbc(edge, output_hz), to_dbc(white + flicker + charge + edge, output_hz));
                table << row;
            }
        }

        print_detail("estimate from simulated sensitivities and device noise, with BSIM-CMG's default flicker");
        print_detail("loop G " + format_number(gain) + ", injection transfer k " + format_number(transfer)
                     + "; reference path from " + reference_source);
        print_detail("left out: the reference source's own noise, supply and substrate noise, the select path, the "
                     "detector and arbiter, the divider chain and output buffers, and the shift's change with error "
                     "beyond its slope at zero");
        print_figure("jitter_ps", std::sqrt(total) * 1e12);
        print_figure("jitter_ring_ps", std::sqrt(ring_white + ring_flicker) * 1e12);
        print_figure("jitter_pump_ps", std::sqrt(pump) * 1e12);
        print_figure("jitter_reference_ps", std::sqrt(reference) * 1e12);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "jitter: %s\n", error.what());
        return 2;
    }
}
