#include "luavel/prbs.hpp"

#include <stdexcept>

namespace luavel {

std::vector<int> prbs7(std::size_t n, unsigned seed) {
    if (seed == 0 || seed > 0x7F)
        throw std::invalid_argument("prbs7: the seed must be a non-zero 7-bit value");
    unsigned s = seed;
    std::vector<int> out;
    out.reserve(n);
    for (std::size_t i = 0; i < n; ++i) {
        const unsigned nb = ((s >> 6) ^ (s >> 5)) & 1u;  // taps x^7 and x^6
        s = ((s << 1) | nb) & 0x7Fu;
        out.push_back(static_cast<int>(nb));
    }
    return out;
}

}  // namespace luavel
