#include "luavel/tdec.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>

namespace luavel {

double settle_time(const std::vector<double>& t, const std::vector<double>& v, double t_edge,
                   double t_end, double level, bool expect_high) {
    const double last = last_settle(t, v, t_edge, t_end, level, expect_high);
    if ((value_at(t, v, t_edge) > level) == expect_high)
        throw MeasureError("output already on the expected side at the edge: nothing to time");
    if (last < 0) throw MeasureError("no crossing inside the window");
    return last;
}

double last_settle(const std::vector<double>& t, const std::vector<double>& v, double t_edge,
                   double t_end, double level, bool expect_high) {
    if (!(t_end > t_edge)) throw MeasureError("settling window is empty");
    const bool end_high = value_at(t, v, t_end) > level;
    if (end_high != expect_high)
        throw MeasureError(std::string("output ends the window ") + (end_high ? "high" : "low") +
                           ", expected " + (expect_high ? "high" : "low"));
    double last = -1;
    for (const auto& c : crossings(t, v, level))
        if (c.t >= t_edge && c.t <= t_end) last = c.t - t_edge;
    return last;
}

bool follows_late(const std::vector<Decided>& other, double t_edge, double window) {
    if (!(window > 0)) throw MeasureError("window must be positive");
    const Decided* latest = nullptr;
    for (std::size_t i = 0; i < other.size(); ++i) {
        if (i > 0 && !(other[i].edge > other[i - 1].edge))
            throw MeasureError("decisions are not in time order");
        if (other[i].edge < t_edge && other[i].edge >= t_edge - window) latest = &other[i];
    }
    return latest && latest->small_and_moved;
}

double first_change(const std::vector<double>& t, const std::vector<double>& v, double t_edge,
                    double t_end, double level) {
    if (!(t_end > t_edge)) throw MeasureError("window is empty");
    for (const auto& c : crossings(t, v, level))
        if (c.t >= t_edge && c.t <= t_end) return c.t - t_edge;
    return -1.0;
}

double worst_delay(double a, double b) {
    if (!std::isfinite(a) || !std::isfinite(b) || a < 0 || b < 0)
        throw MeasureError("a delay is missing or negative");
    return std::max(a, b);
}

double trip_point(std::vector<double> x, std::vector<int> decision) {
    if (x.size() != decision.size()) throw MeasureError("trip sweep: sizes differ");
    if (x.size() < 2) throw MeasureError("trip sweep: fewer than two points");
    std::vector<std::size_t> idx(x.size());
    std::iota(idx.begin(), idx.end(), 0);
    std::sort(idx.begin(), idx.end(), [&](std::size_t a, std::size_t b) { return x[a] < x[b]; });
    int steps = 0;
    double trip = 0;
    for (std::size_t k = 1; k < idx.size(); ++k) {
        const double x0 = x[idx[k - 1]], x1 = x[idx[k]];
        if (!(x1 > x0)) throw MeasureError("trip sweep: two points at the same input");
        const int d0 = decision[idx[k - 1]], d1 = decision[idx[k]];
        if ((d0 != 0 && d0 != 1) || (d1 != 0 && d1 != 1))
            throw MeasureError("trip sweep: a decision is neither 0 nor 1");
        if (d0 == d1) continue;
        if (d0 == 1) throw MeasureError("trip sweep: decision falls as the input rises");
        ++steps;
        trip = 0.5 * (x0 + x1);
    }
    if (steps == 0) throw MeasureError("trip sweep: the decision never changes");
    if (steps > 1) throw MeasureError("trip sweep: the decision changes more than once");
    return trip;
}

}  // namespace luavel
