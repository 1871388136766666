// Measurement test support
#pragma once

#include <map>
#include <string>
#include <vector>

namespace test {

constexpr double vdd = 0.7;
constexpr double threshold = 0.35;
constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

// Folders the runner passes in
struct Setup {
    std::string bin;
    std::string cases;
    std::string work;
};

Setup parse_setup(int argc, char** argv);

// One run of a built program
struct Run {
    int status = -1;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;
};

Run run_program(const Setup& setup, const std::string& program, const std::vector<std::string>& args);

// Case counter that reports each case as it finishes
class Cases {
public:
    void check(const std::string& name, bool ok, const std::string& detail = "");
    void check_figure(const std::string& name, const Run& run, const std::string& figure, double expected,
                      double tolerance);
    void check_absent(const std::string& name, const Run& run, const std::string& figure);
    void check_fails(const std::string& name, const Run& run, const std::string& reason);
    int finish() const;

private:
    int passed_ = 0;
    int failed_ = 0;
};

// Logic signal from 0 to vdd with 10 ps ramps centred on its edge times
struct Logic {
    std::string name;
    std::vector<double> rises;
    std::vector<double> falls;
};

double logic_level(const Logic& signal, double t);

void write_table(const std::string& path, const std::vector<std::string>& names,
                 const std::vector<std::vector<double>>& rows);
void write_wave(const std::string& path, const std::vector<Logic>& signals, double stop, double step);
void write_text(const std::string& path, const std::string& text);
std::vector<std::string> read_lines(const std::string& path);

std::vector<double> every(double first, double period, int count);

std::vector<std::string> with(std::vector<std::string> args, const std::string& option, const std::string& value);

// Missing and hand-written bad waves, with columns a to d named in args
void check_bad_waves(Cases& cases, const Setup& setup, const std::string& program,
                     const std::vector<std::string>& args);

}  // namespace test
