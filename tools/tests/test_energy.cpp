#include <doctest/doctest.h>

#include <stdexcept>

#include "luavel/energy.hpp"

using namespace luavel;

TEST_CASE("energy: a supply delivering 1 mA at 1.8 V draws 1.8 mW (ngspice's current is negative)") {
    std::vector<double> t = {0, 1e-9, 3e-9, 4e-9};
    std::vector<double> i = {-1e-3, -1e-3, -1e-3, -1e-3};
    CHECK(supply_power(t, i, 1.8, 0.5e-9, 3.5e-9) == doctest::Approx(1.8e-3));
    // a sign slip would give -1.8 mW
    std::vector<double> ipos = {1e-3, 1e-3, 1e-3, 1e-3};
    CHECK(supply_power(t, ipos, 1.8, 0, 4e-9) == doctest::Approx(-1.8e-3));
}

TEST_CASE("energy: the average weighs uneven time steps and cuts the window inside a step") {
    // a ramp 0 -> 4 mA over 0..4 ns sampled at uneven points: the mean over [1, 3] ns is 2 mA
    std::vector<double> t = {0, 0.5e-9, 2.9e-9, 4e-9};
    std::vector<double> y = {0, 0.5e-3, 2.9e-3, 4e-3};
    CHECK(time_average(t, y, 1e-9, 3e-9) == doctest::Approx(2e-3));
    // a pulse of 10 mA for 1 ns in a 4 ns window averages 2.5 mA (not the mean of the points)
    std::vector<double> tp = {0, 1e-9, 1.001e-9, 1.999e-9, 2e-9, 2.1e-9, 4e-9};
    std::vector<double> yp = {0, 0, 10e-3, 10e-3, 0, 0, 0};
    CHECK(time_average(tp, yp, 0, 4e-9) == doctest::Approx(2.5e-3).epsilon(2e-3));
}

TEST_CASE("energy: pJ per bit is watts over the bit rate") {
    CHECK(energy_per_bit(13e-3, 2e9) == doctest::Approx(6.5e-12));
    CHECK_THROWS_AS(energy_per_bit(1e-3, 0), std::invalid_argument);
}

TEST_CASE("energy: garbled input fails") {
    std::vector<double> t = {0, 1e-9, 2e-9};
    std::vector<double> y = {1, 1, 1};
    CHECK_THROWS_AS(time_average(t, {1, 1}, 0, 1e-9), std::invalid_argument);
    CHECK_THROWS_AS(time_average(t, y, 1e-9, 1e-9), std::invalid_argument);
    CHECK_THROWS_AS(time_average(t, y, 0, 3e-9), std::invalid_argument);
    CHECK_THROWS_AS(time_average({0, 1e-9, 1e-9}, y, 0, 1e-9), std::invalid_argument);
    CHECK_THROWS_AS(time_average({0}, {1}, 0, 1e-9), std::invalid_argument);
}
