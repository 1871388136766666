// Waveform tables
#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

// Any input or edge problem that must stop a measurement
class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Table as text fields, checked only for shape
struct RawTable {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<std::string>> rows;
    std::vector<int> line_numbers;

    std::size_t index_of(const std::string& name) const;
};

RawTable read_raw_table(const std::string& path);

double parse_number(const std::string& text, const std::string& where);

// One row of an injected-error list, where "missing" stands for a lost edge
// and wide is the PFD's flag for that window (-1 where the list has no flag)
struct ListedError {
    bool missing;
    double error_ps;
    int wide = -1;
};

std::vector<ListedError> read_error_list(const std::string& path);

bool locked(const ListedError& error, double lock_ps);

// Table of numbers with named columns
class Table {
public:
    static Table read(const std::string& path);

    const std::vector<double>& column(const std::string& name) const;
    const std::vector<double>& time() const;
    std::size_t rows() const;

private:
    std::string path_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
    std::vector<int> line_numbers_;
};

}  // namespace measure
