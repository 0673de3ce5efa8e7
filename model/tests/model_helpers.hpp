// ==========================================================================================
// model_helpers.hpp       known pulses and block figures for the model tests
// ==========================================================================================
#pragma once

#include <cmath>
#include <functional>
#include <vector>

#include "luavel/model/block_data.hpp"
#include "luavel/model/pulse.hpp"

namespace model_test {

using namespace luavel::model;

// A piecewise-linear pulse through (k UI, y[k]), sampled every UI/32 from the bit's start.
inline Pulse corner_pulse(const std::vector<double>& y) {
    std::vector<double> s;
    for (std::size_t k = 0; k + 1 < y.size(); ++k)
        for (int m = 0; m < kOs; ++m) s.push_back(y[k] + (y[k + 1] - y[k]) * m / kOs);
    s.push_back(y.back());
    for (int m = 0; m < 4 * kOs; ++m) s.push_back(0);
    return make_pulse(s, 1e-9);
}

inline double corner_value(const std::vector<double>& y, double t) {
    const double x = t / kUi;
    if (x <= 0 || x >= double(y.size() - 1)) return 0;
    const std::size_t k = std::size_t(x);
    return y[k] + (y[k + 1] - y[k]) * (x - double(k));
}

inline PulseSet same_pulse(const Pulse& p) {
    PulseSet s;
    for (auto& q : s.slicer) q = p;
    s.pad = p;
    return s;
}

inline Figures quiet_figures() {
    Figures f;
    f.vdd_v = 1.8;
    f.temp_c = 27;
    f.lsb_mv = 2;
    f.slicer_tdec_ps = 300;
    f.ctle_cal_leak_db = -60;
    return f;
}

}  // namespace model_test
