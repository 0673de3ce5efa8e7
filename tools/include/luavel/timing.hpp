// Timing measurements on sampled waveforms: threshold crossings, the setup and hold of each
// capture at a flop's pins, clock edge rate, duty and skew, and the demux's word compare.
//
// A capture is one capturing clock edge at time tc. With the data pin's changes (its crossings
// of the threshold, either direction) at times c:
//   setup(tc) = tc - (last c before tc)        hold(tc) = (first c at or after tc) - tc
// A side with no change in the record is unbounded (+inf) and takes no part in a minimum.
// Every function throws InputError (from wrdata.hpp) for input it cannot measure: empty or
// unequal vectors, times that do not increase, no edge in the window, no finite figure.
#pragma once

#include "luavel/wrdata.hpp"

#include <array>
#include <cstddef>
#include <limits>
#include <string>
#include <vector>

#include "luavel/waveform.hpp"  // Edge, crossings

namespace luavel {

struct Capture {
    double t_edge = 0;
    double setup = std::numeric_limits<double>::infinity();
    double hold = std::numeric_limits<double>::infinity();
};

// One capture for each clock edge with t_from <= edge <= t_to. Both lists must be sorted.
// Throws if no clock edge lies in the window.
std::vector<Capture> captures(const std::vector<double>& clock_edges,
                              const std::vector<double>& data_changes, double t_from,
                              double t_to);

struct Worst {
    double setup = std::numeric_limits<double>::infinity();
    double hold = std::numeric_limits<double>::infinity();
    double t_setup = 0;  // the edge with the least setup
    double t_hold = 0;   // the edge with the least hold
    std::size_t count = 0;
};

// The least setup and the least hold over the captures; throws if there are none, or if
// no capture has a finite setup or a finite hold (data that never moves proves nothing).
Worst worst_of(const std::vector<Capture>& caps);

// Largest transition time (lo to hi fraction of the swing vss..vdd, for Rise; hi to lo for
// Fall) over the edges that start within [t_from, t_to]. Throws if no full edge is found.
double worst_transition(const std::vector<double>& t, const std::vector<double>& v, double vdd,
                        double lo, double hi, Edge dir, double t_from, double t_to);

// Largest |high time - period/2| of a clock over the whole periods within [t_from, t_to],
// the period taken from its own rising edges at vdd/2.
double worst_duty_error(const std::vector<double>& t, const std::vector<double>& v, double vdd,
                        double t_from, double t_to);

// Largest |(b's nearest edge) - a's edge - offset| over a's edges in [t_from, t_to]:
// 0/180 skew with offset = half a period, or a complement's skew with offset 0.
double worst_skew(const std::vector<double>& a_edges, const std::vector<double>& b_edges,
                  double offset, double t_from, double t_to);

// Median over changes of (change - the last edge before it); the delay D of a data source
// launched on those edges. Throws if no change follows an edge.
double median_delay(const std::vector<double>& edges, const std::vector<double>& changes);

// Logic level (1 above level) of v at time tq, interpolated; throws outside the record.
int level_at(const std::vector<double>& t, const std::vector<double>& v, double level, double tq);

// The demux's word compare. A launched bit: its launch time and value. A word: the time of
// the ck0 edge that loaded it and its bits rxd[0..7] as sampled by the logic. By the bit
// order of rx_demux4, rxd[j] is the bit launched at t_load + first_offset + j * spacing
// (first_offset = -5.5 ns, spacing = 0.5 ns). A bit is looked up within spacing/2 of that
// time; a word whose bits were not all launched in the record is skipped, not counted.
struct LaunchedBit {
    double t = 0;
    int value = 0;
};
struct Word {
    double t_load = 0;
    std::array<int, 8> rxd{};
};
struct WordCompare {
    std::size_t errors = 0;
    std::size_t bits = 0;
    std::size_t words = 0;
    std::size_t skipped = 0;
};
WordCompare compare_words(const std::vector<LaunchedBit>& launched, const std::vector<Word>& words,
                          double first_offset, double spacing);

}  // namespace luavel
