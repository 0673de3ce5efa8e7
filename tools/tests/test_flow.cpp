// ==========================================================================================
// test_flow.cpp           corner slacks and route metrics of the flow
// ==========================================================================================
#include <doctest/doctest.h>

#include "luavel/flow_report.hpp"

using namespace luavel;
using namespace luavel::flow;

namespace {

const char* const kCornersReport =
    "# corner  setup_slack_ns  hold_slack_ns\n"
    "slow              0.4120         0.2310\n"
    "fast              3.1500         0.0870\n";

const char* const kRouteMetrics =
    "{\n"
    "\t\"detailedroute__route__wirelength\": 212345,\n"
    "\t\"detailedroute__route__drc_errors\": 0,\n"
    "\t\"detailedroute__antenna__violating__nets\": 0,\n"
    "\t\"detailedroute__flow__warnings__type_count\": 2,\n"
    "\t\"detailedroute__route__net__special\": 2,\n"
    "\t\"detailedroute__design__name\": \"rx_logic \\\"base\\\"\",\n"
    "\t\"detailedroute__run__ok\": true,\n"
    "\t\"detailedroute__timing__setup__ws\": -1.5e-2\n"
    "}\n";

}  // namespace

TEST_CASE("flow: a known corner table and route metrics give the worst of each") {
    const auto slacks = parse_corner_slacks(kCornersReport, "known");
    REQUIRE(slacks.size() == 2);
    CHECK(slacks[0].corner == "slow");
    CHECK(slacks[0].setup_ns == doctest::Approx(0.412));
    CHECK(slacks[1].hold_ns == doctest::Approx(0.087));

    const auto metrics = parse_metrics(kRouteMetrics, "known");
    CHECK(metrics.at("detailedroute__route__wirelength") == doctest::Approx(212345));
    CHECK(metrics.at("detailedroute__timing__setup__ws") == doctest::Approx(-0.015));
    CHECK(metrics.count("detailedroute__design__name") == 0);

    // setup is worst at slow, hold at fast
    const auto f = flow_figures(slacks, {"slow", "fast"}, metrics);
    CHECK(f.setup_slack_ns == doctest::Approx(0.412));
    CHECK(f.hold_slack_ns == doctest::Approx(0.087));
    CHECK(f.route_violations == 0);
}

TEST_CASE("flow: the worst slack is picked whichever corner holds it, in either order") {
    const auto metrics = parse_metrics(kRouteMetrics, "known");
    const auto a = flow_figures(parse_corner_slacks("slow -0.25 0.40\nfast 1.00 -0.03\n", "a"),
                                {"slow", "fast"}, metrics);
    const auto b = flow_figures(parse_corner_slacks("fast 1.00 -0.03\nslow -0.25 0.40\n", "b"),
                                {"slow", "fast"}, metrics);
    const auto c = flow_figures(parse_corner_slacks("slow 1.00 -0.03\nfast -0.25 0.40\n", "c"),
                                {"fast", "slow"}, metrics);
    for (const auto& f : {a, b, c}) {
        CHECK(f.setup_slack_ns == doctest::Approx(-0.25));
        CHECK(f.hold_slack_ns == doctest::Approx(-0.03));
    }
}

TEST_CASE("flow: route violations add DRC errors and antenna nets") {
    const auto slacks = parse_corner_slacks(kCornersReport, "known");
    const auto drc = parse_metrics("{\"detailedroute__route__drc_errors\": 3, "
                                   "\"detailedroute__antenna__violating__nets\": 0}", "drc");
    const auto antenna = parse_metrics("{\"detailedroute__route__drc_errors\": 0, "
                                       "\"detailedroute__antenna__violating__nets\": 2}", "antenna");
    CHECK(flow_figures(slacks, {"slow", "fast"}, drc).route_violations == 3);
    CHECK(flow_figures(slacks, {"slow", "fast"}, antenna).route_violations == 2);

    const auto fraction = parse_metrics("{\"detailedroute__route__drc_errors\": 0.5, "
                                        "\"detailedroute__antenna__violating__nets\": 0}", "fraction");
    CHECK_THROWS_AS(flow_figures(slacks, {"slow", "fast"}, fraction), InputError);
}

TEST_CASE("flow: a metric written twice counts by its later value, in either order") {
    const auto slacks = parse_corner_slacks("slow 0.1 0.2\nfast 0.3 0.4\n", "table");
    const auto rerouted = parse_metrics("{\"detailedroute__route__drc_errors\": 7, "
                                        "\"detailedroute__antenna__violating__nets\": 0, "
                                        "\"detailedroute__route__drc_errors\": 0}", "rerouted");
    CHECK(flow_figures(slacks, {"slow", "fast"}, rerouted).route_violations == 0);

    const auto worse = parse_metrics("{\"detailedroute__route__drc_errors\": 0, "
                                     "\"detailedroute__antenna__violating__nets\": 0, "
                                     "\"detailedroute__route__drc_errors\": 7}", "worse");
    CHECK(flow_figures(slacks, {"slow", "fast"}, worse).route_violations == 7);
}

TEST_CASE("flow: a missing corner or metric fails") {
    const auto metrics = parse_metrics(kRouteMetrics, "known");
    const auto slow_only = parse_corner_slacks("slow 0.4 0.2\n", "slow only");
    CHECK_THROWS_AS(flow_figures(slow_only, {"slow", "fast"}, metrics), InputError);
    CHECK_THROWS_AS(flow_figures(slow_only, {}, metrics), InputError);

    const auto no_antenna = parse_metrics("{\"detailedroute__route__drc_errors\": 0}", "no antenna");
    CHECK_THROWS_AS(flow_figures(parse_corner_slacks(kCornersReport, "known"), {"slow", "fast"},
                                 no_antenna),
                    InputError);
    CHECK_THROWS_AS(parse_corner_slacks("# corner setup hold\n", "header only"), InputError);
    CHECK_THROWS_AS(parse_corner_slacks("", "empty"), InputError);
}

TEST_CASE("flow: garbled or swapped reports fail") {
    // columns swapped with the corner name, a missing column, garbage, no path, a corner twice
    CHECK_THROWS_AS(parse_corner_slacks("0.41 slow 0.23\n", "swapped"), InputError);
    CHECK_THROWS_AS(parse_corner_slacks("slow 0.41\n", "short"), InputError);
    CHECK_THROWS_AS(parse_corner_slacks("slow 0.41 0.23 fast\n", "long"), InputError);
    CHECK_THROWS_AS(parse_corner_slacks("slow 0.41ns 0.23\n", "unit"), InputError);
    CHECK_THROWS_AS(parse_corner_slacks("slow 1e+30 0.23\n", "no path"), InputError);
    CHECK_THROWS_AS(parse_corner_slacks("slow nan 0.23\n", "nan"), InputError);
    CHECK_THROWS_AS(parse_corner_slacks("slow 0.4 0.2\nslow 0.5 0.3\n", "twice"), InputError);

    CHECK_THROWS_AS(parse_metrics("", "empty"), InputError);
    CHECK_THROWS_AS(parse_metrics("{\"a\": 1", "open"), InputError);
    CHECK_THROWS_AS(parse_metrics("{\"a\": 1} x", "trailing"), InputError);
    CHECK_THROWS_AS(parse_metrics("{\"a\": {\"b\": 1}}", "nested"), InputError);
    CHECK_THROWS_AS(parse_metrics("{\"a\": [1]}", "array"), InputError);
    CHECK_THROWS_AS(parse_metrics("{\"a\": 1..2}", "number"), InputError);
    CHECK_THROWS_AS(parse_metrics("{\"a: 1}", "string"), InputError);
    CHECK_THROWS_AS(parse_metrics("{\"a\": yes}", "word"), InputError);
}
