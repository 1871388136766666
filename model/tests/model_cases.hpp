// Parameter files for the model tests
#pragma once

#include <string>

namespace test {

// Loop with a linear ring table, equal pump gains, a full reset at each injection and no offsets,
// leakage or noise
struct KnownLoop {
    double period_slope_s_per_v = 100e-12;
    double pump_gain_v_per_s = 7.5e7;
    double band_ratio = 1.062;
    double trim_step_s = 0.6e-12;
    double pump_offset_s = 0;
    double arbiter_offset_s = 0;
    double arbiter_offset_raw_s = 0;
    double ring_jitter_s = 0;
    double leak_v_per_s = 0;
    double slope_tilt = 0;
    double injection_transfer = 0;
    double injection_offset_s = 0;

    double slope(int band) const { return period_slope_s_per_v * (1 + slope_tilt * (band - 10) / 5.0); }
    double gain(int band = 10) const { return 16 * slope(band) * pump_gain_v_per_s; }
};

// VCTRL at which band 10 runs 16 times the reference
double known_lock_vctrl(const KnownLoop& loop, double reference_hz, int band = 10);

// -3 dB frequency of G / (1 - (1 - G) z^-1)
double first_order_bandwidth(double gain, double reference_hz);

std::string known_parameters(const KnownLoop& loop);

// Text edits for garbled files
std::string replace_line(const std::string& text, const std::string& start, const std::string& line);
std::string drop_lines(const std::string& text, const std::string& start);
std::string keep_first(const std::string& text, const std::string& start, int count);

// Line number of the first line that starts with the text, 0 if none
int line_of(const std::string& text, const std::string& start);

}  // namespace test
