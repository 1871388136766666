// Event-driven MDLL loop
#pragma once

#include <functional>
#include <queue>
#include <random>
#include <string>
#include <vector>

#include "logic.hpp"
#include "parameters.hpp"
#include "reference.hpp"

namespace model {

struct LoopSettings {
    unsigned long noise_seed = 1;
    bool noise = true;
    double ring_scale = 1;
    double early_delay_s = 0.2e-9;
    double swap_delay_s = 0.1e-9;
    double reset_release_s = 10e-9;
    double start_vctrl_v = 0;

    // ring periods by which the prescaler's step follows I's at power-up, 0 to 3
    int prescaler_phase = 0;
    double arbiter_offset_s = 0;
    double arbiter_offset_raw_s = 0;
};

// One row a reference period, taken at the reference's falling edge
struct CycleRecord {
    long cycle;
    double time;
    double vctrl;
    bool has_error;
    double error_s;
    bool seen;
    LogicOutputs outputs;
};

struct OutputChange {
    double time;
    LogicOutputs outputs;
};

class Loop {
public:
    Loop(const CornerParameters& parameters, const ReferenceSettings& reference, Logic& logic,
         const LoopSettings& settings);

    // Place the ring's last edge, before the run starts
    void place_ring(double last_edge_s, int last_index, double vctrl);

    void run_until(double stop_s, const std::function<bool()>& done = {});

    double now() const { return now_; }
    double vctrl() const { return vctrl_; }
    double ring_period() const;
    const Reference& reference() const { return reference_; }
    const LogicOutputs& outputs() const { return outputs_; }
    const std::vector<CycleRecord>& cycles() const { return cycles_; }
    const std::vector<OutputChange>& changes() const { return changes_; }
    double pump_noise_v() const { return pump_noise_v_; }

private:
    enum class Kind { reference, divider, counter, window, early, wide, swap };

    struct Event {
        double time;
        int rank;
        long order;
        Kind kind;
        bool value;
        double natural;
        double edge;

        bool operator>(const Event& other) const
        {
            if (time != other.time)
                return time > other.time;
            if (rank != other.rank)
                return rank > other.rank;
            return order > other.order;
        }
    };

    void push(Kind kind, double time, bool value = false, double natural = 0, double edge = 0);
    void advance_vctrl(double t);
    void ring_edge();
    void divider_step(int index);
    void count_step(double delay_s);
    void counter_pins(int state);
    void schedule_ring_edge();
    void stretch_ring_period(double from_s, double old_period);
    void reference_edge(const Event& event);
    void close_window(const Event& event);
    void evaluate();
    void set_vctrl(double value);

    const CornerParameters& parameters_;
    Reference reference_;
    Logic& logic_;
    LoopSettings settings_;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events_;
    long order_ = 0;
    double now_ = 0;

    // VCTRL
    double vctrl_ = 0;
    double vctrl_time_ = 0;

    // ring and dividers
    double ring_last_edge_ = 0;
    int ring_index_ = 0;
    double ring_next_edge_ = 0;
    double ring_next_period_ = 0;
    double ring_next_jitter_ = 0;
    double ring_shift_ = 0;
    double injected_shift_ = 0;
    bool ring_next_replaced_ = false;
    bool ring_next_forced_ = false;
    std::vector<double> forced_edges_;

    // divide-by-4 counter, clocked by I or by the prescaler as count_i selects; the prescaler
    // counts ring edges while it clocks the counter and keeps its state while I does
    int counter_ = 0;
    int prescaler_ = 0;
    bool counting_i_ = false;

    // pins seen by the logic and by the arbiter
    LogicInputs inputs_;
    LogicOutputs outputs_;
    bool arbiter_swap_ = false;

    // window result waiting for its reference period's row
    bool has_error_ = false;
    double error_s_ = 0;
    bool seen_ = false;
    long reference_cycle_ = -1;

    // noise
    std::mt19937_64 random_;
    std::normal_distribution<double> normal_;
    double ring_step_jitter_s_ = 0;
    double pump_noise_v_ = 0;

    std::vector<CycleRecord> cycles_;
    std::vector<OutputChange> changes_;
};

// Divider pins for a ring period index 4k + m
unsigned gray_state(int index);
bool i_phase(int index);
bool q_phase(int index);

// VCTRL noise per reference period from the pump's current noise
double pump_noise_per_period_v(const CornerParameters& parameters, double reference_period_s);

}  // namespace model
