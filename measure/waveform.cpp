// Waveform tables
#include "waveform.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace measure {

namespace {

std::vector<std::string> split_fields(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

}  // namespace

std::size_t RawTable::index_of(const std::string& name) const
{
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return i;
    throw MeasureError(path + ": no column '" + name + "'");
}

RawTable read_raw_table(const std::string& path)
{
    RawTable table;
    table.path = path;

    // open
    std::ifstream input(path);
    if (!input)
        throw MeasureError(path + ": cannot open");

    // read header, first non-blank line
    std::string line;
    int line_number = 0;
    while (table.names.empty() && std::getline(input, line)) {
        ++line_number;
        table.names = split_fields(line);
    }
    if (table.names.empty())
        throw MeasureError(path + ": no header line");

    // reject repeated names, a selection would be ambiguous
    std::set<std::string> seen;
    for (const std::string& name : table.names)
        if (!seen.insert(name).second)
            throw MeasureError(path + ": column '" + name + "' appears twice");

    // read rows, skipping blank lines
    while (std::getline(input, line)) {
        ++line_number;
        std::vector<std::string> fields = split_fields(line);
        if (fields.empty())
            continue;
        if (fields.size() != table.names.size())
            throw MeasureError(path + ": line " + std::to_string(line_number) + " has "
                               + std::to_string(fields.size()) + " fields, header has "
                               + std::to_string(table.names.size()));
        table.rows.push_back(fields);
        table.line_numbers.push_back(line_number);
    }
    if (table.rows.empty())
        throw MeasureError(path + ": no data rows");
    return table;
}

double parse_number(const std::string& text, const std::string& where)
{
    // convert the whole field; strtod alone would accept "0.7x" and "nan"
    const char* begin = text.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    // errno is not checked: ngspice writes settled nodes as subnormals such as -6.24e-309,
    // which strtod flags as underflow, while an overflow already fails as infinite
    if (end == begin || *end != '\0' || !std::isfinite(value))
        throw MeasureError(where + ": '" + text + "' is not a number");
    return value;
}

std::vector<ListedError> read_error_list(const std::string& path)
{
    RawTable raw = read_raw_table(path);
    std::size_t column = raw.index_of("error_ps");
    bool has_wide = false;
    std::size_t wide_column = 0;
    for (std::size_t i = 0; i < raw.names.size(); ++i)
        if (raw.names[i] == "wide") {
            has_wide = true;
            wide_column = i;
        }

    // accept a number or the word "missing", and a flag of 0 or 1
    std::vector<ListedError> errors;
    for (std::size_t row = 0; row < raw.rows.size(); ++row) {
        std::string where = path + ": line " + std::to_string(raw.line_numbers[row]);
        const std::string& field = raw.rows[row][column];
        ListedError error{field == "missing", 0};
        if (!error.missing)
            error.error_ps = parse_number(field, where);
        if (has_wide) {
            const std::string& flag = raw.rows[row][wide_column];
            if (flag != "0" && flag != "1")
                throw MeasureError(where + ": wide flag '" + flag + "' is not 0 or 1");
            error.wide = flag == "1" ? 1 : 0;
        }
        errors.push_back(error);
    }
    return errors;
}

bool locked(const ListedError& error, double lock_ps)
{
    return !error.missing && std::fabs(error.error_ps) <= lock_ps && error.wide != 1;
}

Table Table::read(const std::string& path)
{
    RawTable raw = read_raw_table(path);
    Table table;
    table.path_ = path;
    table.names_ = raw.names;
    table.columns_.assign(raw.names.size(), std::vector<double>());
    table.line_numbers_ = raw.line_numbers;

    // convert every field
    for (std::size_t row = 0; row < raw.rows.size(); ++row) {
        std::string where = path + ": line " + std::to_string(raw.line_numbers[row]);
        for (std::size_t col = 0; col < raw.names.size(); ++col)
            table.columns_[col].push_back(parse_number(raw.rows[row][col], where));
    }
    return table;
}

const std::vector<double>& Table::column(const std::string& name) const
{
    for (std::size_t i = 0; i < names_.size(); ++i)
        if (names_[i] == name)
            return columns_[i];
    throw MeasureError(path_ + ": no column '" + name + "'");
}

const std::vector<double>& Table::time() const
{
    const std::vector<double>& time = column("time");

    // check time rises strictly, interpolation divides by each step
    for (std::size_t i = 1; i < time.size(); ++i)
        if (!(time[i] > time[i - 1]))
            throw MeasureError(path_ + ": line " + std::to_string(line_numbers_[i])
                               + ": time does not increase");
    return time;
}

std::size_t Table::rows() const
{
    return columns_.empty() ? 0 : columns_.front().size();
}

}  // namespace measure
