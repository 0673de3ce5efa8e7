// Word capture from a transient and the in-order compare with the bits sent.
//
// Capture: at each rising crossing of the clock through vdd/2 (time by linear interpolation),
// each bit column is read by linear interpolation; above 0.7 vdd it is 1, below 0.3 vdd it is 0,
// between the two it is unknown (a bit that had not settled), and an unknown bit is an error in
// the compare. Words go to and from the gearbox bench as hex lines, 'x' for a nibble holding an
// unknown bit (as Icarus writes it).
//
// Compare: the words are laid out as one bit stream in a stated order (lsb_first: bit 0 of a word
// is the earliest in time, then bit 1, ...). Received bit j stands for sent bit j + offset; the
// offset with the lowest error ratio wins (then the most bits compared, then the smallest offset).
#pragma once

#include <cstddef>
#include <cstdint>
#include <string>
#include <vector>

#include "luavel/waveform.hpp"  // crossings, value_at
#include "luavel/wrdata.hpp"

namespace luavel {

// Rising crossings of v through vth at or after t_from. Throws InputError if t and v differ in
// length, time does not increase, or there are fewer than two points.
std::vector<double> rising_edges(const std::vector<double>& t, const std::vector<double>& v,
                                 double vth, double t_from);

struct Word {
    std::uint32_t value = 0;
    std::uint32_t xmask = 0;  // 1 where the bit is unknown
    double t = 0;             // capture time (0 for words read from a file)
};

// Words of bits_msb_first.size() bits (at most 32) sampled at the rising edges of `clock` at or
// after t_from. Throws InputError for a missing column or no clock edge.
std::vector<Word> capture_words(const Table& tab, const std::string& clock,
                                const std::vector<std::string>& bits_msb_first, double vdd,
                                double t_from);

std::string hex_words(const std::vector<Word>& words, int width);
// Throws InputError naming the line for a character that is not hex, x or z, a line of the wrong
// number of digits, or a text with no word.
std::vector<Word> parse_hex_words(const std::string& text, int width,
                                  const std::string& origin = "<text>");

enum class BitOrder { lsb_first, msb_first };
const char* order_name(BitOrder o);

struct BitStream {
    std::vector<int> bit;
    std::vector<bool> known;
};
BitStream serialize(const std::vector<Word>& words, int width, BitOrder order);

struct Alignment {
    long offset = 0;           // received bit j is sent bit j + offset
    std::size_t compared = 0;  // received bits that map on sent[first_sent ..]
    std::size_t errors = 0;    // wrong or unknown among them
    std::size_t first_rx = 0;  // first received bit compared
};

// Throws InputError when no offset maps at least min_compared received bits on sent[first_sent ..].
Alignment align_compare(const BitStream& rx, const std::vector<int>& sent, std::size_t first_sent,
                        std::size_t min_compared);

}  // namespace luavel
