// Eye height at the selected slicer of the loop-unrolled first DFE tap.
//
// Sample k is the slicer input differential v[k] at a sampling instant (a rising edge of ck0 or
// ck180 at the quad). The slicer whose decision is selected has threshold th_one when the
// previous bit was 1 (+h1) and th_zero after a 0 (-h1). With e[k] = v[k] - th(bit[k-1]):
//     height = min over bit[k] = 1 of e[k]  -  max over bit[k] = 0 of e[k]
// in volts (the vertical opening, peak to peak; negative when the eye is closed).
#pragma once

#include <cstddef>
#include <vector>

namespace luavel {

struct EyeResult {
    double height = 0;    // V
    double min_one = 0;   // V, worst 1 over its threshold
    double max_zero = 0;  // V, worst 0 over its threshold
    std::size_t ones = 0;
    std::size_t zeros = 0;
};

// v and bits of equal length; sample 0 has no previous bit and is not counted. Throws
// std::invalid_argument for unequal lengths, a bit other than 0/1, a non-finite sample, or no one
// or no zero counted.
EyeResult eye_height(const std::vector<double>& v, const std::vector<int>& bits, double th_one,
                     double th_zero);

// Which sent bit each sample carries: sample k is sent bit k + offset, the offset (among those
// mapping at least min_count samples on sent[first_sent ..]) whose decisions, v > th(previous sent
// bit), disagree least often with the sent bits. Throws std::invalid_argument when none maps enough.
struct SampleAlignment {
    long offset = 0;
    std::size_t count = 0;
    std::size_t disagree = 0;
};
SampleAlignment align_samples(const std::vector<double>& v, const std::vector<int>& sent,
                              std::size_t first_sent, double th_one, double th_zero,
                              std::size_t min_count);

// Sampling instants of a half-rate slicer pair: the rising edges of both phases, merged in time.
std::vector<double> merge_instants(const std::vector<double>& a, const std::vector<double>& b);

}  // namespace luavel
