// ==========================================================================================
// test_dfe.cpp            levels, pattern check and error count of the dfe bench
// ==========================================================================================
#include <doctest/doctest.h>

#include <cmath>
#include <stdexcept>
#include <vector>

#include "luavel/dfe.hpp"
#include "luavel/prbs.hpp"
#include "luavel/pwl.hpp"

using namespace luavel;

namespace {

constexpr double ui = 500e-12;
constexpr double t_first = 0.7e-9;
constexpr double vdd = 1.8;

struct Wave {
    std::vector<double> t, ck, d;
};

// One phase of a half-rate receiver: the clock rises 50 ps after the centre of every second bit
// from `first` on (high 450 ps, 50 ps ramps), and d takes the decision 300 ps after each edge.
Wave phase_wave(const std::vector<int>& decided, std::size_t first, double t_end) {
    Wave w;
    const double dt = 5e-12;
    for (double t = 0; t <= t_end; t += dt) {
        double ck = 0;
        int d = 0;
        for (std::size_t k = first; k < decided.size(); k += 2) {
            const double te = t_first + (k + 0.5) * ui + 50e-12;
            const double x = t - te + 25e-12;  // ramp centred on te
            if (x >= 0 && x < 500e-12)
                ck = x < 50e-12 ? x / 50e-12 : (x < 450e-12 ? 1 : std::max(0.0, 1 - (x - 450e-12) / 50e-12));
            if (t >= te + 300e-12) d = decided[k];
        }
        w.t.push_back(t);
        w.ck.push_back(ck * vdd);
        w.d.push_back(d * vdd);
    }
    return w;
}

}  // namespace

TEST_CASE("dfe levels: cursor on the bit, h1 on the one before, none before the first") {
    const std::vector<int> b = {1, 1, 0, 1, 0};
    const auto v = dfe_levels(b, 0.060, 0.100);
    REQUIRE(v.size() == 5);
    CHECK(v[0] == doctest::Approx(0.060));
    CHECK(v[1] == doctest::Approx(0.160));
    CHECK(v[2] == doctest::Approx(0.040));
    CHECK(v[3] == doctest::Approx(-0.040));
    CHECK(v[4] == doctest::Approx(0.040));
    // cursor and h1 swapped give other levels
    CHECK(dfe_levels(b, 0.100, 0.060)[2] == doctest::Approx(-0.040));
}

TEST_CASE("dfe levels: no bits or a bit that is not 0 or 1 is an error") {
    CHECK_THROWS_AS(dfe_levels({}, 0.06, 0.1), std::invalid_argument);
    CHECK_THROWS_AS(dfe_levels({1, 2, 0}, 0.06, 0.1), std::invalid_argument);
}

TEST_CASE("dfe pattern: the deck's two series sources make the levels, swapped ones do not") {
    const auto bits = prbs7(40);
    const auto a = nrz_pwl(bits, ui, t_first, 120e-12, 0, 0.12);
    const auto b = nrz_pwl(bits, ui, t_first + ui, 120e-12, 0, 0.20);
    std::vector<double> t, v, w;
    for (double x = 0; x <= 21e-9; x += 10e-12) {
        t.push_back(x);
        v.push_back(pwl_value(a.p, x) + pwl_value(b.p, x) - pwl_value(a.n, x) - pwl_value(b.n, x));
        w.push_back(pwl_value(b.p, x) - pwl_value(b.n, x) + (pwl_value(a.p, x) - pwl_value(a.n, x)) / 0.6);
    }
    CHECK(pattern_deviation(t, v, dfe_levels(bits, 0.06, 0.10), t_first, ui) < 1e-6);
    CHECK(pattern_deviation(t, w, dfe_levels(bits, 0.06, 0.10), t_first, ui) > 0.03);
    CHECK_THROWS_AS(pattern_deviation(t, v, dfe_levels(bits, 0.06, 0.10), 30e-9, ui), InputError);
}

TEST_CASE("dfe count: each phase's errors at its own bits, read after the edge") {
    const auto sent = prbs7(24);
    auto decided = sent;
    decided[6] ^= 1;   // even bits: phase 0
    decided[12] ^= 1;
    decided[18] ^= 1;
    decided[9] ^= 1;   // odd bit: phase 180 only
    const double t_end = t_first + 25 * ui;
    const auto p0 = phase_wave(decided, 0, t_end);
    const auto p1 = phase_wave(decided, 1, t_end);
    const auto c0 = count_decisions(p0.t, p0.ck, p0.d, vdd / 2, sent, t_first, ui, 400e-12, 0);
    const auto c1 = count_decisions(p1.t, p1.ck, p1.d, vdd / 2, sent, t_first, ui, 400e-12, 0);
    CHECK(c0.errors == 3);
    CHECK(c1.errors == 1);
    CHECK(c0.bits == 12);
    CHECK(c1.bits == 12);
    // read before the decision: every bit reads the previous decision of its phase
    const auto early = count_decisions(p0.t, p0.ck, p0.d, vdd / 2, sent, t_first, ui, 200e-12, 0);
    CHECK(early.errors != c0.errors);
    // edges before t_from are not counted
    const auto late = count_decisions(p0.t, p0.ck, p0.d, vdd / 2, sent, t_first, ui, 400e-12,
                                      t_first + 8 * ui);
    CHECK(late.bits == 8);
    CHECK(late.errors == 2);
}

TEST_CASE("dfe count: a clock off the bit centres, an edge past the bits sent, no edge, bad vectors") {
    const auto sent = prbs7(24);
    const double t_end = t_first + 24 * ui;
    const auto p0 = phase_wave(sent, 0, t_end);
    // the clock 0.3 UI off the bit centres: as if the bits' timing were wrong
    CHECK_THROWS_AS(count_decisions(p0.t, p0.ck, p0.d, vdd / 2, sent, t_first - 0.2 * ui, ui,
                                    400e-12, 0),
                    InputError);
    const std::vector<int> short_sent(sent.begin(), sent.begin() + 10);
    CHECK_THROWS_AS(count_decisions(p0.t, p0.ck, p0.d, vdd / 2, short_sent, t_first, ui, 400e-12, 0),
                    InputError);
    CHECK_THROWS_AS(count_decisions(p0.t, p0.ck, p0.d, vdd / 2, sent, t_first, ui, 400e-12, 1e-6),
                    InputError);
    std::vector<double> flat(p0.t.size(), 0.0);
    CHECK_THROWS_AS(count_decisions(p0.t, flat, p0.d, vdd / 2, sent, t_first, ui, 400e-12, 0),
                    InputError);
    std::vector<double> shorter(p0.d.begin(), p0.d.end() - 1);
    CHECK_THROWS_AS(count_decisions(p0.t, p0.ck, shorter, vdd / 2, sent, t_first, ui, 400e-12, 0),
                    InputError);
    CHECK_THROWS_AS(count_decisions(p0.t, p0.ck, p0.d, vdd / 2, sent, t_first, 0, 400e-12, 0),
                    InputError);
}
