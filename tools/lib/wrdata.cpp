#include "luavel/wrdata.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace luavel {

const std::vector<double>& Table::col(const std::string& name) const {
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name) return columns[i];
    throw InputError("no column '" + name + "' in the table");
}

bool Table::has(const std::string& name) const {
    for (const auto& n : names)
        if (n == name) return true;
    return false;
}

std::vector<std::complex<double>> Table::complex_col(const std::string& name) const {
    for (std::size_t i = 0; i + 1 < names.size(); ++i) {
        if (names[i] == name && names[i + 1] == name) {
            std::vector<std::complex<double>> out(rows());
            for (std::size_t r = 0; r < rows(); ++r) out[r] = {columns[i][r], columns[i + 1][r]};
            return out;
        }
    }
    throw InputError("no complex column '" + name + "' (two adjacent columns of that name)");
}

Table parse_wrdata(const std::string& text, const std::string& origin) {
    std::istringstream in(text);
    std::string line;
    Table t;
    std::size_t lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        std::istringstream ls(line);
        std::vector<std::string> tok;
        for (std::string s; ls >> s;) tok.push_back(s);
        if (tok.empty()) continue;
        if (t.names.empty()) {
            t.names = tok;
            t.columns.assign(tok.size(), {});
            continue;
        }
        if (tok.size() != t.names.size())
            throw InputError(origin + ":" + std::to_string(lineno) + ": row has " +
                             std::to_string(tok.size()) + " values, header has " +
                             std::to_string(t.names.size()));
        for (std::size_t i = 0; i < tok.size(); ++i) {
            std::size_t used = 0;
            double v = 0;
            try {
                v = std::stod(tok[i], &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != tok[i].size() || !std::isfinite(v))
                throw InputError(origin + ":" + std::to_string(lineno) + ": '" + tok[i] +
                                 "' is not a finite number");
            t.columns[i].push_back(v);
        }
    }
    if (t.names.empty()) throw InputError(origin + ": empty, no header line");
    if (t.rows() == 0) throw InputError(origin + ": header but no data rows");
    return t;
}

Table read_wrdata(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw InputError(path + ": cannot open");
    std::stringstream ss;
    ss << f.rdbuf();
    return parse_wrdata(ss.str(), path);
}

std::string figure_line(const std::string& name, double value) {
    char buf[64];
    std::snprintf(buf, sizeof buf, "%.6g", value);
    return name + " = " + buf;
}

}  // namespace luavel
