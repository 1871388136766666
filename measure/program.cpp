// Command line and figure output
#include "program.hpp"

#include <cstdio>

#include "waveform.hpp"

namespace measure {

Options::Options(int argc, char** argv, const std::vector<std::string>& known)
{
    for (int i = 1; i < argc; i += 2) {
        std::string name = argv[i];

        // accept only known names, each once, each with a value
        bool is_known = false;
        for (const std::string& option : known)
            is_known = is_known || name == "--" + option;
        if (!is_known)
            throw MeasureError("unknown option '" + name + "'");
        if (i + 1 >= argc)
            throw MeasureError("option '" + name + "' has no value");
        if (!values_.emplace(name.substr(2), argv[i + 1]).second)
            throw MeasureError("option '" + name + "' given twice");
    }
}

bool Options::has(const std::string& name) const
{
    return values_.count(name) > 0;
}

std::string Options::text(const std::string& name) const
{
    auto found = values_.find(name);
    if (found == values_.end())
        throw MeasureError("option --" + name + " is required");
    return found->second;
}

double Options::number(const std::string& name) const
{
    return parse_number(text(name), "option --" + name);
}

double Options::number_or(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

std::string format_number(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

void print_figure(const std::string& name, double value)
{
    std::printf("%s = %s\n", name.c_str(), format_number(value).c_str());
}

void print_count(const std::string& name, long value)
{
    std::printf("%s = %ld\n", name.c_str(), value);
}

void print_detail(const std::string& text)
{
    std::printf("# %s\n", text.c_str());
}

}  // namespace measure
