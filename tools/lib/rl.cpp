#include "luavel/rl.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <string>

namespace luavel {

double reflection_mag(std::complex<double> zd, double z0) {
    if (!(z0 > 0) || !std::isfinite(zd.real()) || !std::isfinite(zd.imag()))
        throw InputError("reflection: impedance not finite or reference not positive");
    const std::complex<double> den = zd + z0;
    if (std::abs(den) == 0) throw InputError("reflection: Zd = -Z0");
    return std::abs((zd - z0) / den);
}

double return_loss_db(std::complex<double> zd, double z0) {
    const double g = reflection_mag(zd, z0);
    if (g == 0) return std::numeric_limits<double>::infinity();
    return -20.0 * std::log10(g);
}

ReturnLoss return_loss_band(const std::vector<double>& f, const std::vector<std::complex<double>>& zd,
                            double f_lo, double f_hi, double f_probe, double z0) {
    if (f.size() != zd.size()) throw InputError("return loss: frequency and impedance sizes differ");
    if (f.size() < 2) throw InputError("return loss: fewer than two frequency points");
    if (!(f_lo > 0) || !(f_hi > f_lo)) throw InputError("return loss: band is empty");
    for (std::size_t i = 0; i < f.size(); ++i) {
        if (!std::isfinite(f[i])) throw InputError("return loss: frequency not finite");
        if (i > 0 && !(f[i] > f[i - 1])) throw InputError("return loss: frequencies do not rise");
    }
    const double tol = 1e-9;
    if (f.front() > f_lo * (1 + tol) || f.back() < f_hi * (1 - tol))
        throw InputError("return loss: the data do not cover the band");
    if (f_probe < f.front() * (1 - tol) || f_probe > f.back() * (1 + tol))
        throw InputError("return loss: the probe frequency lies outside the data");

    ReturnLoss r{std::numeric_limits<double>::infinity(), 0.0, 0.0};
    std::vector<double> g(f.size());
    for (std::size_t i = 0; i < f.size(); ++i) {
        g[i] = reflection_mag(zd[i], z0);
        if (f[i] < f_lo * (1 - tol) || f[i] > f_hi * (1 + tol)) continue;
        const double rl = g[i] == 0 ? std::numeric_limits<double>::infinity() : -20.0 * std::log10(g[i]);
        if (rl < r.min_db || r.f_min_hz == 0) {
            r.min_db = rl;
            r.f_min_hz = f[i];
        }
    }
    if (r.f_min_hz == 0) throw InputError("return loss: no point inside the band");
    // probe: |gamma| linear in f between the neighbours
    std::size_t j = 1;
    while (j < f.size() - 1 && f[j] < f_probe) ++j;
    const double x = std::min(1.0, std::max(0.0, (f_probe - f[j - 1]) / (f[j] - f[j - 1])));
    const double gp = g[j - 1] + x * (g[j] - g[j - 1]);
    r.at_probe_db = gp == 0 ? std::numeric_limits<double>::infinity() : -20.0 * std::log10(gp);
    return r;
}

ReturnLoss return_loss_table(const Table& t, const std::string& name, double f_lo, double f_hi,
                             double f_probe, double z0) {
    return return_loss_band(t.col("frequency"), t.complex_col(name), f_lo, f_hi, f_probe, z0);
}

}  // namespace luavel
