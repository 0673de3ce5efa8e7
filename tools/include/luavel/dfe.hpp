// ==========================================================================================
// dfe.hpp                 decision errors of the unrolled first tap
// ==========================================================================================
#pragma once

#include <cstddef>
#include <vector>

#include "luavel/wrdata.hpp"  // InputError

namespace luavel {

// Differential level of each bit for a pulse with a cursor and one post-cursor:
//   v[k] = cursor s[k] + h1 s[k-1],   s = +1 for a 1 and -1 for a 0,   s[-1] = 0
// Throws std::invalid_argument for no bits or a bit other than 0 or 1.
std::vector<double> dfe_levels(const std::vector<int>& bits, double cursor, double h1);

// Largest |v(t) - levels[k]| at the bit centres t = t_first + (k + 1/2) ui that lie in the
// record: how far a recorded source is from the pattern. Throws InputError when no centre lies
// in the record or ui is not positive.
double pattern_deviation(const std::vector<double>& t, const std::vector<double>& v,
                         const std::vector<double>& levels, double t_first, double ui);

struct DecisionCount {
    std::size_t errors = 0;
    std::size_t bits = 0;
};

// Decisions of one phase against the bits sent. Each rising edge of ck through `level` at
// t_from or later, whose read time edge + t_read lies in the record, samples the bit whose
// centre t_first + (k + 1/2) ui is nearest; d is read at the read time (1 above `level`).
// Throws InputError for waveforms that cannot be measured, an edge more than ui / 4 from every
// bit centre, an edge past the bits sent, or no edge counted.
DecisionCount count_decisions(const std::vector<double>& t, const std::vector<double>& ck,
                              const std::vector<double>& d, double level,
                              const std::vector<int>& sent, double t_first, double ui,
                              double t_read, double t_from);

}  // namespace luavel
