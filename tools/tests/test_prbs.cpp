#include <doctest/doctest.h>

#include <algorithm>
#include <stdexcept>

#include "luavel/prbs.hpp"

using luavel::prbs7;

TEST_CASE("prbs7: known first bits from seed 0x7F") {
    // Worked by hand: six zeros shift in, then s[6] xor s[5] = 1 xor 0 gives the first 1, and so on.
    const int want[] = {0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1};
    auto b = prbs7(14);
    for (int i = 0; i < 14; ++i) CHECK(b[i] == want[i]);
}

TEST_CASE("prbs7: recurrence x^7 + x^6 + 1, period 127, 64 ones a period") {
    auto b = prbs7(3 * 127, 0x35);
    for (std::size_t n = 7; n < b.size(); ++n) REQUIRE(b[n] == (b[n - 7] ^ b[n - 6]));
    for (std::size_t n = 0; n + 127 < b.size(); ++n) REQUIRE(b[n] == b[n + 127]);
    // 127 is prime, so the period is 127 unless the sequence were constant.
    int ones = 0;
    for (int i = 0; i < 127; ++i) ones += b[i];
    CHECK(ones == 64);
    // longest run of ones is 7, of zeros 6 (a maximal-length sequence of degree 7)
    int run = 0, max1 = 0, max0 = 0;
    for (int i = 0; i < 2 * 127; ++i) {
        run = (i > 0 && b[i] == b[i - 1]) ? run + 1 : 1;
        if (b[i]) max1 = std::max(max1, run); else max0 = std::max(max0, run);
    }
    CHECK(max1 == 7);
    CHECK(max0 == 6);
}

TEST_CASE("prbs7: a zero or too wide seed fails") {
    CHECK_THROWS_AS(prbs7(10, 0), std::invalid_argument);
    CHECK_THROWS_AS(prbs7(10, 0x80), std::invalid_argument);
}
