// MDLL loop model
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <string>
#include <vector>

#include "loop.hpp"
#include "parameters.hpp"
#include "program.hpp"
#include "runs.hpp"

using namespace model;
using measure::format_number;
using measure::Options;
using measure::print_count;
using measure::print_detail;
using measure::print_figure;

namespace {

const std::vector<double> summary_frequencies_mhz{350, 400, 425};
const std::vector<double> summary_places{0, 0.25, 0.5, 0.75};
const std::vector<double> summary_phases{0.1, 0.35, 0.6, 0.85};
const std::vector<double> bandwidth_frequencies_mhz{350, 375, 400, 425};

long whole(const Options& options, const std::string& name, long fallback, long lowest, long highest)
{
    double value = options.number_or(name, fallback);
    if (value != std::floor(value) || value < lowest || value > highest)
        throw ModelError("option --" + name + " must be a whole number from " + std::to_string(lowest) + " to "
                         + std::to_string(highest));
    return static_cast<long>(value);
}

double positive(const Options& options, const std::string& name, double fallback)
{
    double value = options.number_or(name, fallback);
    if (!(value > 0))
        throw ModelError("option --" + name + " must be positive");
    return value;
}

bool switch_on(const Options& options, const std::string& name, bool fallback)
{
    if (!options.has(name))
        return fallback;
    std::string text = options.text(name);
    if (text != "on" && text != "off")
        throw ModelError("option --" + name + " must be on or off");
    return text == "on";
}

// Ring periods scaled so that the target sits x of a band step higher in its band
double place_scale(const CornerParameters& parameters, double place)
{
    double step = parameters.period(7, parameters.vmid_v) / parameters.period(8, parameters.vmid_v);
    return std::pow(step, place);
}

LoopSettings loop_settings(const Options& options, const CornerParameters& parameters)
{
    LoopSettings settings;
    settings.noise_seed = static_cast<unsigned long>(whole(options, "noise-seed", 1, 0, 1000000000));
    settings.noise = switch_on(options, "noise", true);
    settings.early_delay_s = options.number_or("early-delay-ns", 0.2) * 1e-9;
    settings.swap_delay_s = options.number_or("swap-delay-ns", 0.1) * 1e-9;
    settings.arbiter_offset_s = options.number_or("arbiter-offset-ps", parameters.arbiter_offset_s * 1e12) * 1e-12;
    settings.arbiter_offset_raw_s =
        options.number_or("arbiter-offset-raw-ps", parameters.arbiter_offset_raw_s * 1e12) * 1e-12;
    settings.ring_scale = place_scale(parameters, options.number_or("place", 0));
    settings.prescaler_phase = static_cast<int>(whole(options, "prescaler-phase", 0, 0, 3));
    return settings;
}

ColdStartCase cold_case(const Options& options, const CornerParameters& parameters)
{
    ColdStartCase run;
    run.loop = loop_settings(options, parameters);
    run.reference.frequency_hz = positive(options, "ref-mhz", 400) * 1e6;
    run.reference.duty = options.number_or("duty", 0.5);
    double phase = options.number_or("start-phase", 0.1);
    if (phase < 0 || phase >= 1)
        throw ModelError("option --start-phase must lie from 0 to below 1");
    run.reference.first_rise_s = phase / run.reference.frequency_hz;
    run.run_s = positive(options, "run-us", 20) * 1e-6;

    // stopped reference, at a level, with an optional return
    if (options.has("stop-us")) {
        run.reference.stop_s = positive(options, "stop-us", 1) * 1e-6;
        std::string level = options.text("stop-level");
        if (level != "high" && level != "low")
            throw ModelError("option --stop-level must be high or low");
        run.reference.stop_high = level == "high";
        if (options.has("restart-us"))
            run.reference.restart_s = positive(options, "restart-us", 1) * 1e-6;
    } else if (options.has("stop-level") || options.has("restart-us")) {
        throw ModelError("options --stop-level and --restart-us need --stop-us");
    }
    return run;
}

void print_cold_start(const ColdStartResult& result)
{
    print_count("locked", result.locked ? 1 : 0);
    if (result.locked)
        print_figure("lock_us", result.lock_s * 1e6);
    print_count("trim_done", result.trim_done ? 1 : 0);
    if (result.trim_done) {
        print_figure("trim_us", result.trim_s * 1e6);
        if (result.error_count > 0)
            print_figure("error_after_trim_ps", result.mean_error_s * 1e12);
    }
    if (result.locked && result.search_s > 0) {
        print_figure("search_us", result.search_s * 1e6);
        print_figure("acquire_us", result.acquire_s * 1e6);
        print_figure("close_us", result.close_s * 1e6);
        print_figure("detect_us", result.detect_s * 1e6);
        print_count("closings", result.closings);
    }
    print_count("band", result.band);
    print_count("trim_code", result.trim);
    print_count("search_fail", result.search_fail ? 1 : 0);
    print_count("trim_fail", result.trim_fail ? 1 : 0);
    print_count("lol", result.lol_seen ? 1 : 0);
    print_count("open_loop_trim", result.open_loop_trim);
    print_figure("vctrl_v", result.vctrl);
    print_figure("end_us", result.end_s * 1e6);
}

int cold_mode(const Options& options, const CornerParameters& parameters)
{
    ColdStartCase run = cold_case(options, parameters);
    std::string trace = options.has("trace") ? options.text("trace") : "";
    print_detail("cold start at " + format_number(run.reference.frequency_hz / 1e6) + " MHz, corner "
                 + parameters.corner + ", parameters " + parameters.path);
    ColdStartResult result = run_cold_start(parameters, run, trace);
    print_cold_start(result);

    // the reference's stop and its return
    if (run.reference.stop_s < never) {
        print_count("lol_after_stop", result.lol_after_stop ? 1 : 0);
        if (result.lol_after_stop)
            print_figure("lol_delay_us", result.lol_delay_s * 1e6);
        const LogicOutputs& held = result.before_restart;
        print_count("stopped_lock", held.lock ? 1 : 0);
        print_count("stopped_lol", held.lol ? 1 : 0);
        print_count("stopped_hold", held.hold ? 1 : 0);
        print_count("stopped_inj_en", held.inj_en ? 1 : 0);
        if (run.reference.restart_s < never) {
            print_count("relocked", result.relocked ? 1 : 0);
            if (result.relocked)
                print_figure("relock_us", result.relock_s * 1e6);
        }
    }
    return 0;
}

int step_mode(const Options& options, const CornerParameters& parameters)
{
    StepCase run;
    run.loop = loop_settings(options, parameters);
    run.reference_hz = positive(options, "ref-mhz", 400) * 1e6;
    run.band = static_cast<int>(whole(options, "band", 0, 0, band_count - 1));
    run.trim = static_cast<int>(whole(options, "trim", 0, trim_lowest, trim_highest));
    run.vctrl = options.has("vctrl") ? options.number("vctrl")
                                     : lock_vctrl(parameters, run.band, run.reference_hz, run.loop.ring_scale, run.trim);
    run.start_error_s =
        options.number_or("start-error-ps", settled_error(parameters, run.vctrl, run.trim, run.reference_hz) * 1e12)
        * 1e-12;
    run.step_s = options.number_or("step-ps", 10) * 1e-12;
    run.step_cycle = whole(options, "step-cycle", 5, 1, 100000);
    run.cycles = whole(options, "cycles", 40, 2, 1000000);
    if (run.step_cycle >= run.cycles)
        throw ModelError("option --step-cycle must come before the last cycle");
    std::vector<CycleRecord> records = run_step(parameters, run);

    // write VCTRL and the error a reference period
    if (options.has("out")) {
        std::string path = options.text("out");
        std::ofstream out(path);
        out << "cycle vctrl_v error_ps\n";
        for (const CycleRecord& record : records)
            out << record.cycle << ' ' << format_number(record.vctrl, 12) << ' '
                << (record.has_error ? format_number(record.error_s * 1e12, 9) : std::string("none")) << '\n';
        out.close();
        if (!out)
            throw ModelError(path + ": cannot write");
    }

    // largest VCTRL deviation from the sample before the step
    double before = records[run.step_cycle - 1].vctrl;
    double peak = 0;
    for (long n = run.step_cycle; n < run.cycles; ++n)
        if (std::fabs(records[n].vctrl - before) > std::fabs(peak))
            peak = records[n].vctrl - before;
    double gain = loop_gain(parameters, run.band, run.vctrl, run.loop.ring_scale);
    print_figure("vctrl_start_v", run.vctrl);
    print_figure("g_lock", gain);
    print_figure("g_settle", settling_gain(parameters, gain));
    print_figure("peak_deviation_mv", peak * 1e3);
    if (records[run.step_cycle].has_error)
        print_figure("step_error_ps", records[run.step_cycle].error_s * 1e12);
    return 0;
}

// Widest bandwidth over every band whose lock point lies in the usable VCTRL range
double widest_bandwidth(const CornerParameters& parameters, const std::vector<double>& frequencies_mhz)
{
    double widest = 0;
    for (double mhz : frequencies_mhz) {
        std::vector<int> bands = lockable_bands(parameters, mhz * 1e6, 1);
        if (bands.empty())
            throw ModelError("no band locks " + format_number(mhz) + " MHz inside vref_lo_v to vref_hi_v");
        for (int band : bands) {
            double width = bandwidth(parameters, mhz * 1e6, band);
            print_detail("bandwidth at " + format_number(mhz) + " MHz, band " + std::to_string(band) + ": "
                         + format_number(width / 1e6) + " MHz");
            widest = std::max(widest, width);
        }
    }
    return widest;
}

int bandwidth_mode(const Options& options, const CornerParameters& parameters)
{
    // one band at one frequency
    if (options.has("band")) {
        double reference_hz = positive(options, "ref-mhz", 400) * 1e6;
        int band = static_cast<int>(whole(options, "band", 0, 0, band_count - 1));
        double vctrl = lock_vctrl(parameters, band, reference_hz, 1, 0);
        double gain = loop_gain(parameters, band, vctrl, 1);
        double width = bandwidth(parameters, reference_hz, band);
        print_figure("g_lock", gain);
        print_figure("g_settle", settling_gain(parameters, gain));
        print_figure("bandwidth_mhz", width / 1e6);
        return 0;
    }

    // worst over bands, at one frequency or over the range
    std::vector<double> frequencies = bandwidth_frequencies_mhz;
    if (options.has("ref-mhz"))
        frequencies = {positive(options, "ref-mhz", 400)};
    print_figure("bandwidth_mhz", widest_bandwidth(parameters, frequencies) / 1e6);
    return 0;
}

// Reference range the bands cover, and the band nearest a target at vmid
int range_mode(const Options& options, const CornerParameters& parameters)
{
    double target_hz = positive(options, "ref-mhz", 400) * 1e6 * 16;
    double lowest = never, highest = 0, nearest = never;
    int band = 0;
    for (int b = 0; b < band_count; ++b) {
        lowest = std::min(lowest, 1 / parameters.period(b, parameters.vref_lo_v));
        highest = std::max(highest, 1 / parameters.period(b, parameters.vref_hi_v));
        double miss = std::fabs(std::log(target_hz * parameters.period(b, parameters.vmid_v)));
        if (miss < nearest) {
            nearest = miss;
            band = b;
        }
    }
    int neighbour = band > 0 ? band - 1 : band + 1;
    double step = parameters.period(std::min(band, neighbour), parameters.vmid_v)
                  / parameters.period(std::max(band, neighbour), parameters.vmid_v);
    print_figure("ref_low_mhz", lowest / 16 / 1e6);
    print_figure("ref_high_mhz", highest / 16 / 1e6);
    print_count("mid_band", band);
    print_figure("mid_ref_mhz", 1 / parameters.period(band, parameters.vmid_v) / 16 / 1e6);
    print_figure("band_step", step);
    return 0;
}

int summary_mode(const Options& options, const CornerParameters& parameters)
{
    long seeds = whole(options, "seeds", 5, 1, 100);
    bool complete = true;

    // cold start over frequency, place in the band and starting phase, with the prescaler's phase
    // against I taking each of its four values at every frequency and place
    double worst_lock = 0, worst_trim = 0;
    for (double mhz : summary_frequencies_mhz)
        for (std::size_t place_index = 0; place_index < summary_places.size(); ++place_index)
            for (std::size_t phase_index = 0; phase_index < summary_phases.size(); ++phase_index) {
                double place = summary_places[place_index];
                double phase = summary_phases[phase_index];
                ColdStartCase run;
                run.loop = loop_settings(options, parameters);
                run.loop.ring_scale = place_scale(parameters, place);
                run.loop.prescaler_phase = static_cast<int>((place_index + phase_index) % 4);
                run.reference.frequency_hz = mhz * 1e6;
                run.reference.first_rise_s = phase / run.reference.frequency_hz;
                std::string label = format_number(mhz) + " MHz, place " + format_number(place) + ", phase "
                                    + format_number(phase) + ", prescaler " + std::to_string(run.loop.prescaler_phase);

                // a shifted ring that no longer reaches the frequency belongs to the ring's range rows
                if (lockable_bands(parameters, run.reference.frequency_hz, run.loop.ring_scale).empty()) {
                    print_detail(label + ": outside the shifted ring's range at vref_lo_v to vref_hi_v, not run");
                    continue;
                }
                ColdStartResult result = run_cold_start(parameters, run);
                if (!result.locked || !result.trim_done) {
                    std::fprintf(stderr, "model: %s: %s\n", label.c_str(),
                                 result.locked ? "trim_done never came" : "no lock");
                    complete = false;
                }
                print_detail(label + ": lock " + format_number(result.lock_s * 1e6) + " us (search "
                             + format_number(result.search_s * 1e6) + ", acquisition "
                             + format_number(result.acquire_s * 1e6) + ", closing "
                             + format_number(result.close_s * 1e6) + ", detection "
                             + format_number(result.detect_s * 1e6) + ", closings " + std::to_string(result.closings)
                             + "), trim " + format_number(result.trim_s * 1e6)
                             + " us, band " + std::to_string(result.band) + ", trim code "
                             + std::to_string(result.trim));
                worst_lock = std::max(worst_lock, result.lock_s);
                worst_trim = std::max(worst_trim, result.trim_s);
            }

    // trim at 400 MHz over noise seeds
    std::vector<int> codes;
    int first_code = 0, first_band = 0;
    double g_lock = 0, residual = 0;
    for (long seed = 1; seed <= seeds; ++seed) {
        ColdStartCase run;
        run.loop = loop_settings(options, parameters);
        run.loop.noise_seed = static_cast<unsigned long>(seed);
        run.reference.frequency_hz = 400e6;
        run.reference.first_rise_s = summary_phases.front() / run.reference.frequency_hz;
        ColdStartResult result = run_cold_start(parameters, run);
        if (!result.trim_done) {
            std::fprintf(stderr, "model: 400 MHz, seed %ld: no trim\n", seed);
            complete = false;
            continue;
        }
        print_detail("400 MHz, seed " + std::to_string(seed) + ": trim code " + std::to_string(result.trim)
                     + ", band " + std::to_string(result.band) + ", error after trim "
                     + format_number(result.mean_error_s * 1e12) + " ps");
        codes.push_back(result.trim);
        if (seed == 1) {
            first_code = result.trim;
            first_band = result.band;
            g_lock = loop_gain(parameters, result.band, result.vctrl, 1);
            residual = result.mean_error_s;
        }
    }

    double widest = widest_bandwidth(parameters, bandwidth_frequencies_mhz);

    // figures; a run that did not lock or trim leaves its worst out
    if (complete) {
        print_figure("lock_us", worst_lock * 1e6);
        print_figure("trim_us", worst_trim * 1e6);
    }
    if (static_cast<long>(codes.size()) == seeds) {
        auto [lowest, highest] = std::minmax_element(codes.begin(), codes.end());
        print_count("trim_code", first_code);
        print_count("trim_band", first_band);
        print_count("trim_code_min", *lowest);
        print_count("trim_code_max", *highest);
        print_count("trim_code_spread", *highest - *lowest);
        print_figure("g_lock", g_lock);
        print_figure("g_settle", settling_gain(parameters, g_lock));
        print_figure("error_after_trim_ps", residual * 1e12);
    }
    if (widest > 0)
        print_figure("bandwidth_mhz", widest / 1e6);
    return complete ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv,
                        {"mode", "params", "noise-seed", "noise", "ref-mhz", "duty", "start-phase", "place", "prescaler-phase",
                         "early-delay-ns", "swap-delay-ns", "arbiter-offset-ps", "arbiter-offset-raw-ps", "stop-us",
                         "stop-level", "restart-us", "run-us", "trace", "band", "trim", "vctrl", "start-error-ps",
                         "step-ps", "step-cycle", "cycles", "out", "seeds"});
        CornerParameters parameters = read_parameters(options.text("params"));
        std::string mode = options.text("mode");
        if (mode == "cold")
            return cold_mode(options, parameters);
        if (mode == "step")
            return step_mode(options, parameters);
        if (mode == "bandwidth")
            return bandwidth_mode(options, parameters);
        if (mode == "summary")
            return summary_mode(options, parameters);
        if (mode == "range")
            return range_mode(options, parameters);
        throw ModelError("mode '" + mode + "' is not cold, step, bandwidth, summary or range");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model: %s\n", error.what());
        return 2;
    }
}
