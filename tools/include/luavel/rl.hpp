// Differential return loss from an impedance sweep.
//   gamma = (Zd - Z0) / (Zd + Z0),  RL = -20 log10 |gamma|   (Z0 = 100 ohm differential)
// A perfect match has no finite return loss: return_loss_db gives +infinity for it.
#pragma once

#include <complex>
#include <cstddef>
#include <vector>

#include "luavel/wrdata.hpp"

namespace luavel {

double reflection_mag(std::complex<double> zd, double z0 = 100.0);
double return_loss_db(std::complex<double> zd, double z0 = 100.0);

struct ReturnLoss {
    double min_db;     // worst (smallest) RL over the band
    double f_min_hz;   // where it is
    double at_probe_db;  // RL at the probe frequency (|gamma| linear between neighbouring points)
};

// Worst RL over [f_lo, f_hi] and RL at f_probe. Throws InputError if the sizes differ, there
// are fewer than two points, a frequency or impedance is not finite, the frequencies do not
// rise strictly, the data do not cover [f_lo, f_hi] (1e-9 relative slack), or f_probe lies
// outside the data.
ReturnLoss return_loss_band(const std::vector<double>& f, const std::vector<std::complex<double>>& zd,
                            double f_lo, double f_hi, double f_probe, double z0 = 100.0);

// The same from a wrdata table with a real column "frequency" and a complex column `name`.
ReturnLoss return_loss_table(const Table& t, const std::string& name, double f_lo, double f_hi,
                             double f_probe, double z0 = 100.0);

}  // namespace luavel
