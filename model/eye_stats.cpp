// ==========================================================================================
// eye_stats.cpp           histogram eye, bathtub and horizontal margin
// ==========================================================================================
#include "luavel/model/eye_stats.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <stdexcept>

namespace luavel::model {

namespace {

constexpr double kClosed = 1e3;  // crossing of a bit wrong at its nominal instant

// inverse of the standard normal CDF (Acklam), then one Newton step on erfc
double normal_quantile(double p) {
    static const double a[] = {-3.969683028665376e+01, 2.209460984245205e+02, -2.759285104469687e+02,
                               1.383577518672690e+02,  -3.066479806614716e+01, 2.506628277459239e+00};
    static const double b[] = {-5.447609879822406e+01, 1.615858368580409e+02, -1.556989798598866e+02,
                               6.680131188771972e+01,  -1.328068155288572e+01};
    static const double c[] = {-7.784894002430293e-03, -3.223964580411365e-01, -2.400758277161838e+00,
                               -2.549732539343734e+00, 4.374664141464968e+00,  2.938163982698783e+00};
    static const double d[] = {7.784695709041462e-03, 3.224671290700398e-01, 2.445134137142996e+00,
                               3.754408661907416e+00};
    double x;
    if (p < 0.02425) {
        const double q = std::sqrt(-2 * std::log(p));
        x = (((((c[0] * q + c[1]) * q + c[2]) * q + c[3]) * q + c[4]) * q + c[5]) /
            ((((d[0] * q + d[1]) * q + d[2]) * q + d[3]) * q + 1);
    } else if (p <= 0.5) {
        const double q = p - 0.5, r = q * q;
        x = (((((a[0] * r + a[1]) * r + a[2]) * r + a[3]) * r + a[4]) * r + a[5]) * q /
            (((((b[0] * r + b[1]) * r + b[2]) * r + b[3]) * r + b[4]) * r + 1);
    } else {
        return -normal_quantile(1 - p);
    }
    const double e = 0.5 * std::erfc(-x / std::sqrt(2.0)) - p;
    const double u = e * std::sqrt(2 * M_PI) * std::exp(x * x / 2);
    return x - u / (1 + x * u / 2);
}

}  // namespace

double q_of_ber(double ber) {
    if (!(ber > 0 && ber <= 0.5)) throw std::invalid_argument("q_of_ber: BER must lie in (0, 0.5]");
    return -normal_quantile(ber);
}

SpanWidth width_from_margin(const std::vector<double>& m, std::size_t centre, double step_ui) {
    return width_from_margin(m.data(), m.size(), centre, step_ui);
}

SpanWidth width_from_margin(const double* m, std::size_t size, std::size_t centre, double step_ui) {
    if (centre >= size) throw std::invalid_argument("width_from_margin: centre outside the grid");
    SpanWidth w;
    if (!(m[centre] > 0)) return w;
    w.open = true;

    std::size_t j = centre;
    while (j > 0 && m[j - 1] > 0) --j;
    if (j == 0) {
        w.clipped_left = true;
        w.left = -double(centre) * step_ui;
    } else {
        const double closed = m[j - 1], open = m[j];
        w.left = (double(j) - open / (open - closed) - double(centre)) * step_ui;
        w.slope_left = (open - closed) / step_ui;
    }

    j = centre;
    while (j + 1 < size && m[j + 1] > 0) ++j;
    if (j + 1 == size) {
        w.clipped_right = true;
        w.right = double(j - centre) * step_ui;
    } else {
        const double open = m[j], closed = m[j + 1];
        w.right = (double(j) + open / (open - closed) - double(centre)) * step_ui;
        w.slope_right = (open - closed) / step_ui;
    }
    w.width = w.right - w.left;
    return w;
}

SpanWidth intersect(const SpanWidth& a, const SpanWidth& b) {
    if (!a.open || !b.open) return SpanWidth{};
    SpanWidth w = a;
    if (b.left > a.left || (b.left == a.left && !b.clipped_left)) {
        w.left = b.left;
        w.slope_left = b.slope_left;
        w.clipped_left = b.clipped_left;
    }
    if (b.right < a.right || (b.right == a.right && !b.clipped_right)) {
        w.right = b.right;
        w.slope_right = b.slope_right;
        w.clipped_right = b.clipped_right;
    }
    w.width = w.right - w.left;
    return w;
}

EyeCollector::EyeCollector(const EyeOptions& options)
    : opt_(options), min_one_isi_(INFINITY), max_zero_isi_(-INFINITY), min_one_(INFINITY), max_zero_(-INFINITY) {
    if (!(opt_.hist_step_v > 0 && opt_.hist_span_v > 0)) throw std::invalid_argument("EyeCollector: bad histogram");
    const std::size_t levels = std::size_t(std::ceil(2 * opt_.hist_span_v / opt_.hist_step_v));
    counts_.assign(32, std::vector<std::uint32_t>(levels, 0));
}

void EyeCollector::add(int bit, const double* e_clean, double noise, double jitter_ui) {
    if (bit != 0 && bit != 1) throw std::invalid_argument("EyeCollector::add: a bit is not 0 or 1");
    const double s = bit ? 1.0 : -1.0;
    double e[kGrid], m_isi[kGrid], m[kGrid];
    for (int j = 0; j < kGrid; ++j) {
        e[j] = e_clean[j] + noise;
        m_isi[j] = s * e_clean[j];
        m[j] = s * e[j];
    }
    if (bit) {
        min_one_isi_ = std::min(min_one_isi_, e_clean[kHalf]);
        min_one_ = std::min(min_one_, e[kHalf]);
    } else {
        max_zero_isi_ = std::max(max_zero_isi_, e_clean[kHalf]);
        max_zero_ = std::max(max_zero_, e[kHalf]);
    }

    // histogram, 32 bins across the UI
    const int levels = int(counts_.front().size());
    for (int b = 0; b < int(counts_.size()); ++b) {
        const int level = int(std::floor((e[kHalf - 16 + b] + opt_.hist_span_v) / opt_.hist_step_v));
        ++counts_[b][std::clamp(level, 0, levels - 1)];
    }

    // this bit's open span of sampling phases; for the bathtub, less the clock's displacement
    const SpanWidth isi = width_from_margin(m_isi, kGrid, kHalf, 1.0 / 32);
    const SpanWidth noisy = width_from_margin(m, kGrid, kHalf, 1.0 / 32);
    span_isi_ = n_ == 0 ? isi : intersect(span_isi_, isi);
    span_ = n_ == 0 ? noisy : intersect(span_, noisy);
    left_.push_back(noisy.open ? noisy.left - jitter_ui : kClosed);
    right_.push_back(noisy.open ? noisy.right - jitter_ui : -kClosed);
    ++n_;
}

namespace {

// phi = mu + sign sigma q over the order statistics 1..m_hi (worst first)
TailFit fit_tail(std::vector<double> v, bool is_left, const EyeOptions& o, double q_target) {
    TailFit t;
    const std::size_t n = v.size();
    // worst first: the largest left crossings, the smallest right ones
    std::vector<double> worst;
    const std::size_t m_hi = std::min(n, std::size_t(std::floor(o.fit_ber_hi * double(n))));
    const std::size_t keep = std::max<std::size_t>(m_hi, 1);
    if (is_left)
        std::partial_sort(v.begin(), v.begin() + long(keep), v.end(), std::greater<double>());
    else
        std::partial_sort(v.begin(), v.begin() + long(keep), v.end());
    t.worst = v.front();
    const std::size_t m_lo = std::max<std::size_t>(1, std::size_t(std::ceil(o.fit_count_lo)));
    std::vector<double> q, phi;
    for (std::size_t m = m_lo; m <= m_hi; ++m) {
        const double ber = (double(m) - 0.5) / double(n);
        if (ber >= 0.5 || std::fabs(v[m - 1]) >= kClosed) continue;
        q.push_back(q_of_ber(ber));
        phi.push_back(v[m - 1]);
    }
    t.points = q.size();
    t.edge = t.worst;
    if (q.size() < o.fit_points_min) return t;
    double mq = 0, mp = 0;
    for (std::size_t i = 0; i < q.size(); ++i) {
        mq += q[i];
        mp += phi[i];
    }
    mq /= double(q.size());
    mp /= double(q.size());
    double sqq = 0, sqp = 0;
    for (std::size_t i = 0; i < q.size(); ++i) {
        sqq += (q[i] - mq) * (q[i] - mq);
        sqp += (q[i] - mq) * (phi[i] - mp);
    }
    if (!(sqq > 0)) return t;
    const double slope = sqp / sqq;
    const double sigma = is_left ? slope : -slope;
    if (!(sigma > 0)) return t;
    t.sigma = sigma;
    t.mu = mp - slope * mq;
    t.fitted = true;
    const double extrapolated = t.mu + slope * q_target;
    t.edge = is_left ? std::max(extrapolated, t.worst) : std::min(extrapolated, t.worst);
    return t;
}

}  // namespace

EyeStats EyeCollector::stats() const {
    if (n_ == 0) throw std::logic_error("EyeCollector::stats: no bits collected");
    if (std::isinf(min_one_isi_) || std::isinf(max_zero_isi_))
        throw std::logic_error("EyeCollector::stats: no one or no zero collected");
    EyeStats s;
    s.bits = n_;
    s.height_isi = min_one_isi_ - max_zero_isi_;
    s.width_isi = span_isi_;
    s.height = min_one_ - max_zero_;
    s.width = span_;

    std::vector<double> l = left_, r = right_;
    std::sort(l.begin(), l.end());
    std::sort(r.begin(), r.end());
    for (int j = -128; j <= 128; ++j) {
        const double phi = double(j) / 128;
        const auto early = l.end() - std::upper_bound(l.begin(), l.end(), phi);  // left > phi
        const auto late = std::lower_bound(r.begin(), r.end(), phi) - r.begin();  // right < phi
        s.phase_ui.push_back(phi);
        s.ber.push_back(double(early + late) / double(n_));
    }

    const double q_target = q_of_ber(opt_.ber_target);
    s.left = fit_tail(left_, true, opt_, q_target);
    s.right = fit_tail(right_, false, opt_, q_target);
    const bool closed_seen = l.back() >= kClosed;
    s.hmargin = closed_seen ? 0 : std::max(0.0, s.right.edge - s.left.edge);
    s.extrapolated = s.left.fitted && s.right.fitted;
    s.counts = counts_;
    return s;
}

}  // namespace luavel::model
