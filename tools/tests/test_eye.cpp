#include <doctest/doctest.h>

#include <cmath>
#include <stdexcept>

#include "luavel/eye.hpp"
#include "luavel/prbs.hpp"

using namespace luavel;

TEST_CASE("eye: height is the worst one less the worst zero, each over its selected threshold") {
    // bits 1 1 0 0 1; with h1 = 20 mV: after a 1 the threshold is +20 mV, after a 0 it is -20 mV.
    std::vector<int> b = {1, 1, 0, 0, 1};
    std::vector<double> v = {0.2, 0.15, -0.05, -0.12, 0.06};
    // k=1: 1 after 1: 0.15-0.02 = 0.13; k=2: 0 after 1: -0.05-0.02 = -0.07;
    // k=3: 0 after 0: -0.12+0.02 = -0.10; k=4: 1 after 0: 0.06+0.02 = 0.08
    auto r = eye_height(v, b, 0.02, -0.02);
    CHECK(r.min_one == doctest::Approx(0.08));
    CHECK(r.max_zero == doctest::Approx(-0.07));
    CHECK(r.height == doctest::Approx(0.15));
    CHECK(r.ones == 2);
    CHECK(r.zeros == 2);
    // thresholds swapped (a sign error in h1) give another answer
    CHECK(eye_height(v, b, -0.02, 0.02).height == doctest::Approx(0.15 - 0.08));
}

TEST_CASE("eye: the worst is picked whichever order the unequal values come in") {
    std::vector<int> b = {0, 1, 0, 1, 0};
    std::vector<double> v1 = {0, 0.10, -0.20, 0.05, -0.08};
    std::vector<double> v2 = {0, 0.05, -0.08, 0.10, -0.20};
    auto a = eye_height(v1, b, 0, 0);
    auto c = eye_height(v2, b, 0, 0);
    CHECK(a.min_one == doctest::Approx(0.05));
    CHECK(c.min_one == doctest::Approx(0.05));
    CHECK(a.max_zero == doctest::Approx(-0.08));
    CHECK(c.max_zero == doctest::Approx(-0.08));
    CHECK(a.height == doctest::Approx(0.13));
    CHECK(c.height == doctest::Approx(0.13));
}

TEST_CASE("eye: a closed eye is negative, not clipped") {
    std::vector<int> b = {0, 1, 0};
    auto r = eye_height({0, -0.01, 0.02}, b, 0, 0);
    CHECK(r.height == doctest::Approx(-0.03));
}

TEST_CASE("eye: samples are aligned to the bits sent") {
    auto sent = prbs7(300);
    // sample k carries sent bit k + 11, with h1 = 30 mV of post-cursor ISI cancelled by the thresholds
    std::vector<double> v;
    for (std::size_t k = 0; k + 11 < 300; ++k) {
        const std::size_t i = k + 11;
        v.push_back((sent[i] ? 0.1 : -0.1) + (sent[i - 1] ? 0.03 : -0.03));
    }
    auto a = align_samples(v, sent, 40, 0.03, -0.03, 200);
    CHECK(a.offset == 11);
    CHECK(a.disagree == 0);
    CHECK(a.count == v.size() - 29);
}

TEST_CASE("eye: garbled input fails") {
    CHECK_THROWS_AS(eye_height({0.1, 0.2}, {1}, 0, 0), std::invalid_argument);
    CHECK_THROWS_AS(eye_height({0.1, 0.2, 0.3}, {1, 1, 1}, 0, 0), std::invalid_argument);
    CHECK_THROWS_AS(eye_height({0.1, 0.2}, {1, 2}, 0, 0), std::invalid_argument);
    CHECK_THROWS_AS(eye_height({0.1, std::nan(""), -0.1}, {1, 1, 0}, 0, 0), std::invalid_argument);
    CHECK_THROWS_AS(align_samples({0.1, -0.1}, prbs7(50), 40, 0, 0, 254), std::invalid_argument);
}

TEST_CASE("eye: instants of both phases are merged in time") {
    auto m = merge_instants({1.0, 3.0}, {2.0, 0.5});
    REQUIRE(m.size() == 4);
    CHECK(m[0] == 0.5);
    CHECK(m[3] == 3.0);
}
