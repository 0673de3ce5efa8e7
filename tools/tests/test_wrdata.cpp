#include <doctest/doctest.h>

#include "luavel/wrdata.hpp"

using luavel::InputError;
using luavel::parse_wrdata;

TEST_CASE("wrdata: real transient columns are read by name") {
    auto t = parse_wrdata(" time v(b) v(a)\n 0 1 2\n 1e-12 3 -4\n");
    CHECK(t.rows() == 2);
    CHECK(t.col("v(a)")[1] == doctest::Approx(-4));
    CHECK(t.col("v(b)")[0] == doctest::Approx(1));
    CHECK(t.col("time")[1] == doctest::Approx(1e-12));
}

TEST_CASE("wrdata: a complex ac vector is two columns, real then imaginary") {
    auto t = parse_wrdata("frequency v(b) v(b) v(a) v(a)\n1e6 0.5 -0.25 1 0\n");
    auto b = t.complex_col("v(b)");
    CHECK(b[0].real() == doctest::Approx(0.5));
    CHECK(b[0].imag() == doctest::Approx(-0.25));  // sign kept, not swapped with the real part
    CHECK_THROWS_AS(t.complex_col("frequency"), InputError);
}

TEST_CASE("wrdata: garbled or missing input fails") {
    CHECK_THROWS_AS(parse_wrdata(""), InputError);
    CHECK_THROWS_AS(parse_wrdata("time v(a)\n"), InputError);
    CHECK_THROWS_AS(parse_wrdata("time v(a)\n0 1 2\n"), InputError);
    CHECK_THROWS_AS(parse_wrdata("time v(a)\n0 1x\n"), InputError);
    CHECK_THROWS_AS(parse_wrdata("time v(a)\n0 nan\n"), InputError);
    CHECK_THROWS_AS(luavel::read_wrdata("/nonexistent/file.txt"), InputError);
    auto t = parse_wrdata("time v(a)\n0 1\n");
    CHECK_THROWS_AS(t.col("v(zz)"), InputError);
}

TEST_CASE("figure line is name = value") {
    CHECK(luavel::figure_line("tdec_ps", 312.5) == "tdec_ps = 312.5");
    CHECK(luavel::figure_line("rl_min_db", -3.25e-3) == "rl_min_db = -0.00325");
}
