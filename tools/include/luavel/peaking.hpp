// CTLE peaking from an ac sweep of H = (vop - von) / (inp - inn), and the run of codes over
// which the peaking rises.
//   dc_gain_db = 20 log10 |H(f_dc)|                 (f_dc: the sweep's first point)
//   peak_db    = 20 log10 |H(f_probe)| - dc_gain_db (f_probe = 1 GHz for the locked rows)
//   max_db, f_max_hz: the largest |H| over DC and where it lies
// |H| in dB is interpolated linearly in log f between the sweep's points.
#pragma once

#include <complex>
#include <cstddef>
#include <vector>

#include "luavel/wrdata.hpp"

namespace luavel {

// |H| in dB at f0, linear in log f; throws InputError outside the data or on bad data.
double gain_db_at(const std::vector<double>& f, const std::vector<std::complex<double>>& h, double f0);

struct Peaking {
    double dc_gain_db;
    double peak_db;    // at the probe frequency, over DC
    double max_db;     // largest |H| over DC
    double f_max_hz;
};

// Throws InputError if the sizes differ, there are fewer than two points, a value is not
// finite or |H| is zero, the frequencies do not rise strictly, the first point lies above
// f_dc_max (not a DC reference), or f_probe lies outside the data.
Peaking peaking(const std::vector<double>& f, const std::vector<std::complex<double>>& h,
                double f_probe, double f_dc_max);
Peaking peaking_table(const Table& t, const std::string& name, double f_probe, double f_dc_max);

// The first frequency at which |H| has fallen 3.0103 dB (a factor sqrt 2) below its value at
// the sweep's first point, linear in log f between points: the pole of a one-pole response.
// Throws InputError on bad data or if |H| never falls that far within the sweep.
double corner_3db_hz(const std::vector<double>& f, const std::vector<std::complex<double>>& h);

// The longest run of consecutive codes, each peaking strictly more than the one before.
// count: codes in it (1 for a single code); span_db: last minus first peaking of the run.
// Of runs of equal length, the one with the larger span; of those, the first. Throws on an
// empty list or a value that is not finite.
struct RisingRun {
    std::size_t first;
    std::size_t count;
    double span_db;
};
RisingRun longest_rising_run(const std::vector<double>& peak_db);

}  // namespace luavel
