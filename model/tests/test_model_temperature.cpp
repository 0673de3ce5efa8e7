// ==========================================================================================
// test_model_temperature.cpp  held thresholds and the retrain step
// ==========================================================================================
#include <doctest/doctest.h>

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include "luavel/model/temperature.hpp"

using namespace luavel::model;

namespace {

TemperatureCase good(double trained, double run, double low = -200, double high = 200) {
    TemperatureCase c;
    c.trained_c = trained;
    c.run_c = run;
    c.ctle_code = 7;
    c.hmargin_ui = 0.7;
    c.extrapolated = true;
    c.height_mv = 450;
    c.errors = 0;
    c.bits = 1000000;
    c.margin_open = true;
    c.margin_low_mv = low;
    c.margin_high_mv = high;
    return c;
}

RetrainCriterion criterion() {
    RetrainCriterion r;
    r.hmargin_min_ui = 0.3;
    r.side_min_mv = 35;
    r.drift_max_mv = 34.5;
    return r;
}

bool has(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// trained at -40, 27 and 125, each with a 200 mV margin a side
std::vector<TemperatureCase> trained_three() { return {good(-40, -40), good(27, 27), good(125, 125)}; }

}  // namespace

// ==========================================================================================
// One case
// ==========================================================================================

TEST_CASE("temperature: a case with every figure inside the criterion meets it") {
    CHECK(criterion_miss(good(-40, 125), criterion()) == "");
    CHECK(is_held(good(-40, 125)));
    CHECK(is_trained(good(27, 27)));
    TemperatureCase r = good(-40, 125);
    r.retrained = true;
    CHECK_FALSE(is_held(r));
    CHECK_FALSE(is_trained(r));
}

TEST_CASE("temperature: each term of the criterion is missed on its own") {
    const auto r = criterion();
    TemperatureCase c = good(-40, 125);
    c.errors = 3;
    CHECK(has(criterion_miss(c, r), "3 errors"));

    c = good(-40, 125);
    c.bits = 0;
    CHECK(has(criterion_miss(c, r), "no bits"));

    c = good(-40, 125);
    c.hmargin_ui = 0.29;
    CHECK(has(criterion_miss(c, r), "hmargin 0.29"));
    c.hmargin_ui = 0.3;
    CHECK(criterion_miss(c, r) == "");

    c = good(-40, 125);
    c.extrapolated = false;
    CHECK(has(criterion_miss(c, r), "tails"));

    c = good(-40, 125);
    c.margin_open = false;
    c.margin_low_mv = c.margin_high_mv = 0;
    CHECK(has(criterion_miss(c, r), "offset 0"));
}

TEST_CASE("temperature: the narrower side of the checker margin is judged, whichever side it is") {
    const auto r = criterion();
    CHECK(has(criterion_miss(good(-40, 125, -30, 100), r), "30 mV on its narrower side"));
    CHECK(has(criterion_miss(good(-40, 125, -100, 30), r), "30 mV on its narrower side"));
    CHECK(criterion_miss(good(-40, 125, -35, 100), r) == "");
    CHECK(criterion_miss(good(-40, 125, -100, 35), r) == "");
}

TEST_CASE("temperature: drift is the larger loss of the two sides against the reference") {
    const auto ref = good(125, 125, -200, 200);
    CHECK(margin_drift_mv(good(-40, 125, -190, 170), ref) == doctest::Approx(30));
    CHECK(margin_drift_mv(good(-40, 125, -170, 190), ref) == doctest::Approx(30));
    CHECK(margin_drift_mv(good(-40, 125, -180, 200), ref) == doctest::Approx(20));
    CHECK(margin_drift_mv(good(-40, 125, -210, 205), ref) == doctest::Approx(-5));

    const auto r = criterion();
    CHECK(criterion_miss(good(-40, 125, -190, 170), r, &ref) == "");
    CHECK(has(criterion_miss(good(-40, 125, -160, 195), r, &ref), "lost 40 mV"));
    CHECK(has(criterion_miss(good(-40, 125, -195, 160), r, &ref), "lost 40 mV"));
}

TEST_CASE("temperature: garbled cases and a wrong reference fail") {
    const auto r = criterion();
    TemperatureCase c = good(-40, 125);
    c.hmargin_ui = NAN;
    CHECK_THROWS_AS(criterion_miss(c, r), std::invalid_argument);
    c = good(-40, 125);
    c.run_c = INFINITY;
    CHECK_THROWS_AS(criterion_miss(c, r), std::invalid_argument);
    c = good(-40, 125);
    c.errors = 5;
    c.bits = 4;
    CHECK_THROWS_AS(criterion_miss(c, r), std::invalid_argument);
    c = good(-40, 125);
    c.errors = -1;
    CHECK_THROWS_AS(criterion_miss(c, r), std::invalid_argument);
    CHECK_THROWS_AS(criterion_miss(good(-40, 125, 10, 200), r), std::invalid_argument);
    CHECK_THROWS_AS(criterion_miss(good(-40, 125, -200, -10), r), std::invalid_argument);

    const auto other = good(27, 27);
    CHECK_THROWS_AS(criterion_miss(good(-40, 125), r, &other), std::invalid_argument);
    const auto held = good(27, 125);
    CHECK_THROWS_AS(criterion_miss(good(-40, 125), r, &held), std::invalid_argument);
}

// ==========================================================================================
// The retrain step
// ==========================================================================================

TEST_CASE("retrain step: the largest tested step below the first miss, in either order of the cases") {
    // steps 67 (10 mV lost), 98 (20 mV) and 165 (40 mV, a miss)
    auto cases = trained_three();
    cases.push_back(good(-40, 27, -190, 200));
    cases.push_back(good(27, 125, -200, 180));
    cases.push_back(good(-40, 125, -160, 200));
    TemperatureCase retrained = good(-40, 125, -10, 10);  // not held: ignored by the step
    retrained.retrained = true;
    cases.push_back(retrained);

    for (int order = 0; order < 2; ++order) {
        const RetrainStep s = retrain_step(cases, criterion());
        CHECK(s.step_c == doctest::Approx(98));
        CHECK_FALSE(s.all_met);
        CHECK(s.first_miss_c == doctest::Approx(165));
        CHECK(cases[s.first_miss].trained_c == -40);
        CHECK(cases[s.first_miss].run_c == 125);
        CHECK(has(s.reason, "lost 40 mV"));
        std::reverse(cases.begin(), cases.end());
    }
}

TEST_CASE("retrain step: a miss at a small step hides a larger step that holds, in either order") {
    auto cases = trained_three();
    cases.push_back(good(-40, 27, -190, 200));    // 67: holds
    cases.push_back(good(27, 125, -150, 200));    // 98: 50 mV lost
    cases.push_back(good(-40, 125, -195, 200));   // 165: holds
    for (int order = 0; order < 2; ++order) {
        const RetrainStep s = retrain_step(cases, criterion());
        CHECK(s.step_c == doctest::Approx(67));
        CHECK(s.first_miss_c == doctest::Approx(98));
        std::reverse(cases.begin(), cases.end());
    }
}

TEST_CASE("retrain step: no miss gives the largest step tested, and a trained miss gives 0") {
    auto cases = trained_three();
    cases.push_back(good(-40, 27));
    cases.push_back(good(125, -40, -190, 195));
    RetrainStep s = retrain_step(cases, criterion());
    CHECK(s.all_met);
    CHECK(s.step_c == doctest::Approx(165));

    cases[1].errors = 2;  // trained at 27 C
    s = retrain_step(cases, criterion());
    CHECK_FALSE(s.all_met);
    CHECK(s.step_c == 0);
    CHECK(s.first_miss_c == 0);
    CHECK(s.first_miss == 1);
}

TEST_CASE("retrain step: no held case, a held case with no reference and a garbled case fail") {
    CHECK_THROWS_AS(retrain_step(trained_three(), criterion()), std::invalid_argument);
    CHECK_THROWS_AS(retrain_step({}, criterion()), std::invalid_argument);

    std::vector<TemperatureCase> cases = {good(-40, -40), good(-40, 125)};
    CHECK_THROWS_AS(retrain_step(cases, criterion()), std::invalid_argument);

    cases = trained_three();
    cases.push_back(good(-40, 125));
    TemperatureCase bad = good(-40, 125);
    bad.retrained = true;
    bad.height_mv = NAN;
    cases.push_back(bad);
    CHECK_THROWS_AS(retrain_step(cases, criterion()), std::invalid_argument);
}
