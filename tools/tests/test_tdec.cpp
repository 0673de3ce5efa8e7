#include <doctest/doctest.h>

#include "luavel/tdec.hpp"
#include "luavel/wrdata.hpp"

#include <algorithm>
#include <cmath>
#include <vector>

using namespace luavel;

namespace {
// A piecewise-linear waveform sampled every 1 ps from 0 to `stop`.
std::vector<double> grid(double stop) {
    std::vector<double> t;
    for (double x = 0; x <= stop + 1e-15; x += 1e-12) t.push_back(x);
    return t;
}
std::vector<double> ramp_at(const std::vector<double>& t, double t_mid, double width, double lo,
                            double hi) {
    std::vector<double> v;
    for (double x : t) {
        const double f = (x - (t_mid - width / 2)) / width;
        v.push_back(lo + (hi - lo) * std::min(1.0, std::max(0.0, f)));
    }
    return v;
}
}  // namespace

TEST_CASE("tdec: clock edge at 1.000 ns, output settles at 1.300 ns gives 300 ps") {
    auto t = grid(2e-9);
    auto ck = ramp_at(t, 1.000e-9, 40e-12, 0, 1.8);
    auto d = ramp_at(t, 1.300e-9, 30e-12, 0, 1.8);
    auto e = crossings(t, ck, 0.9, Edge::Rise);
    REQUIRE(e.size() == 1);
    CHECK(e[0] == doctest::Approx(1.000e-9).epsilon(1e-6));
    CHECK(settle_time(t, d, e[0], 1.9e-9, 0.9, true) == doctest::Approx(300e-12).epsilon(1e-3));
    // the falling clock edge is not a rising one
    CHECK(crossings(t, ck, 0.9, Edge::Fall).empty());
}

TEST_CASE("tdec: a falling output and a falling edge swap correctly") {
    auto t = grid(2e-9);
    auto ck = ramp_at(t, 0.500e-9, 40e-12, 1.8, 0);  // falling clock
    auto d = ramp_at(t, 0.750e-9, 30e-12, 1.8, 0);   // falling output
    auto e = crossings(t, ck, 0.9, Edge::Fall);
    REQUIRE(e.size() == 1);
    CHECK(crossings(t, ck, 0.9, Edge::Rise).empty());
    CHECK(settle_time(t, d, e[0], 1.5e-9, 0.9, false) == doctest::Approx(250e-12).epsilon(1e-3));
    // asked for a rising output, the same waveform fails rather than giving a number
    CHECK_THROWS_AS(settle_time(t, d, e[0], 1.5e-9, 0.9, true), MeasureError);
}

TEST_CASE("tdec: a glitch that crosses and comes back is not settled") {
    auto t = grid(2e-9);
    // low, a glitch up at 1.10..1.15 ns, then the real rise at 1.40 ns
    std::vector<double> d(t.size());
    for (std::size_t i = 0; i < t.size(); ++i) {
        const double x = t[i];
        d[i] = (x > 1.10e-9 && x < 1.15e-9) ? 1.5 : (x >= 1.40e-9 ? 1.8 : 0.0);
    }
    const double ts = settle_time(t, d, 1.0e-9, 1.9e-9, 0.9, true);
    CHECK(ts == doctest::Approx(400e-12).epsilon(5e-3));
    // the first change (contamination) is the glitch at 100 ps
    CHECK(first_change(t, d, 1.0e-9, 1.9e-9, 0.9) == doctest::Approx(100e-12).epsilon(2e-2));
    // a glitch alone, ending low, is not a settled 1
    std::vector<double> g(t.size());
    for (std::size_t i = 0; i < t.size(); ++i) g[i] = (t[i] > 1.1e-9 && t[i] < 1.15e-9) ? 1.5 : 0;
    CHECK_THROWS_AS(settle_time(t, g, 1.0e-9, 1.9e-9, 0.9, true), MeasureError);
    // no change at all in the window: no contamination figure
    CHECK(first_change(t, g, 1.2e-9, 1.9e-9, 0.9) < 0);
}

TEST_CASE("tdec: an output already on the expected side has nothing to time") {
    auto t = grid(1e-9);
    std::vector<double> d(t.size(), 1.8);
    CHECK_THROWS_AS(settle_time(t, d, 0.2e-9, 0.9e-9, 0.9, true), MeasureError);
}

TEST_CASE("tdec: a late glitch away and back is timed to its return") {
    auto t = grid(2e-9);
    // high, pulled low at 1.10 ns by the slicer that was selected before, back high at 1.55 ns
    std::vector<double> d(t.size());
    for (std::size_t i = 0; i < t.size(); ++i) {
        const double x = t[i];
        d[i] = (x > 1.10e-9 && x < 1.55e-9) ? 0.0 : 1.8;
    }
    CHECK(last_settle(t, d, 1.0e-9, 1.9e-9, 0.9, true) == doctest::Approx(550e-12).epsilon(5e-3));
    // an output that changes once gives the same figure as settle_time
    auto r = ramp_at(t, 1.300e-9, 30e-12, 0, 1.8);
    CHECK(last_settle(t, r, 1.0e-9, 1.9e-9, 0.9, true) ==
          doctest::Approx(settle_time(t, r, 1.0e-9, 1.9e-9, 0.9, true)));
    // held high throughout: nothing to time
    std::vector<double> h(t.size(), 1.8);
    CHECK(last_settle(t, h, 1.0e-9, 1.9e-9, 0.9, true) < 0);
    // ending low when 1 is expected fails
    CHECK_THROWS_AS(last_settle(t, r, 1.0e-9, 1.9e-9, 0.9, false), MeasureError);
    CHECK_THROWS_AS(last_settle(t, r, 1.9e-9, 1.0e-9, 0.9, true), MeasureError);
}

TEST_CASE("tdec: a decision follows a late one only when the latest of the other phase was late") {
    const std::vector<Decided> other = {{0.5e-9, true}, {1.5e-9, false}, {2.5e-9, true}};
    CHECK(follows_late(other, 1.0e-9, 0.6e-9));   // 0.5 ns was late
    CHECK(!follows_late(other, 2.0e-9, 0.6e-9));  // 1.5 ns was not, though 0.5 ns was
    CHECK(follows_late(other, 3.0e-9, 0.6e-9));
    CHECK(!follows_late(other, 0.4e-9, 0.6e-9));  // nothing before it
    CHECK(!follows_late(other, 4.0e-9, 0.6e-9));  // 2.5 ns is older than the window
    // the same decisions with the lateness swapped give the opposite answers
    const std::vector<Decided> swapped = {{0.5e-9, false}, {1.5e-9, true}, {2.5e-9, false}};
    CHECK(!follows_late(swapped, 1.0e-9, 0.6e-9));
    CHECK(follows_late(swapped, 2.0e-9, 0.6e-9));
    // out of order or no window fails
    CHECK_THROWS_AS(follows_late({{1.5e-9, true}, {0.5e-9, true}}, 2.0e-9, 0.6e-9), MeasureError);
    CHECK_THROWS_AS(follows_late(other, 1.0e-9, 0), MeasureError);
}

TEST_CASE("tdec: worst of two signs, in both orders") {
    CHECK(worst_delay(310e-12, 290e-12) == doctest::Approx(310e-12));
    CHECK(worst_delay(290e-12, 310e-12) == doctest::Approx(310e-12));
    CHECK_THROWS_AS(worst_delay(-1, 300e-12), MeasureError);
    CHECK_THROWS_AS(worst_delay(300e-12, std::nan("")), MeasureError);
}

TEST_CASE("tdec: trip point of a decision sweep") {
    // +100 mV threshold with a 2 mV step: last 0 at 98, first 1 at 100 -> 99 mV
    std::vector<double> x;
    std::vector<int> d;
    for (int mv = 70; mv <= 130; mv += 2) {
        x.push_back(mv * 1e-3);
        d.push_back(mv >= 100 ? 1 : 0);
    }
    CHECK(trip_point(x, d) == doctest::Approx(0.099));
    // order of the points does not matter
    std::reverse(x.begin(), x.end());
    std::reverse(d.begin(), d.end());
    CHECK(trip_point(x, d) == doctest::Approx(0.099));
    // a sweep that falls, never changes or changes twice fails
    CHECK_THROWS_AS(trip_point({0.0, 0.1}, {1, 0}), MeasureError);
    CHECK_THROWS_AS(trip_point({0.0, 0.1}, {0, 0}), MeasureError);
    CHECK_THROWS_AS(trip_point({0.0, 0.1, 0.2, 0.3}, {0, 1, 0, 1}), MeasureError);
    CHECK_THROWS_AS(trip_point({0.1, 0.1}, {0, 1}), MeasureError);
    CHECK_THROWS_AS(trip_point({}, {}), MeasureError);
}

TEST_CASE("tdec: garbled or empty waveforms fail") {
    CHECK_THROWS_AS(crossings({}, {}, 0.9), MeasureError);
    CHECK_THROWS_AS(crossings({0, 1e-12}, {0}, 0.9), MeasureError);
    CHECK_THROWS_AS(crossings({0, 0}, {0, 1}, 0.9), MeasureError);  // time does not increase
    CHECK_THROWS_AS(value_at({0, 1e-12}, {0, 1}, 5e-12), MeasureError);
}

TEST_CASE("tdec: garbled or empty wrdata for the slicer bench fails") {
    CHECK_THROWS_AS(luavel::parse_wrdata(""), luavel::InputError);
    CHECK_THROWS_AS(luavel::parse_wrdata("time ck0 d0\n0 0 0\n1e-12 0.9\n"), luavel::InputError);
    CHECK_THROWS_AS(luavel::parse_wrdata("time ck0 d0\n0 0 zz\n"), luavel::InputError);
    // a table without the output the bench needs is an error, not an empty waveform
    auto t = luavel::parse_wrdata("time ck0\n0 0\n1e-12 1.8\n");
    CHECK_THROWS_AS(t.col("d0"), luavel::InputError);
}
