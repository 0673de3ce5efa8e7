#include "luavel/pwl.hpp"

#include <cstdio>
#include <stdexcept>

namespace luavel {

NrzPwl nrz_pwl(const std::vector<int>& bits, double ui, double t_first, double edge, double cm,
               double vdiff_pp) {
    if (bits.empty()) throw std::invalid_argument("nrz_pwl: no bits");
    if (!(ui > 0)) throw std::invalid_argument("nrz_pwl: ui must be positive");
    if (!(edge > 0 && edge < ui)) throw std::invalid_argument("nrz_pwl: edge must lie in (0, ui)");
    if (t_first - edge / 2 <= 0)
        throw std::invalid_argument("nrz_pwl: the first ramp must start after t = 0");
    NrzPwl w;
    auto put = [&](double t, double d) {
        w.p.push_back({t, cm + d / 2});
        w.n.push_back({t, cm - d / 2});
    };
    const double a = vdiff_pp / 2;  // differential level of a 1
    put(0.0, 0.0);
    double level = 0.0;
    for (std::size_t k = 0; k < bits.size(); ++k) {
        if (bits[k] != 0 && bits[k] != 1) throw std::invalid_argument("nrz_pwl: a bit is not 0 or 1");
        const double next = bits[k] ? a : -a;
        if (next == level) continue;
        const double tb = t_first + static_cast<double>(k) * ui;
        put(tb - edge / 2, level);
        put(tb + edge / 2, next);
        level = next;
    }
    return w;
}

double pwl_value(const std::vector<PwlPoint>& pts, double t) {
    if (pts.empty()) throw std::invalid_argument("pwl_value: empty PWL");
    if (t <= pts.front().t) return pts.front().v;
    for (std::size_t i = 1; i < pts.size(); ++i) {
        if (t <= pts[i].t) {
            const auto& a = pts[i - 1];
            const auto& b = pts[i];
            return a.v + (b.v - a.v) * (t - a.t) / (b.t - a.t);
        }
    }
    return pts.back().v;
}

std::string pwl_source(const std::string& name, const std::string& np, const std::string& nn,
                       const std::vector<PwlPoint>& pts) {
    std::string s = name + " " + np + " " + nn + " PWL(";
    char buf[64];
    for (std::size_t i = 0; i < pts.size(); ++i) {
        if (i % 4 == 0) s += "\n+ ";
        std::snprintf(buf, sizeof buf, "%.3fp %.6f ", pts[i].t * 1e12, pts[i].v);
        s += buf;
    }
    s += ")\n";
    return s;
}

}  // namespace luavel
