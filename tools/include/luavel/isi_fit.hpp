// ==========================================================================================
// isi_fit.hpp             symbol response fitted to sampled data
// ==========================================================================================
#pragma once

#include <cstddef>
#include <vector>

#include "luavel/wrdata.hpp"  // InputError

namespace luavel {

// v[k] = c + sum over j = -pre .. post of h[j] (2 b[k - j] - 1), h[0] the cursor, h[-1] the
// precursor, h[1] the first post-cursor. Only the k whose whole history b[k - post] .. b[k + pre]
// lies in the data are fitted.
struct IsiFit {
    int pre = 0, post = 0;
    std::vector<double> h;  // h[j + pre]
    double c = 0;           // constant (offset)
    double rms = 0;         // rms residual over the fitted samples
    std::size_t samples = 0;

    double tap(int j) const;  // throws InputError outside -pre .. post
    double cursor() const { return tap(0); }
};

// Least squares by Householder QR. Throws InputError when the sizes differ, a bit is not 0 or 1,
// a value is not finite, pre or post is negative, fewer samples than unknowns + 1 can be fitted,
// or the bits do not tell the taps and the constant apart (a singular system).
IsiFit isi_fit(const std::vector<double>& v, const std::vector<int>& bits, int pre, int post);

}  // namespace luavel
