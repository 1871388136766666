// Measurement test support
#include "test_support.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <sys/wait.h>
#include <utility>

namespace test {

Setup parse_setup(int argc, char** argv)
{
    Setup setup;
    for (int i = 1; i + 1 < argc; i += 2) {
        std::string name = argv[i];
        if (name == "--bin")
            setup.bin = argv[i + 1];
        else if (name == "--cases")
            setup.cases = argv[i + 1];
        else if (name == "--work")
            setup.work = argv[i + 1];
    }
    if (setup.bin.empty() || setup.cases.empty() || setup.work.empty())
        throw std::runtime_error("usage: test --bin DIR --cases DIR --work DIR");

    // start from an empty work folder
    std::filesystem::remove_all(setup.work);
    std::filesystem::create_directories(setup.work);
    return setup;
}

namespace {

std::string read_text(const std::string& path)
{
    std::ifstream input(path);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

std::map<std::string, double> parse_figures(const std::string& out)
{
    std::map<std::string, double> figures;
    std::istringstream lines(out);
    std::string line;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        std::string name, equals;
        double value;
        if (line.rfind("#", 0) != 0 && fields >> name >> equals >> value && equals == "=")
            figures[name] = value;
    }
    return figures;
}

}  // namespace

Run run_program(const Setup& setup, const std::string& program, const std::vector<std::string>& args)
{
    std::string out_path = setup.work + "/stdout.txt";
    std::string err_path = setup.work + "/stderr.txt";

    // quote every argument; our paths hold no single quote
    std::string command = "'" + setup.bin + "/" + program + "'";
    for (const std::string& arg : args)
        command += " '" + arg + "'";
    command += " >'" + out_path + "' 2>'" + err_path + "'";

    Run run;
    int status = std::system(command.c_str());
    run.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    run.out = read_text(out_path);
    run.err = read_text(err_path);
    run.figures = parse_figures(run.out);
    return run;
}

void Cases::check(const std::string& name, bool ok, const std::string& detail)
{
    if (ok) {
        ++passed_;
        std::cout << "ok   " << name << std::endl;
    } else {
        ++failed_;
        std::cout << "FAIL " << name << (detail.empty() ? "" : ": " + detail) << std::endl;
    }
}

void Cases::check_figure(const std::string& name, const Run& run, const std::string& figure, double expected,
                         double tolerance)
{
    auto found = run.figures.find(figure);
    if (run.status != 0) {
        check(name, false, "exit status " + std::to_string(run.status) + ", " + run.err);
        return;
    }
    if (found == run.figures.end()) {
        check(name, false, figure + " not printed");
        return;
    }
    std::ostringstream detail;
    detail << figure << " = " << found->second << ", expected " << expected << " within " << tolerance;
    check(name, std::fabs(found->second - expected) <= tolerance, detail.str());
}

void Cases::check_absent(const std::string& name, const Run& run, const std::string& figure)
{
    check(name, run.status == 0 && run.figures.count(figure) == 0,
          "status " + std::to_string(run.status) + ", " + figure + " should not be printed");
}

void Cases::check_fails(const std::string& name, const Run& run, const std::string& reason)
{
    bool ok = run.status == 2 && run.out.empty() && run.err.find(reason) != std::string::npos;
    check(name, ok, "status " + std::to_string(run.status) + ", stdout '" + run.out + "', stderr '" + run.err
                        + "', expected status 2, no output and '" + reason + "'");
}

int Cases::finish() const
{
    std::cout << "done, " << failed_ << " of " << passed_ + failed_ << " cases failed" << std::endl;
    return failed_ == 0 ? 0 : 1;
}

double logic_level(const Logic& signal, double t)
{
    const double ramp = 10 * ps;

    // merge the edges in time order
    std::vector<std::pair<double, bool>> edges;
    for (double rise : signal.rises)
        edges.push_back({rise, true});
    for (double fall : signal.falls)
        edges.push_back({fall, false});
    std::sort(edges.begin(), edges.end());
    if (edges.empty())
        return 0;

    // start at the level before the first edge, then walk the edges
    double level = edges.front().second ? 0 : vdd;
    for (const auto& [time, rising] : edges) {
        double target = rising ? vdd : 0;
        double start = time - ramp / 2;
        if (t < start)
            return level;
        if (t < start + ramp)
            return level + (target - level) * (t - start) / ramp;
        level = target;
    }
    return level;
}

void write_table(const std::string& path, const std::vector<std::string>& names,
                 const std::vector<std::vector<double>>& rows)
{
    std::ofstream output(path);
    for (std::size_t i = 0; i < names.size(); ++i)
        output << (i ? " " : "") << names[i];
    output << '\n';
    char field[64];
    for (const std::vector<double>& row : rows) {
        for (std::size_t i = 0; i < row.size(); ++i) {
            std::snprintf(field, sizeof field, "%s%.15e", i ? " " : "", row[i]);
            output << field;
        }
        output << '\n';
    }
}

void write_wave(const std::string& path, const std::vector<Logic>& signals, double stop, double step)
{
    std::vector<std::string> names{"time"};
    for (const Logic& signal : signals)
        names.push_back(signal.name);

    // sample every signal on a common grid
    std::vector<std::vector<double>> rows;
    long samples = std::lround(stop / step);
    for (long i = 0; i <= samples; ++i) {
        double t = i * step;
        std::vector<double> row{t};
        for (const Logic& signal : signals)
            row.push_back(logic_level(signal, t));
        rows.push_back(row);
    }
    write_table(path, names, rows);
}

void write_text(const std::string& path, const std::string& text)
{
    std::ofstream output(path);
    output << text;
}

std::vector<std::string> read_lines(const std::string& path)
{
    std::ifstream input(path);
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(input, line))
        lines.push_back(line);
    return lines;
}

std::vector<double> every(double first, double period, int count)
{
    std::vector<double> times;
    for (int i = 0; i < count; ++i)
        times.push_back(first + i * period);
    return times;
}

std::vector<std::string> with(std::vector<std::string> args, const std::string& option, const std::string& value)
{
    for (std::size_t i = 0; i + 1 < args.size(); ++i)
        if (args[i] == option) {
            args[i + 1] = value;
            return args;
        }
    args.push_back(option);
    args.push_back(value);
    return args;
}

void check_bad_waves(Cases& cases, const Setup& setup, const std::string& program,
                     const std::vector<std::string>& args)
{
    std::string missing = setup.work + "/no_such_wave.txt";
    cases.check_fails("missing wave file fails", run_program(setup, program, with(args, "--wave", missing)),
                      "cannot open");

    // each bad file must fail for its own reason
    const std::vector<std::pair<std::string, std::string>> bad_files{
        {"wave_short_row.txt", "has 3 fields, header has 5"},
        {"wave_not_number.txt", "'0.7v' is not a number"},
        {"wave_time_backwards.txt", "line 4: time does not increase"},
    };
    for (const auto& [file, reason] : bad_files)
        cases.check_fails(file + " fails", run_program(setup, program, with(args, "--wave", setup.cases + "/" + file)),
                          reason);
}

}  // namespace test
