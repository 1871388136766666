// Corner parameter file
#include "parameters.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace model {

Curve::Curve(std::vector<TablePoint> points) : points_(std::move(points))
{
    std::sort(points_.begin(), points_.end(), [](const TablePoint& a, const TablePoint& b) { return a.x < b.x; });
    if (points_.size() < 2)
        throw ModelError("a curve needs two points");
}

namespace {

std::size_t segment(const std::vector<TablePoint>& points, double x)
{
    std::size_t i = 0;
    while (i + 2 < points.size() && x > points[i + 1].x)
        ++i;
    return i;
}

}  // namespace

double Curve::at(double x) const
{
    std::size_t i = segment(points_, x);
    const TablePoint& a = points_[i];
    const TablePoint& b = points_[i + 1];
    return a.y + (b.y - a.y) * (x - a.x) / (b.x - a.x);
}

double Curve::slope(double x) const
{
    std::size_t i = segment(points_, x);
    return (points_[i + 1].y - points_[i].y) / (points_[i + 1].x - points_[i].x);
}

double Curve::first_x() const
{
    return points_.front().x;
}

double Curve::last_x() const
{
    return points_.back().x;
}

double CornerParameters::period(int band, double vctrl) const
{
    return ring_period.at(band).at(vctrl);
}

double CornerParameters::period_slope(int band, double vctrl) const
{
    return ring_period.at(band).slope(vctrl);
}

double CornerParameters::static_offset(double vctrl, int trim) const
{
    return pump_offset.at(vctrl) + trim_offset.at(trim);
}

double CornerParameters::shift_after_injection(double error) const
{
    // held at the table's ends
    return injection_shift.at(std::clamp(error, injection_shift.first_x(), injection_shift.last_x()));
}

double CornerParameters::delay_of_injection(double reference_error) const
{
    // held at the table's ends
    if (!has_injection_delay)
        return 0;
    return injection_delay.at(std::clamp(reference_error, injection_delay.first_x(), injection_delay.last_x()));
}

const std::vector<std::string>& scalar_keys()
{
    static const std::vector<std::string> keys{
        "corner", "vdd_v", "vmid_v", "vref_lo_v", "vref_hi_v",
        "pump_gain_up_v_per_s", "pump_gain_dn_v_per_s", "pump_on_s", "loop_capacitance_f",
        "acq_rate_up_v_per_s", "acq_rate_dn_v_per_s", "leak_v_per_s", "hold_tau_s",
        "capture_early_s", "capture_late_s", "lock_window_s", "lock_window_early_s", "lock_window_late_s",
        "arbiter_offset_s", "arbiter_offset_raw_s", "ring_jitter_s", "divider_delay_s", "state_delay_s", "prescaler_delay_s",
        "sel_offset", "replaced_shift",
        "ref_high_stall", "stall_restart_s", "stall_second_s", "stall_window_end_s", "stall_limit_s",
        "window_early_s", "window_late_s", "injection_transfer", "injection_stretch_s", "replica_offset_s", "reference_jitter_s"};
    return keys;
}

const std::vector<std::string>& table_names()
{
    static const std::vector<std::string> names{"ring_period", "pump_offset", "trim_offset", "detector_pulse",
                                                "injection_shift", "injection_delay", "ring_noise", "pump_noise", "reference_noise"};
    return names;
}

namespace {

struct Scalar {
    std::string text;
    int line;
};

struct Row {
    std::vector<double> values;
    int line;
};

class Reader {
public:
    explicit Reader(const std::string& path) : path_(path) {}

    void read();
    CornerParameters build();

private:
    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw ModelError(path_ + ": line " + std::to_string(line) + ": " + message);
    }
    [[noreturn]] void fail(const std::string& message) const { throw ModelError(path_ + ": " + message); }

    double number(const std::string& text, int line) const;
    double scalar(const std::string& key);
    double positive(const std::string& key);
    bool has(const std::string& key) const { return scalars_.count(key) > 0; }
    const std::vector<Row>& rows(const std::string& name, std::size_t fewest);
    std::vector<TablePoint> points(const std::vector<Row>& rows, const std::string& name);
    std::vector<TablePoint> spectrum(const std::string& name, bool positive_values);

    std::string path_;
    std::map<std::string, Scalar> scalars_;
    std::map<std::string, std::vector<Row>> tables_;
};

double Reader::number(const std::string& text, int line) const
{
    const char* begin = text.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || !std::isfinite(value))
        fail(line, "'" + text + "' is not a number");
    return value;
}

void Reader::read()
{
    std::ifstream input(path_);
    if (!input)
        fail("cannot open");

    std::string line;
    int line_number = 0;
    while (std::getline(input, line)) {
        ++line_number;

        // split into fields, skipping comments and blank lines
        std::istringstream stream(line);
        std::vector<std::string> fields;
        std::string field;
        while (stream >> field)
            fields.push_back(field);
        if (fields.empty() || fields.front()[0] == '#')
            continue;

        // take a scalar
        const std::vector<std::string>& keys = scalar_keys();
        if (fields.size() > 1 && fields[1] == "=") {
            const std::string& key = fields[0];
            if (std::find(keys.begin(), keys.end(), key) == keys.end())
                fail(line_number, "unknown key '" + key + "'");
            if (fields.size() != 3)
                fail(line_number, "key '" + key + "' needs exactly one value");
            auto found = scalars_.find(key);
            if (found != scalars_.end())
                fail(line_number, "key '" + key + "' repeated, first on line " + std::to_string(found->second.line));
            scalars_[key] = {fields[2], line_number};
            continue;
        }
        if (line.find('=') != std::string::npos)
            fail(line_number, "cannot read '" + line + "'");

        // take a table row
        const std::vector<std::string>& names = table_names();
        const std::string& name = fields[0];
        if (std::find(names.begin(), names.end(), name) == names.end())
            fail(line_number, "unknown key or table '" + name + "'");
        std::size_t width = name == "ring_period" ? 3 : 2;
        if (fields.size() != width + 1)
            fail(line_number, "table '" + name + "' needs " + std::to_string(width) + " values, found "
                                  + std::to_string(fields.size() - 1));
        Row row{{}, line_number};
        for (std::size_t i = 1; i < fields.size(); ++i)
            row.values.push_back(number(fields[i], line_number));
        tables_[name].push_back(row);
    }
}

double Reader::scalar(const std::string& key)
{
    auto found = scalars_.find(key);
    if (found == scalars_.end())
        fail("no key '" + key + "'");
    return number(found->second.text, found->second.line);
}

double Reader::positive(const std::string& key)
{
    double value = scalar(key);
    if (!(value > 0))
        fail(scalars_[key].line, "key '" + key + "' must be positive");
    return value;
}

const std::vector<Row>& Reader::rows(const std::string& name, std::size_t fewest)
{
    auto found = tables_.find(name);
    if (found == tables_.end())
        fail("no table '" + name + "'");
    if (found->second.size() < fewest)
        fail(found->second.back().line, "table '" + name + "' has " + std::to_string(found->second.size())
                                            + " rows, needs at least " + std::to_string(fewest));
    return found->second;
}

std::vector<TablePoint> Reader::points(const std::vector<Row>& rows, const std::string& name)
{
    std::map<double, int> seen;
    std::vector<TablePoint> points;
    for (const Row& row : rows) {
        double x = row.values[row.values.size() - 2];
        auto [where, fresh] = seen.emplace(x, row.line);
        if (!fresh)
            fail(row.line, "table '" + name + "' repeats the point of line " + std::to_string(where->second));
        points.push_back({x, row.values.back()});
    }
    return points;
}

std::vector<TablePoint> Reader::spectrum(const std::string& name, bool positive_values)
{
    const std::vector<Row>& table = rows(name, 10);
    std::vector<TablePoint> points;
    for (const Row& row : table) {
        if (!(row.values[0] > 0) || (!points.empty() && !(row.values[0] > points.back().x)))
            fail(row.line, "table '" + name + "' needs positive frequencies in rising order");
        if (positive_values && !(row.values[1] > 0))
            fail(row.line, "table '" + name + "' needs positive densities");
        points.push_back({row.values[0], row.values[1]});
    }
    if (points.front().x > 10e3 || points.back().x < 1e9)
        fail(table.back().line, "table '" + name + "' must span 10 kHz to 1 GHz");
    return points;
}

CornerParameters Reader::build()
{
    CornerParameters p;
    p.path = path_;

    // corner name and integer keys
    if (!has("corner"))
        fail("no key 'corner'");
    p.corner = scalars_["corner"].text;
    if (p.corner != "tt" && p.corner != "ss_hot" && p.corner != "ff_cold")
        fail(scalars_["corner"].line, "corner '" + p.corner + "' is not tt, ss_hot or ff_cold");
    for (const char* key : {"sel_offset", "replaced_shift"}) {
        double value = scalar(key);
        if (value != std::floor(value) || value < 0 || value > 15)
            fail(scalars_[key].line, std::string(key) + " must be a whole number from 0 to 15");
    }
    p.sel_offset = static_cast<int>(scalar("sel_offset"));
    p.replaced_shift = static_cast<int>(scalar("replaced_shift"));

    // bias levels
    p.vdd_v = positive("vdd_v");
    p.vmid_v = positive("vmid_v");
    p.vref_lo_v = positive("vref_lo_v");
    p.vref_hi_v = positive("vref_hi_v");
    if (!(p.vref_lo_v < p.vmid_v && p.vmid_v < p.vref_hi_v && p.vref_hi_v < p.vdd_v))
        fail(scalars_["vref_hi_v"].line, "bias levels must rise as vref_lo_v, vmid_v, vref_hi_v, vdd_v");

    // pump, acquisition, hold and leakage
    p.pump_gain_up_v_per_s = positive("pump_gain_up_v_per_s");
    p.pump_gain_dn_v_per_s = positive("pump_gain_dn_v_per_s");
    p.pump_on_s = positive("pump_on_s");
    p.loop_capacitance_f = positive("loop_capacitance_f");
    p.acq_rate_up_v_per_s = positive("acq_rate_up_v_per_s");
    p.acq_rate_dn_v_per_s = positive("acq_rate_dn_v_per_s");
    p.leak_v_per_s = scalar("leak_v_per_s");
    p.hold_tau_s = positive("hold_tau_s");

    // PFD, lock window and arbiter
    p.capture_early_s = positive("capture_early_s");
    p.capture_late_s = positive("capture_late_s");
    bool single = has("lock_window_s");
    bool pair = has("lock_window_early_s") || has("lock_window_late_s");
    if (single && pair)
        fail(scalars_["lock_window_s"].line, "give lock_window_s or the early and late pair, not both");
    if (single) {
        p.lock_window_early_s = positive("lock_window_s");
        p.lock_window_late_s = p.lock_window_early_s;
    } else {
        if (!pair)
            fail("no key 'lock_window_s'");
        p.lock_window_early_s = positive("lock_window_early_s");
        p.lock_window_late_s = positive("lock_window_late_s");
    }
    p.arbiter_offset_s = scalar("arbiter_offset_s");
    p.arbiter_offset_raw_s = scalar("arbiter_offset_raw_s");
    for (const char* key : {"divider_delay_s", "state_delay_s", "prescaler_delay_s"})
        if (scalar(key) < 0)
            fail(scalars_[key].line, std::string("key '") + key + "' must not be negative");
    p.divider_delay_s = scalar("divider_delay_s");
    p.state_delay_s = scalar("state_delay_s");
    p.prescaler_delay_s = scalar("prescaler_delay_s");
    double stall = scalar("ref_high_stall");
    if (stall != 0 && stall != 1)
        fail(scalars_["ref_high_stall"].line, "ref_high_stall must be 0 or 1");
    p.ref_high_stall = stall == 1;
    if (p.ref_high_stall) {
        p.stall_restart_s = positive("stall_restart_s");
        p.stall_second_s = positive("stall_second_s");
        p.stall_window_end_s = positive("stall_window_end_s");
        p.stall_limit_s = positive("stall_limit_s");
        if (!(p.stall_second_s > p.stall_restart_s))
            fail(scalars_["stall_second_s"].line, "stall_second_s must follow stall_restart_s");
    }
    p.window_early_s = positive("window_early_s");
    p.window_late_s = positive("window_late_s");
    p.ring_jitter_s = scalar("ring_jitter_s");
    if (p.ring_jitter_s < 0)
        fail(scalars_["ring_jitter_s"].line, "key 'ring_jitter_s' must not be negative");

    // ring periods, every band over the usable range
    const std::vector<Row>& ring = rows("ring_period", 3 * band_count);
    std::vector<std::vector<Row>> by_band(band_count);
    for (const Row& row : ring) {
        double band = row.values[0];
        if (band != std::floor(band) || band < 0 || band >= band_count)
            fail(row.line, "band must be a whole number from 0 to 15");
        if (!(row.values[2] > 0))
            fail(row.line, "ring period must be positive");
        by_band[static_cast<int>(band)].push_back(row);
    }
    const double reach_tolerance_v = 1e-3;
    for (int band = 0; band < band_count; ++band) {
        const std::vector<Row>& rows = by_band[band];
        if (rows.size() < 3)
            fail(ring.back().line, "table 'ring_period' has " + std::to_string(rows.size()) + " rows for band "
                                       + std::to_string(band) + ", needs at least 3");
        Curve curve(points(rows, "ring_period"));
        if (curve.first_x() > p.vref_lo_v + reach_tolerance_v || curve.last_x() < p.vref_hi_v - reach_tolerance_v)
            fail(rows.back().line, "table 'ring_period' does not span vref_lo_v to vref_hi_v in band "
                                       + std::to_string(band));
        p.ring_period.push_back(curve);
    }

    // offsets of the pump and of the trim codes
    p.pump_offset = Curve(points(rows("pump_offset", 3), "pump_offset"));
    const std::vector<Row>& trim = rows("trim_offset", 5);
    for (const Row& row : trim)
        if (row.values[0] != std::floor(row.values[0]) || row.values[0] < trim_lowest || row.values[0] > trim_highest)
            fail(row.line, "trim code must be a whole number from -64 to 63");
    p.trim_offset = Curve(points(trim, "trim_offset"));
    for (int code : {trim_lowest, -1, 0, 1, trim_highest}) {
        bool listed = false;
        for (const TablePoint& point : p.trim_offset.points())
            listed = listed || point.x == code;
        if (!listed)
            fail(trim.back().line, "table 'trim_offset' lacks code " + std::to_string(code));
    }

    // detector transfer around zero error
    const std::vector<Row>& detector = rows("detector_pulse", 5);
    p.detector_pulse = Curve(points(detector, "detector_pulse"));
    if (!(p.detector_pulse.first_x() < 0 && p.detector_pulse.last_x() > 0))
        fail(detector.back().line, "table 'detector_pulse' must span errors of both signs");

    // shift of the ring after an injected edge, over the errors the detector captures
    const double shift_reach_s = 15e-12;
    const double transfer_tolerance = 0.1;
    const std::vector<Row>& shift = rows("injection_shift", 9);
    p.injection_shift = Curve(points(shift, "injection_shift"));
    if (p.injection_shift.first_x() > -shift_reach_s || p.injection_shift.last_x() < shift_reach_s)
        fail(shift.back().line, "table 'injection_shift' must span errors from -15 ps to +15 ps");
    p.injection_transfer = scalar("injection_transfer");
    if (!(p.injection_transfer > -1 && p.injection_transfer < 1))
        fail(scalars_["injection_transfer"].line, "key 'injection_transfer' must lie between -1 and 1");
    double table_transfer = -(p.injection_shift.slope(-1e-18) + p.injection_shift.slope(1e-18)) / 2;
    if (std::fabs(p.injection_transfer - table_transfer) > transfer_tolerance)
        fail(scalars_["injection_transfer"].line, "key 'injection_transfer' is " + std::to_string(p.injection_transfer)
                                                      + " but the table 'injection_shift' falls by "
                                                      + std::to_string(table_transfer) + " ps/ps at zero error");
    p.has_injection_delay = tables_.count("injection_delay") > 0;
    if (p.has_injection_delay) {
        const std::vector<Row>& delay = rows("injection_delay", 3);
        p.injection_delay = Curve(points(delay, "injection_delay"));
    }
    if (has("injection_stretch_s"))
        p.injection_stretch_s = scalar("injection_stretch_s");
    if (has("replica_offset_s"))
        p.replica_offset_s = scalar("replica_offset_s");

    // noise spectra
    p.ring_noise = spectrum("ring_noise", false);
    p.pump_noise = spectrum("pump_noise", true);
    p.has_reference_noise = tables_.count("reference_noise") > 0;
    if (p.has_reference_noise) {
        p.reference_noise = spectrum("reference_noise", true);
        p.reference_jitter_s = positive("reference_jitter_s");
    } else if (has("reference_jitter_s")) {
        fail(scalars_["reference_jitter_s"].line, "key 'reference_jitter_s' needs the table 'reference_noise'");
    }
    return p;
}

}  // namespace

CornerParameters read_parameters(const std::string& path)
{
    Reader reader(path);
    reader.read();
    return reader.build();
}

}  // namespace model
