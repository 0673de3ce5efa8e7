// ==========================================================================================
// isi_fit.cpp             symbol response fitted to sampled data
// ==========================================================================================
#include "luavel/isi_fit.hpp"

#include <cmath>
#include <string>

namespace luavel {

double IsiFit::tap(int j) const {
    if (j < -pre || j > post)
        throw InputError("isi_fit: tap " + std::to_string(j) + " outside -" + std::to_string(pre) + " .. " +
                         std::to_string(post));
    return h[static_cast<std::size_t>(j + pre)];
}

IsiFit isi_fit(const std::vector<double>& v, const std::vector<int>& bits, int pre, int post) {
    if (pre < 0 || post < 0) throw InputError("isi_fit: pre and post must not be negative");
    if (v.size() != bits.size())
        throw InputError("isi_fit: " + std::to_string(v.size()) + " samples but " + std::to_string(bits.size()) +
                         " bits");
    for (std::size_t k = 0; k < bits.size(); ++k) {
        if (bits[k] != 0 && bits[k] != 1)
            throw InputError("isi_fit: bit " + std::to_string(k) + " is not 0 or 1");
        if (!std::isfinite(v[k])) throw InputError("isi_fit: sample " + std::to_string(k) + " is not finite");
    }

    // rows k = post .. n - 1 - pre; columns: h[-pre] .. h[post], then c
    const std::size_t cols = static_cast<std::size_t>(pre + post + 2);
    const long first = post, last = static_cast<long>(v.size()) - 1 - pre;
    const std::size_t rows = last >= first ? static_cast<std::size_t>(last - first + 1) : 0;
    if (rows < cols + 1)
        throw InputError("isi_fit: " + std::to_string(rows) + " samples with a whole history, " +
                         std::to_string(cols + 1) + " needed for " + std::to_string(cols) + " unknowns");

    // column-major A and right-hand side y
    std::vector<std::vector<double>> a(cols, std::vector<double>(rows));
    std::vector<double> y(rows);
    for (std::size_t r = 0; r < rows; ++r) {
        const long k = first + static_cast<long>(r);
        for (int j = -pre; j <= post; ++j)
            a[static_cast<std::size_t>(j + pre)][r] = 2.0 * bits[static_cast<std::size_t>(k - j)] - 1.0;
        a[cols - 1][r] = 1.0;
        y[r] = v[static_cast<std::size_t>(k)];
    }

    // Householder QR, applied to y as it goes
    for (std::size_t i = 0; i < cols; ++i) {
        double norm = 0;
        for (std::size_t r = i; r < rows; ++r) norm += a[i][r] * a[i][r];
        norm = std::sqrt(norm);
        // the columns are +-1 or 1, so every norm before elimination is sqrt(rows)
        if (norm <= 1e-9 * std::sqrt(static_cast<double>(rows)))
            throw InputError("isi_fit: singular system (the bits do not tell tap " +
                             (i + 1 == cols ? std::string("c") : std::to_string(static_cast<int>(i) - pre)) +
                             " from the others)");
        const double alpha = a[i][i] > 0 ? -norm : norm;
        std::vector<double> u(rows, 0.0);
        for (std::size_t r = i; r < rows; ++r) u[r] = a[i][r];
        u[i] -= alpha;
        double uu = 0;
        for (std::size_t r = i; r < rows; ++r) uu += u[r] * u[r];
        for (std::size_t col = i; col < cols; ++col) {
            double s = 0;
            for (std::size_t r = i; r < rows; ++r) s += u[r] * a[col][r];
            const double f = 2 * s / uu;
            for (std::size_t r = i; r < rows; ++r) a[col][r] -= f * u[r];
        }
        double s = 0;
        for (std::size_t r = i; r < rows; ++r) s += u[r] * y[r];
        const double f = 2 * s / uu;
        for (std::size_t r = i; r < rows; ++r) y[r] -= f * u[r];
    }

    // back substitution: R x = Q^T y
    std::vector<double> x(cols);
    for (std::size_t ii = cols; ii-- > 0;) {
        double s = y[ii];
        for (std::size_t col = ii + 1; col < cols; ++col) s -= a[col][ii] * x[col];
        x[ii] = s / a[ii][ii];
    }

    IsiFit fit;
    fit.pre = pre;
    fit.post = post;
    fit.h.assign(x.begin(), x.end() - 1);
    fit.c = x.back();
    fit.samples = rows;
    double sum = 0;
    for (std::size_t r = 0; r < rows; ++r) {
        const long k = first + static_cast<long>(r);
        double model = fit.c;
        for (int j = -pre; j <= post; ++j)
            model += fit.h[static_cast<std::size_t>(j + pre)] * (2.0 * bits[static_cast<std::size_t>(k - j)] - 1.0);
        const double e = v[static_cast<std::size_t>(k)] - model;
        sum += e * e;
    }
    fit.rms = std::sqrt(sum / static_cast<double>(rows));
    return fit;
}

}  // namespace luavel
