// ==========================================================================================
// temperature.hpp         held thresholds over temperature and the retrain step
// ==========================================================================================
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace luavel::model {

// One model run: the logic trained on trained_c's block data and run on run_c's. A trained case
// has run_c == trained_c; a held case keeps the trained codes at another temperature; a
// retrained case is the driver's bring-up again on run_c's data.
struct TemperatureCase {
    double trained_c = 0, run_c = 0;
    bool retrained = false;
    int ctle_code = -1;
    double hmargin_ui = 0;       // estimate at 1e-12
    bool extrapolated = false;   // both bathtub tails fitted
    double height_mv = 0;        // histogram eye with noise
    long errors = 0, bits = 0;   // the logic's checker over the eye's run
    bool margin_open = false;    // the checker's margin sweep found offset 0 error-free
    double margin_low_mv = 0;    // threshold offset of the last error-free step below, <= 0
    double margin_high_mv = 0;   // and above, >= 0
};

bool is_held(const TemperatureCase& c);
bool is_trained(const TemperatureCase& c);

// What a held case must keep for its thresholds to stand.
struct RetrainCriterion {
    double hmargin_min_ui = 0.3;
    double side_min_mv = 0;      // each side of the checker margin
    double drift_max_mv = 0;     // either side's loss against the trained case at run_c
};

// The larger loss of the two sides of the checker margin, reference less held (mV; negative
// when the held case has more on both sides).
double margin_drift_mv(const TemperatureCase& held, const TemperatureCase& reference);

// The first reason a case misses the criterion, or "" when it meets it; with a reference, the
// drift term too. Throws std::invalid_argument for a figure that is not finite, a negative count,
// errors above bits, a margin side of the wrong sign, or a reference that is not the trained
// case at the same run temperature.
std::string criterion_miss(const TemperatureCase& c, const RetrainCriterion& r,
                           const TemperatureCase* reference = nullptr);

// The retrain step: the largest tested step |run_c - trained_c| below which every held case
// meets the criterion, each judged against the trained case at its run temperature. A trained
// case that misses makes the step 0, because retraining there does not restore it. Throws
// std::invalid_argument for no held case, a held case with no trained case at its run
// temperature, or a case that criterion_miss refuses.
struct RetrainStep {
    double step_c = 0;
    bool all_met = false;           // no held or trained case missed
    double first_miss_c = 0;        // smallest step with a miss (all_met false)
    std::size_t first_miss = 0;     // that case's index in the input
    std::string reason;             // its criterion_miss
};
RetrainStep retrain_step(const std::vector<TemperatureCase>& cases, const RetrainCriterion& r);

// The trained case at temperature t, or nullptr.
const TemperatureCase* trained_at(const std::vector<TemperatureCase>& cases, double t);

}  // namespace luavel::model
