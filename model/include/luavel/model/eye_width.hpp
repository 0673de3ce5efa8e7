// ==========================================================================================
// eye_width.hpp           eye width at the selected threshold
// ==========================================================================================
#pragma once

#include <cstddef>
#include <vector>

#include "luavel/model/eye_stats.hpp"

namespace luavel::model {

// traces[k][j]: slicer input of compared bit k at (j - centre) / 32 UI from its clock edge (all
// traces of one length). Bit k is compared against thresholds[k], the threshold selected by its
// true previous bit; trace 0 has no previous bit and is not counted. The width is the contiguous
// span of offsets around the edge in which every compared bit lies on its correct side, the two
// end crossings interpolated linearly. Throws std::invalid_argument for unequal lengths, ragged
// traces, a centre outside them, a bit other than 0/1, a value that is not finite, or no one or
// no zero compared.
SpanWidth eye_width(const std::vector<std::vector<double>>& traces, std::size_t centre,
                    const std::vector<int>& bits, const std::vector<double>& thresholds);

// The same with the threshold th_one after a 1 and th_zero after a 0 (as luavel::eye_height).
SpanWidth eye_width(const std::vector<std::vector<double>>& traces, std::size_t centre,
                    const std::vector<int>& bits, double th_one, double th_zero);

// Traces from a waveform on any time points (t rising): y at instants[k] + (j - half) UI / 32
// for j = 0 .. 2 half, linear between points. Throws std::invalid_argument when an instant's
// span leaves the waveform or t does not rise.
std::vector<std::vector<double>> traces_at(const std::vector<double>& t, const std::vector<double>& y,
                                           const std::vector<double>& instants, int half = 32,
                                           double ui = 500e-12);

}  // namespace luavel::model
