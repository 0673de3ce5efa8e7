#include "luavel/words.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace luavel {

std::vector<double> rising_edges(const std::vector<double>& t, const std::vector<double>& v,
                                 double vth, double t_from) {
    std::vector<double> out;
    for (double tc : crossings(t, v, vth, Edge::Rise))
        if (tc >= t_from) out.push_back(tc);
    return out;
}

std::vector<Word> capture_words(const Table& tab, const std::string& clock,
                                const std::vector<std::string>& bits_msb_first, double vdd,
                                double t_from) {
    if (bits_msb_first.empty() || bits_msb_first.size() > 32)
        throw InputError("capture_words: 1 to 32 bit columns");
    const auto& t = tab.col("time");
    const auto edges = rising_edges(t, tab.col(clock), vdd / 2, t_from);
    if (edges.empty()) throw InputError("capture_words: no rising edge of " + clock);
    const std::size_t w = bits_msb_first.size();
    std::vector<const std::vector<double>*> cols;
    for (const auto& n : bits_msb_first) cols.push_back(&tab.col(n));
    std::vector<Word> out;
    for (double te : edges) {
        Word wd;
        wd.t = te;
        for (std::size_t k = 0; k < w; ++k) {
            const std::uint32_t bit = 1u << (w - 1 - k);
            const double x = value_at(t, *cols[k], te);
            if (x > 0.7 * vdd) wd.value |= bit;
            else if (x >= 0.3 * vdd) wd.xmask |= bit;
        }
        out.push_back(wd);
    }
    return out;
}

std::string hex_words(const std::vector<Word>& words, int width) {
    const int nd = (width + 3) / 4;
    std::string s;
    for (const auto& w : words) {
        for (int d = nd - 1; d >= 0; --d) {
            const unsigned nib = (w.value >> (4 * d)) & 0xF;
            const unsigned xn = (w.xmask >> (4 * d)) & 0xF;
            s += xn ? 'x' : "0123456789abcdef"[nib];
        }
        s += '\n';
    }
    return s;
}

std::vector<Word> parse_hex_words(const std::string& text, int width, const std::string& origin) {
    if (width < 1 || width > 32) throw InputError("parse_hex_words: width 1 to 32");
    const int nd = (width + 3) / 4;
    const std::uint32_t full = width == 32 ? 0xFFFFFFFFu : ((1u << width) - 1);
    std::istringstream in(text);
    std::string line;
    std::vector<Word> out;
    std::size_t lineno = 0;
    while (std::getline(in, line)) {
        ++lineno;
        std::istringstream ls(line);
        std::string tok, extra;
        if (!(ls >> tok)) continue;
        const std::string where = origin + ":" + std::to_string(lineno);
        if (ls >> extra) throw InputError(where + ": more than one word on the line");
        if (static_cast<int>(tok.size()) != nd)
            throw InputError(where + ": '" + tok + "' is not " + std::to_string(nd) + " hex digits");
        Word w;
        for (char c : tok) {
            w.value <<= 4;
            w.xmask <<= 4;
            if (c >= '0' && c <= '9') w.value |= static_cast<unsigned>(c - '0');
            else if (c >= 'a' && c <= 'f') w.value |= static_cast<unsigned>(c - 'a' + 10);
            else if (c >= 'A' && c <= 'F') w.value |= static_cast<unsigned>(c - 'A' + 10);
            else if (c == 'x' || c == 'X' || c == 'z' || c == 'Z') w.xmask |= 0xF;
            else throw InputError(where + ": '" + tok + "' is not a hex word");
        }
        if ((w.value & ~full) != 0) throw InputError(where + ": '" + tok + "' is wider than the word");
        w.xmask &= full;
        out.push_back(w);
    }
    if (out.empty()) throw InputError(origin + ": no word");
    return out;
}

const char* order_name(BitOrder o) { return o == BitOrder::lsb_first ? "lsb_first" : "msb_first"; }

BitStream serialize(const std::vector<Word>& words, int width, BitOrder order) {
    BitStream s;
    for (const auto& w : words) {
        for (int k = 0; k < width; ++k) {
            const int b = order == BitOrder::lsb_first ? k : width - 1 - k;
            s.bit.push_back(static_cast<int>((w.value >> b) & 1u));
            s.known.push_back(((w.xmask >> b) & 1u) == 0);
        }
    }
    return s;
}

Alignment align_compare(const BitStream& rx, const std::vector<int>& sent, std::size_t first_sent,
                        std::size_t min_compared) {
    if (rx.bit.size() != rx.known.size()) throw InputError("align_compare: garbled bit stream");
    if (min_compared == 0) throw InputError("align_compare: min_compared must be at least 1");
    const long nrx = static_cast<long>(rx.bit.size());
    const long ns = static_cast<long>(sent.size());
    bool found = false;
    Alignment best;
    for (long off = -nrx; off <= ns; ++off) {
        // received j with first_sent <= j + off < ns and 0 <= j < nrx
        const long j0 = std::max(0L, static_cast<long>(first_sent) - off);
        const long j1 = std::min(nrx, ns - off);
        if (j1 - j0 < static_cast<long>(min_compared)) continue;
        std::size_t err = 0;
        for (long j = j0; j < j1; ++j)
            if (!rx.known[j] || rx.bit[j] != sent[j + off]) ++err;
        const std::size_t n = static_cast<std::size_t>(j1 - j0);
        const bool better = !found || err * best.compared < best.errors * n ||
                            (err * best.compared == best.errors * n && n > best.compared);
        if (better) {
            best = {off, n, err, static_cast<std::size_t>(j0)};
            found = true;
        }
    }
    if (!found)
        throw InputError("align_compare: fewer than " + std::to_string(min_compared) +
                         " received bits map on the bits sent");
    return best;
}

}  // namespace luavel
