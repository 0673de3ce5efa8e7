// ==========================================================================================
// eye_width.cpp           eye width at the selected threshold
// ==========================================================================================
#include "luavel/model/eye_width.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace luavel::model {

SpanWidth eye_width(const std::vector<std::vector<double>>& traces, std::size_t centre,
                    const std::vector<int>& bits, const std::vector<double>& thresholds) {
    if (traces.size() != bits.size() || traces.size() != thresholds.size())
        throw std::invalid_argument("eye_width: traces, bits and thresholds differ in length");
    if (traces.empty()) throw std::invalid_argument("eye_width: no traces");
    const std::size_t grid = traces.front().size();
    if (centre >= grid) throw std::invalid_argument("eye_width: centre outside the traces");

    SpanWidth eye;
    std::size_t ones = 0, zeros = 0;
    std::vector<double> margin(grid);
    for (std::size_t k = 0; k < traces.size(); ++k) {
        if (bits[k] != 0 && bits[k] != 1) throw std::invalid_argument("eye_width: a bit is not 0 or 1");
        if (traces[k].size() != grid) throw std::invalid_argument("eye_width: traces differ in length");
        if (!std::isfinite(thresholds[k])) throw std::invalid_argument("eye_width: a threshold is not finite");
        for (double v : traces[k])
            if (!std::isfinite(v)) throw std::invalid_argument("eye_width: a sample is not finite");
        if (k == 0) continue;
        const double s = bits[k] ? 1.0 : -1.0;
        (bits[k] ? ones : zeros)++;
        for (std::size_t j = 0; j < grid; ++j) margin[j] = s * (traces[k][j] - thresholds[k]);
        const SpanWidth one = width_from_margin(margin, centre, 1.0 / 32);
        eye = k == 1 ? one : intersect(eye, one);
    }
    if (ones == 0 || zeros == 0) throw std::invalid_argument("eye_width: no one or no zero compared");
    return eye;
}

SpanWidth eye_width(const std::vector<std::vector<double>>& traces, std::size_t centre,
                    const std::vector<int>& bits, double th_one, double th_zero) {
    std::vector<double> th(bits.size(), th_zero);
    for (std::size_t k = 1; k < bits.size(); ++k) th[k] = bits[k - 1] == 1 ? th_one : th_zero;
    return eye_width(traces, centre, bits, th);
}

std::vector<std::vector<double>> traces_at(const std::vector<double>& t, const std::vector<double>& y,
                                           const std::vector<double>& instants, int half, double ui) {
    if (t.size() != y.size() || t.size() < 2) throw std::invalid_argument("traces_at: bad waveform");
    for (std::size_t i = 1; i < t.size(); ++i)
        if (!(t[i] > t[i - 1])) throw std::invalid_argument("traces_at: time does not rise");
    if (half < 1) throw std::invalid_argument("traces_at: half span must be at least 1");
    std::vector<std::vector<double>> out;
    for (double t0 : instants) {
        std::vector<double> tr;
        for (int j = 0; j <= 2 * half; ++j) {
            const double tt = t0 + double(j - half) * ui / 32;
            if (tt < t.front() || tt > t.back())
                throw std::invalid_argument("traces_at: an instant's span leaves the waveform");
            const std::size_t i = std::size_t(std::upper_bound(t.begin(), t.end(), tt) - t.begin());
            if (i >= t.size()) {
                tr.push_back(y.back());
                continue;
            }
            const double a = (tt - t[i - 1]) / (t[i] - t[i - 1]);
            tr.push_back(y[i - 1] + a * (y[i] - y[i - 1]));
        }
        out.push_back(std::move(tr));
    }
    return out;
}

}  // namespace luavel::model
