// ==========================================================================================
// temperature.cpp         held thresholds over temperature and the retrain step
// ==========================================================================================
#include "luavel/model/temperature.hpp"

#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace luavel::model {

namespace {

std::string label(const TemperatureCase& c) {
    char b[96];
    std::snprintf(b, sizeof b, "trained at %g C, run at %g C%s", c.trained_c, c.run_c,
                  c.retrained ? ", retrained" : "");
    return b;
}

std::string number(double v) {
    char b[32];
    std::snprintf(b, sizeof b, "%.4g", v);
    return b;
}

void check(const TemperatureCase& c) {
    for (double v : {c.trained_c, c.run_c, c.hmargin_ui, c.height_mv, c.margin_low_mv, c.margin_high_mv})
        if (!std::isfinite(v)) throw std::invalid_argument("temperature case: a figure is not finite (" + label(c) + ")");
    if (c.errors < 0 || c.bits < 0 || c.errors > c.bits)
        throw std::invalid_argument("temperature case: " + std::to_string(c.errors) + " errors in " +
                                    std::to_string(c.bits) + " bits (" + label(c) + ")");
    if (c.margin_low_mv > 0 || c.margin_high_mv < 0)
        throw std::invalid_argument("temperature case: margin sides " + number(c.margin_low_mv) + " and " +
                                    number(c.margin_high_mv) + " mV have the wrong sign (" + label(c) + ")");
}

}  // namespace

bool is_trained(const TemperatureCase& c) { return !c.retrained && c.run_c == c.trained_c; }
bool is_held(const TemperatureCase& c) { return !c.retrained && c.run_c != c.trained_c; }

double margin_drift_mv(const TemperatureCase& held, const TemperatureCase& reference) {
    check(held);
    check(reference);
    const double low = -reference.margin_low_mv + held.margin_low_mv;
    const double high = reference.margin_high_mv - held.margin_high_mv;
    return std::fmax(low, high);
}

std::string criterion_miss(const TemperatureCase& c, const RetrainCriterion& r, const TemperatureCase* reference) {
    check(c);
    if (reference && (!is_trained(*reference) || reference->run_c != c.run_c))
        throw std::invalid_argument("criterion_miss: the reference of a case " + label(c) +
                                    " must be the trained case at its run temperature, not one " + label(*reference));

    if (c.bits == 0) return "the checker counted no bits";
    if (c.errors > 0) return "the checker counted " + std::to_string(c.errors) + " errors";
    if (!c.extrapolated) return "the bathtub's tails could not be fitted";
    if (c.hmargin_ui < r.hmargin_min_ui)
        return "hmargin " + number(c.hmargin_ui) + " UI under " + number(r.hmargin_min_ui) + " UI";
    if (!c.margin_open) return "the checker counts errors at threshold offset 0";
    const double side = std::fmin(-c.margin_low_mv, c.margin_high_mv);
    if (side < r.side_min_mv)
        return "checker margin " + number(side) + " mV on its narrower side, under " + number(r.side_min_mv) + " mV";
    if (reference) {
        const double drift = margin_drift_mv(c, *reference);
        if (drift > r.drift_max_mv)
            return "a side of the checker margin lost " + number(drift) + " mV, over " + number(r.drift_max_mv) + " mV";
    }
    return "";
}

const TemperatureCase* trained_at(const std::vector<TemperatureCase>& cases, double t) {
    for (const auto& c : cases)
        if (is_trained(c) && c.run_c == t) return &c;
    return nullptr;
}

RetrainStep retrain_step(const std::vector<TemperatureCase>& cases, const RetrainCriterion& r) {
    RetrainStep s;
    bool any_held = false, missed = false;
    for (std::size_t i = 0; i < cases.size(); ++i) {
        const auto& c = cases[i];
        if (!is_held(c) && !is_trained(c)) {
            check(c);
            continue;
        }
        const TemperatureCase* ref = nullptr;
        if (is_held(c)) {
            any_held = true;
            ref = trained_at(cases, c.run_c);
            if (!ref)
                throw std::invalid_argument("retrain_step: no trained case at " + number(c.run_c) +
                                            " C to judge the held case " + label(c) + " against");
        }
        const std::string why = criterion_miss(c, r, ref);
        if (why.empty()) continue;
        const double step = std::fabs(c.run_c - c.trained_c);
        if (!missed || step < s.first_miss_c) {
            missed = true;
            s.first_miss_c = step;
            s.first_miss = i;
            s.reason = why;
        }
    }
    if (!any_held) throw std::invalid_argument("retrain_step: no held case (trained at one temperature, run at another)");

    s.all_met = !missed;
    for (const auto& c : cases) {
        if (!is_held(c)) continue;
        const double step = std::fabs(c.run_c - c.trained_c);
        if ((!missed || step < s.first_miss_c) && step > s.step_c) s.step_c = step;
    }
    return s;
}

}  // namespace luavel::model
