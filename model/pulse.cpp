// ==========================================================================================
// pulse.cpp               symbol responses at the slicer input
// ==========================================================================================
#include "luavel/model/pulse.hpp"

#include <algorithm>
#include <cmath>

#include "luavel/channel_pulse.hpp"
#include "luavel/wrdata.hpp"

namespace luavel::model {

using cd = std::complex<double>;

double Pulse::at(double t) const {
    const double x = t / kDt - double(lead) * kOs;
    if (h.empty() || x < 0 || x > double(h.size() - 1)) return 0;
    const std::size_t m = std::min(std::size_t(x), h.size() - 2);
    const double alpha = x - double(m);
    return (1 - alpha) * h[m] + alpha * h[m + 1];
}

PulseFigures pulse_figures(const Pulse& p) {
    if (p.h.empty()) throw InputError("pulse_figures: empty pulse");
    const std::size_t m = std::size_t(std::max_element(p.h.begin(), p.h.end()) - p.h.begin());
    PulseFigures f;
    f.t_peak = (p.lead * kOs + double(m)) * kDt;
    f.a = p.h[m];
    f.hm1 = p.at(f.t_peak - kUi);
    f.h1 = p.at(f.t_peak + kUi);
    f.h2 = p.at(f.t_peak + 2 * kUi);
    return f;
}

Pulse make_pulse(const std::vector<double>& y, double trim) {
    if (y.empty()) throw InputError("make_pulse: empty response");
    if (!(trim > 0 && trim < 1)) throw InputError("make_pulse: trim must lie between 0 and 1");
    double peak = 0;
    for (double v : y) {
        if (!std::isfinite(v)) throw InputError("make_pulse: response not finite");
        peak = std::max(peak, std::fabs(v));
    }
    if (!(peak > 0)) throw InputError("make_pulse: response has no peak");
    const double level = trim * peak;
    std::size_t first = 0, last = 0;
    while (std::fabs(y[first]) <= level) ++first;
    for (std::size_t i = 0; i < y.size(); ++i)
        if (std::fabs(y[i]) > level) last = i;
    Pulse p;
    p.lead = std::max(0, int(first / kOs) - 1);
    const std::size_t start = std::size_t(p.lead) * kOs;
    const std::size_t taps = (last - start) / kOs + 1;
    p.h.assign(taps * kOs + 1, 0.0);
    for (std::size_t m = 0; m < p.h.size() && start + m < y.size(); ++m) p.h[m] = y[start + m];
    p.h.back() = 0;  // the response ends at zero
    return p;
}

channel::PadLoad pad_load(const Figures& f) {
    if (!(f.term_rdiff_ohm > 0) || !(f.input_cap_ff > 0))
        throw InputError("pad_load: the block data have no termination resistance or pad capacitance");
    return {f.term_rdiff_ohm / 2, f.input_cap_ff * 1e-15};
}

Pulse channel_pulse(const channel::Params& p, const channel::PadLoad& load, const std::function<cd(double)>& after,
                    const Launch& launch, double trim) {
    // A 512 ns window: the channel's slow skin and dielectric tail wraps back onto the bit's
    // start at under 0.01 mV (0.055 mV in 128 ns). The bit starts 4 UI into it.
    constexpr int n = 32768;
    constexpr int start = 4 * kOs;
    channel::PulseSpec spec;
    spec.width = kUi;
    spec.edge = launch.edge;
    spec.delay = start * kDt - launch.edge / 2;
    const channel::Parts no_caps{false, true};
    auto h = [&](double f) {
        return launch.v * 2.0 * channel::v_ratio(channel::channel_abcd(p, channel::Mode::odd, f, no_caps), 50.0,
                                                 channel::pad_load(f, load)) *
               after(f);
    };
    const channel::Waveform w = channel::ifft_pulse(h, spec, kDt, n);
    std::vector<double> y(w.y.begin() + start, w.y.end() - n / 4);
    return make_pulse(y, trim);
}

PulseSet build_pulses(const channel::Params& p, const BlockData& blocks, const Launch& launch) {
    PulseSet s;
    const channel::PadLoad load = pad_load(blocks.figures);
    s.pad = channel_pulse(p, load, [](double) { return cd(1.0); }, launch);
    for (int c = 0; c < kCodes; ++c) {
        s.fit[c] = fit_ctle(blocks.ctle[c]);
        const CtleFit& fit = s.fit[c];
        s.slicer[c] = channel_pulse(p, load, [&fit](double f) { return fit.at(f); }, launch);
    }
    return s;
}

double at_pins(const Figures& f, double v) { return v + 1e-3 * f.kick_offset_mv + f.kick_gain * v; }

IsiFit sampled_taps(const Pulse& p, const Figures& f, double t_sample, int pre, int post) {
    if (pre < 0 || post < 0) throw InputError("sampled_taps: pre and post must not be negative");
    if (p.h.empty()) throw InputError("sampled_taps: empty pulse");
    IsiFit r;
    r.pre = pre;
    r.post = post;
    for (int j = -pre; j <= post; ++j) r.h.push_back((1 + f.kick_gain) * p.at(t_sample + j * kUi));
    r.c = at_pins(f, 1e-3 * f.ctle_offset_mv);
    return r;
}

}  // namespace luavel::model
