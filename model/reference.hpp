// Reference clock source
#pragma once

#include <limits>

namespace model {

constexpr double never = std::numeric_limits<double>::infinity();

struct ReferenceSettings {
    double frequency_hz = 400e6;
    double duty = 0.5;
    double first_rise_s = 0;

    // phase step on every rising edge from step_cycle on
    double step_s = 0;
    long step_cycle = -1;

    // sinusoidal phase modulation
    double modulation_s = 0;
    double modulation_hz = 0;

    // level held from stop_s until restart_s
    double stop_s = never;
    bool stop_high = false;
    double restart_s = never;
};

struct ReferenceEdge {
    double time;
    bool rising;
};

class Reference {
public:
    explicit Reference(const ReferenceSettings& settings);

    double period() const { return period_; }
    double rise(long cycle) const;
    double fall(long cycle) const;
    bool level(double t) const;
    ReferenceEdge next_edge(double after) const;

private:
    bool free_level(double t) const;
    bool stopped(double t) const;
    ReferenceEdge first_free_edge(double after) const;
    long cycle_near(double t) const;

    ReferenceSettings settings_;
    double period_;
};

}  // namespace model
