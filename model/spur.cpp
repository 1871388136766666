// Reference spur from ring periods
#include <cmath>
#include <complex>
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "program.hpp"
#include "waveform.hpp"

using namespace measure;

namespace {

const double pi = 3.141592653589793;
const long periods_per_reference = 16;

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"periods", "column"});
        Table table = Table::read(options.text("periods"));
        const std::vector<double>& periods = table.column(options.has("column") ? options.text("column") : "period_s");

        // whole reference periods of positive ring periods
        long count = static_cast<long>(periods.size());
        if (count < periods_per_reference || count % periods_per_reference != 0)
            throw MeasureError(std::to_string(count) + " ring periods are not a whole number of reference periods of "
                               + std::to_string(periods_per_reference));
        for (double period : periods)
            if (!(period > 0))
                throw MeasureError("ring period " + format_number(period) + " is not positive");

        // edge times against an ideal clock of the mean period
        double total = 0;
        for (double period : periods)
            total += period;
        double mean = total / count;
        std::vector<double> deviation;
        double edge = 0;
        for (long n = 0; n < count; ++n) {
            deviation.push_back(edge - n * mean);
            edge += periods[n];
        }

        // Fourier component of the phase at the reference frequency, one bin per reference period;
        // a small phase modulation of amplitude a radians puts each sideband a/2 below the carrier
        long bin = count / periods_per_reference;
        std::complex<double> sum = 0;
        for (long n = 0; n < count; ++n)
            sum += deviation[n] * std::polar(1.0, -2 * pi * bin * n / count);
        double amplitude_s = 2 * std::abs(sum) / count;
        double amplitude_rad = 2 * pi * amplitude_s / mean;
        // rounding alone leaves far less than a nanoradian
        if (!(amplitude_rad > 1e-9))
            throw MeasureError("no phase modulation at the reference frequency");

        print_count("reference_periods", bin);
        print_figure("ring_period_ps", mean * 1e12);
        print_figure("phase_amplitude_ps", amplitude_s * 1e12);
        print_figure("spur_dbc", 20 * std::log10(amplitude_rad / 2));
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "spur: %s\n", error.what());
        return 2;
    }
}
