// Sampled waveforms (ngspice transient output, non-uniform time steps): the one check of a
// waveform's shape, its threshold crossings and its value between samples, shared by every
// measurement (decision time, setup and hold, word capture, eye, DAC settling).
#pragma once

#include <vector>

#include "luavel/wrdata.hpp"  // InputError

namespace luavel {

enum class Edge { Rise, Fall, Any };

struct Crossing {
    double t;     // interpolated time at which the waveform passes the level
    bool rising;  // true when the waveform goes from below to above the level
};

// Throws InputError unless t and v have equal size >= 2 and t strictly increases.
void check_waveform(const std::vector<double>& t, const std::vector<double>& v);

// All crossings of `level` in time order, by linear interpolation between samples. A sample
// exactly on the level counts as above it, so touching the level from below and leaving upwards
// is one rising crossing, not two.
std::vector<Crossing> crossings(const std::vector<double>& t, const std::vector<double>& v,
                                double level);

// The times of the crossings in one direction (Edge::Any: both).
std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v,
                              double level, Edge dir);

// Linear interpolation of v at time x; throws InputError if x lies outside [t.front(), t.back()].
double value_at(const std::vector<double>& t, const std::vector<double>& v, double x);

}  // namespace luavel
