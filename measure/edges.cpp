// Threshold crossings
#include "edges.hpp"

#include <algorithm>
#include <cmath>
#include <string>

#include "waveform.hpp"

namespace measure {

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Direction direction, double hysteresis)
{
    if (time.size() != value.size())
        throw MeasureError("time and value columns differ in length");
    if (!(hysteresis >= 0))
        throw MeasureError("hysteresis must not be negative");

    // work on the rising case; a falling edge is a rising edge of the negated signal
    double sign = direction == Direction::rising ? 1.0 : -1.0;
    auto above = [&](std::size_t i) { return sign * (value[i] - level); };

    // arm below the band, remember the last pass of the level, count once above the band
    std::vector<double> found;
    bool armed = false;
    bool have_candidate = false;
    double candidate = 0;
    for (std::size_t i = 0; i < value.size(); ++i) {
        double height = above(i);
        if (height < -hysteresis) {
            armed = true;
            have_candidate = false;
            continue;
        }
        if (!armed)
            continue;
        if (i > 0 && above(i - 1) < 0 && height >= 0) {
            double fraction = -above(i - 1) / (height - above(i - 1));
            candidate = time[i - 1] + fraction * (time[i] - time[i - 1]);
            have_candidate = true;
        }
        if (height > hysteresis && have_candidate) {
            found.push_back(candidate);
            armed = false;
            have_candidate = false;
        }
    }
    return found;
}

std::vector<Pulse> high_pulses(const std::vector<double>& time, const std::vector<double>& value,
                               double level, double hysteresis)
{
    std::vector<double> rises = crossings(time, value, level, Direction::rising, hysteresis);
    std::vector<double> falls = crossings(time, value, level, Direction::falling, hysteresis);

    // pair each rise with the next fall; a pulse cut off by the end is dropped
    std::vector<Pulse> pulses;
    std::size_t next_fall = 0;
    for (double rise : rises) {
        while (next_fall < falls.size() && falls[next_fall] <= rise)
            ++next_fall;
        if (next_fall == falls.size())
            break;
        pulses.push_back({rise, falls[next_fall]});
    }
    return pulses;
}

std::vector<double> from_time(const std::vector<double>& times, double from)
{
    std::vector<double> kept;
    for (double t : times)
        if (t >= from)
            kept.push_back(t);
    return kept;
}

double nearest(const std::vector<double>& times, double target)
{
    if (times.empty())
        throw MeasureError("no edge to match");
    auto closer = [target](double a, double b) { return std::fabs(a - target) < std::fabs(b - target); };
    return *std::min_element(times.begin(), times.end(), closer);
}

std::size_t count_between(const std::vector<double>& times, double begin, double end)
{
    return std::count_if(times.begin(), times.end(), [&](double t) { return t >= begin && t < end; });
}

double mean_frequency_ghz(const std::vector<double>& rises, const char* what)
{
    if (rises.size() < 2)
        throw MeasureError(std::string("fewer than 2 rising edges on ") + what);
    return (rises.size() - 1) / (rises.back() - rises.front()) * 1e-9;
}

}  // namespace measure
