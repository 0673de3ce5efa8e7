// ==========================================================================================
// blocks.hpp              block benches at a corner for the link model
// ==========================================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

#include "luavel/wrdata.hpp"  // InputError

namespace luavel::blocks {

// figures.txt
// Every name of figure_names() must appear once; each may carry comment lines written above it.
struct Figures {
    std::map<std::string, double> value;
    std::map<std::string, std::string> source;  // one comment line, without the '#'
};

const std::vector<std::string>& figure_names();

// "name = number" lines and '#' comment lines; a blank line is allowed. Throws InputError naming
// the origin and line for a line of another shape, a value that is not a finite number, or a
// repeated name. Comments are returned with the name that follows them.
Figures parse_named_values(const std::string& text, const std::string& origin);

// As parse_named_values, and every name of figure_names() must be present and no other.
Figures parse_figures(const std::string& text, const std::string& origin);
Figures read_figures(const std::string& path);

// Throws InputError if a figure is missing, unknown or not finite, or the file can't be written.
void write_figures(const std::string& path, const Figures& f);

// Measurements
// rms of a noise density (V/sqrt(Hz)) over [f_lo, f_hi]: the square root of the trapezoid
// integral of its square, linear in f between points. The points must cover the band.
double noise_rms(const std::vector<double>& f, const std::vector<double>& density, double f_lo,
                 double f_hi);

// Where a forced slicer's decision flips on a staircase. Each clock edge in [t_from, t_to] takes
// the input x at the edge and the decision d at the phase's next edge (1 above level); the
// staircase may run up or down. The trip is the midpoint of the two steps around the one flip;
// no flip or more than one throws.
double staircase_trip(const std::vector<double>& t, const std::vector<double>& x,
                      const std::vector<double>& d, const std::vector<double>& edges, double level,
                      double t_from, double t_to);

// Mean of v at the edges in [t_from, t_to]; throws if none lies there.
double mean_at_edges(const std::vector<double>& t, const std::vector<double>& v,
                     const std::vector<double>& edges, double t_from, double t_to);

// max - min of v over samples in [t_from, t_to]; throws if fewer than two samples lie there.
double peak_to_peak(const std::vector<double>& t, const std::vector<double>& v, double t_from,
                    double t_to);

// The clock buffer's figures from a transient with columns time, v(ck0_in), v(ck0), v(ck0b),
// v(ck180), v(ck180b): the median delay of ck0_in's rising edges (vdd/2) to ck0's, the worst duty
// error of the four outputs and the worst 0/180 skew of the rising edges, over [t_from, t_to].
struct ClockFigures {
    double delay = 0, duty_err = 0, skew = 0;  // s
};
ClockFigures clock_figures(const Table& tab, double vdd, double t_from, double t_to);

// The slowest settled decision: each case holds one clock edge in [t_from, t_to) whose output d
// must settle on the expected side (expect_high) by the next edge; settle_time of each.
struct DecisionCase {
    double t_from = 0, t_to = 0;
    bool expect_high = true;
};
double slowest_decision(const std::vector<double>& t, const std::vector<double>& d,
                        const std::vector<double>& edges, double level,
                        const std::vector<DecisionCase>& cases);

// Every check of an ngspice log for a failed run (a timestep too small, an error, a failed
// measure, an aborted analysis); throws InputError naming the first one and the log.
void check_log(const std::string& log_text, const std::string& origin);

// The benches
// Writes the decks into dir (which must exist), runs ngspice on them at most two at a time and
// writes dir/figures.txt and dir/ctle_c0.txt .. ctle_c7.txt. header is the path of the corner's
// models, .temp and .param vdd; netlist the path of the cells. Throws InputError when a
// simulation or a measurement fails.
void run_block_benches(const std::string& header, const std::string& netlist,
                       const std::string& dir);

}  // namespace luavel::blocks
