// Timing measurements on sampled waveforms (ngspice transient output, non-uniform time steps):
// the settling time of a decision after its clock edge, the
// first change after an edge (contamination delay), and the trip point of a decision ramp.
// Every function that cannot make its figure throws MeasureError; none returns a default.
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "luavel/waveform.hpp"  // crossings, value_at, InputError

namespace luavel {

// Measurement failures are the project's one input error type (luavel/wrdata.hpp).
using MeasureError = InputError;

// A decision's settling: the output must end the window [t_edge, t_end] on the expected side of
// `level` (expect_high) having started it on the other side, and the result is the time from
// t_edge to its last crossing inside the window ("crosses and stays"). A glitch that crosses and
// comes back does not count; an output that never changes, or ends on the wrong side, throws.
double settle_time(const std::vector<double>& t, const std::vector<double>& v, double t_edge,
                   double t_end, double level, bool expect_high);

// The settling of a decision that may start on the expected side: the time from t_edge to the
// output's last crossing of `level` in [t_edge, t_end], or a negative value when it does not cross
// there (it held the expected value throughout). A glitch away and back counts until its return.
// An output that ends the window on the other side throws.
double last_settle(const std::vector<double>& t, const std::vector<double>& v, double t_edge,
                   double t_end, double level, bool expect_high);

// One decision of a phase, for the unrolled loop: its clock edge and whether its input was small
// (10 to 25 mV past its threshold) with an output that moved after the edge (a late decision).
struct Decided {
    double edge;
    bool small_and_moved;
};

// Whether a decision at t_edge follows a late one: the other phase's latest decision before
// t_edge, no older than `window`, was small and moved. The other phase's decisions must be in
// time order; none in the window is false.
bool follows_late(const std::vector<Decided>& other, double t_edge, double window);

// The contamination delay after one edge: time from t_edge to the first crossing of `level` in
// [t_edge, t_end], or a negative value when the output does not cross in the window.
double first_change(const std::vector<double>& t, const std::vector<double>& v, double t_edge,
                    double t_end, double level);

// The worst (largest) of two delays; throws if either is not a finite, non-negative delay.
double worst_delay(double a, double b);

// Trip point of a monotonic decision sweep: x values (any order) with their decisions. Sorted by
// x, the decisions must be all 0 then all 1 with exactly one step; the trip is the midpoint of
// the last 0 and the first 1. Throws when there is no step, more than one, or ties in x.
double trip_point(std::vector<double> x, std::vector<int> decision);

}  // namespace luavel
