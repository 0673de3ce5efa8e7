#include <doctest/doctest.h>

#include <stdexcept>

#include "luavel/pwl.hpp"

using luavel::nrz_pwl;
using luavel::pwl_value;

namespace {
double diff(const luavel::NrzPwl& w, double t) { return pwl_value(w.p, t) - pwl_value(w.n, t); }
double cmv(const luavel::NrzPwl& w, double t) { return (pwl_value(w.p, t) + pwl_value(w.n, t)) / 2; }
}  // namespace

TEST_CASE("pwl: first value is the common mode at 0 mVd, held until the first ramp") {
    auto w = nrz_pwl({1, 0}, 500e-12, 2e-9, 80e-12, 0.9, 1.6);
    CHECK(w.p.front().t == 0.0);
    CHECK(w.p.front().v == doctest::Approx(0.9));
    CHECK(w.n.front().v == doctest::Approx(0.9));
    CHECK(diff(w, 1.0e-9) == doctest::Approx(0.0));
    CHECK(diff(w, 2e-9 - 40e-12) == doctest::Approx(0.0));
}

TEST_CASE("pwl: levels are +-vdiff_pp/2, a 1 drives p above n, common mode kept") {
    // 1.6 Vppd open circuit: +0.8 V for a 1, -0.8 V for a 0 (a factor-2 error would give 0.4 or 1.6)
    auto w = nrz_pwl({1, 0, 0, 1}, 500e-12, 1e-9, 80e-12, 0.0, 1.6);
    CHECK(diff(w, 1.25e-9) == doctest::Approx(0.8));
    CHECK(diff(w, 1.75e-9) == doctest::Approx(-0.8));
    CHECK(diff(w, 2.25e-9) == doctest::Approx(-0.8));
    CHECK(diff(w, 2.75e-9) == doctest::Approx(0.8));
    CHECK(pwl_value(w.p, 1.25e-9) == doctest::Approx(0.4));
    CHECK(cmv(w, 1.77e-9) == doctest::Approx(0.0).epsilon(1e-12));
}

TEST_CASE("pwl: edges are exact ramps centred on the boundaries") {
    auto w = nrz_pwl({1, 0}, 500e-12, 1e-9, 80e-12, 0.0, 1.6);
    // first bit ramps from 0 to +0.8 over [960, 1040] ps; the 1->0 edge over [1460, 1540] ps
    CHECK(diff(w, 0.960e-9) == doctest::Approx(0.0));
    CHECK(diff(w, 1.000e-9) == doctest::Approx(0.4));
    CHECK(diff(w, 1.040e-9) == doctest::Approx(0.8));
    CHECK(diff(w, 1.460e-9) == doctest::Approx(0.8));
    CHECK(diff(w, 1.480e-9) == doctest::Approx(0.4));  // a quarter down: 0.8 - 1.6/4
    CHECK(diff(w, 1.500e-9) == doctest::Approx(0.0));
    CHECK(diff(w, 1.540e-9) == doctest::Approx(-0.8));
    // a falling edge is falling: mid-ramp slope sign
    CHECK(diff(w, 1.49e-9) > diff(w, 1.51e-9));
    // no points for a run of equal bits: 1,1,1 has one ramp only
    auto r = nrz_pwl({1, 1, 1}, 500e-12, 1e-9, 80e-12, 0.0, 1.6);
    CHECK(r.p.size() == 3);
}

TEST_CASE("pwl: the source line holds the points in ps") {
    auto w = nrz_pwl({0}, 500e-12, 1e-9, 80e-12, 0.0, 1.6);
    auto s = luavel::pwl_source("Vtxp", "txp_o", "0", w.p);
    CHECK(s.find("Vtxp txp_o 0 PWL(") == 0);
    CHECK(s.find("960.000p 0.000000") != std::string::npos);
    CHECK(s.find("1040.000p -0.400000") != std::string::npos);
}

TEST_CASE("pwl: bad arguments fail") {
    CHECK_THROWS_AS(nrz_pwl({}, 500e-12, 1e-9, 80e-12, 0, 1.6), std::invalid_argument);
    CHECK_THROWS_AS(nrz_pwl({1, 2}, 500e-12, 1e-9, 80e-12, 0, 1.6), std::invalid_argument);
    CHECK_THROWS_AS(nrz_pwl({1}, 500e-12, 1e-9, 600e-12, 0, 1.6), std::invalid_argument);
    CHECK_THROWS_AS(nrz_pwl({1}, 500e-12, 10e-12, 80e-12, 0, 1.6), std::invalid_argument);
    CHECK_THROWS_AS(pwl_value({}, 0), std::invalid_argument);
}
