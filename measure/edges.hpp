// Threshold crossings
#pragma once

#include <cstddef>
#include <vector>

namespace measure {

enum class Direction { rising, falling };

// Half-width of the band a signal must leave before its next crossing counts
constexpr double default_hysteresis_v = 0.05;

struct Pulse {
    double rise;
    double fall;
};

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Direction direction, double hysteresis);

std::vector<Pulse> high_pulses(const std::vector<double>& time, const std::vector<double>& value,
                               double level, double hysteresis);

std::vector<double> from_time(const std::vector<double>& times, double from);

double nearest(const std::vector<double>& times, double target);

std::size_t count_between(const std::vector<double>& times, double begin, double end);

double mean_frequency_ghz(const std::vector<double>& rises, const char* what);

}  // namespace measure
