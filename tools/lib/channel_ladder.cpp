// Fitting the channel ladder and writing its netlist (see luavel/channel_ladder.hpp).
#include "luavel/channel_ladder.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <set>
#include <sstream>

namespace luavel::channel {

namespace {

// Least squares min |A x - b| by Householder QR; A is rows x cols, row-major.
std::vector<double> least_squares(std::vector<std::vector<double>> a, std::vector<double> b) {
    const std::size_t m = a.size(), n = a.front().size();
    if (m < n) throw InputError("channel fit: fewer points than unknowns");
    for (std::size_t k = 0; k < n; ++k) {
        double norm = 0;
        for (std::size_t i = k; i < m; ++i) norm += a[i][k] * a[i][k];
        norm = std::sqrt(norm);
        if (norm == 0) throw InputError("channel fit: singular (a pole adds nothing)");
        const double alpha = a[k][k] > 0 ? -norm : norm;
        std::vector<double> v(m, 0.0);
        for (std::size_t i = k; i < m; ++i) v[i] = a[i][k];
        v[k] -= alpha;
        double vv = 0;
        for (std::size_t i = k; i < m; ++i) vv += v[i] * v[i];
        if (vv == 0) continue;
        for (std::size_t j = k; j < n; ++j) {
            double s = 0;
            for (std::size_t i = k; i < m; ++i) s += v[i] * a[i][j];
            s = 2 * s / vv;
            for (std::size_t i = k; i < m; ++i) a[i][j] -= s * v[i];
        }
        double s = 0;
        for (std::size_t i = k; i < m; ++i) s += v[i] * b[i];
        s = 2 * s / vv;
        for (std::size_t i = k; i < m; ++i) b[i] -= s * v[i];
    }
    std::vector<double> x(n, 0.0);
    for (std::size_t k = n; k-- > 0;) {
        double s = b[k];
        for (std::size_t j = k + 1; j < n; ++j) s -= a[k][j] * x[j];
        if (std::fabs(a[k][k]) < 1e-300) throw InputError("channel fit: singular");
        x[k] = s / a[k][k];
    }
    return x;
}

// Non-negative least squares, min |A x - b| with x >= 0 (Lawson and Hanson's active set).
std::vector<double> nnls(const std::vector<std::vector<double>>& a, const std::vector<double>& b) {
    const std::size_t m = a.size(), n = a.front().size();
    std::vector<double> x(n, 0.0);
    std::vector<bool> passive(n, false);
    auto residual = [&](const std::vector<double>& v) {
        std::vector<double> r(b);
        for (std::size_t i = 0; i < m; ++i)
            for (std::size_t j = 0; j < n; ++j) r[i] -= a[i][j] * v[j];
        return r;
    };
    auto solve_passive = [&]() {
        std::vector<std::size_t> idx;
        for (std::size_t j = 0; j < n; ++j)
            if (passive[j]) idx.push_back(j);
        std::vector<std::vector<double>> sub(m, std::vector<double>(idx.size()));
        for (std::size_t i = 0; i < m; ++i)
            for (std::size_t k = 0; k < idx.size(); ++k) sub[i][k] = a[i][idx[k]];
        const auto zs = least_squares(sub, b);
        std::vector<double> z(n, 0.0);
        for (std::size_t k = 0; k < idx.size(); ++k) z[idx[k]] = zs[k];
        return z;
    };
    for (std::size_t outer = 0; outer < 3 * n + 10; ++outer) {
        const auto r = residual(x);
        double best = 0;
        std::size_t t = n;
        for (std::size_t j = 0; j < n; ++j) {
            if (passive[j]) continue;
            double w = 0;
            for (std::size_t i = 0; i < m; ++i) w += a[i][j] * r[i];
            if (w > best * (1 + 1e-12) && w > 1e-14) {
                best = w;
                t = j;
            }
        }
        if (t == n) break;
        passive[t] = true;
        for (std::size_t inner = 0; inner < 3 * n + 10; ++inner) {
            const auto z = solve_passive();
            bool all_pos = true;
            for (std::size_t j = 0; j < n; ++j)
                if (passive[j] && z[j] <= 0) all_pos = false;
            if (all_pos) {
                x = z;
                break;
            }
            double alpha = 1;
            for (std::size_t j = 0; j < n; ++j)
                if (passive[j] && z[j] <= 0) alpha = std::min(alpha, x[j] / (x[j] - z[j]));
            for (std::size_t j = 0; j < n; ++j) {
                x[j] += alpha * (z[j] - x[j]);
                if (passive[j] && x[j] <= 1e-15 * (1 + std::fabs(z[j]))) {
                    passive[j] = false;
                    x[j] = 0;
                }
            }
        }
    }
    return x;
}

// Real coefficients x >= 0 minimising max_i scale_i |sum_k basis_ik x_k - target_i| (near-minimax):
// weighted least squares, the weights updated by Lawson's rule w_i <- w_i |e_i| for 40 rounds.
std::vector<double> minimax_fit(const std::vector<std::vector<cd>>& basis, const std::vector<cd>& target,
                                const std::vector<double>& scale) {
    const std::size_t m = basis.size();
    std::vector<double> w(m, 1.0 / m), x;
    for (int it = 0; it < 40; ++it) {
        std::vector<std::vector<double>> a;
        std::vector<double> b;
        for (std::size_t i = 0; i < m; ++i) {
            const double s = scale[i] * std::sqrt(w[i]);
            std::vector<double> re, im;
            for (const cd& v : basis[i]) {
                re.push_back(s * v.real());
                im.push_back(s * v.imag());
            }
            a.push_back(re);
            b.push_back(s * target[i].real());
            a.push_back(im);
            b.push_back(s * target[i].imag());
        }
        x = nnls(a, b);
        double sum = 0;
        std::vector<double> e(m);
        for (std::size_t i = 0; i < m; ++i) {
            cd fit = 0;
            for (std::size_t k = 0; k < x.size(); ++k) fit += x[k] * basis[i][k];
            e[i] = scale[i] * std::abs(fit - target[i]);
            sum += w[i] * e[i];
        }
        if (!(sum > 0)) break;
        for (std::size_t i = 0; i < m; ++i) w[i] = w[i] * e[i] / sum;
    }
    return x;
}

std::vector<double> fit_points(const LadderOptions& o) {
    const int n = 200;
    std::vector<double> f(n);
    for (int i = 0; i < n; ++i)
        f[i] = o.fit_lo * std::pow(o.fit_hi / o.fit_lo, double(i) / (n - 1));
    return f;
}

// Branch functions: Foster R||L per unit R, Debye R-C per unit step.
cd foster(double f, double fk) {
    const cd s(0, f / fk);
    return s / (1.0 + s);
}
cd debye(double f, double fk) { return 1.0 / (1.0 + cd(0, f / fk)); }

std::string num(double v) {
    char buf[40];
    std::snprintf(buf, sizeof buf, "%.6g", v);
    return buf;
}

}  // namespace

// The cells' first stop band, 1 / (2 x cell delay) of the main section.
double stop_band(const Ladder& lad) {
    const Params& p = lad.p;
    const double dx = p.len_main / lad.opt.cells_main;
    return 1.0 / (2 * dx * std::sqrt(mode_l(p, Mode::odd) * mode_c(p, Mode::odd) * lad.e_t));
}

// Weight of the skin fit: full up to half the stop band, falling as 1/f^2 above it, where the
// cells no longer follow the line and the pulse has little energy left.
static double skin_weight(const Ladder& lad, double f) {
    if (!lad.opt.bloch) return 1.0;
    const double fh = 0.5 * stop_band(lad);
    return f <= fh ? 1.0 : (fh / f) * (fh / f);
}

cd skin_target(const Ladder& lad, double f) {
    const Params& p = lad.p;
    const LadderOptions& o = lad.opt;
    const cd plain = z_skin(p, f);
    if (!o.bloch) return plain;
    // The cell T(dx) Z Y has cosh(g_B dx) = (1 + Z Y / 2) cos(th) + j sin(th) (Z / Z0 + Y Z0) / 2.
    // With Y the fitted Debye lump, the Z that makes g_B the line's own g:
    const double dx = p.len_main / o.cells_main;
    const double lo = mode_l(p, Mode::odd), co = mode_c(p, Mode::odd);
    const double z0 = std::sqrt(lo / (co * lad.e_t));
    const double th = 2 * kPi * f * dx * std::sqrt(lo * co * lad.e_t);
    const double fb = stop_band(lad);
    cd yd = 0;
    for (std::size_t k = 0; k < lad.debye_d.size(); ++k)
        yd += lad.debye_d[k] * debye(f, o.debye_poles[k]);
    yd *= cd(0, 2 * kPi * f * co) * dx;
    const Rlgc r = rlgc(p, Mode::odd, f);
    const cd gdx = std::sqrt(r.z * r.y) * dx;
    const cd num = std::cosh(gdx) - std::cos(th) - cd(0, 0.5 * std::sin(th)) * yd * z0;
    const cd den = yd * (0.5 * std::cos(th)) + cd(0, 0.5 * std::sin(th) / z0);
    const cd corrected = num / den / dx - p.r0;
    // full correction below half the stop band, none above 0.8 of it, a cosine taper between
    const double u = (f / fb - 0.5) / 0.3;
    const double w = u <= 0 ? 1.0 : u >= 1 ? 0.0 : 0.5 * (1 + std::cos(kPi * u));
    return plain + w * (corrected - plain);
}

Ladder fit_ladder(const Params& p, const LadderOptions& opt) {
    validate(p);
    if (opt.cells_main < 1 || opt.cells_stub < 1) throw InputError("ladder: need at least one cell a section");
    if (opt.skin_poles.empty() || opt.debye_poles.empty())
        throw InputError("ladder: need skin and Debye poles");
    if (!(opt.fit_lo > 0 && opt.fit_hi > opt.fit_lo)) throw InputError("ladder: bad fit band");
    Ladder lad;
    lad.p = p;
    lad.opt = opt;
    const auto fs = fit_points(opt);

    // Dielectric: e_t + sum_k d_k debye(f, f_k) ~ eps_n(f), relative to tan_d. Skin: sum_k R_k
    // foster(f, f_k) ~ the series loss less R0, relative to |r0 + z_skin| (the whole series loss,
    // which sets the attenuation). Both near-minimax (Lawson's reweighted least squares).
    {
        std::vector<std::vector<cd>> basis;
        std::vector<cd> target;
        std::vector<double> scale;
        for (double f : fs) {
            std::vector<cd> row{1.0};
            for (double fk : opt.debye_poles) row.push_back(debye(f, fk));
            basis.push_back(row);
            target.push_back(eps_n(p, f));
            scale.push_back(1.0 / std::max(p.tand, 1e-6));
        }
        auto x = minimax_fit(basis, target, scale);
        lad.e_t = x[0];
        lad.debye_d.assign(x.begin() + 1, x.end());
        if (!(lad.e_t > 0)) throw InputError("ladder: high-frequency permittivity fits negative");
        for (double d : lad.debye_d)
            if (!(d >= 0)) throw InputError("ladder: a Debye branch fits negative");
    }
    {
        std::vector<std::vector<cd>> basis;
        std::vector<cd> target;
        std::vector<double> scale;
        for (double f : fs) {
            std::vector<cd> row;
            for (double fk : opt.skin_poles) row.push_back(foster(f, fk));
            basis.push_back(row);
            target.push_back(skin_target(lad, f));
            scale.push_back(skin_weight(lad, f) / std::abs(p.r0 + z_skin(p, f)));
        }
        lad.skin_r = minimax_fit(basis, target, scale);
        for (double r : lad.skin_r)
            if (!(r >= 0)) throw InputError("ladder: a skin branch fits negative");
        if (*std::max_element(lad.skin_r.begin(), lad.skin_r.end()) <= 0 && p.rs > 0)
            throw InputError("ladder: no skin branch fits; move the poles into the band");
    }
    for (int i = 0; i <= 200; ++i) {
        const double f = opt.err_lo * std::pow(opt.err_hi / opt.err_lo, i / 200.0);
        const cd zt = p.r0 + z_skin(p, f);
        const cd want = p.r0 + skin_target(lad, f);
        if (!opt.bloch || f <= 0.5 * stop_band(lad)) {  // above, the fit is left loose on purpose
            lad.skin_fit_err = std::max(lad.skin_fit_err, std::abs(ladder_z_loss(lad, f) - want) / std::abs(zt));
            lad.bloch_corr = std::max(lad.bloch_corr, std::abs(want - zt) / std::abs(zt));
        }
        lad.eps_fit_err = std::max(lad.eps_fit_err,
                                   std::abs(ladder_eps(lad, f) - eps_n(p, f)) / std::max(p.tand, 1e-6));
    }
    return lad;
}

cd ladder_z_loss(const Ladder& lad, double f) {
    cd z = lad.p.r0;
    for (std::size_t k = 0; k < lad.skin_r.size(); ++k)
        z += lad.skin_r[k] * foster(f, lad.opt.skin_poles[k]);
    return z;
}

cd ladder_eps(const Ladder& lad, double f) {
    cd e = lad.e_t;
    for (std::size_t k = 0; k < lad.debye_d.size(); ++k)
        e += lad.debye_d[k] * debye(f, lad.opt.debye_poles[k]);
    return e;
}

namespace {
double t_z(const Ladder& lad, Mode m) {
    return std::sqrt(mode_l(lad.p, m) / (mode_c(lad.p, m) * lad.e_t));
}
double t_delay_per_m(const Ladder& lad) {
    return std::sqrt(mode_l(lad.p, Mode::odd) * mode_c(lad.p, Mode::odd) * lad.e_t);
}
}  // namespace

double t_z_ground(const Ladder& lad) { return t_z(lad, Mode::even); }
double t_z_between(const Ladder& lad) {
    // Three lines (p to ground, n to ground, p to n) of one delay make a coupled pair whose
    // characteristic admittance matrix is [[Yg + Yb, -Yb], [-Yb, Yg + Yb]]: odd Yg + 2 Yb, even Yg.
    const double yb = (1.0 / t_z(lad, Mode::odd) - 1.0 / t_z(lad, Mode::even)) / 2;
    return yb > 1e-12 ? 1.0 / yb : std::numeric_limits<double>::infinity();
}

Abcd ladder_abcd(const Ladder& lad, Mode m, double f, Parts parts) {
    const auto& p = lad.p;
    const double w = 2 * kPi * f;
    const double zt = t_z(lad, m), tdm = t_delay_per_m(lad);
    cd ydeb = 0;
    for (std::size_t k = 0; k < lad.debye_d.size(); ++k)
        ydeb += lad.debye_d[k] * debye(f, lad.opt.debye_poles[k]);
    ydeb *= cd(0, w * mode_c(p, m));  // per metre
    const cd zl = ladder_z_loss(lad, f);
    Abcd t;
    if (parts.caps) t = t * series(1.0 / cd(0, w * p.c_ac));
    auto section = [&](double len, int n) {
        const double dx = len / n;
        for (int i = 0; i < n; ++i) {
            t = t * ideal_line(zt, (i == 0 ? dx / 2 : dx) * tdm, f);
            t = t * series(zl * dx);
            t = t * shunt(ydeb * dx);
        }
        t = t * ideal_line(zt, dx / 2 * tdm, f);
    };
    section(p.len_main, lad.opt.cells_main);
    if (parts.connector) t = t * shunt(cd(0, w * p.c_conn));
    section(p.len_stub, lad.opt.cells_stub);
    return t;
}

std::string write_netlist(const Ladder& lad, const std::string& command) {
    const auto& p = lad.p;
    if (!(p.r0 > 0)) throw InputError("write_netlist: the netlist needs r0 > 0 (R0 carries each cell)");
    const auto& o = lad.opt;
    const double tdm = t_delay_per_m(lad);
    const double zg = t_z_ground(lad), zb = t_z_between(lad);
    const double cg = p.c - p.cm;  // capacitance to ground per conductor
    std::ostringstream h, b;
    h << "* luavel_channel: GENERATED FILE, do not edit by hand.\n"
      << "* Generated by tools/bin/chgen.cpp with: " << command << "\n"
      << "* (the Makefile target `channel` regenerates it, runs the check and draws the plot).\n"
      << "*\n"
      << "* Board channel between the bench transmitter (txp txn) and the receiver pads (padp padn),\n"
      << "* ground node 0: 100 nF AC caps at the transmitter, a coupled differential stripline of\n"
      << "* " << num(p.len_main) << " m, a " << num(p.c_conn * 1e12) << " pF-a-side connector, then "
      << num(p.len_stub) << " m of the same line to the pads.\n"
      << "* Ideal coupled T lines (rel=10) carry the delay; between them lumped loss cells: R0 and\n"
      << "* R||L Foster branches for skin loss, R-C Debye branches for dielectric loss.\n"
      << "* Three T lines of one delay make the coupled pair: each side to ground (Z0 = even-mode\n"
      << "* impedance) and one between the sides (Z0 = 2 / (1/Zodd - 1/Zeven)).\n"
      << "*\n"
      << "* Per-unit-length parameters (per conductor; c = Maxwell diagonal, cm = mutual):\n"
      << format_params(p, "* param ")
      << "*\n"
      << "* Fit: skin poles";
    for (double f : o.skin_poles) h << " " << num(f);
    h << " Hz, Debye poles";
    for (double f : o.debye_poles) h << " " << num(f);
    h << " Hz, fitted " << num(o.fit_lo) << " to " << num(o.fit_hi) << " Hz\n"
      << "* worst fit errors from " << num(o.err_lo) << " Hz: skin " << num(100 * lad.skin_fit_err)
      << " % of |R0 + Zskin| to " << num(o.bloch ? std::min(o.err_hi, 0.5 * stop_band(lad)) : o.err_hi)
      << " Hz, permittivity " << num(100 * lad.eps_fit_err) << " % of tan_d to " << num(o.err_hi) << " Hz\n"
      << "* skin lumps " << (o.bloch ? "set so each cell propagates as the line does (largest change "
                                      : "fitted to the plain line impedance (")
      << num(100 * lad.bloch_corr) << " % of |R0 + Zskin|); cells' first stop band "
      << num(stop_band(lad) / 1e9) << " GHz\n"
      << "* cells: " << o.cells_main << " main, " << o.cells_stub << " stub; T lines Z0 "
      << num(zg) << " ohm to ground, " << num(zb) << " ohm between sides, "
      << num(tdm * 1e9) << " ns/m\n";

    b << ".subckt luavel_channel txp txn padp padn\n";
    b << "* board AC-coupling caps (board parts, ideal C)\n";
    b << "Cacp txp ap0 " << num(p.c_ac) << "\n";
    b << "Cacn txn an0 " << num(p.c_ac) << "\n";
    int seg = 0;  // T-line segment counter
    int cell = 0;  // loss-cell counter
    std::string cur = "0";  // node index suffix; sides are "ap"/"an" + suffix
    auto node = [](const std::string& side, const std::string& id) { return side + id; };
    int next_id = 1;
    auto tline = [&](double len) {
        const std::string from = cur, to = std::to_string(next_id++);
        ++seg;
        const std::string td = num(len * tdm);
        b << "Tgp" << seg << " " << node("ap", from) << " 0 " << node("ap", to) << " 0 Z0=" << num(zg)
          << " TD=" << td << " rel=10\n";
        b << "Tgn" << seg << " " << node("an", from) << " 0 " << node("an", to) << " 0 Z0=" << num(zg)
          << " TD=" << td << " rel=10\n";
        if (std::isfinite(zb))
            b << "Tb" << seg << " " << node("ap", from) << " " << node("an", from) << " "
              << node("ap", to) << " " << node("an", to) << " Z0=" << num(zb) << " TD=" << td
              << " rel=10\n";
        cur = to;
    };
    auto loss_cell = [&](double dx) {
        ++cell;
        const std::string to = std::to_string(next_id++);
        const std::string c = std::to_string(cell);
        for (const std::string side : {"p", "n"}) {
            const std::string from_n = node("a" + side, cur), to_n = node("a" + side, to);
            // series: R0 then the Foster branches (a branch fitted to zero is a short, left out)
            std::vector<std::size_t> active;
            for (std::size_t k = 0; k < lad.skin_r.size(); ++k)
                if (lad.skin_r[k] > 0) active.push_back(k);
            std::string prev = from_n;
            std::string nxt = active.empty() ? to_n : "s" + side + c + "_1";
            b << "R0" << side << c << " " << prev << " " << nxt << " " << num(p.r0 * dx) << "\n";
            prev = nxt;
            for (std::size_t i = 0; i < active.size(); ++i) {
                const std::size_t k = active[i];
                nxt = (i + 1 == active.size()) ? to_n : "s" + side + c + "_" + std::to_string(i + 2);
                const double r = lad.skin_r[k] * dx;
                const double l = r / (2 * kPi * o.skin_poles[k]);
                b << "Rs" << side << c << "_" << k + 1 << " " << prev << " " << nxt << " " << num(r) << "\n";
                b << "Ls" << side << c << "_" << k + 1 << " " << prev << " " << nxt << " " << num(l) << "\n";
                prev = nxt;
            }
            // shunt: Debye branches to ground (a branch fitted to zero is open, left out)
            for (std::size_t k = 0; k < lad.debye_d.size(); ++k) {
                if (!(lad.debye_d[k] > 0)) continue;
                const double cap = cg * lad.debye_d[k] * dx;
                const double res = 1.0 / (2 * kPi * o.debye_poles[k] * cap);
                const std::string mid = "d" + side + c + "_" + std::to_string(k + 1);
                b << "Rd" << side << c << "_" << k + 1 << " " << to_n << " " << mid << " " << num(res) << "\n";
                b << "Cd" << side << c << "_" << k + 1 << " " << mid << " 0 " << num(cap) << "\n";
            }
        }
        if (p.cm > 0) {
            for (std::size_t k = 0; k < lad.debye_d.size(); ++k) {
                if (!(lad.debye_d[k] > 0)) continue;
                const double cap = p.cm * lad.debye_d[k] * dx;
                const double res = 1.0 / (2 * kPi * o.debye_poles[k] * cap);
                const std::string mid = "dm" + c + "_" + std::to_string(k + 1);
                b << "Rdm" << c << "_" << k + 1 << " " << node("ap", to) << " " << mid << " " << num(res) << "\n";
                b << "Cdm" << c << "_" << k + 1 << " " << mid << " " << node("an", to) << " " << num(cap) << "\n";
            }
        }
        cur = to;
    };
    auto section = [&](double len, int n, const char* what) {
        b << "* " << what << ": " << n << " cells of " << num(len / n) << " m\n";
        const double dx = len / n;
        for (int i = 0; i < n; ++i) {
            tline(i == 0 ? dx / 2 : dx);
            loss_cell(dx);
        }
        tline(dx / 2);
    };
    section(p.len_main, o.cells_main, "main line, transmitter to connector");
    b << "* connector, each side to ground\n";
    b << "Cconp " << node("ap", cur) << " 0 " << num(p.c_conn) << "\n";
    b << "Cconn " << node("an", cur) << " 0 " << num(p.c_conn) << "\n";
    section(p.len_stub, o.cells_stub, "stub, connector to pads");
    // the last nodes are the ports: join them with zero-length wires would add elements, so the
    // last T line's far nodes are renamed to the ports instead
    std::string body = b.str();
    const std::string lp = node("ap", cur) + " ", ln = node("an", cur) + " ";
    auto replace_all = [](std::string& s, const std::string& from, const std::string& to) {
        for (std::size_t pos = 0; (pos = s.find(from, pos)) != std::string::npos; pos += to.size())
            s.replace(pos, from.size(), to);
    };
    replace_all(body, " " + lp, " padp ");
    replace_all(body, " " + ln, " padn ");
    body += ".ends luavel_channel\n";
    return h.str() + "*\n" + body;
}

int count_nodes(const std::string& netlist) {
    std::istringstream in(netlist);
    std::string line;
    std::set<std::string> nodes;
    bool inside = false;
    while (std::getline(in, line)) {
        std::istringstream ls(line);
        std::vector<std::string> tok;
        for (std::string s; ls >> s;) tok.push_back(s);
        if (tok.empty() || tok[0][0] == '*') continue;
        if (tok[0] == ".subckt") {
            inside = true;
            for (std::size_t i = 2; i < tok.size(); ++i) nodes.insert(tok[i]);
            continue;
        }
        if (tok[0] == ".ends") inside = false;
        if (!inside) continue;
        const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(tok[0][0])));
        const std::size_t n_nodes = kind == 't' ? 4 : 2;
        for (std::size_t i = 1; i <= n_nodes && i < tok.size(); ++i) nodes.insert(tok[i]);
    }
    nodes.erase("0");
    return static_cast<int>(nodes.size());
}

}  // namespace luavel::channel
