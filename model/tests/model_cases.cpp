// Parameter files for the model tests
#include "model_cases.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>
#include <vector>

namespace test {

std::string known_parameters(const KnownLoop& loop)
{
    std::ostringstream text;
    char line[160];
    text << "# Model test input with a known loop gain\n";
    text << "corner = tt\nvdd_v = 0.7\nvmid_v = 0.35\nvref_lo_v = 0.2\nvref_hi_v = 0.5\n";

    // band 10 runs at 6.4 GHz at vmid, every band a fixed ratio from its neighbour
    for (int band = 0; band < 16; ++band)
        for (double volt : {0.1, 0.2, 0.35, 0.5, 0.6}) {
            double period = 156.25e-12 * std::pow(loop.band_ratio, 10 - band) - loop.slope(band) * (volt - 0.35);
            std::snprintf(line, sizeof line, "ring_period %d %.3f %.9e\n", band, volt, period);
            text << line;
        }

    std::snprintf(line, sizeof line, "pump_gain_up_v_per_s = %.9g\npump_gain_dn_v_per_s = %.9g\n",
                  loop.pump_gain_v_per_s, loop.pump_gain_v_per_s);
    text << line;
    text << "pump_on_s = 40e-12\nloop_capacitance_f = 2.5e-12\n";
    for (double volt : {0.2, 0.35, 0.5}) {
        std::snprintf(line, sizeof line, "pump_offset %.2f %.6e\n", volt, loop.pump_offset_s);
        text << line;
    }
    for (int code : {-64, -1, 0, 1, 63}) {
        std::snprintf(line, sizeof line, "trim_offset %d %.6e\n", code, -loop.trim_step_s * code);
        text << line;
    }
    text << "acq_rate_up_v_per_s = 2e5\nacq_rate_dn_v_per_s = 2e5\n";
    std::snprintf(line, sizeof line, "leak_v_per_s = %.6g\n", loop.leak_v_per_s);
    text << line;
    text << "hold_tau_s = 20e-9\ncapture_early_s = 12e-12\ncapture_late_s = 30e-12\nlock_window_s = 8e-12\n";
    for (double error : {-30e-12, -10e-12, 0.0, 10e-12, 12e-12}) {
        std::snprintf(line, sizeof line, "detector_pulse %.3e %.3e\n", error, error);
        text << line;
    }
    std::snprintf(line, sizeof line, "arbiter_offset_s = %.6e\narbiter_offset_raw_s = %.6e\nring_jitter_s = %.6e\n",
                  loop.arbiter_offset_s, loop.arbiter_offset_raw_s, loop.ring_jitter_s);
    text << line;
    text << "divider_delay_s = 70e-12\nstate_delay_s = 160e-12\nprescaler_delay_s = 100e-12\nsel_offset = 1\nreplaced_shift = 0\nref_high_stall = 0\nwindow_early_s = 40e-12\nwindow_late_s = 40e-12\n";

    // shift of the ring after an injected edge, s(e) = s0 - k e
    std::snprintf(line, sizeof line, "injection_transfer = %.6g\n", loop.injection_transfer);
    text << line;
    for (int step = -4; step <= 4; ++step) {
        double error = step * 5e-12;
        std::snprintf(line, sizeof line, "injection_shift %.3e %.9e\n", error,
                      loop.injection_offset_s - loop.injection_transfer * error);
        text << line;
    }
    for (double frequency : {1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8, 3e8, 1e9}) {
        std::snprintf(line, sizeof line, "ring_noise %.0e %.1f\n", frequency, -90 - 20 * std::log10(frequency / 1e6));
        text << line;
    }
    for (double frequency : {1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8, 3e8, 1e9}) {
        std::snprintf(line, sizeof line, "pump_noise %.0e 1e-23\n", frequency);
        text << line;
    }
    return text.str();
}

double known_lock_vctrl(const KnownLoop& loop, double reference_hz, int band)
{
    double period = 156.25e-12 * std::pow(loop.band_ratio, 10 - band);
    return 0.35 + (period - 1 / reference_hz / 16) / loop.slope(band);
}

double first_order_bandwidth(double gain, double reference_hz)
{
    double pole = 1 - gain;
    double cosine = (1 + pole * pole - 2 * gain * gain) / (2 * pole);
    return std::acos(cosine) / (2 * 3.141592653589793) * reference_hz;
}

namespace {

std::vector<std::string> split_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line))
        lines.push_back(line);
    return lines;
}

std::string join_lines(const std::vector<std::string>& lines)
{
    std::string text;
    for (const std::string& line : lines)
        text += line + "\n";
    return text;
}

bool starts(const std::string& line, const std::string& start)
{
    return line.compare(0, start.size(), start) == 0;
}

}  // namespace

std::string replace_line(const std::string& text, const std::string& start, const std::string& line)
{
    std::vector<std::string> lines = split_lines(text);
    for (std::string& each : lines)
        if (starts(each, start)) {
            each = line;
            break;
        }
    return join_lines(lines);
}

std::string drop_lines(const std::string& text, const std::string& start)
{
    std::vector<std::string> kept;
    for (const std::string& line : split_lines(text))
        if (!starts(line, start))
            kept.push_back(line);
    return join_lines(kept);
}

std::string keep_first(const std::string& text, const std::string& start, int count)
{
    std::vector<std::string> kept;
    int seen = 0;
    for (const std::string& line : split_lines(text))
        if (!starts(line, start) || seen++ < count)
            kept.push_back(line);
    return join_lines(kept);
}

int line_of(const std::string& text, const std::string& start)
{
    std::vector<std::string> lines = split_lines(text);
    for (std::size_t i = 0; i < lines.size(); ++i)
        if (starts(lines[i], start))
            return static_cast<int>(i) + 1;
    return 0;
}

}  // namespace test
