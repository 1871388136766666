// Table reader and crossing tests
#include <cmath>
#include <exception>
#include <functional>
#include <string>
#include <vector>

#include "edges.hpp"
#include "test_support.hpp"
#include "waveform.hpp"

using namespace test;
using measure::Direction;

namespace {

struct Sampled {
    std::vector<double> time;
    std::vector<double> value;
};

Sampled sample(const std::function<double(double)>& signal, double stop, double step)
{
    Sampled sampled;
    for (long i = 0; i <= std::lround(stop / step); ++i) {
        sampled.time.push_back(i * step);
        sampled.value.push_back(signal(i * step));
    }
    return sampled;
}

bool near_ps(const std::vector<double>& times, const std::vector<double>& expected)
{
    if (times.size() != expected.size())
        return false;
    for (std::size_t i = 0; i < times.size(); ++i)
        if (std::fabs(times[i] - expected[i]) > 0.001 * ps)
            return false;
    return true;
}

std::string describe(const std::vector<double>& times)
{
    std::string text = std::to_string(times.size()) + " crossings";
    for (double t : times)
        text += " " + std::to_string(t / ps);
    return text;
}

// Run a reader call that must throw with the given text in its message
bool throws_with(const std::function<void()>& call, const std::string& reason)
{
    try {
        call();
    } catch (const measure::MeasureError& error) {
        return std::string(error.what()).find(reason) != std::string::npos;
    }
    return false;
}

}  // namespace

int main(int argc, char** argv)
{
    Setup setup = parse_setup(argc, argv);
    Cases cases;

    // find rising and falling crossings off the sample grid
    Logic pulse{"pulse", {45.3 * ps, 345.9 * ps}, {120.7 * ps}};
    Sampled wave = sample([&](double t) { return logic_level(pulse, t); }, 500 * ps, 1 * ps);
    std::vector<double> rises = measure::crossings(wave.time, wave.value, threshold, Direction::rising, 0.05);
    std::vector<double> falls = measure::crossings(wave.time, wave.value, threshold, Direction::falling, 0.05);
    cases.check("rising crossings interpolated", near_ps(rises, {45.3 * ps, 345.9 * ps}), describe(rises));
    cases.check("falling crossings interpolated", near_ps(falls, {120.7 * ps}), describe(falls));

    // count a slow noisy edge once; without hysteresis it would count several times
    auto noisy = [](double t) {
        double ramp = std::min(std::max((t - 200 * ps) / (600 * ps), 0.0), 1.0) * vdd;
        return ramp + 0.03 * std::sin(2 * std::acos(-1.0) * 50e9 * t);
    };
    Sampled slow = sample(noisy, 1000 * ps, 0.5 * ps);
    std::vector<double> once = measure::crossings(slow.time, slow.value, threshold, Direction::rising, 0.05);
    std::vector<double> bare = measure::crossings(slow.time, slow.value, threshold, Direction::rising, 0);
    cases.check("noisy slow edge counts once", once.size() == 1 && std::fabs(once[0] - 500 * ps) < 20 * ps,
                describe(once));
    cases.check("noisy slow edge counts often without hysteresis", bare.size() > 1, describe(bare));

    // count nothing for a start already high or an edge cut off below the band
    Logic high_start{"high", {}, {80.2 * ps}};
    Sampled starts_high = sample([&](double t) { return logic_level(high_start, t); }, 200 * ps, 1 * ps);
    cases.check("no rising crossing at a high start",
                measure::crossings(starts_high.time, starts_high.value, threshold, Direction::rising, 0.05).empty());
    cases.check("falling crossing after a high start",
                near_ps(measure::crossings(starts_high.time, starts_high.value, threshold, Direction::falling, 0.05),
                        {80.2 * ps}));
    Sampled cut_off = sample([](double t) { return std::min(t / (100 * ps), 1.0) * 0.38; }, 100 * ps, 1 * ps);
    cases.check("edge ending inside the band is not counted",
                measure::crossings(cut_off.time, cut_off.value, threshold, Direction::rising, 0.05).empty());

    // pair pulses rise to fall, dropping a leading fall and a trailing rise
    Logic train{"train", {100 * ps, 300 * ps}, {40 * ps, 200 * ps}};
    Sampled train_wave = sample([&](double t) { return logic_level(train, t); }, 400 * ps, 1 * ps);
    std::vector<measure::Pulse> pulses = measure::high_pulses(train_wave.time, train_wave.value, threshold, 0.05);
    cases.check("high pulses pair rise with next fall",
                pulses.size() == 1 && std::fabs(pulses[0].rise - 100 * ps) < 0.001 * ps
                    && std::fabs(pulses[0].fall - 200 * ps) < 0.001 * ps,
                std::to_string(pulses.size()) + " pulses");

    // pick edges by time
    std::vector<double> times{1 * ns, 2 * ns, 3 * ns, 4 * ns};
    cases.check("nearest edge", measure::nearest(times, 2.6 * ns) == 3 * ns);
    cases.check("count between is half open", measure::count_between(times, 2 * ns, 4 * ns) == 2);
    cases.check("from time keeps later edges", measure::from_time(times, 2.5 * ns).size() == 2);
    cases.check("mean frequency", std::fabs(measure::mean_frequency_ghz(times, "x") - 1.0) < 1e-9);

    // read a table and select columns by exact name
    std::string table_path = setup.work + "/table.txt";
    write_text(table_path, "time v(xdut.a) i(vdd)\n0 0.1 -1e-6\n1e-12 0.2 -2e-6\n\n2e-12 0.3 -3e-6\n");
    measure::Table table = measure::Table::read(table_path);
    cases.check("table reads rows", table.rows() == 3 && table.column("i(vdd)")[2] == -3e-6);
    cases.check("table column needs exact name",
                throws_with([&] { table.column("v(xdut.a"); }, "no column 'v(xdut.a'"));
    cases.check("table time increases", table.time().size() == 3);

    // reject bad tables
    cases.check("missing table fails",
                throws_with([&] { measure::Table::read(setup.work + "/none.txt"); }, "cannot open"));
    cases.check("short row fails",
                throws_with([&] { measure::Table::read(setup.cases + "/wave_short_row.txt"); }, "line 4 has 3 fields"));
    cases.check("non-number fails",
                throws_with([&] { measure::Table::read(setup.cases + "/wave_not_number.txt"); }, "not a number"));
    cases.check("backward time fails", throws_with([&] {
                    measure::Table::read(setup.cases + "/wave_time_backwards.txt").time();
                }, "time does not increase"));
    write_text(setup.work + "/twice.txt", "time v(a) v(a)\n0 0 0\n");
    cases.check("repeated column fails",
                throws_with([&] { measure::Table::read(setup.work + "/twice.txt"); }, "appears twice"));
    write_text(setup.work + "/header_only.txt", "time v(a)\n");
    cases.check("table without rows fails",
                throws_with([&] { measure::Table::read(setup.work + "/header_only.txt"); }, "no data rows"));
    write_text(setup.work + "/nan.txt", "time v(a)\n0 nan\n");
    cases.check("nan fails", throws_with([&] { measure::Table::read(setup.work + "/nan.txt"); }, "not a number"));
    write_text(setup.work + "/huge.txt", "time v(a)\n0 1e999\n");
    cases.check("overflow fails", throws_with([&] { measure::Table::read(setup.work + "/huge.txt"); }, "not a number"));

    // keep the subnormals that ngspice writes for settled nodes
    write_text(setup.work + "/tiny.txt", "time v(a)\n0 -6.24e-309\n1e-12 0.7\n");
    measure::Table tiny = measure::Table::read(setup.work + "/tiny.txt");
    cases.check("subnormal reads as a tiny number", std::fabs(tiny.column("v(a)")[0]) < 1e-300);

    return cases.finish();
}
