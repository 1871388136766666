// Control voltage and period slope of one band at a target frequency
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <string>
#include <utility>
#include <vector>

#include "program.hpp"
#include "waveform.hpp"

using namespace measure;

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"table", "band", "freq-ghz"});
        double band = options.number("band");
        double target_ghz = options.number("freq-ghz");
        if (!(target_ghz > 0))
            throw MeasureError("option --freq-ghz must be positive");
        Table table = Table::read(options.text("table"));

        // collect the band's points, sorted by control voltage
        const std::vector<double>& bands = table.column("band");
        const std::vector<double>& volts = table.column("vctrl_v");
        const std::vector<double>& freqs = table.column("freq_ghz");
        std::vector<std::pair<double, double>> points;
        for (std::size_t row = 0; row < table.rows(); ++row)
            if (bands[row] == band)
                points.emplace_back(volts[row], freqs[row]);
        if (points.size() < 2)
            throw MeasureError("band " + format_number(band) + " has fewer than 2 points");
        std::sort(points.begin(), points.end());

        // fit the period against voltage by least squares
        double n = points.size(), sum_v = 0, sum_t = 0, sum_vv = 0, sum_vt = 0;
        for (const auto& [volt, freq] : points) {
            if (!(freq > 0))
                throw MeasureError("frequency must be positive");
            double period = 1e-9 / freq;
            sum_v += volt;
            sum_t += period;
            sum_vv += volt * volt;
            sum_vt += volt * period;
        }
        double spread = n * sum_vv - sum_v * sum_v;
        if (!(spread > 0))
            throw MeasureError("band points share one voltage");
        double slope = (n * sum_vt - sum_v * sum_t) / spread;
        double offset = (sum_t - slope * sum_v) / n;
        if (!(slope < 0))
            throw MeasureError("the period does not fall with VCTRL");

        // print the voltage for the target and the slope, on one line for the bench
        double target_period = 1e-9 / target_ghz;
        double voltage = (target_period - offset) / slope;
        std::printf("%.6f %.6e\n", voltage, slope);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "tuning_fit: %s\n", error.what());
        return 2;
    }
}
