// Band range and overlap
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <map>
#include <string>
#include <vector>

#include "program.hpp"
#include "waveform.hpp"

using namespace measure;

namespace {

struct Band {
    double low_ghz;
    double high_ghz;
    double low_vctrl;
    double high_vctrl;
    double freq_at_low_vctrl;
    double freq_at_high_vctrl;

    double width_ghz() const { return high_ghz - low_ghz; }
};

std::map<long, Band> read_bands(const std::string& path)
{
    Table table = Table::read(path);
    const std::vector<double>& band = table.column("band");
    const std::vector<double>& vctrl = table.column("vctrl_v");
    const std::vector<double>& freq = table.column("freq_ghz");

    // widen each band's ranges row by row
    std::map<long, Band> bands;
    for (std::size_t row = 0; row < table.rows(); ++row) {
        if (band[row] != std::floor(band[row]) || band[row] < 0)
            throw MeasureError(path + ": band '" + format_number(band[row]) + "' is not a band number");
        long number = static_cast<long>(band[row]);
        auto [entry, is_new] = bands.emplace(number, Band{freq[row], freq[row], vctrl[row], vctrl[row],
                                                          freq[row], freq[row]});
        Band& range = entry->second;
        if (is_new)
            continue;
        range.low_ghz = std::min(range.low_ghz, freq[row]);
        range.high_ghz = std::max(range.high_ghz, freq[row]);
        if (vctrl[row] < range.low_vctrl) {
            range.low_vctrl = vctrl[row];
            range.freq_at_low_vctrl = freq[row];
        }
        if (vctrl[row] > range.high_vctrl) {
            range.high_vctrl = vctrl[row];
            range.freq_at_high_vctrl = freq[row];
        }
    }
    return bands;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"table"});
        std::map<long, Band> bands = read_bands(options.text("table"));

        // check the bands are consecutive, tune and climb in order
        if (bands.size() < 2)
            throw MeasureError("fewer than 2 bands");
        for (const auto& [number, band] : bands)
            if (!(band.width_ghz() > 0) || !(band.high_vctrl > band.low_vctrl))
                throw MeasureError("band " + std::to_string(number) + " has no tuning range");
        for (auto lower = bands.begin(), upper = std::next(bands.begin()); upper != bands.end(); ++lower, ++upper) {
            if (upper->first != lower->first + 1)
                throw MeasureError("band " + std::to_string(lower->first + 1) + " is missing");
            if (!(upper->second.low_ghz > lower->second.low_ghz && upper->second.high_ghz > lower->second.high_ghz))
                throw MeasureError("band " + std::to_string(upper->first) + " is not faster than band "
                                   + std::to_string(lower->first));
        }

        // find the overall range and the least overlap of neighbours
        double low_ghz = bands.begin()->second.low_ghz;
        double high_ghz = bands.begin()->second.high_ghz;
        double least_overlap_pct = 0;
        long least_pair = -1;
        for (auto lower = bands.begin(), upper = std::next(bands.begin()); upper != bands.end(); ++lower, ++upper) {
            const Band& slow = lower->second;
            const Band& fast = upper->second;
            double overlap_pct = (slow.high_ghz - fast.low_ghz) / std::min(slow.width_ghz(), fast.width_ghz()) * 100;
            if (least_pair < 0 || overlap_pct < least_overlap_pct) {
                least_overlap_pct = overlap_pct;
                least_pair = lower->first;
            }
            low_ghz = std::min(low_ghz, fast.low_ghz);
            high_ghz = std::max(high_ghz, fast.high_ghz);
        }

        // print
        for (const auto& [number, band] : bands) {
            double tuning_pct = band.width_ghz() / band.low_ghz * 100;
            double gain = (band.freq_at_high_vctrl - band.freq_at_low_vctrl) / (band.high_vctrl - band.low_vctrl);
            print_detail("band " + std::to_string(number) + ": " + format_number(band.low_ghz) + " to "
                         + format_number(band.high_ghz) + " GHz, tuning " + format_number(tuning_pct)
                         + " % of its lowest, gain " + format_number(gain) + " GHz/V");
        }
        print_detail("least overlap between bands " + std::to_string(least_pair) + " and "
                     + std::to_string(least_pair + 1));
        print_figure("f_low_ghz", low_ghz);
        print_figure("f_high_ghz", high_ghz);
        print_figure("overlap_min_pct", least_overlap_pct);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "band_overlap: %s\n", error.what());
        return 2;
    }
}
