// ==========================================================================================
// trip.cpp                threshold gain from two forced trip sweeps
// ==========================================================================================
#include "luavel/trip.hpp"

#include <cmath>
#include <string>

namespace luavel {

namespace {

double mean_threshold(const TripSweep& s, const char* name) {
    if (s.x.empty())
        throw MeasureError(std::string("threshold_gain: the ") + name + " sweep is empty");
    if (s.decision.size() != s.x.size() || s.threshold.size() != s.x.size())
        throw MeasureError(std::string("threshold_gain: the ") + name +
                           " sweep's columns differ in length");
    double sum = 0;
    for (double th : s.threshold) {
        if (!std::isfinite(th))
            throw MeasureError(std::string("threshold_gain: a ") + name +
                               " threshold is not a number");
        sum += th;
    }
    return sum / s.threshold.size();
}

}  // namespace

GainFit threshold_gain(const TripSweep& minus, const TripSweep& plus) {
    GainFit f;
    f.th_minus = mean_threshold(minus, "\"-\"");
    f.th_plus = mean_threshold(plus, "\"+\"");
    if (f.th_plus - f.th_minus < 10e-3)
        throw MeasureError("threshold_gain: the \"+\" threshold is not 10 mV above the \"-\" one");
    f.trip_minus = trip_point(minus.x, minus.decision);
    f.trip_plus = trip_point(plus.x, plus.decision);
    f.gain = (f.trip_plus - f.trip_minus) / (f.th_plus - f.th_minus);
    f.offset = 0.5 * (f.trip_plus + f.trip_minus) - f.gain * 0.5 * (f.th_plus + f.th_minus);
    return f;
}

}  // namespace luavel
