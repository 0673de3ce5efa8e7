#include "luavel/waveform.hpp"

#include <algorithm>
#include <string>

namespace luavel {

void check_waveform(const std::vector<double>& t, const std::vector<double>& v) {
    if (t.size() != v.size()) throw InputError("time and value vectors differ in length");
    if (t.size() < 2) throw InputError("a waveform needs at least two samples");
    for (std::size_t i = 1; i < t.size(); ++i)
        if (!(t[i] > t[i - 1]))
            throw InputError("time does not increase at sample " + std::to_string(i));
}

std::vector<Crossing> crossings(const std::vector<double>& t, const std::vector<double>& v,
                                double level) {
    check_waveform(t, v);
    std::vector<Crossing> out;
    bool below = v[0] < level;
    for (std::size_t i = 1; i < t.size(); ++i) {
        const bool now_below = v[i] < level;
        if (now_below == below) continue;
        const double a = v[i - 1] - level, b = v[i] - level;
        out.push_back({t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a), below});
        below = now_below;
    }
    return out;
}

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v,
                              double level, Edge dir) {
    std::vector<double> out;
    for (const auto& c : crossings(t, v, level))
        if (dir == Edge::Any || (dir == Edge::Rise) == c.rising) out.push_back(c.t);
    return out;
}

double value_at(const std::vector<double>& t, const std::vector<double>& v, double x) {
    check_waveform(t, v);
    if (x < t.front() || x > t.back()) throw InputError("time outside the waveform");
    const auto it = std::upper_bound(t.begin(), t.end(), x);
    if (it == t.end()) return v.back();
    const std::size_t i = static_cast<std::size_t>(it - t.begin());
    const double f = (x - t[i - 1]) / (t[i] - t[i - 1]);
    return v[i - 1] + f * (v[i] - v[i - 1]);
}

}  // namespace luavel
