#include "luavel/energy.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace luavel {

double time_average(const std::vector<double>& t, const std::vector<double>& y, double t0, double t1) {
    if (t.size() != y.size()) throw std::invalid_argument("time_average: unequal lengths");
    if (t.size() < 2) throw std::invalid_argument("time_average: fewer than two points");
    if (!(t1 > t0)) throw std::invalid_argument("time_average: empty window");
    if (t0 < t.front() || t1 > t.back()) throw std::invalid_argument("time_average: window outside the data");
    double area = 0;
    for (std::size_t k = 1; k < t.size(); ++k) {
        if (!(t[k] > t[k - 1])) throw std::invalid_argument("time_average: time does not increase");
        if (!std::isfinite(y[k]) || !std::isfinite(y[k - 1]))
            throw std::invalid_argument("time_average: a value is not finite");
        const double a = std::max(t0, t[k - 1]);
        const double b = std::min(t1, t[k]);
        if (b <= a) continue;
        const double slope = (y[k] - y[k - 1]) / (t[k] - t[k - 1]);
        const double ya = y[k - 1] + slope * (a - t[k - 1]);
        const double yb = y[k - 1] + slope * (b - t[k - 1]);
        area += 0.5 * (ya + yb) * (b - a);
    }
    return area / (t1 - t0);
}

double supply_power(const std::vector<double>& t, const std::vector<double>& i, double v_supply,
                    double t0, double t1) {
    return -v_supply * time_average(t, i, t0, t1);
}

double energy_per_bit(double total_w, double bit_rate) {
    if (!(bit_rate > 0)) throw std::invalid_argument("energy_per_bit: bit rate must be positive");
    return total_w / bit_rate;
}

}  // namespace luavel
