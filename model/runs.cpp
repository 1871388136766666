// Model runs: cold start, step response and bandwidth
#include "runs.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <memory>

namespace model {

namespace {

const double two_pi = 6.283185307179586;

std::string format_mhz(double hz)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", hz / 1e6);
    return text;
}

bool rose_at(const Loop& loop, bool LogicOutputs::*signal, double from_s, double& when)
{
    // last rising edge of the signal at or after from_s, if it is still high at the end
    const std::vector<OutputChange>& changes = loop.changes();
    bool level = false;
    bool found = false;
    for (const OutputChange& change : changes) {
        bool next = change.outputs.*signal;
        if (change.time >= from_s && next && !level) {
            when = change.time;
            found = true;
        }
        level = next;
    }
    return found && level;
}

bool first_rise(const Loop& loop, bool LogicOutputs::*signal, double from_s, double& when)
{
    bool level = false;
    for (const OutputChange& change : loop.changes()) {
        bool next = change.outputs.*signal;
        if (change.time >= from_s && next && !level) {
            when = change.time;
            return true;
        }
        level = next;
    }
    return false;
}

}  // namespace

ColdStartResult summarise(const Loop& loop, double from_s)
{
    ColdStartResult result;
    const LogicOutputs& end = loop.outputs();
    result.end_s = loop.now();
    result.band = end.band;
    result.trim = end.trim;
    result.vctrl = loop.vctrl();
    result.search_fail = end.search_fail;
    result.trim_fail = end.trim_fail;
    result.locked_at_end = end.lock;

    // lock that holds to the end, then trim_done after it
    result.locked = rose_at(loop, &LogicOutputs::lock, from_s, result.lock_s);
    double trim_rise = 0;
    if (result.locked && rose_at(loop, &LogicOutputs::trim_done, result.lock_s, trim_rise)) {
        result.trim_done = true;
        result.trim_s = trim_rise - result.lock_s;
    }
    result.lol_seen = first_rise(loop, &LogicOutputs::lol, from_s, result.lol_s);

    // phases of the lock time, from the state a reference period
    if (result.locked) {
        double search_end = -1, close_start = -1, lock_start = -1;
        int previous = state_reset;
        for (const CycleRecord& cycle : loop.cycles()) {
            if (cycle.time < from_s || cycle.time > result.lock_s)
                continue;
            int state = cycle.outputs.state;
            if (search_end < 0 && state != state_reset && state != state_search)
                search_end = cycle.time;
            if (state == state_close && previous != state_close)
                close_start = cycle.time;
            if (state == state_lock && previous == state_close) {
                lock_start = cycle.time;
                ++result.closings;
            }
            previous = state;
        }
        if (search_end >= 0 && close_start >= search_end && lock_start >= close_start) {
            result.search_s = search_end - from_s;
            result.acquire_s = close_start - search_end;
            result.close_s = lock_start - close_start;
            result.detect_s = result.lock_s - lock_start;
        }
    }

    // the DAC's current drifts VCTRL unless the pump closes the loop
    for (const OutputChange& change : loop.changes()) {
        const LogicOutputs& o = change.outputs;
        if (change.time >= from_s && o.trim != 0 && (!o.pump_en || !o.inj_en || o.hold || o.acq_up || o.acq_dn))
            ++result.open_loop_trim;
    }

    // mean injected error once trimmed
    if (result.trim_done) {
        double sum = 0;
        for (const CycleRecord& cycle : loop.cycles())
            if (cycle.time > result.lock_s + result.trim_s && cycle.has_error && cycle.seen) {
                sum += cycle.error_s;
                ++result.error_count;
            }
        if (result.error_count > 0)
            result.mean_error_s = sum / result.error_count;
    }
    return result;
}

ColdStartResult run_cold_start(const CornerParameters& parameters, const ColdStartCase& run,
                               const std::string& trace_path)
{
    std::unique_ptr<Logic> logic = make_verilated_logic();
    logic->write_registers({{config2_address, sel_offset_mask, static_cast<unsigned>(parameters.sel_offset)}});
    Loop loop(parameters, run.reference, *logic, run.loop);

    // stop a margin after the sequence ends, unless the reference is to stop, which runs to the end
    bool stops = run.reference.stop_s < never;
    double finish = run.run_s;
    loop.run_until(run.run_s, [&]() {
        const LogicOutputs& outputs = loop.outputs();
        bool ended = outputs.trim_done || outputs.search_fail || outputs.trim_fail;
        if (ended && !stops && finish == run.run_s)
            finish = std::min(run.run_s, loop.now() + run.margin_s);
        return loop.now() >= finish;
    });

    if (!trace_path.empty())
        write_trace(trace_path, loop);
    ColdStartResult result = summarise(loop, 0);

    // loss of lock after the stop, the state held while stopped, and lock again after the return
    const ReferenceSettings& reference = run.reference;
    if (reference.stop_s < never) {
        double lol = 0;
        bool already = false;
        for (const OutputChange& change : loop.changes())
            if (change.time <= reference.stop_s)
                already = change.outputs.lol;
        result.lol_after_stop = already || first_rise(loop, &LogicOutputs::lol, reference.stop_s, lol);
        result.lol_delay_s = already ? 0 : lol - reference.stop_s;
        double held = std::min(reference.restart_s, loop.now());
        for (const OutputChange& change : loop.changes())
            if (change.time < held)
                result.before_restart = change.outputs;
        double lock = 0;
        if (reference.restart_s < never && rose_at(loop, &LogicOutputs::lock, reference.restart_s, lock)) {
            result.relocked = true;
            result.relock_s = lock - reference.restart_s;
        }
    }
    return result;
}

void write_trace(const std::string& path, const Loop& loop)
{
    std::ofstream trace(path);
    trace << "cycle time_us state band trim vctrl_v error_ps seen hold inj_en acq lock trim_done search_fail lol count_i pump_en\n";
    char line[256];
    for (const CycleRecord& cycle : loop.cycles()) {
        const LogicOutputs& o = cycle.outputs;
        char error[32] = "none";
        if (cycle.has_error)
            std::snprintf(error, sizeof error, "%.4f", cycle.error_s * 1e12);
        int acq = o.acq_up ? 1 : o.acq_dn ? -1 : 0;
        std::snprintf(line, sizeof line, "%ld %.6f %d %d %d %.6f %s %d %d %d %d %d %d %d %d %d %d\n", cycle.cycle,
                      cycle.time * 1e6, o.state, o.band, o.trim, cycle.vctrl, error, cycle.has_error && cycle.seen ? 1 : 0,
                      o.hold, o.inj_en, acq, o.lock, o.trim_done, o.search_fail, o.lol, o.count_i, o.pump_en);
        trace << line;
    }
    trace.close();
    if (!trace)
        throw ModelError(path + ": cannot write");
}

double settled_error(const CornerParameters& parameters, double vctrl, int trim, double reference_hz)
{
    // the pump's net charge a reference period cancels the leakage
    double offset = parameters.static_offset(vctrl, trim);
    double leak = parameters.leak_v_per_s / reference_hz;
    double gain = leak > 0 ? parameters.pump_gain_dn_v_per_s : parameters.pump_gain_up_v_per_s;
    return offset - leak / gain;
}

double lock_vctrl(const CornerParameters& parameters, int band, double reference_hz, double ring_scale, int trim)
{
    // bisect 16 T(V) + s(e) = T_ref + e at the settled error e; the period falls as VCTRL rises
    double low = 0, high = parameters.vdd_v;
    auto excess = [&](double v) {
        double error = settled_error(parameters, v, trim, reference_hz);
        return 16 * parameters.period(band, v) * ring_scale + parameters.shift_after_injection(error)
               - 1 / reference_hz - error;
    };
    if (excess(low) < 0 || excess(high) > 0)
        throw ModelError("band " + std::to_string(band) + " cannot reach " + format_mhz(reference_hz)
                         + " MHz between 0 V and vdd");
    for (int i = 0; i < 60; ++i) {
        double mid = (low + high) / 2;
        (excess(mid) > 0 ? low : high) = mid;
    }
    return (low + high) / 2;
}

double loop_gain(const CornerParameters& parameters, int band, double vctrl, double ring_scale)
{
    double pump = (parameters.pump_gain_up_v_per_s + parameters.pump_gain_dn_v_per_s) / 2;
    return 16 * std::fabs(parameters.period_slope(band, vctrl)) * ring_scale * pump;
}

double settling_gain(const CornerParameters& parameters, double gain)
{
    return gain / (1 + parameters.injection_transfer);
}

double slowest_decay(double gain, double transfer)
{
    // roots of z^2 - (1 - G - k) z - k, the modes of e[n+1] = (1 - G - k) e[n] + k e[n-1]
    double b = 1 - gain - transfer;
    std::complex<double> root = std::sqrt(std::complex<double>(b * b + 4 * transfer, 0));
    return std::max(std::abs((b + root) / 2.0), std::abs((b - root) / 2.0));
}

std::vector<int> lockable_bands(const CornerParameters& parameters, double reference_hz, double ring_scale)
{
    std::vector<int> bands;
    double target = 1 / reference_hz / 16;
    for (int band = 0; band < band_count; ++band) {
        double slow = parameters.period(band, parameters.vref_lo_v) * ring_scale;
        double fast = parameters.period(band, parameters.vref_hi_v) * ring_scale;
        if (slow >= target && fast <= target)
            bands.push_back(band);
    }
    return bands;
}

std::vector<CycleRecord> run_step(const CornerParameters& parameters, const StepCase& run)
{
    FixedLogic logic(run.band, run.trim, (16 - parameters.replaced_shift) % 16);
    ReferenceSettings reference;
    reference.frequency_hz = run.reference_hz;
    reference.first_rise_s = 1 / run.reference_hz;
    reference.step_s = run.step_s;
    reference.step_cycle = run.step_cycle;

    // natural edge of the first window start_error_s after the first reference edge
    Loop loop(parameters, reference, logic, run.loop);
    double period = parameters.period(run.band, run.vctrl) * run.loop.ring_scale;
    loop.place_ring(reference.first_rise_s + run.start_error_s - period, 15, run.vctrl);

    loop.run_until(reference.first_rise_s + (run.cycles + 0.75) / run.reference_hz);
    std::vector<CycleRecord> records = loop.cycles();
    if (static_cast<long>(records.size()) < run.cycles)
        throw ModelError("step run ended after " + std::to_string(records.size()) + " reference periods");
    records.resize(run.cycles);
    return records;
}

namespace {

// Least-squares a cos(wn) + b sin(wn) + c, returned as a - jb
std::complex<double> fit_tone(const std::vector<double>& values, double omega)
{
    double m[3][4] = {};
    for (std::size_t n = 0; n < values.size(); ++n) {
        double basis[3] = {std::cos(omega * n), std::sin(omega * n), 1};
        for (int i = 0; i < 3; ++i) {
            for (int j = 0; j < 3; ++j)
                m[i][j] += basis[i] * basis[j];
            m[i][3] += basis[i] * values[n];
        }
    }
    for (int i = 0; i < 3; ++i) {
        int pivot = i;
        for (int r = i + 1; r < 3; ++r)
            if (std::fabs(m[r][i]) > std::fabs(m[pivot][i]))
                pivot = r;
        for (int c = 0; c < 4; ++c)
            std::swap(m[i][c], m[pivot][c]);
        for (int r = 0; r < 3; ++r) {
            if (r == i)
                continue;
            double factor = m[r][i] / m[i][i];
            for (int c = 0; c < 4; ++c)
                m[r][c] -= factor * m[i][c];
        }
    }
    return {m[0][3] / m[0][0], -m[1][3] / m[1][1]};
}

}  // namespace

double tracking_gain(const CornerParameters& parameters, double reference_hz, int band, double modulation_hz)
{
    const double amplitude_s = 2e-12;
    double vctrl = lock_vctrl(parameters, band, reference_hz, 1, 0);
    double gain = loop_gain(parameters, band, vctrl, 1);
    if (!(gain > 0))
        throw ModelError("band " + std::to_string(band) + " has no loop gain at its lock point");

    // settle both modes to e^-20, then record whole modulation periods where possible
    double decay = slowest_decay(gain, parameters.injection_transfer);
    if (!(decay < 1))
        throw ModelError("band " + std::to_string(band) + " does not settle at its lock point: G "
                         + std::to_string(gain) + ", k " + std::to_string(parameters.injection_transfer));
    long settle = std::clamp(static_cast<long>(std::ceil(-20 / std::log(decay))), 50L, 20000L);
    long record = std::max(400L, static_cast<long>(std::ceil(4 * reference_hz / modulation_hz)));

    FixedLogic logic(band, 0, (16 - parameters.replaced_shift) % 16);
    ReferenceSettings reference;
    reference.frequency_hz = reference_hz;
    reference.first_rise_s = 1 / reference_hz;
    reference.modulation_s = amplitude_s;
    reference.modulation_hz = modulation_hz;
    LoopSettings settings;
    settings.noise = false;
    settings.arbiter_offset_s = parameters.arbiter_offset_s;
    settings.arbiter_offset_raw_s = parameters.arbiter_offset_raw_s;
    Loop loop(parameters, reference, logic, settings);
    double period = parameters.period(band, vctrl);
    loop.place_ring(reference.first_rise_s + settled_error(parameters, vctrl, 0, reference_hz) - period, 15, vctrl);
    loop.run_until(reference.first_rise_s + (settle + record + 0.75) / reference_hz);

    // injected error against the reference period's deviation
    const std::vector<CycleRecord>& cycles = loop.cycles();
    if (static_cast<long>(cycles.size()) < settle + record)
        throw ModelError("modulated run ended early");
    std::vector<double> error, deviation;
    const Reference& source = loop.reference();
    for (long n = settle; n < settle + record; ++n) {
        if (!cycles[n].has_error || !cycles[n].seen)
            throw ModelError("modulated run lost an edge at cycle " + std::to_string(n));
        error.push_back(cycles[n].error_s);
        deviation.push_back(source.rise(n) - source.rise(n - 1) - source.period());
    }
    double omega = two_pi * modulation_hz / reference_hz;
    std::complex<double> e = fit_tone(error, omega);
    std::complex<double> d = fit_tone(deviation, omega);
    return std::abs(1.0 + e / d);
}

double bandwidth(const CornerParameters& parameters, double reference_hz, int band)
{
    const double half_power = 1 / std::sqrt(2.0);
    double low = reference_hz / 4000, high = reference_hz / 4;
    if (tracking_gain(parameters, reference_hz, band, low) < half_power
        || tracking_gain(parameters, reference_hz, band, high) > half_power)
        throw ModelError("no -3 dB point between " + format_mhz(low) + " and " + format_mhz(high) + " MHz in band "
                         + std::to_string(band));

    // bisect on a log scale
    for (int i = 0; i < 24; ++i) {
        double mid = std::sqrt(low * high);
        (tracking_gain(parameters, reference_hz, band, mid) > half_power ? low : high) = mid;
    }
    return std::sqrt(low * high);
}

}  // namespace model
