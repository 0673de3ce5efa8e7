// The channel as a circuit: a fitted ladder of ideal coupled T lines (the delay) with lumped loss
// cells between them, and the ngspice netlist written from it (see luavel/channel.hpp).
//
// Loss cell of length dx, each conductor: R0 dx in series with K parallel R_k dx || L_k dx
// branches (Foster form of the skin impedance: at f << f_k a branch is its inductance, the
// internal inductance; at f >> f_k its resistance, so R rises and L falls as in skin effect).
// Shunt: for each Debye pole a series R-C branch from each conductor to ground (scaled by the
// capacitance to ground, c - cm) and one between the conductors (scaled by cm), so the loss
// matrix G stays proportional to C as in one homogeneous dielectric. The T lines carry L, Lm and
// the capacitance at the fit's high-frequency permittivity e_t; the Debye branches add the rest.
//
// Cell order along each section of n cells (dx = length / n):
//   T(dx/2) Z Y T(dx) Z Y ... T(dx) Z Y T(dx/2)
// with the AC caps before the main section, the connector at its end, then the stub section.
#pragma once

#include <string>
#include <vector>

#include "luavel/channel.hpp"

namespace luavel::channel {

struct LadderOptions {
    int cells_main = 8;
    int cells_stub = 2;
    // Foster poles for the skin impedance and Debye poles for the dielectric, in Hz.
    std::vector<double> skin_poles;
    std::vector<double> debye_poles;
    // Band over which both are fitted (log-spaced points).
    double fit_lo = 1e7;
    double fit_hi = 5e9;
    // Set the skin lumps so that each cell's propagation constant equals the line's (see
    // skin_target) instead of fitting the plain per-unit-length impedance.
    bool bloch = true;
    // Band over which the fit errors below are reported (the band the pulse uses).
    double err_lo = 1e7;
    double err_hi = 5e9;
};

struct Ladder {
    Params p;
    LadderOptions opt;
    std::vector<double> skin_r;  // ohm/m for each skin pole: R_k, with L_k = R_k / (2 pi f_k)
    double e_t = 1;              // normalised permittivity carried by the T lines
    std::vector<double> debye_d;  // normalised permittivity step for each Debye pole
    double skin_fit_err = 0;     // worst |fit - target| / |r0 + z_skin|, err_lo .. err_hi (with
                                 // the Bloch option, only up to half the cells' stop band)
    double eps_fit_err = 0;      // worst |fit - eps_n| / tan_d, err_lo .. err_hi
    double bloch_corr = 0;       // largest correction of the skin target, / |r0 + z_skin|
};

// What the skin branches are fitted to, per metre (R0 excluded). Without the Bloch option, the
// line's own Rs sqrt(f) (1 + j). With it, a lumped cell T(dx) Z Y is a periodic structure whose
// propagation constant g_B obeys cosh(g_B dx) = (1 + Z Y / 2) cos(th) + j sin(th) (Z/Z0 + Y Z0) / 2
// (th the T line's phase over dx); the target is the Z that makes g_B equal the line's g, given
// the fitted Debye lump Y. It removes the cells' second-order excess loss and delay error. The
// correction is used in full up to half the cells' first stop band (1 / (2 x cell delay)) and
// tapered to nothing at 0.8 of it, where it grows without bound.
cd skin_target(const Ladder& lad, double f);
// The cells' first stop band, 1 / (2 x cell delay) of the main section.
double stop_band(const Ladder& lad);

// Fits the Debye branches, then the skin branches, on the given poles: near-minimax (Lawson's
// reweighted least squares) and non-negative (a branch that is not needed comes out zero and is
// left out of the netlist). Throws InputError for unusable options (no cells, no poles, a bad
// band) or a fit with no skin branch at all.
Ladder fit_ladder(const Params& p, const LadderOptions& opt);

// The fitted per-unit-length functions, as the ladder realises them.
cd ladder_z_loss(const Ladder& lad, double f);  // r0 + Foster sum, per metre
cd ladder_eps(const Ladder& lad, double f);     // e_t + Debye sum, normalised
// The exact ABCD of the ladder's odd or even mode, as the netlist builds it.
Abcd ladder_abcd(const Ladder& lad, Mode m, double f, Parts parts = {});

// T-line impedances of the netlist: to ground (each side) and between the conductors.
double t_z_ground(const Ladder& lad);
double t_z_between(const Ladder& lad);  // infinite (no such line) when uncoupled

// The netlist text: header (generated-file notice, command, parameters, figures of the fit),
// then .subckt luavel_channel txp txn padp padn ... .ends.
std::string write_netlist(const Ladder& lad, const std::string& command);
// Counts the netlist's nodes (distinct names other than ground), T-line internals excluded.
int count_nodes(const std::string& netlist);

}  // namespace luavel::channel
