// The board channel between the bench transmitter and the receiver pads: a coupled, symmetric
// differential stripline with skin and dielectric loss, a capacitive connector 8 cm before the
// pads, and the board's AC-coupling caps at the transmitter end.
//
// Two descriptions of the same channel live here:
//  - the RLGC(f) model: per-unit-length series impedance Z(f) = R0 + Rs sqrt(f) (1 + j) + j w L
//    and shunt admittance Y(f) = j w C eps_n(f), with eps_n a Djordjevic-Sarkar permittivity
//    normalised to 1 - j tan_d at f_ref (causal, so its pulse can be compared with a circuit's);
//    evaluated by ABCD matrices of the sections, connector and caps;
//  - the ladder: ideal lossless coupled T lines carrying L and the high-frequency C (the delay),
//    with lumped loss cells between them: R0 and R||L (Foster) branches for the skin impedance,
//    series R-C (Debye) branches for the dielectric. channel_ladder.cpp fits and writes it.
//
// The pair is symmetric and, being a stripline in one dielectric, its two modes travel at one
// velocity, so everything splits exactly into an odd mode (half of the differential mode, 50 ohm
// reference a side) and an even mode; Sdd21 of the 4-port is the odd-mode 2-port's S21.
#pragma once

#include <complex>
#include <string>
#include <vector>

#include "luavel/wrdata.hpp"

namespace luavel::channel {

using cd = std::complex<double>;
constexpr double kPi = 3.14159265358979323846;
constexpr double kC0 = 299792458.0;  // m/s

// Per-unit-length values are per conductor, per metre. c and cm are the Maxwell capacitance
// matrix's diagonal and (negated) off-diagonal: c = to ground + mutual, cm = mutual.
struct Params {
    double r0 = 0;        // ohm/m, DC resistance of one conductor (return included)
    double rs = 0;        // ohm/(m sqrt(Hz)), skin coefficient: R = Rs sqrt(f) at high f
    double l = 0;         // H/m, self inductance
    double lm = 0;        // H/m, mutual inductance
    double c = 0;         // F/m, Maxwell diagonal (to ground plus mutual)
    double cm = 0;        // F/m, mutual capacitance
    double tand = 0;      // loss tangent at f_ref
    double f_ref = 0;     // Hz, where eps' and tan_d are stated
    double ds_f1 = 0;     // Hz, Djordjevic-Sarkar band, low end
    double ds_f2 = 0;     // Hz, Djordjevic-Sarkar band, high end
    double len_main = 0;  // m, transmitter to connector
    double len_stub = 0;  // m, connector to pads
    double c_conn = 0;    // F, connector capacitance, each side to ground
    double c_ac = 0;      // F, AC-coupling cap, each side, at the transmitter end
};

// Reads "name = value" lines ('*' or '#' starts a comment; a leading "* param " prefix, as in the
// generated netlist's header, is accepted). Every field must appear exactly once, as a finite
// number; an unknown name, a missing one or garbage throws InputError. validate() is then run.
Params parse_params(const std::string& text, const std::string& origin = "<params>");
// The same lines, with a prefix before each ("* param " in the netlist header).
std::string format_params(const Params& p, const std::string& prefix = "");
// Throws InputError for a non-physical set: a non-positive L, C, length or cap, negative loss,
// cm >= c or lm >= l, a D-S band not around f_ref, or odd and even velocities differing by more
// than 0.1% (the ladder's T lines need one velocity).
void validate(const Params& p);

enum class Mode { odd, even };

// Mode values derived from the matrices.
double mode_l(const Params& p, Mode m);  // odd: l - lm, even: l + lm
double mode_c(const Params& p, Mode m);  // odd: c + cm, even: c - cm
double mode_z0(const Params& p, Mode m);  // lossless impedance at eps'(f_ref): 50 ohm odd here
double delay_per_m(const Params& p);      // s/m at eps'(f_ref)

// Djordjevic-Sarkar permittivity normalised so that eps_n(f_ref) = 1 - j tan_d exactly.
cd eps_n(const Params& p, double f);
// Skin impedance of one conductor per metre: Rs sqrt(f) (1 + j).
cd z_skin(const Params& p, double f);

struct Rlgc {
    cd z;  // series impedance per metre
    cd y;  // shunt admittance per metre
};
Rlgc rlgc(const Params& p, Mode m, double f);

struct Abcd {
    cd a{1}, b{0}, c{0}, d{1};
};
Abcd operator*(const Abcd& x, const Abcd& y);
Abcd series(cd z);
Abcd shunt(cd y);
// A uniform line of length len with per-unit-length z, y (exact hyperbolic form).
Abcd line(cd z, cd y, double len);
// An ideal lossless line of impedance z0 and delay td at frequency f.
Abcd ideal_line(double z0, double td, double f);

// Which parts of the channel to include (the reflection figure compares with and without the
// connector; the pulse IFFT leaves the 10 us AC caps out, see channel_pulse.cpp).
struct Parts {
    bool caps = true;
    bool connector = true;
};
// The distributed RLGC(f) channel of one mode, transmitter side first.
Abcd channel_abcd(const Params& p, Mode m, double f, Parts parts = {});

// S21 of a 2-port between equal real references z0.
cd s21(const Abcd& t, double z0);
// Load voltage over source EMF for a source impedance zs and a load zl.
cd v_ratio(const Abcd& t, cd zs, cd zl);
// Differential insertion loss (dB, positive) of the distributed channel at f, between matched
// 100 ohm differential terminations (odd mode, 50 ohm a side).
double insertion_loss_db(const Params& p, double f);

}  // namespace luavel::channel
