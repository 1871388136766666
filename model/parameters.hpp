// Corner parameter file
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace model {

// Any input or set-up problem that must stop the model
class ModelError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct TablePoint {
    double x;
    double y;
};

// Piecewise-linear curve, extended past its ends with the end slopes
class Curve {
public:
    Curve() = default;
    explicit Curve(std::vector<TablePoint> points);

    double at(double x) const;
    double slope(double x) const;
    double first_x() const;
    double last_x() const;
    const std::vector<TablePoint>& points() const { return points_; }

private:
    std::vector<TablePoint> points_;
};

constexpr int band_count = 16;
constexpr int trim_lowest = -64;
constexpr int trim_highest = 63;

struct CornerParameters {
    std::string path;
    std::string corner;

    // bias levels
    double vdd_v = 0;
    double vmid_v = 0;
    double vref_lo_v = 0;
    double vref_hi_v = 0;

    // ring period against VCTRL, one curve a band
    std::vector<Curve> ring_period;

    // pump, acquisition, hold and leakage
    double pump_gain_up_v_per_s = 0;
    double pump_gain_dn_v_per_s = 0;
    double pump_on_s = 0;
    double loop_capacitance_f = 0;
    Curve pump_offset;
    Curve trim_offset;
    double acq_rate_up_v_per_s = 0;
    double acq_rate_dn_v_per_s = 0;
    double leak_v_per_s = 0;
    double hold_tau_s = 0;

    // PFD, lock window and arbiter
    double capture_early_s = 0;
    double capture_late_s = 0;

    // net pulse (UP less DN) against the injected edge's lead, in the select window of 6.4 GHz;
    // an error outside the table leaves the natural edge's pulse alone until the window ends
    Curve detector_pulse;
    double lock_window_early_s = 0;
    double lock_window_late_s = 0;
    double arbiter_offset_s = 0;
    double arbiter_offset_raw_s = 0;

    // divider outputs lag the ring edge; SEL of sel_code s replaces the ring edge after which they
    // show index s + replaced_shift, and sel_offset is the register value the logic adds to the index at REF.
    // I and Q follow the ring edge by divider_delay_s. div_state follows the ring edge that raised I by
    // state_delay_s while the counter counts I, and the ring edge that stepped the prescaler by
    // prescaler_delay_s, less whole ring periods, while it counts the prescaler.
    double divider_delay_s = 0;
    double state_delay_s = 0;
    double prescaler_delay_s = 0;
    int sel_offset = 0;
    int replaced_shift = 0;

    // REF high across the window's opening stops the ring until REF falls; the next two edges and
    // the detector window's end follow the fall by these
    bool ref_high_stall = false;
    double stall_restart_s = 0;
    double stall_second_s = 0;
    double stall_window_end_s = 0;

    // the select watchdog ends a stall as a REF fall would, this long after the edge at the opening
    double stall_limit_s = 0;
    // taken at 6.4 GHz; the loop scales them with the ring period
    double window_early_s = 0;
    double window_late_s = 0;

    // The injection resets the ring's phase only in part: after an injected edge with error e
    // (t_natural - t_injected) the ring's later edges come injection_shift(e) after a full reset
    // would put them, and the transfer k is minus the shift's slope at zero error
    Curve injection_shift;

    // The injected edge follows REF by a delay that moves with the error: a REF that comes e_ref
    // (t_natural - t_REF, REF timed as at zero error) gives its edge injection_delay(e_ref) after
    // that time, when characterised
    bool has_injection_delay = false;
    Curve injection_delay;
    double injection_transfer = 0;
    double injection_stretch_s = 0;
    double replica_offset_s = 0;

    // noise
    double ring_jitter_s = 0;
    std::vector<TablePoint> ring_noise;
    std::vector<TablePoint> pump_noise;

    // timing noise of the reference edge through the receiver and the injection stage's reference
    // branch, one-sided in s^2/Hz, when characterised
    bool has_reference_noise = false;
    double reference_jitter_s = 0;
    std::vector<TablePoint> reference_noise;

    double period(int band, double vctrl) const;
    double period_slope(int band, double vctrl) const;
    double static_offset(double vctrl, int trim) const;
    double shift_after_injection(double error) const;
    double delay_of_injection(double reference_error) const;
};

CornerParameters read_parameters(const std::string& path);

// Names accepted in a parameter file
const std::vector<std::string>& scalar_keys();
const std::vector<std::string>& table_names();

}  // namespace model
