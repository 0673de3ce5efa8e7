// Threshold DAC measurements (rx_thdac, benches/dac.sp): the static transfer of a signed code
// to a differential output, and the settling of that output after a code change.
// Every function that cannot make its figure throws DacError; none returns a default.
#pragma once

#include <stdexcept>
#include <vector>

namespace luavel {

struct DacError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct DacPoint {
    int code;      // signed code, e.g. -256 .. +255
    double vdiff;  // vthp - vthn at that code, V
};

struct DacTransfer {
    double lsb = 0;        // end-point step: (v(top) - v(bottom)) / (top - bottom), V, sign kept
    double v_top = 0;      // output at the highest code given, V
    double v_bottom = 0;   // output at the lowest code given, V
    int code_top = 0, code_bottom = 0;
    double dnl_max = 0;    // largest |step / (lsb * codes spanned) - 1| over neighbouring codes
    int dnl_code = 0;      // the upper code of that step
    double inl_max = 0;    // largest |v - end-point line| / |lsb|
    bool monotonic = false;  // every step rises with the code (a falling transfer is not)
};

// The points may come in any order; codes must be distinct, values finite, at least 3 points,
// and the ends must differ. DNL of a step that spans k codes is its mean step per code.
DacTransfer analyse_transfer(std::vector<DacPoint> points);

// Settling to a band: the held value is x(t_end); the result is the time from t_change to the
// last instant in [t_change, t_end] at which |x - held| > tol (0 if it never leaves the band).
// If that instant lies in the last 20% of the window the hold was too short to tell: throws.
// t must increase, and [t_change, t_end] must lie inside it.
double settle_band(const std::vector<double>& t, const std::vector<double>& x, double t_change,
                   double t_end, double tol);

}  // namespace luavel
