#include <doctest/doctest.h>

#include "luavel/waveform.hpp"

using namespace luavel;

TEST_CASE("waveform: crossings carry their direction and interpolated time") {
    // 0 -> 1 V over 1 ns, back to 0 at 2 ns: rising at 0.25 ns, falling at 1.75 ns through 0.25 V
    const std::vector<double> t{0, 1e-9, 2e-9}, v{0, 1, 0};
    const auto c = crossings(t, v, 0.25);
    REQUIRE(c.size() == 2);
    CHECK(c[0].rising);
    CHECK(c[0].t == doctest::Approx(0.25e-9));
    CHECK_FALSE(c[1].rising);
    CHECK(c[1].t == doctest::Approx(1.75e-9));
    CHECK(crossings(t, v, 0.25, Edge::Rise) == std::vector<double>{c[0].t});
    CHECK(crossings(t, v, 0.25, Edge::Fall) == std::vector<double>{c[1].t});
}

TEST_CASE("waveform: a sample exactly on the level counts as above it") {
    // rises onto the level and on: one rising crossing, at the sample on the level
    const auto up = crossings({0, 1, 2}, {0, 0.5, 1}, 0.5);
    REQUIRE(up.size() == 1);
    CHECK(up[0].rising);
    CHECK(up[0].t == doctest::Approx(1));
    // touches the level from below and goes back: it reached the level, so up then down
    CHECK(crossings({0, 1, 2}, {0, 0.5, 0}, 0.5).size() == 2);
    // falls onto the level and stays: still above, no crossing
    CHECK(crossings({0, 1, 2}, {1, 0.5, 0.5}, 0.5).empty());
}

TEST_CASE("waveform: value_at interpolates between unequal steps and refuses outside") {
    const std::vector<double> t{0, 1, 4}, v{0, 2, -4};
    CHECK(value_at(t, v, 0.5) == doctest::Approx(1));
    CHECK(value_at(t, v, 2) == doctest::Approx(0));   // a third of the way from 2 to -4
    CHECK(value_at(t, v, 4) == doctest::Approx(-4));
    CHECK_THROWS_AS(value_at(t, v, 4.5), InputError);
    CHECK_THROWS_AS(value_at(t, v, -0.1), InputError);
}

TEST_CASE("waveform: garbled shapes fail") {
    CHECK_THROWS_AS(check_waveform({0, 1}, {0}), InputError);
    CHECK_THROWS_AS(check_waveform({0}, {0}), InputError);
    CHECK_THROWS_AS(check_waveform({0, 1, 1}, {0, 1, 2}), InputError);
    CHECK_THROWS_AS(crossings({1, 0}, {0, 1}, 0.5), InputError);
}
