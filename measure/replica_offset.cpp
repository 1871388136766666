// Natural edge against the injected edge with SEL low
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <string>
#include <vector>

#include "edges.hpp"
#include "program.hpp"
#include "waveform.hpp"

using namespace measure;

namespace {

// The first rises follow the start-up, so only the third rise on counts
const std::size_t first_counted_rise = 2;

struct Band {
    double number;
    std::string wave;
};

std::vector<Band> read_runs(const std::string& path)
{
    RawTable raw = read_raw_table(path);
    std::size_t band = raw.index_of("band");
    std::size_t wave = raw.index_of("wave");
    std::string folder = path.find('/') == std::string::npos ? "" : path.substr(0, path.rfind('/') + 1);
    std::vector<Band> bands;
    for (std::size_t row = 0; row < raw.rows.size(); ++row) {
        const std::string& name = raw.rows[row][wave];
        double number = parse_number(raw.rows[row][band], path + ": line " + std::to_string(raw.line_numbers[row]));
        bands.push_back({number, name.front() == '/' ? name : folder + name});
    }
    return bands;
}

// t_nat - t_inj at the last rise of inj that has a natural rise within a quarter period
double offset(const std::string& path, const Options& options)
{
    Table table = Table::read(path);
    const std::vector<double>& time = table.time();
    double level = options.number("threshold");
    double hysteresis = options.number_or("hysteresis", default_hysteresis_v);
    std::vector<double> injected = crossings(time, table.column(options.text("inj")), level, Direction::rising, hysteresis);
    std::vector<double> natural = crossings(time, table.column(options.text("nat")), level, Direction::rising, hysteresis);
    if (injected.size() <= first_counted_rise || natural.empty())
        throw MeasureError(path + ": " + std::to_string(injected.size()) + " rises of " + options.text("inj")
                           + ", the run must reach its third");

    for (std::size_t k = injected.size() - 1; k >= first_counted_rise; --k) {
        double quarter = (injected[k] - injected[k - 1]) / 4;
        double match = nearest(natural, injected[k]);
        if (std::fabs(match - injected[k]) < quarter)
            return match - injected[k];
    }
    throw MeasureError(path + ": no natural rise within a quarter period of a counted injected rise");
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"runs", "inj", "nat", "threshold", "hysteresis"});
        std::vector<Band> bands = read_runs(options.text("runs"));

        // measure every band before printing, then keep the largest offset with its sign
        std::vector<double> offsets;
        for (const Band& band : bands)
            offsets.push_back(offset(band.wave, options));
        std::size_t worst = 0;
        for (std::size_t i = 0; i < offsets.size(); ++i) {
            print_detail("band " + format_number(bands[i].number) + ": " + format_number(offsets[i] * 1e12, 4) + " ps");
            if (std::fabs(offsets[i]) > std::fabs(offsets[worst]))
                worst = i;
        }
        print_figure("replica_offset_s", offsets[worst]);
        print_figure("replica_offset_band", bands[worst].number);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "replica_offset: %s\n", error.what());
        return 2;
    }
}
