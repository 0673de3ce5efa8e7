// Reading ngspice output written by `wrdata` with `set wr_singlescale` and `set wr_vecnames`:
// one header line of vector names, then rows of numbers. A complex vector (ac) stands as two
// columns under one name, real then imaginary. Any file that breaks this shape is an error.
#pragma once

#include <complex>
#include <stdexcept>
#include <string>
#include <vector>

namespace luavel {

struct InputError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Table {
    std::vector<std::string> names;           // one entry a column, as in the header
    std::vector<std::vector<double>> columns;  // columns[i][row]

    std::size_t rows() const { return columns.empty() ? 0 : columns.front().size(); }
    // The first column of that name; throws InputError if there is none.
    const std::vector<double>& col(const std::string& name) const;
    // Two adjacent columns of that name as real and imaginary parts; throws if not complex.
    std::vector<std::complex<double>> complex_col(const std::string& name) const;
    bool has(const std::string& name) const;
};

// Throws InputError naming the file and line for a missing file, an empty file, a row whose
// width differs from the header, or a token that is not a finite number.
Table read_wrdata(const std::string& path);
Table parse_wrdata(const std::string& text, const std::string& origin = "<text>");

// The figure line that signoff reads: "name = value" with enough digits to keep 1e-4.
std::string figure_line(const std::string& name, double value);

}  // namespace luavel
