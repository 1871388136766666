// Event-driven MDLL loop
#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace model {

const double window_period_s = 156.25e-12;

unsigned gray_state(int index)
{
    static const unsigned gray[4] = {0b00, 0b01, 0b11, 0b10};
    return gray[(index / 4) % 4];
}

bool i_phase(int index)
{
    return index % 4 < 2;
}

bool q_phase(int index)
{
    return index % 4 == 1 || index % 4 == 2;
}

double pump_noise_per_period_v(const CornerParameters& parameters, double reference_period_s)
{
    // Integrate S(f) sin^2(pi f T) / (pi f)^2 over the table, log-log interpolated.
    // Below the table's first frequency the charge noise is left out.
    const double pi = 3.141592653589793;
    const std::vector<TablePoint>& table = parameters.pump_noise;
    const int steps = 200;
    double variance = 0;
    for (std::size_t i = 0; i + 1 < table.size(); ++i) {
        double f0 = table[i].x, f1 = table[i + 1].x;
        double s0 = std::log(table[i].y), s1 = std::log(table[i + 1].y);
        double ratio = std::log(f1 / f0);
        for (int j = 0; j < steps; ++j) {
            double fa = f0 * std::exp(ratio * j / steps);
            double fb = f0 * std::exp(ratio * (j + 1) / steps);
            double f = std::sqrt(fa * fb);
            double density = std::exp(s0 + (s1 - s0) * std::log(f / f0) / ratio);
            double window = std::sin(pi * f * reference_period_s) / (pi * f);
            variance += density * window * window * (fb - fa);
        }
    }
    return std::sqrt(variance) / parameters.loop_capacitance_f;
}

Loop::Loop(const CornerParameters& parameters, const ReferenceSettings& reference, Logic& logic,
           const LoopSettings& settings)
    : parameters_(parameters), reference_(reference), logic_(logic), settings_(settings),
      random_(settings.noise_seed)
{
    if (!(settings.ring_scale > 0))
        throw ModelError("ring scale must be positive");
    if (settings.early_delay_s < 0 || settings.swap_delay_s < 0)
        throw ModelError("clock-tree delays must not be negative");
    if (settings.prescaler_phase < 0 || settings.prescaler_phase > 3)
        throw ModelError("prescaler phase must be 0 to 3");
    if (settings.noise) {
        ring_step_jitter_s_ = parameters.ring_jitter_s / 4;
        pump_noise_v_ = pump_noise_per_period_v(parameters, reference_.period());
    }
    vctrl_ = settings.start_vctrl_v;

    // take the logic's reset state
    inputs_.rst_n = false;
    outputs_ = logic_.evaluate(inputs_);
    changes_.push_back({0, outputs_});
    counting_i_ = outputs_.count_i;
    arbiter_swap_ = outputs_.swap;

    // start the reference and the ring
    ReferenceEdge first = reference_.next_edge(0);
    push(Kind::reference, first.time, first.rising);
    place_ring(0, 0, vctrl_);
}

void Loop::place_ring(double last_edge_s, int last_index, double vctrl)
{
    // drop a pending window and divider step, and start the ring afresh
    std::vector<Event> kept;
    while (!events_.empty()) {
        Kind kind = events_.top().kind;
        if (kind != Kind::window && kind != Kind::divider && kind != Kind::counter)
            kept.push_back(events_.top());
        events_.pop();
    }
    for (const Event& event : kept)
        events_.push(event);

    forced_edges_.clear();
    vctrl_ = vctrl;
    vctrl_time_ = now_;
    ring_last_edge_ = last_edge_s;
    ring_index_ = ((last_index % 16) + 16) % 16;
    ring_shift_ = 0;
    ring_next_replaced_ = false;
    counter_ = ring_index_ / 4;
    prescaler_ = ((ring_index_ - settings_.prescaler_phase) % 4 + 4) % 4;
    inputs_.i_phase = i_phase(ring_index_);
    inputs_.q_phase = q_phase(ring_index_);
    inputs_.div_state = gray_state(4 * counter_);
    inputs_.fb_clk = (inputs_.div_state & 0b10) != 0;
    schedule_ring_edge();
}

double Loop::ring_period() const
{
    return parameters_.period(outputs_.band, vctrl_) * settings_.ring_scale;
}

void Loop::push(Kind kind, double time, bool value, double natural, double edge)
{
    int rank = kind == Kind::reference ? 0 : 2;
    events_.push({time, rank, order_++, kind, value, natural, edge});
}

void Loop::set_vctrl(double value)
{
    vctrl_ = std::clamp(value, 0.0, parameters_.vdd_v);
}

void Loop::advance_vctrl(double t)
{
    double dt = t - vctrl_time_;
    if (dt <= 0)
        return;
    vctrl_time_ = t;

    // slew of leakage and acquisition, with hold pulling towards vmid
    double slew = parameters_.leak_v_per_s;
    if (outputs_.acq_up)
        slew += parameters_.acq_rate_up_v_per_s;
    if (outputs_.acq_dn)
        slew -= parameters_.acq_rate_dn_v_per_s;
    if (outputs_.hold) {
        double settled = parameters_.vmid_v + slew * parameters_.hold_tau_s;
        set_vctrl(settled + (vctrl_ - settled) * std::exp(-dt / parameters_.hold_tau_s));
    } else {
        set_vctrl(vctrl_ + slew * dt);
    }
}

void Loop::run_until(double stop_s, const std::function<bool()>& done)
{
    while (true) {
        // equal times: reference first, so that flops sample the divider pins before a coincident ring edge
        bool ring_first = events_.empty() || ring_next_edge_ < events_.top().time
                          || (ring_next_edge_ == events_.top().time && events_.top().kind != Kind::reference);
        double next = ring_first ? ring_next_edge_ : events_.top().time;
        if (next > stop_s)
            break;
        now_ = next;
        advance_vctrl(now_);

        if (ring_first) {
            ring_edge();
        } else {
            Event event = events_.top();
            events_.pop();
            switch (event.kind) {
            case Kind::reference:
                reference_edge(event);
                break;
            case Kind::divider:
                divider_step(static_cast<int>(event.natural));
                break;
            case Kind::counter:
                counter_pins(static_cast<int>(event.natural));
                break;
            case Kind::window:
                close_window(event);
                break;
            case Kind::early:
                inputs_.early = event.value;
                break;
            case Kind::wide:
                inputs_.wide = event.value;
                break;
            case Kind::swap:
                arbiter_swap_ = event.value;
                break;
            }
        }
        if (done && done())
            return;
    }
    now_ = std::max(now_, stop_s);
    advance_vctrl(now_);
}

void Loop::ring_edge()
{
    ring_last_edge_ = now_;
    ring_index_ = (ring_index_ + 1) % 16;
    ring_shift_ = ring_next_replaced_ ? injected_shift_ : 0;
    push(Kind::divider, now_ + parameters_.divider_delay_s, false, ring_index_);

    // the counter steps as I rises, or as the prescaler wraps
    if (counting_i_) {
        if (ring_index_ % 4 == 0)
            count_step(parameters_.state_delay_s);
    } else {
        prescaler_ = (prescaler_ + 1) % 4;
        if (prescaler_ == 0)
            count_step(parameters_.prescaler_delay_s);
    }
    schedule_ring_edge();
}

void Loop::divider_step(int index)
{
    // I and Q follow the ring count
    inputs_.i_phase = i_phase(index);
    inputs_.q_phase = q_phase(index);
}

void Loop::count_step(double delay_s)
{
    counter_ = (counter_ + 1) % 4;
    push(Kind::counter, now_ + delay_s, false, counter_);
}

void Loop::counter_pins(int state)
{
    bool fb_before = inputs_.fb_clk;
    inputs_.div_state = gray_state(4 * state);
    inputs_.fb_clk = (inputs_.div_state & 0b10) != 0;
    if (inputs_.fb_clk != fb_before)
        evaluate();
}

void Loop::schedule_ring_edge()
{
    // natural edge from the period at this VCTRL, with the ring's own jitter, and after an
    // injected edge the shift s(e) that the injection leaves
    ring_next_period_ = ring_period();
    ring_next_jitter_ = ring_step_jitter_s_ > 0 ? ring_step_jitter_s_ * normal_(random_) : 0;
    double natural = ring_last_edge_ + ring_shift_ + std::max(ring_next_period_ + ring_next_jitter_, 1e-12);

    // restart after a stall at the edges measured from REF's fall
    ring_next_forced_ = !forced_edges_.empty();
    if (ring_next_forced_) {
        ring_next_replaced_ = false;
        ring_next_edge_ = std::max(forced_edges_.front(), now_);
        forced_edges_.erase(forced_edges_.begin());
        return;
    }

    // SEL decodes the counter's state and the quadrant, so the replaced edge is counted in the
    // counter's frame, which follows the ring count only as far as the counter has followed I
    int next = (ring_index_ + 1) % 16;
    int state = (counter_ + (counting_i_ && next % 4 == 0 ? 1 : 0)) % 4;
    int frame = 4 * state + next % 4;
    ring_next_replaced_ = outputs_.inj_en && frame == (outputs_.sel_code + parameters_.replaced_shift) % 16;
    if (!ring_next_replaced_) {
        ring_next_edge_ = natural;
        return;
    }

    // Inside SEL the stage follows REF: high at the window's start gives the edge there, a rising edge
    // inside gives it at that edge, and a low level throughout leaves it at the window's end.
    // SEL is gated by the ring's own phases, so its window scales with the ring period
    double scale = ring_next_period_ / window_period_s;
    double open = std::max(natural - parameters_.window_early_s * scale, ring_last_edge_);
    double close = natural + parameters_.window_late_s * scale;
    double edge = close;
    if (reference_.level(open)) {
        edge = open;

        // The stage holds the edge while REF stays high, so SEL, gated by the ring, stays high and
        // the ring stops until REF falls or the select watchdog ends SEL. Only the injected edge
        // reaches the detector meanwhile.
        // The restart edges were measured with the whole stall, so no shift is added after them.
        if (parameters_.ref_high_stall) {
            injected_shift_ = 0;
            ReferenceEdge fall = reference_.next_edge(open);
            double restart = std::min(fall.rising ? never : fall.time, edge + parameters_.stall_limit_s);
            forced_edges_ = {restart + parameters_.stall_restart_s, restart + parameters_.stall_second_s};
            ring_next_edge_ = edge;
            push(Kind::window, restart + parameters_.stall_window_end_s, true, natural, edge);
            return;
        }
    } else {
        ReferenceEdge next_reference = reference_.next_edge(open);
        if (next_reference.rising && next_reference.time <= close)
            edge = std::clamp(next_reference.time + parameters_.delay_of_injection(natural - next_reference.time), open,
                              close);
    }
    ring_next_edge_ = edge;
    injected_shift_ = parameters_.shift_after_injection(natural - edge);
    push(Kind::window, close, false, natural, edge);
}

void Loop::stretch_ring_period(double from_s, double old_period)
{
    // the ring's phase runs at the old rate up to from_s and at the new rate after it
    if (ring_next_replaced_ || ring_next_forced_ || from_s >= ring_next_edge_)
        return;
    double remaining = ring_last_edge_ + ring_shift_ + old_period - from_s;
    if (remaining <= 0)
        return;
    ring_next_edge_ = from_s + remaining * ring_period() / old_period + ring_next_jitter_;
    ring_next_edge_ = std::max(ring_next_edge_, now_);
}

void Loop::reference_edge(const Event& event)
{
    inputs_.ref_clk = event.value;
    evaluate();

    // row per reference period, at the falling edge
    if (event.value) {
        ++reference_cycle_;
    } else if (reference_cycle_ >= 0) {
        cycles_.push_back({reference_cycle_, now_, vctrl_, has_error_, error_s_, seen_, outputs_});
        has_error_ = false;
    }

    ReferenceEdge next = reference_.next_edge(now_);
    if (next.time < never)
        push(Kind::reference, next.time, next.rising);
}

void Loop::close_window(const Event& event)
{
    const CornerParameters& p = parameters_;
    double error = event.natural - event.edge;

    // a stalled window pumps up from the injected edge until it closes, with no natural edge
    if (event.value) {
        double step = p.pump_gain_up_v_per_s * (event.time - event.edge);
        if (pump_noise_v_ > 0)
            step += pump_noise_v_ * normal_(random_);
        if (outputs_.pump_en)
            set_vctrl(vctrl_ + step);
        bool early = !arbiter_swap_;
        push(Kind::early, event.time + settings_.early_delay_s, early);
        push(Kind::wide, event.time + settings_.early_delay_s, true);
        has_error_ = true;
        error_s_ = event.time - event.edge;
        seen_ = false;
        return;
    }

    // pump charge: the detector's net pulse for this error, or the natural edge's pulse alone until
    // the window ends. The detector's window scales with the ring period like SEL's.
    double scale = ring_next_period_ / window_period_s;
    const Curve& detector = p.detector_pulse;
    bool seen = error / scale >= detector.first_x() && error / scale <= detector.last_x();
    double offset = p.static_offset(vctrl_, outputs_.trim);
    double step = 0;
    if (seen) {
        double pulse = (detector.at(error / scale) - detector.at(0)) * scale;
        step = p.pump_gain_up_v_per_s * std::max(pulse - offset, 0.0)
               - p.pump_gain_dn_v_per_s * std::max(offset - pulse, 0.0);
    } else {
        step = -p.pump_gain_dn_v_per_s * (event.time - event.natural);
    }
    if (pump_noise_v_ > 0)
        step += pump_noise_v_ * normal_(random_);

    // the charge lands when the later edge ends the pulse difference, or at the window's end
    if (outputs_.pump_en) {
        set_vctrl(vctrl_ + step);
        double landed = seen ? std::max(event.natural, event.edge) : event.time;
        stretch_ring_period(landed, ring_next_period_);
    }

    // wide flag and the arbiter's decision through its input swap
    bool wide = !seen || error > p.lock_window_early_s || error < -p.lock_window_late_s;
    double swapped_offset = 2 * settings_.arbiter_offset_s - settings_.arbiter_offset_raw_s;
    double threshold = arbiter_swap_ ? swapped_offset : settings_.arbiter_offset_raw_s;
    bool decided_early = error > threshold;
    bool early = arbiter_swap_ ? !decided_early : decided_early;
    push(Kind::early, event.time + settings_.early_delay_s, early);
    push(Kind::wide, event.time + settings_.early_delay_s, wide);

    has_error_ = true;
    error_s_ = error;
    seen_ = seen;
}

void Loop::evaluate()
{
    inputs_.rst_n = now_ >= settings_.reset_release_s;
    inputs_.vhi = vctrl_ > parameters_.vref_hi_v;
    inputs_.vlo = vctrl_ < parameters_.vref_lo_v;
    LogicOutputs next = logic_.evaluate(inputs_);
    next.band = std::clamp(next.band, 0, band_count - 1);
    next.trim = std::clamp(next.trim, trim_lowest, trim_highest);
    next.sel_code &= 15;

    // swap reaches the arbiter through its own delay
    if (next.swap != outputs_.swap)
        push(Kind::swap, now_ + settings_.swap_delay_s, next.swap);

    // The counter's clock mux switches at any phase. A source that is high where the other was low
    // makes a clock edge of its own, which steps the counter once more.
    if (next.count_i != counting_i_) {
        bool i_high = ring_index_ % 4 < 2;
        bool prescaler_high = prescaler_ < 2;
        bool before = counting_i_ ? i_high : prescaler_high;
        bool after = next.count_i ? i_high : prescaler_high;
        if (!before && after)
            count_step(next.count_i ? parameters_.state_delay_s : parameters_.prescaler_delay_s);
        counting_i_ = next.count_i;
    }

    bool changed = next.band != outputs_.band || next.trim != outputs_.trim || next.hold != outputs_.hold
                   || next.count_i != outputs_.count_i || next.pump_en != outputs_.pump_en
                   || next.acq_up != outputs_.acq_up || next.acq_dn != outputs_.acq_dn
                   || next.inj_en != outputs_.inj_en || next.swap != outputs_.swap
                   || next.sel_code != outputs_.sel_code || next.lock != outputs_.lock || next.lol != outputs_.lol
                   || next.search_fail != outputs_.search_fail || next.trim_done != outputs_.trim_done
                   || next.trim_fail != outputs_.trim_fail;
    outputs_ = next;
    if (changed)
        changes_.push_back({now_, outputs_});
}

}  // namespace model
