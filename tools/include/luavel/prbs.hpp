// PRBS7 as the bench transmitter sends it: the polynomial x^7 + x^6 + 1 in a Fibonacci shift
// register. Each step the new bit is s[6] xor s[5] (s[6] the bit shifted in seven steps ago),
// it is shifted in at s[0] and it is also the bit sent, so b[n] = b[n-7] xor b[n-6].
// From the seed 0x7F the sequence starts 0000001 000001 1 and repeats every 127 bits.
#pragma once

#include <cstddef>
#include <vector>

namespace luavel {

// n bits of PRBS7 from a 7-bit seed; a seed of zero (the locked state) or wider than 7 bits throws
// std::invalid_argument.
std::vector<int> prbs7(std::size_t n, unsigned seed = 0x7F);

}  // namespace luavel
