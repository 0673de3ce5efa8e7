// ==========================================================================================
// dfe.cpp                 decision errors of the unrolled first tap
// ==========================================================================================
#include "luavel/dfe.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

#include "luavel/timing.hpp"
#include "luavel/waveform.hpp"

namespace luavel {

std::vector<double> dfe_levels(const std::vector<int>& bits, double cursor, double h1) {
    if (bits.empty()) throw std::invalid_argument("dfe_levels: no bits");
    std::vector<double> v;
    v.reserve(bits.size());
    double previous = 0;
    for (int b : bits) {
        if (b != 0 && b != 1) throw std::invalid_argument("dfe_levels: a bit is not 0 or 1");
        const double s = b ? 1.0 : -1.0;
        v.push_back(cursor * s + h1 * previous);
        previous = s;
    }
    return v;
}

double pattern_deviation(const std::vector<double>& t, const std::vector<double>& v,
                         const std::vector<double>& levels, double t_first, double ui) {
    check_waveform(t, v);
    if (!(ui > 0)) throw InputError("pattern_deviation: ui must be positive");
    double worst = -1;
    for (std::size_t k = 0; k < levels.size(); ++k) {
        const double tc = t_first + (static_cast<double>(k) + 0.5) * ui;
        if (tc < t.front() || tc > t.back()) continue;
        worst = std::max(worst, std::fabs(value_at(t, v, tc) - levels[k]));
    }
    if (worst < 0) throw InputError("pattern_deviation: no bit centre lies in the record");
    return worst;
}

DecisionCount count_decisions(const std::vector<double>& t, const std::vector<double>& ck,
                              const std::vector<double>& d, double level,
                              const std::vector<int>& sent, double t_first, double ui,
                              double t_read, double t_from) {
    check_waveform(t, ck);
    check_waveform(t, d);
    if (!(ui > 0)) throw InputError("count_decisions: ui must be positive");
    if (!(t_read > 0)) throw InputError("count_decisions: the read delay must be positive");

    // each edge to its bit
    DecisionCount r;
    for (double te : crossings(t, ck, level, Edge::Rise)) {
        if (te < t_from || te + t_read > t.back()) continue;
        const double x = (te - t_first) / ui - 0.5;
        const double k = std::round(x);
        if (std::fabs(x - k) > 0.25)
            throw InputError("count_decisions: the clock edge at " + std::to_string(te * 1e9) +
                             " ns is more than ui/4 from every bit centre");
        if (k < 0 || k >= static_cast<double>(sent.size()))
            throw InputError("count_decisions: the clock edge at " + std::to_string(te * 1e9) +
                             " ns samples no bit that was sent");
        const int bit = sent[static_cast<std::size_t>(k)];
        if (bit != 0 && bit != 1) throw InputError("count_decisions: a sent bit is not 0 or 1");

        // decision against the bit sent
        if (level_at(t, d, level, te + t_read) != bit) ++r.errors;
        ++r.bits;
    }
    if (r.bits == 0) throw InputError("count_decisions: no clock edge to count");
    return r;
}

}  // namespace luavel
