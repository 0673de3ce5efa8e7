#include "luavel/dac.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace luavel {

DacTransfer analyse_transfer(std::vector<DacPoint> p) {
    if (p.size() < 3)
        throw DacError("DAC transfer: " + std::to_string(p.size()) + " points, need at least 3");
    for (const auto& q : p)
        if (!std::isfinite(q.vdiff))
            throw DacError("DAC transfer: code " + std::to_string(q.code) + " has no finite value");
    std::sort(p.begin(), p.end(),
              [](const DacPoint& a, const DacPoint& b) { return a.code < b.code; });
    for (std::size_t i = 1; i < p.size(); ++i)
        if (p[i].code == p[i - 1].code)
            throw DacError("DAC transfer: code " + std::to_string(p[i].code) + " given twice");

    DacTransfer r;
    r.code_bottom = p.front().code;
    r.code_top = p.back().code;
    r.v_bottom = p.front().vdiff;
    r.v_top = p.back().vdiff;
    r.lsb = (r.v_top - r.v_bottom) / (r.code_top - r.code_bottom);
    if (r.lsb == 0) throw DacError("DAC transfer: both ends give the same output");

    r.monotonic = true;
    r.dnl_max = -1;
    for (std::size_t i = 1; i < p.size(); ++i) {
        const int span = p[i].code - p[i - 1].code;
        const double step = p[i].vdiff - p[i - 1].vdiff;
        if (!(step > 0)) r.monotonic = false;
        const double dnl = std::fabs(step / (r.lsb * span) - 1.0);
        if (dnl > r.dnl_max) {
            r.dnl_max = dnl;
            r.dnl_code = p[i].code;
        }
    }
    for (const auto& q : p) {
        const double line = r.v_bottom + r.lsb * (q.code - r.code_bottom);
        r.inl_max = std::max(r.inl_max, std::fabs(q.vdiff - line) / std::fabs(r.lsb));
    }
    return r;
}

namespace {
double interp(const std::vector<double>& t, const std::vector<double>& x, std::size_t i,
              double at) {
    const double f = (at - t[i]) / (t[i + 1] - t[i]);
    return x[i] + f * (x[i + 1] - x[i]);
}
}  // namespace

double settle_band(const std::vector<double>& t, const std::vector<double>& x, double t_change,
                   double t_end, double tol) {
    if (t.size() != x.size() || t.size() < 2)
        throw DacError("settling: time and value columns differ in length or are too short");
    for (std::size_t i = 1; i < t.size(); ++i)
        if (!(t[i] > t[i - 1])) throw DacError("settling: time does not increase");
    if (!(tol > 0) || !std::isfinite(tol)) throw DacError("settling: tolerance must be > 0");
    if (!(t_end > t_change) || t_change < t.front() || t_end > t.back())
        throw DacError("settling: window outside the waveform or empty");

    // index of the sample interval holding t_end, then the held value
    std::size_t k = std::upper_bound(t.begin(), t.end(), t_end) - t.begin();
    if (k >= t.size()) k = t.size() - 1;
    const double held = interp(t, x, k - 1, t_end);

    // walk back from t_end to the last instant outside the band
    double last_out = t_change;
    bool found = false;
    for (std::size_t i = k; i-- > 0;) {
        const double ta = std::max(t[i], t_change), tb = std::min(t[i + 1], t_end);
        if (tb <= ta) {
            if (t[i + 1] <= t_change) break;
            continue;
        }
        const double ea = interp(t, x, i, ta) - held, eb = interp(t, x, i, tb) - held;
        if (std::fabs(eb) > tol) {
            last_out = tb;
            found = true;
            break;
        }
        if (std::fabs(ea) > tol) {
            // crosses into the band inside this interval
            const double edge = ea > 0 ? tol : -tol;
            last_out = ta + (edge - ea) / (eb - ea) * (tb - ta);
            found = true;
            break;
        }
        if (t[i] <= t_change) break;
    }
    if (!found) return 0.0;
    if (last_out > t_end - 0.2 * (t_end - t_change))
        throw DacError("settling: still outside the band in the last 20% of the hold");
    return last_out - t_change;
}

}  // namespace luavel
