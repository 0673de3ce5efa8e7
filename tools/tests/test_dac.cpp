#include <doctest/doctest.h>

#include <algorithm>
#include <cmath>
#include <limits>
#include <random>
#include <vector>

#include "luavel/dac.hpp"

using luavel::analyse_transfer;
using luavel::DacError;
using luavel::DacPoint;
using luavel::settle_band;

namespace {
// An ideal signed 9-bit DAC: v = code * lsb + offset, codes -256 .. +255.
std::vector<DacPoint> ramp(double lsb, double offset = 0) {
    std::vector<DacPoint> p;
    for (int c = -256; c <= 255; ++c) p.push_back({c, c * lsb + offset});
    return p;
}
}  // namespace

TEST_CASE("dac: an ideal ramp gives its LSB, ends, zero DNL and INL, monotonic") {
    const auto r = analyse_transfer(ramp(2.5e-3, 0.1e-3));
    CHECK(r.lsb == doctest::Approx(2.5e-3).epsilon(1e-9));
    CHECK(r.v_top == doctest::Approx(255 * 2.5e-3 + 0.1e-3));
    CHECK(r.v_bottom == doctest::Approx(-256 * 2.5e-3 + 0.1e-3));
    CHECK(r.code_top == 255);
    CHECK(r.code_bottom == -256);
    CHECK(r.dnl_max < 1e-9);
    CHECK(r.inl_max < 1e-9);
    CHECK(r.monotonic);
}

TEST_CASE("dac: a factor-2 LSB error and a swapped sign are seen") {
    const auto r2 = analyse_transfer(ramp(5e-3));
    CHECK(r2.lsb == doctest::Approx(5e-3));
    CHECK(r2.v_top == doctest::Approx(1.275));  // not 637.5 mV
    const auto rs = analyse_transfer(ramp(-2.5e-3));
    CHECK(rs.lsb == doctest::Approx(-2.5e-3));  // the sign is kept, not folded
    CHECK_FALSE(rs.monotonic);                  // falling with the code is not monotonic here
    CHECK(rs.v_top == doctest::Approx(-255 * 2.5e-3));
}

TEST_CASE("dac: one step's DNL is found and named by its code") {
    auto p = ramp(2.5e-3);
    // every code from +32 up sits 1.25 mV high: the step into +32 is 1.5 LSB
    for (auto& q : p)
        if (q.code >= 32) q.vdiff += 1.25e-3;
    const auto r = analyse_transfer(p);
    CHECK(r.dnl_code == 32);
    // end-point LSB = (637.5 + 1.25 + 640) mV / 511
    const double lsb = (255 * 2.5e-3 + 1.25e-3 + 256 * 2.5e-3) / 511;
    CHECK(r.lsb == doctest::Approx(lsb));
    CHECK(r.dnl_max == doctest::Approx((2.5e-3 + 1.25e-3) / lsb - 1));
    CHECK(r.monotonic);
}

TEST_CASE("dac: a non-monotonic step is flagged whatever order the codes come in") {
    auto p = ramp(2.5e-3);
    for (auto& q : p)
        if (q.code >= 0) q.vdiff -= 3.0e-3;  // the step into 0 falls by 0.5 mV
    const auto up = analyse_transfer(p);
    CHECK_FALSE(up.monotonic);
    CHECK(up.dnl_code == 0);
    std::reverse(p.begin(), p.end());
    const auto down = analyse_transfer(p);
    CHECK_FALSE(down.monotonic);
    CHECK(down.dnl_code == 0);
    std::mt19937 g(7);
    std::shuffle(p.begin(), p.end(), g);
    const auto mixed = analyse_transfer(p);
    CHECK_FALSE(mixed.monotonic);
    CHECK(mixed.dnl_max == doctest::Approx(down.dnl_max));
    // and a flat step (zero) is not monotonic either
    auto f = ramp(2.5e-3);
    f[300].vdiff = f[299].vdiff;
    CHECK_FALSE(analyse_transfer(f).monotonic);
}

TEST_CASE("dac: a sparse set of codes gives the mean step per code") {
    std::vector<DacPoint> p = {{255, 0.6375}, {-1, -2.5e-3}, {0, 0}, {1, 2.5e-3}, {-256, -0.64}};
    const auto r = analyse_transfer(p);
    CHECK(r.lsb == doctest::Approx(2.5e-3));
    CHECK(r.dnl_max < 1e-9);
    CHECK(r.monotonic);
}

TEST_CASE("dac: garbled or missing transfer input fails") {
    CHECK_THROWS_AS(analyse_transfer({}), DacError);
    CHECK_THROWS_AS(analyse_transfer({{0, 0}, {1, 1e-3}}), DacError);
    CHECK_THROWS_AS(analyse_transfer({{0, 0}, {0, 1e-3}, {1, 2e-3}}), DacError);  // twice
    CHECK_THROWS_AS(
        analyse_transfer({{0, 0}, {1, std::numeric_limits<double>::quiet_NaN()}, {2, 2e-3}}),
        DacError);
    CHECK_THROWS_AS(analyse_transfer({{0, 1e-3}, {1, 0}, {2, 1e-3}}), DacError);  // ends equal
}

TEST_CASE("dac: settling to a band after a step, rising and falling") {
    // x = A (1 - exp(-(t - t0)/tau)) from t0; within tol of A after tau * ln(A / tol)
    const double A = 1.28, tau = 6e-9, tol = 1.25e-3, t0 = 10e-9, t_end = 110e-9;
    std::vector<double> t, up, down;
    for (int i = 0; i <= 1200; ++i) {
        const double ti = i * 0.1e-9;
        t.push_back(ti);
        const double y = ti < t0 ? 0 : A * (1 - std::exp(-(ti - t0) / tau));
        up.push_back(y);
        down.push_back(0.3 - y);
    }
    const double expect = tau * std::log(A / tol);  // 41.6 ns (held value differs by < 1e-9)
    CHECK(settle_band(t, up, t0, t_end, tol) == doctest::Approx(expect).epsilon(2e-3));
    CHECK(settle_band(t, down, t0, t_end, tol) == doctest::Approx(expect).epsilon(2e-3));
    // a wider band settles sooner, by tau ln 2 for twice the band
    CHECK(settle_band(t, up, t0, t_end, 2 * tol) ==
          doctest::Approx(expect - tau * std::log(2.0)).epsilon(2e-3));
    // never leaves the band: 0
    std::vector<double> flat(t.size(), 0.5);
    CHECK(settle_band(t, flat, t0, t_end, tol) == 0.0);
}

TEST_CASE("dac: settling that a hold cannot show, or bad input, fails") {
    std::vector<double> t, x;
    for (int i = 0; i <= 1000; ++i) {
        t.push_back(i * 0.1e-9);
        x.push_back(i * 0.1e-9 < 10e-9 ? 0 : 1.0 - std::exp(-(i * 0.1e-9 - 10e-9) / 30e-9));
    }
    // tau = 30 ns over a 90 ns hold: still moving by more than the band near its end
    CHECK_THROWS_AS(settle_band(t, x, 10e-9, 100e-9, 1e-3), DacError);
    CHECK_THROWS_AS(settle_band(t, x, 10e-9, 200e-9, 1e-3), DacError);  // past the data
    CHECK_THROWS_AS(settle_band(t, x, 50e-9, 40e-9, 1e-3), DacError);   // empty window
    CHECK_THROWS_AS(settle_band(t, x, 10e-9, 90e-9, 0.0), DacError);    // no band
    std::vector<double> shorter(x.begin(), x.end() - 1);
    CHECK_THROWS_AS(settle_band(t, shorter, 10e-9, 90e-9, 1e-3), DacError);
    std::vector<double> tb = t;
    tb[500] = tb[499];
    CHECK_THROWS_AS(settle_band(tb, x, 10e-9, 90e-9, 1e-3), DacError);
}
