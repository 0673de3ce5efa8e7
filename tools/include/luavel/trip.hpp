// ==========================================================================================
// trip.hpp                threshold gain from two forced trip sweeps
// ==========================================================================================
#pragma once

#include <vector>

#include "luavel/tdec.hpp"

namespace luavel {

// One forced slicer's sweep: the input at each edge, its decision, and its threshold as read at
// that edge (a DAC's output moves a little from edge to edge, so the sweep keeps them all).
struct TripSweep {
    std::vector<double> x;
    std::vector<int> decision;
    std::vector<double> threshold;
};

struct GainFit {
    double gain;      // trip distance over threshold distance
    double offset;    // mean trip less gain x mean threshold
    double trip_minus, trip_plus;
    double th_minus, th_plus;  // mean thresholds
};

// The "-" slicer's sweep and the "+" one's. Throws when a sweep is empty or its columns differ in
// length, when the "+" threshold is not at least 10 mV above the "-" one, or when a trip cannot
// be found (trip_point).
GainFit threshold_gain(const TripSweep& minus, const TripSweep& plus);

}  // namespace luavel
