// ==========================================================================================
// test_isi_fit.cpp        symbol response fitted to sampled data
// ==========================================================================================
#include <doctest/doctest.h>

#include <cmath>
#include <vector>

#include "luavel/isi_fit.hpp"
#include "luavel/prbs.hpp"

using luavel::InputError;
using luavel::isi_fit;

namespace {

// v[k] = c + sum_j h[j] (2 b[k - j] - 1) for j = -1 .. 2, plus a known disturbance
std::vector<double> sampled(const std::vector<int>& b, double hm1, double h0, double h1, double h2, double c,
                            double wobble = 0) {
    std::vector<double> v(b.size(), 0.0);
    auto s = [&](long k) { return k < 0 || k >= long(b.size()) ? 0.0 : 2.0 * b[std::size_t(k)] - 1.0; };
    for (long k = 0; k < long(b.size()); ++k)
        v[std::size_t(k)] = c + hm1 * s(k + 1) + h0 * s(k) + h1 * s(k - 1) + h2 * s(k - 2) +
                            wobble * ((k % 2) ? 1.0 : -1.0);
    return v;
}

}  // namespace

TEST_CASE("isi fit: PRBS7 samples of known taps give the taps, the constant and no residual") {
    const auto b = luavel::prbs7(300);
    const auto v = sampled(b, 0.021, 0.245, 0.083, -0.017, 0.004);
    const auto f = isi_fit(v, b, 1, 2);
    CHECK(f.samples == 297);
    CHECK(f.cursor() == doctest::Approx(0.245).epsilon(1e-9));
    CHECK(f.tap(-1) == doctest::Approx(0.021).epsilon(1e-9));
    CHECK(f.tap(1) == doctest::Approx(0.083).epsilon(1e-9));
    CHECK(f.tap(2) == doctest::Approx(-0.017).epsilon(1e-9));
    CHECK(f.c == doctest::Approx(0.004).epsilon(1e-9));
    CHECK(f.rms < 1e-12);
    CHECK_THROWS_AS(f.tap(3), InputError);
    CHECK_THROWS_AS(f.tap(-2), InputError);
}

TEST_CASE("isi fit: a lone post-cursor stays on its own tap, with its sign") {
    const auto b = luavel::prbs7(254, 0x35);
    const auto v = sampled(b, 0, 0, -0.05, 0, 0);
    const auto f = isi_fit(v, b, 2, 3);
    CHECK(f.tap(1) == doctest::Approx(-0.05).epsilon(1e-9));
    for (int j : {-2, -1, 0, 2, 3}) CHECK(std::fabs(f.tap(j)) < 1e-12);
    CHECK(std::fabs(f.c) < 1e-12);
}

TEST_CASE("isi fit: taps that the data lack come out zero, and a disturbance shows as the residual") {
    const auto b = luavel::prbs7(381);
    const auto v = sampled(b, 0.0, 0.3, 0.1, 0.0, -0.01, 0.002);
    const auto f = isi_fit(v, b, 1, 4);
    CHECK(f.cursor() == doctest::Approx(0.3).epsilon(1e-3));
    CHECK(f.tap(1) == doctest::Approx(0.1).epsilon(1e-2));
    CHECK(std::fabs(f.tap(3)) < 2e-4);
    CHECK(f.c == doctest::Approx(-0.01).epsilon(2e-2));
    // the +-2 mV alternation is nearly orthogonal to PRBS7, so almost all of it is left over
    CHECK(f.rms == doctest::Approx(0.002).epsilon(0.05));
}

TEST_CASE("isi fit: sizes that differ, a bit not 0 or 1, a value not finite, negative spans fail") {
    const auto b = luavel::prbs7(200);
    auto v = sampled(b, 0, 0.2, 0.05, 0, 0);
    CHECK_THROWS_AS(isi_fit(std::vector<double>(v.begin(), v.end() - 1), b, 1, 2), InputError);
    auto bad = b;
    bad[50] = 2;
    CHECK_THROWS_AS(isi_fit(v, bad, 1, 2), InputError);
    bad[50] = -1;
    CHECK_THROWS_AS(isi_fit(v, bad, 1, 2), InputError);
    auto nan = v;
    nan[10] = NAN;
    CHECK_THROWS_AS(isi_fit(nan, b, 1, 2), InputError);
    CHECK_THROWS_AS(isi_fit(v, b, -1, 2), InputError);
    CHECK_THROWS_AS(isi_fit(v, b, 1, -2), InputError);
}

TEST_CASE("isi fit: too few samples and bits that cannot separate the taps fail") {
    const auto b = luavel::prbs7(8);
    const auto v = sampled(b, 0, 0.2, 0.05, 0, 0);
    CHECK_THROWS_AS(isi_fit(v, b, 1, 2), InputError);   // 5 rows for 5 unknowns
    CHECK_NOTHROW(isi_fit(v, b, 0, 1));                  // 7 rows for 3 unknowns
    CHECK_THROWS_AS(isi_fit({}, {}, 0, 0), InputError);

    // all ones: every tap looks like the constant
    const std::vector<int> ones(100, 1);
    CHECK_THROWS_AS(isi_fit(std::vector<double>(100, 0.3), ones, 0, 1), InputError);
    // 1010...: taps 0 and 2 are the same column
    std::vector<int> alt;
    for (int k = 0; k < 100; ++k) alt.push_back(k % 2);
    CHECK_THROWS_AS(isi_fit(std::vector<double>(100, 0.1), alt, 0, 2), InputError);
    CHECK_NOTHROW(isi_fit(std::vector<double>(100, 0.1), alt, 0, 0));
}
