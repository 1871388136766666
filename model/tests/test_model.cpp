// Loop model tests
#include <cmath>
#include <fstream>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "model_cases.hpp"
#include "test_support.hpp"

using namespace test;

namespace {

struct StepRow {
    double vctrl;
    double error_ps;
};

std::vector<StepRow> read_step(const std::string& path)
{
    std::ifstream input(path);
    std::string line;
    std::getline(input, line);
    std::vector<StepRow> rows;
    while (std::getline(input, line)) {
        std::istringstream fields(line);
        long cycle;
        StepRow row{0, 0};
        std::string error;
        fields >> cycle >> row.vctrl >> error;
        row.error_ps = error == "none" ? NAN : std::stod(error);
        rows.push_back(row);
    }
    return rows;
}

std::string write_known(const Setup& setup, const std::string& name, const KnownLoop& loop)
{
    std::string path = setup.work + "/" + name;
    write_text(path, known_parameters(loop));
    return path;
}

std::string number(double value)
{
    std::ostringstream text;
    text.precision(12);
    text << value;
    return text.str();
}

// Every garbled file must fail and name its line
void check_bad_parameters(Cases& cases, const Setup& setup)
{
    std::string good = known_parameters(KnownLoop{});
    struct Bad {
        std::string name;
        std::string text;
        std::string reason;
    };
    int hold_line = line_of(good, "hold_tau_s");
    int offset_line = line_of(good, "pump_offset");
    std::vector<Bad> bad{
        {"unknown key", replace_line(good, "hold_tau_s", "hold_time_s = 20e-9"),
         "line " + std::to_string(hold_line) + ": unknown key 'hold_time_s'"},
        {"repeated scalar", replace_line(good, "hold_tau_s", "vdd_v = 0.7"),
         "line " + std::to_string(hold_line) + ": key 'vdd_v' repeated, first on line"},
        {"value with a unit", replace_line(good, "hold_tau_s", "hold_tau_s = 20ns"),
         "line " + std::to_string(hold_line) + ": '20ns' is not a number"},
        {"two values for a key", replace_line(good, "hold_tau_s", "hold_tau_s = 20e-9 30e-9"),
         "line " + std::to_string(hold_line) + ": key 'hold_tau_s' needs exactly one value"},
        {"missing key", drop_lines(good, "hold_tau_s"), "no key 'hold_tau_s'"},
        {"missing table", drop_lines(good, "pump_offset"), "no table 'pump_offset'"},
        {"table too short", keep_first(good, "pump_offset", 2),
         "line " + std::to_string(offset_line + 1) + ": table 'pump_offset' has 2 rows, needs at least 3"},
        {"short table row", replace_line(good, "pump_offset", "pump_offset 0.2"),
         "line " + std::to_string(offset_line) + ": table 'pump_offset' needs 2 values, found 1"},
        {"garbled table value", replace_line(good, "pump_offset", "pump_offset 0.2 1e-12x"),
         "line " + std::to_string(offset_line) + ": '1e-12x' is not a number"},
        {"band short of vref_hi", drop_lines(drop_lines(good, "ring_period 4 0.500"), "ring_period 4 0.600"),
         "does not span vref_lo_v to vref_hi_v in band 4"},
        {"trim code missing", replace_line(good, "trim_offset 63", "trim_offset 62 -3.72e-11"),
         "table 'trim_offset' lacks code 63"},
        {"unknown corner", replace_line(good, "corner", "corner = slow"), "corner 'slow' is not tt, ss_hot or ff_cold"},
        {"both lock window forms", good + "lock_window_early_s = 8e-12\nlock_window_late_s = 8e-12\n",
         "give lock_window_s or the early and late pair, not both"},
        {"fractional sel_offset", replace_line(good, "sel_offset", "sel_offset = 1.5"),
         "sel_offset must be a whole number from 0 to 15"},
        {"noise table short of 1 GHz", drop_lines(good, "ring_noise 1e+09"), "table 'ring_noise' must span 10 kHz to 1 GHz"},
        {"no injection table", drop_lines(good, "injection_shift"), "no table 'injection_shift'"},
        {"no injection transfer", drop_lines(good, "injection_transfer"), "no key 'injection_transfer'"},
        {"injection table too short", keep_first(good, "injection_shift", 8), "table 'injection_shift' has 8 rows, needs at least 9"},
        {"injection table too narrow", drop_lines(drop_lines(good, "injection_shift 2.000e-11"), "injection_shift 1.500e-11")
                                          + "injection_shift 2e-12 0\ninjection_shift 3e-12 0\n",
         "table 'injection_shift' must span errors from -15 ps to +15 ps"},
        {"injection transfer of 1", replace_line(good, "injection_transfer", "injection_transfer = 1"),
         "key 'injection_transfer' must lie between -1 and 1"},
        {"injection transfer against the table", replace_line(good, "injection_transfer", "injection_transfer = 0.44"),
         "key 'injection_transfer' is 0.440000 but the table 'injection_shift' falls by"},
        {"negative pump gain", replace_line(good, "pump_gain_dn_v_per_s", "pump_gain_dn_v_per_s = -7.5e7"),
         "key 'pump_gain_dn_v_per_s' must be positive"},
    };
    for (const Bad& each : bad) {
        std::string path = setup.work + "/bad.txt";
        write_text(path, each.text);
        cases.check_fails("bad parameters fail: " + each.name,
                          run_program(setup, "model", {"--mode", "bandwidth", "--params", path}), each.reason);
    }
    cases.check_fails("missing parameter file fails",
                      run_program(setup, "model", {"--mode", "bandwidth", "--params", setup.work + "/none.txt"}),
                      "cannot open");

    // the hand-written corner files parse
    for (const char* corner : {"tt", "ss_hot", "ff_cold"}) {
        Run run = run_program(setup, "model", {"--mode", "bandwidth", "--params", setup.cases + "/" + corner + ".txt",
                                               "--ref-mhz", "400"});
        cases.check(std::string("hand-written ") + corner + " file gives a bandwidth",
                    run.status == 0 && run.figures.count("bandwidth_mhz") == 1, run.err);
    }
}

void check_bad_options(Cases& cases, const Setup& setup, const std::string& params)
{
    cases.check_fails("unknown option fails",
                      run_program(setup, "model", {"--mode", "cold", "--params", params, "--speed", "2"}),
                      "unknown option '--speed'");
    cases.check_fails("missing parameter option fails", run_program(setup, "model", {"--mode", "cold"}),
                      "option --params is required");
    cases.check_fails("unknown mode fails", run_program(setup, "model", {"--mode", "warm", "--params", params}),
                      "mode 'warm' is not cold, step, bandwidth, summary or range");
    cases.check_fails("start phase of a whole period fails",
                      run_program(setup, "model", {"--mode", "cold", "--params", params, "--start-phase", "1"}),
                      "option --start-phase must lie from 0 to below 1");
    cases.check_fails("stop level without a stop fails",
                      run_program(setup, "model", {"--mode", "cold", "--params", params, "--stop-level", "high"}),
                      "need --stop-us");
    cases.check_fails("noise switch other than on or off fails",
                      run_program(setup, "model", {"--mode", "cold", "--params", params, "--noise", "yes"}),
                      "option --noise must be on or off");
    cases.check_fails("band out of range fails",
                      run_program(setup, "model", {"--mode", "step", "--params", params, "--band", "16"}),
                      "option --band must be a whole number from 0 to 15");
    cases.check_fails("band that cannot reach the reference fails",
                      run_program(setup, "model", {"--mode", "step", "--params", params, "--band", "0"}),
                      "band 0 cannot reach 400 MHz");
}

// Start off lock: the error decays by 1 - G a reference period
void check_decay(Cases& cases, const Setup& setup, double gain)
{
    KnownLoop loop;
    loop.pump_gain_v_per_s = gain / (16 * loop.period_slope_s_per_v);
    std::string params = write_known(setup, "known.txt", loop);
    std::string out = setup.work + "/decay.txt";
    double start = known_lock_vctrl(loop, 400e6) + 0.005;
    Run run = run_program(setup, "model", {"--mode", "step", "--params", params, "--band", "10", "--vctrl",
                                           number(start), "--step-ps", "0", "--step-cycle", "30", "--cycles", "40",
                                           "--noise", "off", "--out", out});
    std::vector<StepRow> rows = read_step(out);
    std::string label = "G " + number(gain);
    cases.check_figure(label + ": g_lock printed", run, "g_lock", gain, 1e-6);
    bool read = run.status == 0 && rows.size() == 40;
    cases.check(label + ": ring fast at the start, error negative", read && rows[1].error_ps < -5,
                read ? number(rows[1].error_ps) : run.err);
    double worst = 0;
    for (int n = 1; read && n < 12; ++n)
        worst = std::max(worst, std::fabs(rows[n + 1].error_ps / rows[n].error_ps - (1 - gain)));
    cases.check(label + ": error decays as (1 - G)^n", read && worst < 0.003, "worst ratio miss " + number(worst));
    cases.check(label + ": VCTRL falls towards lock", read && rows[12].vctrl < rows[1].vctrl && rows[12].vctrl > start - 0.005,
                read ? number(rows[12].vctrl) : "");
}

// A 10 ps reference phase step: the error jumps by -10 ps, then G of it comes back
void check_phase_step(Cases& cases, const Setup& setup)
{
    KnownLoop loop;
    std::string params = write_known(setup, "known.txt", loop);
    std::string out = setup.work + "/step.txt";
    Run run = run_program(setup, "model", {"--mode", "step", "--params", params, "--band", "10", "--step-ps", "10",
                                           "--step-cycle", "5", "--cycles", "30", "--noise", "off", "--out", out});
    std::vector<StepRow> rows = read_step(out);
    bool read = run.status == 0 && rows.size() == 30;
    cases.check_figure("phase step: error at the step", run, "step_error_ps", -10, 0.01);
    cases.check("phase step: next error is G of the step",
                read && std::fabs(rows[6].error_ps - 10 * loop.gain()) < 0.02, read ? number(rows[6].error_ps) : run.err);
    cases.check("phase step: error then decays by 1 - G",
                read && std::fabs(rows[8].error_ps / rows[7].error_ps - (1 - loop.gain())) < 0.003,
                read ? number(rows[8].error_ps / rows[7].error_ps) : "");
    cases.check_figure("phase step: VCTRL falls by the DN charge", run, "peak_deviation_mv",
                       -loop.pump_gain_v_per_s * 10e-12 * 1e3, 0.01);

    // a delay from REF to the injected edge that falls by 0.12 ps a ps of lateness brings the step's
    // edge 1.2 ps early
    std::ofstream(params, std::ios::app) << "injection_delay -3e-11 -3.6e-12\ninjection_delay 0 0\n"
                                         << "injection_delay 3e-11 3.6e-12\n";
    run = run_program(setup, "model", {"--mode", "step", "--params", params, "--band", "10", "--step-ps", "10",
                                       "--step-cycle", "5", "--cycles", "30", "--noise", "off", "--out", out});
    cases.check_figure("phase step: the delay table moves the step's edge", run, "step_error_ps", -8.8, 0.01);
}

// Transfer of the injection error: each injected edge moves the ring's later edges by s(e) = s0 - k e, so a 10 ps step
// gives -10, (G + k) 10 and then e[n+1] = (1 - G - k) e[n] + k e[n-1]
void check_injection_transfer(Cases& cases, const Setup& setup)
{
    for (auto [transfer, offset_ps] : std::vector<std::pair<double, double>>{{0.44, 0}, {0.44, 2.5}, {0.2, -1}}) {
        KnownLoop loop;
        loop.injection_transfer = transfer;
        loop.injection_offset_s = offset_ps * 1e-12;
        double gain = loop.gain();
        std::string params = write_known(setup, "partial.txt", loop);
        std::string out = setup.work + "/partial_step.txt";
        Run run = run_program(setup, "model", {"--mode", "step", "--params", params, "--band", "10", "--step-ps", "10",
                                               "--step-cycle", "5", "--cycles", "30", "--noise", "off", "--out", out});
        std::vector<StepRow> rows = read_step(out);
        bool read = run.status == 0 && rows.size() == 30;
        std::string label = "k " + number(transfer) + ", s0 " + number(offset_ps) + " ps";

        double before = 0;
        for (int n = 1; read && n < 5; ++n)
            before = std::max(before, std::fabs(rows[n].error_ps));
        cases.check(label + ": in lock before the step", read && before < 0.01, read ? number(before) : run.err);
        cases.check_figure(label + ": g_settle is G / (1 + k)", run, "g_settle", gain / (1 + transfer), 1e-6);

        // the ideal sequence from the step on, and each error from the two before it
        std::vector<double> ideal{-10, (gain + transfer) * 10};
        for (int n = 2; n < 12; ++n)
            ideal.push_back((1 - gain - transfer) * ideal[n - 1] + transfer * ideal[n - 2]);
        double worst = 0, worst_step = 0;
        for (int n = 0; read && n < 12; ++n) {
            worst = std::max(worst, std::fabs(rows[5 + n].error_ps - ideal[n]));
            if (n >= 2)
                worst_step = std::max(worst_step, std::fabs(rows[5 + n].error_ps - (1 - gain - transfer) * rows[4 + n].error_ps
                                                            - transfer * rows[3 + n].error_ps));
        }
        cases.check(label + ": errors follow the sequence from the step", read && worst < 0.02,
                    "worst miss " + number(worst) + " ps");
        cases.check(label + ": each error follows the recurrence", read && worst_step < 0.01,
                    "worst miss " + number(worst_step) + " ps");
        bool signs = read;
        for (int n = 0; read && n < 4; ++n)
            signs = signs && rows[5 + n].error_ps * ideal[n] > 0;
        cases.check(label + ": errors take the signs of the sequence", signs,
                    read ? number(rows[6].error_ps) + " " + number(rows[7].error_ps) : "");
    }

    // the shift is held at the table's ends: from -25 ps the next error takes s(-20 ps)
    KnownLoop loop;
    loop.injection_transfer = 0.44;
    std::string params = write_known(setup, "partial.txt", loop);
    std::string out = setup.work + "/partial_end.txt";
    Run run = run_program(setup, "model", {"--mode", "step", "--params", params, "--band", "10", "--start-error-ps", "-25",
                                           "--step-ps", "0", "--step-cycle", "3", "--cycles", "4", "--noise", "off",
                                           "--out", out});
    std::vector<StepRow> rows = read_step(out);
    bool read = run.status == 0 && rows.size() == 4;
    double expected = 25 * loop.gain() + 0.44 * 20;
    cases.check("shift held at the table's end", read && std::fabs(rows[1].error_ps - expected) < 0.02,
                read ? number(rows[1].error_ps) + ", expected " + number(expected) : run.err);

    // k above 1 - G/2: the alternating mode grows
    loop = KnownLoop{};
    loop.pump_gain_v_per_s = 0.25 / (16 * loop.period_slope_s_per_v);
    loop.injection_transfer = 0.9;
    params = write_known(setup, "unstable.txt", loop);
    out = setup.work + "/unstable_step.txt";
    run = run_program(setup, "model", {"--mode", "step", "--params", params, "--band", "10", "--step-ps", "2",
                                       "--step-cycle", "3", "--cycles", "12", "--noise", "off", "--out", out});
    rows = read_step(out);
    read = run.status == 0 && rows.size() == 12;
    cases.check("k above 1 - G/2: the alternating error grows",
                read && std::fabs(rows[10].error_ps) > std::fabs(rows[6].error_ps)
                    && std::fabs(rows[6].error_ps) > std::fabs(rows[4].error_ps)
                    && rows[9].error_ps * rows[10].error_ps < 0,
                read ? number(rows[4].error_ps) + " " + number(rows[6].error_ps) + " " + number(rows[10].error_ps)
                     : run.err);
    cases.check_fails("k above 1 - G/2: no bandwidth",
                      run_program(setup, "model", {"--mode", "bandwidth", "--params", params, "--band", "10"}),
                      "does not settle");
}

// REF high across the window's opening: the edge comes at the opening, and a ring that stalls pumps up
// from it until the detector window closes after REF falls or the select watchdog ends the stall
void check_reference_high(Cases& cases, const Setup& setup)
{
    KnownLoop loop;
    std::string good = known_parameters(loop);
    auto stalls = [&](const std::string& limit) {
        return replace_line(good, "ref_high_stall",
                            "ref_high_stall = 1\nstall_restart_s = 160e-12\nstall_second_s = 320e-12\n"
                            "stall_window_end_s = 170e-12\nstall_limit_s = " + limit);
    };

    // REF falls 1230 ps after the opening, so a 2 ns limit leaves the fall to end the stall
    struct Case {
        std::string name;
        std::string text;
        double window_ps;
    };
    std::vector<Case> runs{{"opening", good, 0},
                           {"stall", stalls("2e-9"), 1400},
                           {"watchdog", stalls("600e-12"), 770}};
    for (const Case& each : runs) {
        std::string params = setup.work + "/" + each.name + ".txt";
        write_text(params, each.text);
        std::string out = setup.work + "/reference_high.txt";
        Run run = run_program(setup, "model", {"--mode", "step", "--params", params, "--band", "10", "--start-error-ps",
                                               "60", "--step-ps", "0", "--step-cycle", "3", "--cycles", "5", "--noise",
                                               "off", "--out", out});
        std::vector<StepRow> rows = read_step(out);
        bool read = run.status == 0 && rows.size() == 5;
        if (each.window_ps == 0) {
            cases.check("REF high at the opening gives the edge there", read && std::fabs(rows[0].error_ps - 40) < 0.1,
                        read ? number(rows[0].error_ps) : run.err);
            continue;
        }
        double pumped = rows.size() > 1 ? rows[1].vctrl - known_lock_vctrl(loop, 400e6) : 0;
        if (each.name == "stall")
            cases.check("stalled ring: the window ends 170 ps after REF falls",
                        read && std::isnan(rows[0].error_ps) && std::fabs(rows[1].error_ps - each.window_ps) < 1,
                        read ? number(rows[1].error_ps) : run.err);
        else
            cases.check("watchdog: the window ends 170 ps after the limit, before REF falls",
                        read && std::fabs(rows[0].error_ps - each.window_ps) < 1,
                        read ? number(rows[0].error_ps) : run.err);
        cases.check(each.name + ": UP runs from the opening to the window's end",
                    read && std::fabs(pumped - loop.pump_gain_v_per_s * each.window_ps * 1e-12) < 0.5e-3,
                    number(pumped));
    }

    // a stalling ring needs its watchdog limit
    std::string missing = replace_line(good, "ref_high_stall",
                                       "ref_high_stall = 1\nstall_restart_s = 160e-12\nstall_second_s = 320e-12\n"
                                       "stall_window_end_s = 170e-12");
    std::string path = setup.work + "/bad_stall.txt";
    write_text(path, missing);
    cases.check_fails("bad parameters fail: stall without stall_limit_s",
                      run_program(setup, "model", {"--mode", "bandwidth", "--params", path}), "no key 'stall_limit_s'");
    write_text(path, stalls("600ps"));
    cases.check_fails("bad parameters fail: garbled stall_limit_s",
                      run_program(setup, "model", {"--mode", "bandwidth", "--params", path}), "'600ps' is not a number");
    write_text(path, stalls("-600e-12"));
    cases.check_fails("bad parameters fail: negative stall_limit_s",
                      run_program(setup, "model", {"--mode", "bandwidth", "--params", path}),
                      "key 'stall_limit_s' must be positive");
}

void check_bandwidth(Cases& cases, const Setup& setup)
{
    // one band at a known G
    for (auto [gain, mhz] : std::vector<std::pair<double, double>>{{0.12, 400}, {0.25, 425}}) {
        KnownLoop loop;
        loop.pump_gain_v_per_s = gain / (16 * loop.period_slope_s_per_v);
        std::string params = write_known(setup, "known.txt", loop);
        double expected = first_order_bandwidth(gain, mhz * 1e6) / 1e6;
        Run run = run_program(setup, "model", {"--mode", "bandwidth", "--params", params, "--band", "10", "--ref-mhz",
                                               number(mhz)});
        cases.check_figure("bandwidth of G " + number(gain) + " at " + number(mhz) + " MHz", run, "bandwidth_mhz",
                           expected, expected * 0.01);
    }

    // the widest band wins, with the gain rising or falling across the bands
    for (double tilt : {0.5, -0.5}) {
        KnownLoop loop;
        loop.slope_tilt = tilt;
        std::string params = write_known(setup, "tilted.txt", loop);
        double widest = 0;
        for (int band = 0; band < 16; ++band) {
            double vctrl = known_lock_vctrl(loop, 400e6, band);
            if (vctrl >= 0.2 && vctrl <= 0.5)
                widest = std::max(widest, first_order_bandwidth(loop.gain(band), 400e6) / 1e6);
        }
        Run run = run_program(setup, "model", {"--mode", "bandwidth", "--params", params, "--ref-mhz", "400"});
        cases.check_figure("widest bandwidth over bands, tilt " + number(tilt), run, "bandwidth_mhz", widest,
                           widest * 0.01);
    }
}

// Cold starts through the Verilated logic on the hand-written tt file
void check_cold_start(Cases& cases, const Setup& setup)
{
    std::string params = setup.cases + "/tt.txt";
    Run run = run_program(setup, "model", {"--mode", "cold", "--params", params, "--ref-mhz", "400"});
    cases.check_figure("cold start at 400 MHz locks", run, "locked", 1, 0);
    cases.check_figure("cold start at 400 MHz finds band 10", run, "band", 10, 0);
    cases.check("cold start at 400 MHz locks within 3 us",
                run.figures.count("lock_us") && run.figures["lock_us"] > 0.3 && run.figures["lock_us"] < 3, run.out);
    cases.check_figure("cold start at 400 MHz finishes its trim", run, "trim_done", 1, 0);

    // one noise seed repeats, two differ
    Run again = run_program(setup, "model", {"--mode", "cold", "--params", params, "--ref-mhz", "400"});
    Run other = run_program(setup, "model",
                            {"--mode", "cold", "--params", params, "--ref-mhz", "400", "--noise-seed", "2"});
    cases.check("same noise seed repeats", run.out == again.out && !run.out.empty());
    cases.check("other noise seed differs", run.out != other.out && other.status == 0, other.err);

    Run below = run_program(setup, "model", {"--mode", "cold", "--params", params, "--ref-mhz", "200", "--duty", "0.55",
                                             "--run-us", "12"});
    cases.check_figure("reference below range sets search_fail", below, "search_fail", 1, 0);
    cases.check_figure("reference below range never locks", below, "locked", 0, 0);
}

// Closings from every prescaler state: one closing each, the pump off while the injection pulls
// REF in, and REF inside the window once the pump is on
void check_closing(Cases& cases, const Setup& setup)
{
    std::string params = setup.cases + "/tt.txt";
    for (int phase = 0; phase < 4; ++phase) {
        std::string label = "prescaler state " + std::to_string(phase);
        std::string trace = setup.work + "/closing_" + std::to_string(phase) + ".txt";
        Run run = run_program(setup, "model", {"--mode", "cold", "--params", params, "--ref-mhz", "400",
                                               "--prescaler-phase", std::to_string(phase), "--trace", trace});
        cases.check_figure(label + ": locks", run, "locked", 1, 0);
        cases.check_figure(label + ": closes once", run, "closings", 1, 0);

        // read VCTRL, the window's result and the pins a reference period
        std::ifstream input(trace);
        std::string line;
        std::getline(input, line);
        int pulling = 0, first_seen = -1, steps = 0;
        double worst_step = 0, last_vctrl = NAN;
        while (std::getline(input, line)) {
            std::istringstream fields(line);
            std::vector<std::string> f;
            std::string field;
            while (fields >> field)
                f.push_back(field);
            if (f.size() != 17)
                break;
            bool injecting = f[9] == "1", pumping = f[16] == "1";
            double vctrl = std::stod(f[5]);
            if (injecting && !pumping) {
                ++pulling;
                if (!std::isnan(last_vctrl))
                    worst_step = std::max(worst_step, std::fabs(vctrl - last_vctrl));
            }
            if (injecting && pumping && first_seen < 0)
                first_seen = f[7] == "1" ? 1 : 0;
            last_vctrl = injecting && !pumping ? vctrl : NAN;
            ++steps;
        }
        cases.check(label + ": twelve windows with the pump off", pulling == 12, std::to_string(pulling));
        cases.check(label + ": VCTRL holds while the pump is off", worst_step < 1e-4, number(worst_step));
        cases.check(label + ": REF inside the first window with the pump on", first_seen == 1,
                    std::to_string(first_seen) + " after " + std::to_string(steps) + " rows");
    }
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;

    check_bad_parameters(cases, setup);
    check_bad_options(cases, setup, write_known(setup, "known.txt", KnownLoop{}));
    for (double gain : {0.12, 0.06})
        check_decay(cases, setup, gain);
    check_phase_step(cases, setup);
    check_injection_transfer(cases, setup);
    check_reference_high(cases, setup);
    check_bandwidth(cases, setup);
    check_cold_start(cases, setup);
    check_closing(cases, setup);

    return cases.finish();
}
