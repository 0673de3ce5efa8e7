#include "luavel/eye.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace luavel {

EyeResult eye_height(const std::vector<double>& v, const std::vector<int>& bits, double th_one,
                     double th_zero) {
    if (v.size() != bits.size()) throw std::invalid_argument("eye_height: samples and bits differ in length");
    EyeResult r;
    r.min_one = std::numeric_limits<double>::infinity();
    r.max_zero = -std::numeric_limits<double>::infinity();
    for (std::size_t k = 0; k < v.size(); ++k) {
        if (bits[k] != 0 && bits[k] != 1) throw std::invalid_argument("eye_height: a bit is not 0 or 1");
        if (!std::isfinite(v[k])) throw std::invalid_argument("eye_height: a sample is not finite");
        if (k == 0) continue;
        const double e = v[k] - (bits[k - 1] ? th_one : th_zero);
        if (bits[k]) {
            r.min_one = std::min(r.min_one, e);
            ++r.ones;
        } else {
            r.max_zero = std::max(r.max_zero, e);
            ++r.zeros;
        }
    }
    if (r.ones == 0 || r.zeros == 0) throw std::invalid_argument("eye_height: needs both ones and zeros");
    r.height = r.min_one - r.max_zero;
    return r;
}

SampleAlignment align_samples(const std::vector<double>& v, const std::vector<int>& sent,
                              std::size_t first_sent, double th_one, double th_zero,
                              std::size_t min_count) {
    const long nv = static_cast<long>(v.size());
    const long ns = static_cast<long>(sent.size());
    const long lo_sent = std::max(1L, static_cast<long>(first_sent));  // needs a previous bit
    bool found = false;
    SampleAlignment best;
    for (long off = -nv; off <= ns; ++off) {
        const long k0 = std::max(0L, lo_sent - off);
        const long k1 = std::min(nv, ns - off);
        if (k1 - k0 < static_cast<long>(std::max<std::size_t>(min_count, 1))) continue;
        std::size_t dis = 0;
        for (long k = k0; k < k1; ++k) {
            const int d = v[k] > (sent[k + off - 1] ? th_one : th_zero) ? 1 : 0;
            if (d != sent[k + off]) ++dis;
        }
        const std::size_t n = static_cast<std::size_t>(k1 - k0);
        const bool better = !found || dis * best.count < best.disagree * n ||
                            (dis * best.count == best.disagree * n && n > best.count);
        if (better) {
            best = {off, n, dis};
            found = true;
        }
    }
    if (!found) throw std::invalid_argument("align_samples: too few samples map on the bits sent");
    return best;
}

std::vector<double> merge_instants(const std::vector<double>& a, const std::vector<double>& b) {
    std::vector<double> m(a);
    m.insert(m.end(), b.begin(), b.end());
    std::sort(m.begin(), m.end());
    return m;
}

}  // namespace luavel
