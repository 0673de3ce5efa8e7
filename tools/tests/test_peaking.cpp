#include <doctest/doctest.h>

#include <cmath>
#include <complex>
#include <vector>

#include "luavel/peaking.hpp"
#include "luavel/wrdata.hpp"

using luavel::InputError;
using cd = std::complex<double>;

namespace {
// A one-zero two-pole CTLE: H = a (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)).
cd ctle(double f, double a, double fz, double fp1, double fp2) {
    const cd s(0, f);
    return a * (1.0 + s / fz) / ((1.0 + s / fp1) * (1.0 + s / fp2));
}
double db(cd x) { return 20 * std::log10(std::abs(x)); }
void sweep(std::vector<double>& f, std::vector<cd>& h, int per_decade, double a, double fz, double fp1,
           double fp2) {
    f.clear();
    h.clear();
    for (int i = 0; i <= 4 * per_decade; ++i) {
        const double fr = 1e6 * std::pow(10.0, double(i) / per_decade);
        f.push_back(fr);
        h.push_back(ctle(fr, a, fz, fp1, fp2));
    }
}
}  // namespace

TEST_CASE("peaking: one zero, two poles, 1 GHz on the grid") {
    std::vector<double> f;
    std::vector<cd> h;
    // zero 200 MHz, poles 800 MHz and 3 GHz, DC gain 0.8 (-1.94 dB)
    sweep(f, h, 50, 0.8, 200e6, 800e6, 3e9);
    const auto p = luavel::peaking(f, h, 1e9, 10e6);
    const double exact = db(ctle(1e9, 0.8, 200e6, 800e6, 3e9)) - db(cd(0.8, 0));
    // by hand: |1+j5| / (|1+j1.25| |1+j0.333|) = 5.099 / (1.6008 * 1.0541) = 3.0218, 9.606 dB
    CHECK(exact == doctest::Approx(9.606).epsilon(1e-3));
    CHECK(p.peak_db == doctest::Approx(exact).epsilon(1e-4));
    CHECK(p.dc_gain_db == doctest::Approx(-1.938).epsilon(1e-3));  // at 1 MHz, 0.001 dB off DC
    CHECK(p.max_db >= p.peak_db);
    CHECK(p.f_max_hz > 1e9);
    CHECK(p.f_max_hz < 3e9);
}

TEST_CASE("peaking: 1 GHz between grid points is interpolated in log f") {
    std::vector<double> f;
    std::vector<cd> h;
    sweep(f, h, 7, 1.0, 100e6, 400e6, 4e9);  // 7 a decade: 1 GHz is not on the grid
    const auto p = luavel::peaking(f, h, 1e9, 10e6);
    const double exact = db(ctle(1e9, 1.0, 100e6, 400e6, 4e9));
    CHECK(p.peak_db == doctest::Approx(exact).epsilon(0.01));
    CHECK(p.dc_gain_db == doctest::Approx(0.0).epsilon(1e-3));
    CHECK(luavel::gain_db_at(f, h, 1e6) == doctest::Approx(db(h.front())));
}

TEST_CASE("peaking: a flat response peaks 0 dB; a falling one peaks below 0") {
    std::vector<double> f;
    std::vector<cd> h;
    sweep(f, h, 20, 2.0, 1e15, 1e15, 1e15);
    CHECK(luavel::peaking(f, h, 1e9, 10e6).peak_db == doctest::Approx(0.0).epsilon(1e-6));
    sweep(f, h, 20, 2.0, 1e15, 1e9, 1e15);  // one pole at 1 GHz: -3.01 dB there
    CHECK(luavel::peaking(f, h, 1e9, 10e6).peak_db == doctest::Approx(-3.0103).epsilon(1e-3));
}

TEST_CASE("corner: a one-pole response falls 3 dB at its pole") {
    std::vector<double> f;
    std::vector<cd> h;
    sweep(f, h, 50, 350.0, 1e15, 2.5e9, 1e15);  // 350 ohm on a 2.5 GHz pole
    CHECK(luavel::corner_3db_hz(f, h) == doctest::Approx(2.5e9).epsilon(0.005));
    sweep(f, h, 50, 350.0, 1e15, 1.2e9, 4e9);  // two poles: the corner lies below the lower one
    const double c = luavel::corner_3db_hz(f, h);
    CHECK(c < 1.2e9);
    CHECK(c > 1.0e9);
    sweep(f, h, 50, 1.0, 1e15, 1e12, 1e15);  // the pole lies beyond the sweep: no corner
    CHECK_THROWS_AS(luavel::corner_3db_hz(f, h), InputError);
    CHECK_THROWS_AS(luavel::corner_3db_hz({1e6}, {cd(1, 0)}), InputError);
}

TEST_CASE("rising run: unequal values in both orders") {
    auto r = luavel::longest_rising_run({1, 2, 3, 4});
    CHECK(r.count == 4);
    CHECK(r.first == 0);
    CHECK(r.span_db == doctest::Approx(3));
    r = luavel::longest_rising_run({4, 3, 2, 1});  // falling: each run is one code
    CHECK(r.count == 1);
    CHECK(r.span_db == doctest::Approx(0));
    // a dip after code 1: the run is codes 2..5
    r = luavel::longest_rising_run({0, 2, 1, 3, 5, 6});
    CHECK(r.count == 4);
    CHECK(r.first == 2);
    CHECK(r.span_db == doctest::Approx(5));
    r = luavel::longest_rising_run({6, 5, 3, 1, 2, 0});
    CHECK(r.count == 2);
    CHECK(r.first == 3);
    CHECK(r.span_db == doctest::Approx(1));
    // equal lengths: the larger span wins, whichever comes first
    r = luavel::longest_rising_run({0, 5, 1, 2});
    CHECK(r.first == 0);
    CHECK(r.span_db == doctest::Approx(5));
    r = luavel::longest_rising_run({1, 2, 0, 5});
    CHECK(r.first == 2);
    CHECK(r.span_db == doctest::Approx(5));
    // equal neighbours break a run (each must peak more than the one before)
    r = luavel::longest_rising_run({1, 2, 2, 3});
    CHECK(r.count == 2);
}

TEST_CASE("peaking: missing, garbled or unusable input fails") {
    std::vector<double> f{1e6, 1e9, 2e9};
    std::vector<cd> h{cd(1, 0), cd(2, 0), cd(1, 0)};
    CHECK(luavel::peaking(f, h, 1e9, 10e6).peak_db == doctest::Approx(6.0206).epsilon(1e-4));
    CHECK_THROWS_AS(luavel::peaking(f, h, 5e9, 10e6), InputError);             // probe outside
    CHECK_THROWS_AS(luavel::peaking({20e6, 1e9, 2e9}, h, 1e9, 10e6), InputError);  // no DC point
    CHECK_THROWS_AS(luavel::peaking({1e6, 1e9}, h, 1e9, 10e6), InputError);      // sizes differ
    CHECK_THROWS_AS(luavel::peaking({1e6, 3e9, 2e9}, h, 1e9, 10e6), InputError);  // not rising
    CHECK_THROWS_AS(luavel::peaking(f, {cd(1, 0), cd(0, 0), cd(1, 0)}, 1e9, 10e6), InputError);
    CHECK_THROWS_AS(luavel::peaking(f, {cd(1, 0), cd(INFINITY, 0), cd(1, 0)}, 1e9, 10e6), InputError);
    CHECK_THROWS_AS(luavel::longest_rising_run({}), InputError);
    CHECK_THROWS_AS(luavel::longest_rising_run({1, NAN}), InputError);
    const auto t = luavel::parse_wrdata("frequency h\n1e6 1\n1e9 2\n");  // real, not complex
    CHECK_THROWS_AS(luavel::peaking_table(t, "h", 1e9, 10e6), InputError);
    CHECK_THROWS_AS(luavel::parse_wrdata("frequency h h\n1e6 1 0\n1e9 two 0\n"), InputError);
}
