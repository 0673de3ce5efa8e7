// The bench transmitter as two PWL sources, one a side.
//
// Both sides sit at the common mode (0 mVd) until the first bit, so the channel's AC caps start
// uncharged (the design review, R3). Bit k spans [t_first + k*ui, t_first + (k+1)*ui]; a change of
// level is a straight ramp of `edge` seconds (0 to 100%) centred on the bit boundary, the first bit
// ramping from 0 mVd to its level. A 1 drives p above n. Open-circuit levels:
//   v_p = cm + d/2,  v_n = cm - d/2,  d = +-vdiff_pp/2.
// So vdiff_pp = 1.6 V open circuit behind 50 ohm a side gives 800 mVppd into 100 ohm.
#pragma once

#include <string>
#include <vector>

namespace luavel {

struct PwlPoint {
    double t;
    double v;
};

struct NrzPwl {
    std::vector<PwlPoint> p;
    std::vector<PwlPoint> n;
};

// Throws std::invalid_argument for no bits, a bit other than 0 or 1, ui <= 0, an edge not in
// (0, ui), or a first bit whose ramp would start before t = 0.
NrzPwl nrz_pwl(const std::vector<int>& bits, double ui, double t_first, double edge, double cm,
               double vdiff_pp);

// The value of a PWL at time t (held at the ends), as ngspice evaluates it.
double pwl_value(const std::vector<PwlPoint>& pts, double t);

// "NAME NODE+ NODE- PWL(t v t v ...)" with continuation lines, times in ps to 1e-3 ps.
std::string pwl_source(const std::string& name, const std::string& np, const std::string& nn,
                       const std::vector<PwlPoint>& pts);

}  // namespace luavel
