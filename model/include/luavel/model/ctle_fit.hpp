// ==========================================================================================
// ctle_fit.hpp            one-zero two-pole fit of the CTLE's ac
// ==========================================================================================
#pragma once

#include <complex>
#include <vector>

#include "luavel/model/block_data.hpp"

namespace luavel::model {

//   H(s) = K (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2)),  w = 2 pi f,  fp1 <= fp2
struct CtleFit {
    double k = 0;       // DC gain (V/V)
    double fz = 0;      // Hz
    double fp1 = 0;     // Hz
    double fp2 = 0;     // Hz
    double err = 0;     // sqrt(sum |H_fit - H|^2 / sum |H|^2) over the fitted points
    double err_max = 0; // largest |H_fit - H| / |H| over the fitted points
    std::size_t points = 0;

    std::complex<double> at(double f) const;
};

// Least squares on the complex response over f <= f_max: a linearised (Sanathanan-Koerner)
// start, then Levenberg-Marquardt on K and the logs of the three corners. Throws InputError for
// fewer than six points below f_max or a fit whose corners are not real and positive.
CtleFit fit_ctle(const CtleAc& ac, double f_max = 5e9);

}  // namespace luavel::model
