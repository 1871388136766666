// Reference clock source
#include "reference.hpp"

#include <algorithm>
#include <cmath>

#include "parameters.hpp"

namespace model {

Reference::Reference(const ReferenceSettings& settings) : settings_(settings)
{
    if (!(settings.frequency_hz > 0))
        throw ModelError("reference frequency must be positive");
    if (!(settings.duty > 0 && settings.duty < 1))
        throw ModelError("reference duty cycle must lie between 0 and 1");
    if (settings.restart_s < settings.stop_s)
        throw ModelError("reference restarts before it stops");
    period_ = 1 / settings.frequency_hz;

    // keep every shifted edge inside its own half period
    double largest_shift = std::fabs(settings.step_s) + std::fabs(settings.modulation_s);
    if (largest_shift >= std::min(settings.duty, 1 - settings.duty) * period_ / 2)
        throw ModelError("reference phase step or modulation larger than a quarter of the reference's shorter half");
}

double Reference::rise(long cycle) const
{
    const double two_pi = 6.283185307179586;
    double t = settings_.first_rise_s + cycle * period_;
    if (settings_.step_cycle >= 0 && cycle >= settings_.step_cycle)
        t += settings_.step_s;
    if (settings_.modulation_s != 0)
        t += settings_.modulation_s * std::sin(two_pi * settings_.modulation_hz * cycle * period_);
    return t;
}

double Reference::fall(long cycle) const
{
    return rise(cycle) + settings_.duty * period_;
}

long Reference::cycle_near(double t) const
{
    return static_cast<long>(std::floor((t - settings_.first_rise_s) / period_));
}

bool Reference::free_level(double t) const
{
    long cycle = std::max(0L, cycle_near(t) - 1);
    for (long k = cycle; k <= cycle + 2; ++k)
        if (rise(k) <= t && t < fall(k))
            return true;
    return false;
}

bool Reference::stopped(double t) const
{
    return t >= settings_.stop_s && t < settings_.restart_s;
}

bool Reference::level(double t) const
{
    return stopped(t) ? settings_.stop_high : free_level(t);
}

ReferenceEdge Reference::next_edge(double after) const
{
    ReferenceEdge best{never, false};

    // transitions into and out of the stopped level
    if (settings_.stop_s > after && settings_.stop_s < never
        && free_level(settings_.stop_s) != settings_.stop_high)
        best = {settings_.stop_s, settings_.stop_high};
    if (settings_.restart_s > after && settings_.restart_s < best.time
        && free_level(settings_.restart_s) != settings_.stop_high)
        best = {settings_.restart_s, !settings_.stop_high};

    // first free edge before the stop, else after the restart
    ReferenceEdge free = first_free_edge(after);
    if (stopped(free.time)) {
        if (settings_.restart_s == never)
            return best;
        free = first_free_edge(settings_.restart_s);
    }
    return free.time < best.time ? free : best;
}

ReferenceEdge Reference::first_free_edge(double after) const
{
    for (long k = std::max(0L, cycle_near(after) - 1);; ++k) {
        if (rise(k) > after)
            return {rise(k), true};
        if (fall(k) > after)
            return {fall(k), false};
    }
}

}  // namespace model
