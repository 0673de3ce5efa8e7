// ==========================================================================================
// flow_report.hpp         figures of a finished OpenROAD flow run
// ==========================================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "luavel/wrdata.hpp"  // InputError

namespace luavel::flow {

struct CornerSlack {
    std::string corner;
    double setup_ns = 0;
    double hold_ns = 0;
};

// The table that flow/corners.tcl writes: '#' lines, then "CORNER SETUP HOLD" a line, in ns.
// Throws InputError naming the line for a line of another shape, a slack that is not finite or
// lies beyond 1e6 ns (the timer's answer when no path is constrained), a corner given twice, or
// a table with no corner.
std::vector<CornerSlack> parse_corner_slacks(const std::string& text, const std::string& origin);

// A flat JSON object of metrics as the flow's steps write them. Numbers are kept, a name given
// twice with its later value; strings, true, false and null are read and left out. Throws
// InputError for anything else: a nested value, a broken string or number, or text after the
// object.
std::map<std::string, double> parse_metrics(const std::string& text, const std::string& origin);

struct Figures {
    double setup_slack_ns = 0;
    double hold_slack_ns = 0;
    long route_violations = 0;
};

// The worst setup and hold slack over the corners in `required`, each of which must be in the
// table, and the route step's violations: the detailed router's DRC errors plus the nets that
// still break the antenna rule. Throws InputError for a missing corner or metric, or a count
// that is negative or not whole.
Figures flow_figures(const std::vector<CornerSlack>& slacks, const std::vector<std::string>& required,
                     const std::map<std::string, double>& route_metrics);

// The whole file; throws InputError when it is missing or empty.
std::string read_report(const std::string& path);

}  // namespace luavel::flow
