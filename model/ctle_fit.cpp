// ==========================================================================================
// ctle_fit.cpp            one-zero two-pole fit of the CTLE's ac
// ==========================================================================================
#include "luavel/model/ctle_fit.hpp"

#include <algorithm>
#include <array>
#include <cmath>

#include "luavel/wrdata.hpp"

namespace luavel::model {

using cd = std::complex<double>;

namespace {

template <std::size_t N>
bool solve(std::array<std::array<double, N>, N> a, std::array<double, N> b, std::array<double, N>& x) {
    for (std::size_t c = 0; c < N; ++c) {
        std::size_t piv = c;
        for (std::size_t r = c + 1; r < N; ++r)
            if (std::fabs(a[r][c]) > std::fabs(a[piv][c])) piv = r;
        if (!(std::fabs(a[piv][c]) > 0)) return false;
        std::swap(a[c], a[piv]);
        std::swap(b[c], b[piv]);
        for (std::size_t r = c + 1; r < N; ++r) {
            const double m = a[r][c] / a[c][c];
            for (std::size_t k = c; k < N; ++k) a[r][k] -= m * a[c][k];
            b[r] -= m * b[c];
        }
    }
    for (std::size_t c = N; c-- > 0;) {
        double s = b[c];
        for (std::size_t k = c + 1; k < N; ++k) s -= a[c][k] * x[k];
        x[c] = s / a[c][c];
    }
    return std::all_of(x.begin(), x.end(), [](double v) { return std::isfinite(v); });
}

struct Theta {
    double k, lz, lp1, lp2;  // K and the natural logs of fz, fp1, fp2
};

cd model_at(const Theta& q, double f) {
    const cd jf(0, f);
    return q.k * (1.0 + jf / std::exp(q.lz)) / ((1.0 + jf / std::exp(q.lp1)) * (1.0 + jf / std::exp(q.lp2)));
}

double cost(const Theta& q, const std::vector<double>& f, const std::vector<cd>& h) {
    double s = 0;
    for (std::size_t i = 0; i < f.size(); ++i) s += std::norm(model_at(q, f[i]) - h[i]);
    return s;
}

// Sanathanan-Koerner: N(s) / D(s) with N = b0 + b1 s, D = 1 + a1 s + a2 s^2, s in units of
// 1 GHz, each pass weighted by 1 / |D| of the pass before.
bool sk_start(const std::vector<double>& f, const std::vector<cd>& h, Theta& q) {
    std::array<double, 4> x{};
    std::vector<cd> d_prev(f.size(), 1.0);
    for (int pass = 0; pass < 12; ++pass) {
        std::array<std::array<double, 4>, 4> a{};
        std::array<double, 4> b{};
        for (std::size_t i = 0; i < f.size(); ++i) {
            const cd s(0, f[i] / 1e9);
            const double w = 1.0 / std::norm(d_prev[i]);
            // b0 + b1 s - a1 s H - a2 s^2 H = H
            const std::array<cd, 4> row = {1.0, s, -s * h[i], -s * s * h[i]};
            for (int part = 0; part < 2; ++part) {
                std::array<double, 4> r;
                for (int k = 0; k < 4; ++k) r[k] = part ? row[k].imag() : row[k].real();
                const double rhs = part ? h[i].imag() : h[i].real();
                for (int m = 0; m < 4; ++m) {
                    for (int k = 0; k < 4; ++k) a[m][k] += w * r[m] * r[k];
                    b[m] += w * r[m] * rhs;
                }
            }
        }
        if (!solve(a, b, x)) return false;
        for (std::size_t i = 0; i < f.size(); ++i) {
            const cd s(0, f[i] / 1e9);
            d_prev[i] = 1.0 + x[2] * s + x[3] * s * s;
        }
    }
    const double b0 = x[0], b1 = x[1], a1 = x[2], a2 = x[3];
    if (!(b0 != 0 && b1 / b0 > 0 && a1 > 0 && a2 > 0)) return false;
    // D = (1 + s/p1)(1 + s/p2): p1 p2 = 1/a2, p1 + p2 = a1/a2
    const double sum = a1 / a2, prod = 1 / a2, disc = sum * sum - 4 * prod;
    double p1, p2;
    if (disc >= 0) {
        p1 = (sum - std::sqrt(disc)) / 2;
        p2 = (sum + std::sqrt(disc)) / 2;
    } else {
        p1 = p2 = std::sqrt(prod);  // complex pair: start from their magnitude
    }
    q = {b0, std::log(b0 / b1 * 1e9), std::log(p1 * 1e9), std::log(p2 * 1e9)};
    return std::isfinite(q.lz) && std::isfinite(q.lp1) && std::isfinite(q.lp2);
}

Theta levenberg_marquardt(Theta q, const std::vector<double>& f, const std::vector<cd>& h) {
    double lambda = 1e-3;
    double c = cost(q, f, h);
    for (int it = 0; it < 200; ++it) {
        std::array<std::array<double, 4>, 4> jtj{};
        std::array<double, 4> jtr{};
        for (std::size_t i = 0; i < f.size(); ++i) {
            const cd m = model_at(q, f[i]);
            const cd r = m - h[i];
            const cd jf(0, f[i]);
            const cd wz = std::exp(q.lz), w1 = std::exp(q.lp1), w2 = std::exp(q.lp2);
            // dH/dK, and d/d(ln fx) of (1 + s/fx)^(+-1)
            const std::array<cd, 4> g = {
                m / q.k,
                m * (-jf / wz) / (1.0 + jf / wz),
                m * (jf / w1) / (1.0 + jf / w1),
                m * (jf / w2) / (1.0 + jf / w2),
            };
            for (int a = 0; a < 4; ++a) {
                for (int b = 0; b < 4; ++b) jtj[a][b] += (std::conj(g[a]) * g[b]).real();
                jtr[a] += (std::conj(g[a]) * r).real();
            }
        }
        bool improved = false;
        for (int tries = 0; tries < 12 && !improved; ++tries) {
            auto a = jtj;
            std::array<double, 4> b, dx{};
            for (int k = 0; k < 4; ++k) {
                a[k][k] *= 1 + lambda;
                b[k] = -jtr[k];
            }
            if (!solve(a, b, dx)) {
                lambda *= 10;
                continue;
            }
            const Theta t{q.k + dx[0], q.lz + dx[1], q.lp1 + dx[2], q.lp2 + dx[3]};
            const double ct = cost(t, f, h);
            if (ct < c) {
                const double gain = (c - ct) / c;
                q = t;
                c = ct;
                lambda = std::max(lambda / 10, 1e-12);
                improved = true;
                if (gain < 1e-14) return q;
            } else {
                lambda *= 10;
            }
        }
        if (!improved) break;
    }
    return q;
}

}  // namespace

cd CtleFit::at(double f) const {
    const cd jf(0, f);
    return k * (1.0 + jf / fz) / ((1.0 + jf / fp1) * (1.0 + jf / fp2));
}

CtleFit fit_ctle(const CtleAc& ac, double f_max) {
    std::vector<double> f;
    std::vector<cd> h;
    for (std::size_t i = 0; i < ac.f.size() && i < ac.h.size(); ++i)
        if (ac.f[i] <= f_max) {
            f.push_back(ac.f[i]);
            h.push_back(ac.h[i]);
        }
    if (f.size() < 6) throw InputError("fit_ctle: fewer than six points at or below f_max");

    // two starts: the linearised fit, and a generic CTLE (zero 300 MHz, poles 1 and 3 GHz)
    std::vector<Theta> starts;
    Theta q;
    if (sk_start(f, h, q)) starts.push_back(q);
    starts.push_back({h.front().real(), std::log(3e8), std::log(1e9), std::log(3e9)});
    Theta best{};
    double best_cost = INFINITY;
    for (const Theta& s : starts) {
        const Theta t = levenberg_marquardt(s, f, h);
        const double c = cost(t, f, h);
        if (std::isfinite(c) && c < best_cost) {
            best = t;
            best_cost = c;
        }
    }
    if (!std::isfinite(best_cost)) throw InputError("fit_ctle: no fit converged");

    CtleFit r;
    r.k = best.k;
    r.fz = std::exp(best.lz);
    r.fp1 = std::exp(best.lp1);
    r.fp2 = std::exp(best.lp2);
    if (r.fp1 > r.fp2) std::swap(r.fp1, r.fp2);
    double num = 0, den = 0;
    for (std::size_t i = 0; i < f.size(); ++i) {
        const double e = std::abs(r.at(f[i]) - h[i]);
        num += e * e;
        den += std::norm(h[i]);
        r.err_max = std::max(r.err_max, e / std::abs(h[i]));
    }
    r.err = std::sqrt(num / den);
    r.points = f.size();
    if (!(r.fz > 0 && r.fp1 > 0 && r.fp2 > 0 && std::isfinite(r.k)))
        throw InputError("fit_ctle: the fit's corners are not real and positive");
    return r;
}

}  // namespace luavel::model
