// Command line and figure output
#pragma once

#include <map>
#include <string>
#include <vector>

namespace measure {

// Options given as "--name value" pairs
class Options {
public:
    Options(int argc, char** argv, const std::vector<std::string>& known);

    bool has(const std::string& name) const;
    std::string text(const std::string& name) const;
    double number(const std::string& name) const;
    double number_or(const std::string& name, double fallback) const;

private:
    std::map<std::string, std::string> values_;
};

void print_figure(const std::string& name, double value);
void print_count(const std::string& name, long value);
void print_detail(const std::string& text);

std::string format_number(double value, int digits = 6);

}  // namespace measure
