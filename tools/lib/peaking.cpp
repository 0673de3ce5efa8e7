#include "luavel/peaking.hpp"

#include <cmath>
#include <string>

namespace luavel {

namespace {
void check_sweep(const std::vector<double>& f, const std::vector<std::complex<double>>& h) {
    if (f.size() != h.size()) throw InputError("peaking: frequency and response sizes differ");
    if (f.size() < 2) throw InputError("peaking: fewer than two frequency points");
    for (std::size_t i = 0; i < f.size(); ++i) {
        if (!std::isfinite(f[i]) || !(f[i] > 0)) throw InputError("peaking: frequency not finite and positive");
        if (i > 0 && !(f[i] > f[i - 1])) throw InputError("peaking: frequencies do not rise");
        if (!std::isfinite(h[i].real()) || !std::isfinite(h[i].imag()))
            throw InputError("peaking: response not finite");
        if (std::abs(h[i]) == 0) throw InputError("peaking: response is zero");
    }
}
double db(std::complex<double> x) { return 20.0 * std::log10(std::abs(x)); }
}  // namespace

double gain_db_at(const std::vector<double>& f, const std::vector<std::complex<double>>& h, double f0) {
    check_sweep(f, h);
    const double tol = 1e-9;
    if (!(f0 >= f.front() * (1 - tol)) || !(f0 <= f.back() * (1 + tol)))
        throw InputError("peaking: " + std::to_string(f0) + " Hz lies outside the sweep");
    std::size_t j = 1;
    while (j < f.size() - 1 && f[j] < f0) ++j;
    const double a = std::log(f[j - 1]), b = std::log(f[j]);
    double x = (std::log(f0) - a) / (b - a);
    x = x < 0 ? 0 : (x > 1 ? 1 : x);
    return db(h[j - 1]) + x * (db(h[j]) - db(h[j - 1]));
}

Peaking peaking(const std::vector<double>& f, const std::vector<std::complex<double>>& h,
                double f_probe, double f_dc_max) {
    check_sweep(f, h);
    if (f.front() > f_dc_max)
        throw InputError("peaking: the sweep starts at " + std::to_string(f.front()) +
                         " Hz, above the DC reference limit");
    Peaking p{};
    p.dc_gain_db = db(h.front());
    p.peak_db = gain_db_at(f, h, f_probe) - p.dc_gain_db;
    p.max_db = db(h.front()) - p.dc_gain_db;
    p.f_max_hz = f.front();
    for (std::size_t i = 1; i < f.size(); ++i) {
        const double g = db(h[i]) - p.dc_gain_db;
        if (g > p.max_db) {
            p.max_db = g;
            p.f_max_hz = f[i];
        }
    }
    return p;
}

Peaking peaking_table(const Table& t, const std::string& name, double f_probe, double f_dc_max) {
    return peaking(t.col("frequency"), t.complex_col(name), f_probe, f_dc_max);
}

double corner_3db_hz(const std::vector<double>& f, const std::vector<std::complex<double>>& h) {
    check_sweep(f, h);
    const double target = db(h.front()) - 10.0 * std::log10(2.0);
    for (std::size_t i = 1; i < f.size(); ++i) {
        const double g = db(h[i]);
        if (g <= target) {
            const double g0 = db(h[i - 1]);
            const double x = (g0 - target) / (g0 - g);
            return std::exp(std::log(f[i - 1]) + x * (std::log(f[i]) - std::log(f[i - 1])));
        }
    }
    throw InputError("corner: |H| never falls 3 dB below its first value within the sweep");
}

RisingRun longest_rising_run(const std::vector<double>& v) {
    if (v.empty()) throw InputError("rising run: no codes");
    for (double x : v)
        if (!std::isfinite(x)) throw InputError("rising run: a peaking is not finite");
    RisingRun best{0, 1, 0.0};
    std::size_t start = 0;
    for (std::size_t i = 1; i <= v.size(); ++i) {
        if (i < v.size() && v[i] > v[i - 1]) continue;
        // the run start .. i-1 ends here
        const std::size_t count = i - start;
        const double span = v[i - 1] - v[start];
        if (count > best.count || (count == best.count && span > best.span_db)) best = {start, count, span};
        start = i;
    }
    return best;
}

}  // namespace luavel
