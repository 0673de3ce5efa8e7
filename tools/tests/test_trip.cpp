// ==========================================================================================
// test_trip.cpp           threshold gain from two forced sweeps
// ==========================================================================================
#include <doctest/doctest.h>

#include <cmath>

#include "luavel/trip.hpp"

using namespace luavel;

namespace {

// a 2 mV ramp from th - 30 to th + 30 mV, deciding 1 from th_trip up; the threshold column
// wanders by +-0.1 mV around th, as a DAC's output does from edge to edge
TripSweep ramp(double th, double th_trip) {
    TripSweep s;
    for (int i = 0; i <= 30; ++i) {
        const double x = th - 30e-3 + i * 2e-3;
        s.x.push_back(x);
        s.decision.push_back(x >= th_trip - 1e-9 ? 1 : 0);
        s.threshold.push_back(th + (i % 2 ? 0.1e-3 : -0.1e-3));
    }
    return s;
}

}  // namespace

TEST_CASE("trip: trips at 0.99 of +-100 mV give a gain of 0.99") {
    // trips fall at -98 and +100: midpoints of the 2 mV steps are -99 and +99 mV
    const GainFit f = threshold_gain(ramp(-0.1, -0.098), ramp(0.1, 0.1));
    CHECK(f.trip_minus == doctest::Approx(-0.099));
    CHECK(f.trip_plus == doctest::Approx(0.099));
    CHECK(f.th_minus == doctest::Approx(-0.1).epsilon(1e-3));
    CHECK(f.th_plus == doctest::Approx(0.1).epsilon(1e-3));
    CHECK(f.gain == doctest::Approx(0.99).epsilon(1e-3));
    CHECK(std::fabs(f.offset) < 10e-6);  // the wander leaves a few microvolts
}

TEST_CASE("trip: a common shift is an offset, not a gain") {
    // both trips 4 mV high: gain 1, offset +4 mV
    const GainFit f = threshold_gain(ramp(-0.1, -0.095), ramp(0.1, 0.105));
    CHECK(f.gain == doctest::Approx(1.0).epsilon(1e-3));
    CHECK(f.offset == doctest::Approx(0.004).epsilon(1e-3));
}

TEST_CASE("trip: the sweeps given the wrong way round fail") {
    CHECK_THROWS_AS(threshold_gain(ramp(0.1, 0.1), ramp(-0.1, -0.1)), MeasureError);
    CHECK_THROWS_AS(threshold_gain(ramp(0.1, 0.1), ramp(0.105, 0.105)), MeasureError);
}

TEST_CASE("trip: empty, ragged or garbled sweeps fail") {
    TripSweep empty;
    CHECK_THROWS_AS(threshold_gain(empty, ramp(0.1, 0.1)), MeasureError);
    TripSweep ragged = ramp(-0.1, -0.1);
    ragged.threshold.pop_back();
    CHECK_THROWS_AS(threshold_gain(ragged, ramp(0.1, 0.1)), MeasureError);
    TripSweep nan = ramp(-0.1, -0.1);
    nan.threshold[3] = std::nan("");
    CHECK_THROWS_AS(threshold_gain(nan, ramp(0.1, 0.1)), MeasureError);
    // a sweep that never trips
    TripSweep flat = ramp(0.1, 0.5);
    CHECK_THROWS_AS(threshold_gain(ramp(-0.1, -0.1), flat), MeasureError);
}
