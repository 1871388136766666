// Model runs: cold start, step response and bandwidth
#pragma once

#include <string>
#include <vector>

#include "loop.hpp"
#include "parameters.hpp"
#include "reference.hpp"

namespace model {

struct ColdStartCase {
    ReferenceSettings reference;
    LoopSettings loop;
    double run_s = 20e-6;
    double margin_s = 1e-6;
};

struct ColdStartResult {
    bool locked = false;
    double lock_s = 0;
    bool trim_done = false;
    double trim_s = 0;
    bool search_fail = false;
    bool trim_fail = false;
    bool lol_seen = false;
    double lol_s = 0;
    bool locked_at_end = false;
    int band = 0;
    int trim = 0;
    double vctrl = 0;
    double end_s = 0;
    double mean_error_s = 0;
    long error_count = 0;

    // where the lock time went: band search, acquisition, closing, lock detection
    double search_s = 0;
    double acquire_s = 0;
    double close_s = 0;
    double detect_s = 0;
    long closings = 0;

    // output changes that left a trim code on the DAC with the loop open
    long open_loop_trim = 0;

    // reference stopped and returned
    bool lol_after_stop = false;
    double lol_delay_s = 0;
    LogicOutputs before_restart;
    bool relocked = false;
    double relock_s = 0;
};

// Run from reset until trim_done (or search_fail) and a margin after it, or to run_s
ColdStartResult run_cold_start(const CornerParameters& parameters, const ColdStartCase& run,
                               const std::string& trace_path = "");

// Summarise a run that is already over
ColdStartResult summarise(const Loop& loop, double from_s);

void write_trace(const std::string& path, const Loop& loop);

// Injected error at which the pump's charge a reference period cancels the leakage
double settled_error(const CornerParameters& parameters, double vctrl, int trim, double reference_hz);

// VCTRL at which 16 ring periods fill one reference period plus the settled error
double lock_vctrl(const CornerParameters& parameters, int band, double reference_hz, double ring_scale, int trim);

// Loop gain per reference cycle, 16 |dT/dV| ICP/C with the mean of the UP and DN gains
double loop_gain(const CornerParameters& parameters, int band, double vctrl, double ring_scale);

struct StepCase {
    double reference_hz = 400e6;
    int band = 0;
    double vctrl = 0;
    int trim = 0;
    double start_error_s = 0;
    double step_s = 0;
    long step_cycle = 0;
    long cycles = 0;
    LoopSettings loop;
};

// Start in lock with fixed codes, step the reference phase, one record a reference period
std::vector<CycleRecord> run_step(const CornerParameters& parameters, const StepCase& run);

// Ring's tracking of the reference period at one modulation frequency, |1 + E/D|
double tracking_gain(const CornerParameters& parameters, double reference_hz, int band, double modulation_hz);

// Modulation frequency where the tracking gain falls to 1/sqrt(2)
double bandwidth(const CornerParameters& parameters, double reference_hz, int band);

// Gain of the loop's slow mode, G / (1 + k)
double settling_gain(const CornerParameters& parameters, double gain);

// Per-cycle decay of the slower of the loop's two modes, the larger root of z^2 - (1 - G - k) z - k
double slowest_decay(double gain, double transfer);

// Bands whose lock point lies inside vref_lo to vref_hi
std::vector<int> lockable_bands(const CornerParameters& parameters, double reference_hz, double ring_scale);

}  // namespace model
