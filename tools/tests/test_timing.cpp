#include <doctest/doctest.h>

#include "luavel/timing.hpp"

#include <cmath>
#include <vector>

using namespace luavel;

namespace {

// A sampled trapezoid clock: period p, rising ramps starting at t0 + k p, high for th (from
// the middle of the rise to the middle of the fall), ramps of tr, levels 0..vdd, step dt.
struct Wave {
    std::vector<double> t, v;
};
Wave clock_wave(double t0, double p, double th, double tr, double vdd, double t_end, double dt) {
    Wave w;
    for (double t = 0; t <= t_end; t += dt) {
        double x = std::fmod(t - t0 + 10 * p, p);  // phase within the period
        double y;
        if (x < tr) y = x / tr;
        else if (x < th) y = 1;
        else if (x < th + tr) y = 1 - (x - th) / tr;
        else y = 0;
        w.t.push_back(t);
        w.v.push_back(y * vdd);
    }
    return w;
}

}  // namespace

TEST_CASE("crossings: direction and interpolated time") {
    std::vector<double> t{0, 1, 2, 3, 4};
    std::vector<double> v{0, 1, 0, 1, 1};
    auto r = crossings(t, v, 0.25, Edge::Rise);
    auto f = crossings(t, v, 0.25, Edge::Fall);
    REQUIRE(r.size() == 2);
    REQUIRE(f.size() == 1);
    CHECK(r[0] == doctest::Approx(0.25));
    CHECK(r[1] == doctest::Approx(2.25));
    CHECK(f[0] == doctest::Approx(1.75));  // a swapped direction would give 0.25 or 2.25
    CHECK(crossings(t, v, 0.25, Edge::Any).size() == 3);
    // a sample exactly on the level is one crossing, not two
    CHECK(crossings({0, 1, 2}, {0, 0.5, 1}, 0.5, Edge::Any).size() == 1);
}

TEST_CASE("captures: known setup and hold, and the clock's edge direction matters") {
    // Clock rises at 1, 3, 5 and falls at 1.5, 3.5, 5.5 (unequal halves on purpose).
    // Data changes at 0.6, 3.3, 3.8.
    std::vector<double> rise{1, 3, 5}, fall{1.5, 3.5, 5.5}, data{0.6, 3.3, 3.8};
    auto c = captures(rise, data, 0, 10);
    REQUIRE(c.size() == 3);
    CHECK(c[0].setup == doctest::Approx(0.4));
    CHECK(c[0].hold == doctest::Approx(2.3));
    CHECK(c[1].setup == doctest::Approx(2.4));
    CHECK(c[1].hold == doctest::Approx(0.3));
    CHECK(c[2].setup == doctest::Approx(1.2));
    CHECK(std::isinf(c[2].hold));  // nothing after the last edge: unbounded, not zero
    auto w = worst_of(c);
    CHECK(w.setup == doctest::Approx(0.4));
    CHECK(w.t_setup == doctest::Approx(1));
    CHECK(w.hold == doctest::Approx(0.3));
    CHECK(w.t_hold == doctest::Approx(3));
    // the same data against the falling edges gives other figures: a swapped edge is seen
    auto wf = worst_of(captures(fall, data, 0, 10));
    CHECK(wf.setup == doctest::Approx(0.2));  // 3.5 - 3.3
    CHECK(wf.hold == doctest::Approx(0.3));   // 3.8 - 3.5
    CHECK(wf.setup != doctest::Approx(w.setup));
}

TEST_CASE("captures: clock and data swapped give other figures") {
    std::vector<double> clk{1, 2, 3, 4}, data{1.7, 3.9};
    auto w = worst_of(captures(clk, data, 0, 10));
    CHECK(w.setup == doctest::Approx(0.1));  // edge 4 after the change at 3.9
    CHECK(w.t_setup == doctest::Approx(4));
    CHECK(w.hold == doctest::Approx(0.7));   // edge 1 before the change at 1.7
    CHECK(w.t_hold == doctest::Approx(1));
    auto s = worst_of(captures(data, clk, 0, 10));
    CHECK(s.setup == doctest::Approx(0.7));  // what a swap would report instead
    CHECK(s.hold == doctest::Approx(0.1));
    CHECK(s.setup != doctest::Approx(w.setup));
    CHECK(s.hold != doctest::Approx(w.hold));
}

TEST_CASE("worst_of: the minimum with unequal values in both orders") {
    Capture a{1, 0.5, 0.2}, b{2, 0.3, 0.4};
    auto w1 = worst_of({a, b});
    auto w2 = worst_of({b, a});
    for (const auto& w : {w1, w2}) {
        CHECK(w.setup == doctest::Approx(0.3));
        CHECK(w.t_setup == doctest::Approx(2));
        CHECK(w.hold == doctest::Approx(0.2));
        CHECK(w.t_hold == doctest::Approx(1));
        CHECK(w.count == 2);
    }
}

TEST_CASE("captures and worst_of: missing or garbled input fails") {
    CHECK_THROWS_AS(captures({}, {1.0}, 0, 10), InputError);             // no clock
    CHECK_THROWS_AS(captures({1, 2}, {1.5}, 5, 10), InputError);         // no edge in window
    CHECK_THROWS_AS(captures({2, 1}, {1.5}, 0, 10), InputError);         // unsorted clock
    CHECK_THROWS_AS(captures({1, 2}, {1.8, 1.5}, 0, 10), InputError);    // unsorted data
    CHECK_THROWS_AS(worst_of({}), InputError);
    CHECK_THROWS_AS(worst_of(captures({1, 2}, {}, 0, 10)), InputError);  // data never moves
    CHECK_THROWS_AS(crossings({0, 1}, {0}, 0.5, Edge::Any), InputError);
    CHECK_THROWS_AS(crossings({0, 0}, {0, 1}, 0.5, Edge::Any), InputError);
    CHECK_THROWS_AS(crossings({1}, {1}, 0.5, Edge::Any), InputError);
}

TEST_CASE("clock figures: transition, duty error and skew of known waves") {
    // 1 GHz, 40 ps ramps (0-100 %), high 520 ps from mid-rise to mid-fall.
    const double p = 1e-9, tr = 40e-12, vdd = 1.8, dt = 1e-12;
    Wave a = clock_wave(100e-12 - tr / 2, p, 520e-12, tr, vdd, 10e-9, dt);
    const double t10_90 = worst_transition(a.t, a.v, vdd, 0.1, 0.9, Edge::Rise, 0, 9e-9);
    CHECK(t10_90 == doctest::Approx(32e-12).epsilon(0.03));  // 80 % of a 40 ps ramp
    CHECK(worst_transition(a.t, a.v, vdd, 0.1, 0.9, Edge::Fall, 0, 9e-9) ==
          doctest::Approx(32e-12).epsilon(0.03));
    CHECK(worst_duty_error(a.t, a.v, vdd, 0, 9.5e-9) == doctest::Approx(20e-12).epsilon(0.05));
    // b: half a period later plus 7 ps
    Wave b = clock_wave(100e-12 - tr / 2 + 507e-12, p, 500e-12, tr, vdd, 10e-9, dt);
    auto ra = crossings(a.t, a.v, vdd / 2, Edge::Rise);
    auto rb = crossings(b.t, b.v, vdd / 2, Edge::Rise);
    CHECK(worst_skew(ra, rb, p / 2, 0, 9e-9) == doctest::Approx(7e-12).epsilon(0.05));
    CHECK(worst_skew(rb, ra, -p / 2, 1e-9, 9e-9) == doctest::Approx(7e-12).epsilon(0.05));
    CHECK(worst_duty_error(b.t, b.v, vdd, 0, 9.5e-9) < 1e-12);
    // garbled: no edges, wrong direction request
    std::vector<double> flat(a.t.size(), 0.0);
    CHECK_THROWS_AS(worst_transition(a.t, flat, vdd, 0.1, 0.9, Edge::Rise, 0, 9e-9), InputError);
    CHECK_THROWS_AS(worst_transition(a.t, a.v, vdd, 0.1, 0.9, Edge::Any, 0, 9e-9), InputError);
    CHECK_THROWS_AS(worst_duty_error(a.t, flat, vdd, 0, 9e-9), InputError);
    CHECK_THROWS_AS(worst_skew(ra, {}, p / 2, 0, 9e-9), InputError);
}

TEST_CASE("median_delay and level_at") {
    CHECK(median_delay({0, 10, 20}, {4, 14.5, 24, 25}) == doctest::Approx(4.25));
    CHECK(median_delay({0, 10, 20}, {3, 14, 29}) == doctest::Approx(4));
    CHECK_THROWS_AS(median_delay({5}, {1, 2}), InputError);
    std::vector<double> t{0, 1, 2}, v{0, 1.8, 0};
    CHECK(level_at(t, v, 0.9, 0.6) == 1);
    CHECK(level_at(t, v, 0.9, 0.4) == 0);
    CHECK(level_at(t, v, 0.9, 1.6) == 0);
    CHECK_THROWS_AS(level_at(t, v, 0.9, 2.5), InputError);
}

TEST_CASE("compare_words: bit order, a flipped bit, a shift and a swapped pair") {
    // 40 bits launched every 0.5 ns from t = 0, values from a fixed pattern.
    std::vector<LaunchedBit> bits;
    const int pat[40] = {1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 0, 0,
                         1, 1, 1, 1, 0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 0, 1};
    for (int k = 0; k < 40; ++k) bits.push_back({k * 0.5e-9, pat[k]});
    // A word loaded at t_load holds the bits launched from t_load - 5.5 ns on.
    auto word_at = [&](double t_load, int shift) {
        Word w;
        w.t_load = t_load;
        const int k0 = static_cast<int>(std::lround((t_load - 5.5e-9) / 0.5e-9)) + shift;
        for (int j = 0; j < 8; ++j) w.rxd[j] = pat[k0 + j];
        return w;
    };
    std::vector<Word> good{word_at(7.5e-9, 0), word_at(11.5e-9, 0), word_at(15.5e-9, 0)};
    auto r = compare_words(bits, good, -5.5e-9, 0.5e-9);
    CHECK(r.errors == 0);
    CHECK(r.bits == 24);
    CHECK(r.words == 3);
    CHECK(r.skipped == 0);

    auto flipped = good;
    flipped[1].rxd[5] ^= 1;
    CHECK(compare_words(bits, flipped, -5.5e-9, 0.5e-9).errors == 1);

    std::vector<Word> shifted{word_at(7.5e-9, 1), word_at(11.5e-9, 1), word_at(15.5e-9, 1)};
    CHECK(compare_words(bits, shifted, -5.5e-9, 0.5e-9).errors > 4);

    auto swapped = good;  // phase 0 and phase 180 bits exchanged in every pair
    for (auto& w : swapped)
        for (int i = 0; i < 4; ++i) std::swap(w.rxd[2 * i], w.rxd[2 * i + 1]);
    CHECK(compare_words(bits, swapped, -5.5e-9, 0.5e-9).errors > 4);

    // a word whose bits precede the record is skipped, not counted as right
    std::vector<Word> early{good[0], Word{2e-9, {}}};
    auto re = compare_words(bits, early, -5.5e-9, 0.5e-9);
    CHECK(re.words == 1);
    CHECK(re.skipped == 1);
}

TEST_CASE("compare_words: missing or garbled input fails") {
    std::vector<LaunchedBit> bits{{0, 1}, {0.5e-9, 0}};
    CHECK_THROWS_AS(compare_words(bits, {}, -5.5e-9, 0.5e-9), InputError);
    CHECK_THROWS_AS(compare_words({}, {Word{8e-9, {}}}, -5.5e-9, 0.5e-9), InputError);
    CHECK_THROWS_AS(compare_words({{1e-9, 0}, {0.5e-9, 1}}, {}, -5.5e-9, 0.5e-9), InputError);
    CHECK_THROWS_AS(compare_words(bits, {}, -5.5e-9, 0), InputError);
    std::vector<LaunchedBit> many;
    for (int k = 0; k < 20; ++k) many.push_back({k * 0.5e-9, 0});
    Word bad{7.5e-9, {0, 0, 2, 0, 0, 0, 0, 0}};
    CHECK_THROWS_AS(compare_words(many, {bad}, -5.5e-9, 0.5e-9), InputError);
}
