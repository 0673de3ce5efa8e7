#include <doctest/doctest.h>

#include "luavel/prbs.hpp"
#include "luavel/words.hpp"

using namespace luavel;

namespace {
// Pack bits (in time order) into words of `width`, in the given order.
std::vector<Word> pack(const std::vector<int>& bits, std::size_t from, std::size_t nwords, int width,
                       BitOrder order) {
    std::vector<Word> out;
    for (std::size_t w = 0; w < nwords; ++w) {
        Word wd;
        for (int k = 0; k < width; ++k) {
            const int b = order == BitOrder::lsb_first ? k : width - 1 - k;
            if (bits[from + w * width + k]) wd.value |= 1u << b;
        }
        out.push_back(wd);
    }
    return out;
}
}  // namespace

TEST_CASE("words: rising edges are interpolated at the threshold, falling ones ignored") {
    std::vector<double> t = {0, 1, 2, 3, 4};
    std::vector<double> v = {0, 1.8, 1.8, 0, 1.8};
    auto e = rising_edges(t, v, 0.9, 0);
    REQUIRE(e.size() == 2);
    CHECK(e[0] == doctest::Approx(0.5));
    CHECK(e[1] == doctest::Approx(3.5));
    CHECK(rising_edges(t, v, 0.9, 1.0).size() == 1);
    CHECK(value_at(t, v, 2.75) == doctest::Approx(0.45));
    CHECK_THROWS_AS(value_at(t, v, 5), InputError);
    CHECK_THROWS_AS(rising_edges({0, 1, 1}, {0, 1, 2}, 0.5, 0), InputError);
}

TEST_CASE("words: capture reads each bit at the clock's rising edge, MSB column first") {
    // ck rises through 0.9 V at 1.5 ns; b1 is high, b0 low there; b1 falls later (after the edge).
    auto tab = parse_wrdata(
        "time v(ck) v(b1) v(b0)\n"
        "0 0 1.8 0\n"
        "1e-9 0 1.8 0\n"
        "2e-9 1.8 1.8 0\n"
        "3e-9 1.8 0 1.8\n");
    auto w = capture_words(tab, "v(ck)", {"v(b1)", "v(b0)"}, 1.8, 0);
    REQUIRE(w.size() == 1);
    CHECK(w[0].value == 2u);
    CHECK(w[0].xmask == 0u);
    CHECK(w[0].t == doctest::Approx(1.5e-9));
    // a bit at mid-rail at the edge is unknown
    auto mid = parse_wrdata("time v(ck) v(b)\n0 0 0\n1e-9 1.8 1.8\n");
    auto m = capture_words(mid, "v(ck)", {"v(b)"}, 1.8, 0);
    CHECK(m[0].xmask == 1u);
    CHECK_THROWS_AS(capture_words(tab, "v(nock)", {"v(b1)"}, 1.8, 0), InputError);
    CHECK_THROWS_AS(capture_words(tab, "v(b1)", {"v(b0)"}, 1.8, 0), InputError);  // never rises
}

TEST_CASE("words: hex lines round trip, x marks an unknown nibble, garbage fails") {
    std::vector<Word> w(2);
    w[0].value = 0xA5;
    w[1].value = 0x0F;
    w[1].xmask = 0x10;
    const auto s = hex_words(w, 8);
    CHECK(s == "a5\nxf\n");
    auto r = parse_hex_words("a5\nxF\n", 8);
    CHECK(r[0].value == 0xA5u);
    CHECK(r[1].xmask == 0xF0u);
    CHECK(r[1].value == 0x0Fu);
    CHECK_THROWS_AS(parse_hex_words("", 8), InputError);
    CHECK_THROWS_AS(parse_hex_words("a5\ng1\n", 8), InputError);
    CHECK_THROWS_AS(parse_hex_words("a5f\n", 8), InputError);
    CHECK_THROWS_AS(parse_hex_words("a5 11\n", 8), InputError);
    CHECK_THROWS_AS(parse_hex_words("1f\n", 4), InputError);
}

TEST_CASE("words: the compare finds a known offset and counts a flipped bit") {
    auto sent = prbs7(400);
    auto words = pack(sent, 37, 18, 16, BitOrder::lsb_first);  // received bit j = sent bit j + 37
    auto a = align_compare(serialize(words, 16, BitOrder::lsb_first), sent, 40, 254);
    CHECK(a.offset == 37);
    CHECK(a.errors == 0);
    CHECK(a.compared == 18 * 16 - 3);  // the first 3 received bits are sent bits 37..39, settling
    CHECK(a.first_rx == 3);
    words[5].value ^= 1u << 9;
    auto b = align_compare(serialize(words, 16, BitOrder::lsb_first), sent, 40, 254);
    CHECK(b.offset == 37);
    CHECK(b.errors == 1);
    words[6].xmask = 1u << 2;  // an unknown bit is an error too
    CHECK(align_compare(serialize(words, 16, BitOrder::lsb_first), sent, 40, 254).errors == 2);
}

TEST_CASE("words: a swapped bit order is caught") {
    auto sent = prbs7(400);
    auto words = pack(sent, 20, 18, 16, BitOrder::msb_first);
    auto wrong = align_compare(serialize(words, 16, BitOrder::lsb_first), sent, 40, 254);
    CHECK(wrong.errors > 40);
    auto right = align_compare(serialize(words, 16, BitOrder::msb_first), sent, 40, 254);
    CHECK(right.errors == 0);
    CHECK(right.offset == 20);
}

TEST_CASE("words: too few bits to compare fails") {
    auto sent = prbs7(400);
    auto words = pack(sent, 50, 10, 16, BitOrder::lsb_first);  // 160 bits
    CHECK_THROWS_AS(align_compare(serialize(words, 16, BitOrder::lsb_first), sent, 40, 254),
                    InputError);
}
