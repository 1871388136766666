// Model against transistors on a phase step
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

// VCTRL by reference cycle; other columns may hold words such as "none"
std::map<long, double> read_samples(const std::string& path)
{
    RawTable raw = read_raw_table(path);
    std::size_t cycle_column = raw.index_of("cycle");
    std::size_t vctrl_column = raw.index_of("vctrl_v");
    std::map<long, double> samples;
    for (std::size_t row = 0; row < raw.rows.size(); ++row) {
        std::string where = path + ": line " + std::to_string(raw.line_numbers[row]);
        double cycle = parse_number(raw.rows[row][cycle_column], where);
        if (cycle != std::floor(cycle))
            throw MeasureError(where + ": cycle '" + raw.rows[row][cycle_column] + "' is not whole");
        if (!samples.emplace(static_cast<long>(cycle), parse_number(raw.rows[row][vctrl_column], where)).second)
            throw MeasureError(where + ": cycle " + raw.rows[row][cycle_column] + " repeated");
    }
    return samples;
}

double sample(const std::map<long, double>& samples, long cycle, const std::string& which)
{
    auto found = samples.find(cycle);
    if (found == samples.end())
        throw MeasureError(which + " has no sample for cycle " + std::to_string(cycle));
    return found->second;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"transistor", "model", "step-cycle"});
        std::map<long, double> transistor = read_samples(options.text("transistor"));
        std::map<long, double> model = read_samples(options.text("model"));
        double step_value = options.number("step-cycle");
        if (step_value != std::floor(step_value))
            throw MeasureError("option --step-cycle must be a whole number");
        long step = static_cast<long>(step_value);

        // deviations from each run's own sample before the step, over the transistor run's cycles after it
        double transistor_before = sample(transistor, step - 1, "transistor run");
        double model_before = sample(model, step - 1, "model run");
        double peak = 0, model_peak = 0, difference = 0;
        long compared = 0;
        for (auto [cycle, value] : transistor) {
            if (cycle < step)
                continue;
            double transistor_deviation = value - transistor_before;
            double model_deviation = sample(model, cycle, "model run") - model_before;
            peak = std::max(peak, std::fabs(transistor_deviation));
            model_peak = std::max(model_peak, std::fabs(model_deviation));
            difference = std::max(difference, std::fabs(model_deviation - transistor_deviation));
            ++compared;
        }
        if (compared < 2)
            throw MeasureError("fewer than two transistor samples after the step");
        if (!(peak > 0))
            throw MeasureError("transistor VCTRL does not move after the step");

        print_count("compared_cycles", compared);
        print_figure("transistor_peak_mv", peak * 1e3);
        print_figure("model_peak_mv", model_peak * 1e3);
        print_figure("model_error_pct", 100 * difference / peak);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "agreement: %s\n", error.what());
        return 2;
    }
}
