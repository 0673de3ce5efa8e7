#include <doctest/doctest.h>

#include <cmath>
#include <complex>
#include <vector>

#include "luavel/rl.hpp"
#include "luavel/wrdata.hpp"

using luavel::InputError;
using cd = std::complex<double>;

TEST_CASE("rl: matched, half and double loads against 100 ohm") {
    CHECK(luavel::return_loss_db(cd(100, 0)) > 200);  // a perfect match: no finite RL
    // 50 ohm: gamma = -1/3, 200 ohm: +1/3; both 20 log10 3 = 9.542 dB
    CHECK(luavel::return_loss_db(cd(50, 0)) == doctest::Approx(9.5424).epsilon(1e-4));
    CHECK(luavel::return_loss_db(cd(200, 0)) == doctest::Approx(9.5424).epsilon(1e-4));
    // 25 ohm: gamma = -0.6, 4.437 dB (a factor of 2 in Z0 would give 9.54 here)
    CHECK(luavel::return_loss_db(cd(25, 0)) == doctest::Approx(4.437).epsilon(1e-3));
    CHECK(luavel::reflection_mag(cd(0, 100)) == doctest::Approx(1.0));  // pure reactance
}

TEST_CASE("rl: 100 ohm with a shunt capacitor, worst at the top of the band") {
    // Zd = 100 || C: gamma = -j w C Z0 / (2 + j w C Z0) with Z0 = 100, so
    // |gamma| = x / sqrt(4 + x^2), x = w C 100.
    const double c = 150e-15;  // 300 fF a side in series = 150 fF differential
    std::vector<double> f;
    std::vector<cd> z;
    for (double fr = 10e6; fr <= 2e9 + 1; fr += 10e6) {
        f.push_back(fr);
        const cd yc(0, 2 * M_PI * fr * c);
        z.push_back(1.0 / (1.0 / 100.0 + yc));
    }
    auto expect = [&](double fr) {
        const double x = 2 * M_PI * fr * c * 100;
        return -20 * std::log10(x / std::sqrt(4 + x * x));
    };
    const auto r = luavel::return_loss_band(f, z, 50e6, 1e9, 1e9);
    CHECK(r.min_db == doctest::Approx(expect(1e9)).epsilon(1e-6));
    CHECK(r.f_min_hz == doctest::Approx(1e9));
    CHECK(r.at_probe_db == doctest::Approx(expect(1e9)).epsilon(1e-6));
    // the band's low end gives the larger RL: the worst is not taken from outside the band
    CHECK(r.min_db < expect(50e6) - 20);
    // probe between points (995 MHz): linear |gamma| is close to the exact value
    const auto r2 = luavel::return_loss_band(f, z, 50e6, 1e9, 995e6);
    CHECK(r2.at_probe_db == doctest::Approx(expect(995e6)).epsilon(1e-3));
}

TEST_CASE("rl: the worst of unequal points, given in both orders of frequency position") {
    // a dip at 300 MHz (RL 9.54) and one at 700 MHz (RL 4.44): the worst is 700 MHz
    std::vector<double> f{50e6, 300e6, 700e6, 1e9};
    std::vector<cd> z{cd(100, 0), cd(50, 0), cd(25, 0), cd(100, 1)};
    auto r = luavel::return_loss_band(f, z, 50e6, 1e9, 1e9);
    CHECK(r.min_db == doctest::Approx(4.437).epsilon(1e-3));
    CHECK(r.f_min_hz == doctest::Approx(700e6));
    std::swap(z[1], z[2]);
    r = luavel::return_loss_band(f, z, 50e6, 1e9, 1e9);
    CHECK(r.min_db == doctest::Approx(4.437).epsilon(1e-3));
    CHECK(r.f_min_hz == doctest::Approx(300e6));
}

TEST_CASE("rl: missing, short or garbled input fails") {
    std::vector<double> f{50e6, 1e9};
    std::vector<cd> z{cd(100, 0), cd(90, 0)};
    CHECK_THROWS_AS(luavel::return_loss_band(f, {cd(1, 0)}, 50e6, 1e9, 1e9), InputError);
    CHECK_THROWS_AS(luavel::return_loss_band({1e9}, {cd(1, 0)}, 50e6, 1e9, 1e9), InputError);
    CHECK_THROWS_AS(luavel::return_loss_band(f, z, 10e6, 1e9, 1e9), InputError);   // band not covered
    CHECK_THROWS_AS(luavel::return_loss_band(f, z, 50e6, 2e9, 1e9), InputError);   // band not covered
    CHECK_THROWS_AS(luavel::return_loss_band(f, z, 50e6, 1e9, 3e9), InputError);   // probe outside
    CHECK_THROWS_AS(luavel::return_loss_band({1e9, 50e6}, z, 50e6, 1e9, 1e9), InputError);  // falling f
    CHECK_THROWS_AS(luavel::return_loss_band(f, {cd(100, 0), cd(NAN, 0)}, 50e6, 1e9, 1e9), InputError);
    CHECK_THROWS_AS(luavel::return_loss_db(cd(-100, 0)), InputError);
    // wrdata: no complex column zd, a garbled number, an empty file
    const auto t = luavel::parse_wrdata("frequency zd\n5e7 100\n1e9 100\n");
    CHECK_THROWS_AS(luavel::return_loss_table(t, "zd", 50e6, 1e9, 1e9), InputError);
    CHECK_THROWS_AS(luavel::parse_wrdata("frequency zd zd\n5e7 1x0 0\n"), InputError);
    CHECK_THROWS_AS(luavel::parse_wrdata(""), InputError);
    const auto ok = luavel::parse_wrdata("frequency zd zd\n5e7 50 0\n1e9 200 0\n");
    CHECK(luavel::return_loss_table(ok, "zd", 50e6, 1e9, 1e9).min_db == doctest::Approx(9.5424).epsilon(1e-4));
}
