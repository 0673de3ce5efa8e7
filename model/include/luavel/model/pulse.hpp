// ==========================================================================================
// pulse.hpp               symbol responses at the slicer input
// ==========================================================================================
#pragma once

#include <array>
#include <complex>
#include <functional>
#include <vector>

#include "luavel/channel.hpp"
#include "luavel/channel_pulse.hpp"
#include "luavel/isi_fit.hpp"
#include "luavel/model/block_data.hpp"
#include "luavel/model/ctle_fit.hpp"

namespace luavel::model {

constexpr double kUi = 500e-12;  // 2 Gb/s
constexpr int kOs = 32;          // samples a UI
constexpr double kDt = kUi / kOs;

// Response to one symbol a = +1 (the launch held at +launch for one UI from 0 mVd), with
// t = 0 at the bit's start (the 50 % point of its leading edge). Sample m lies at
// t = (lead + m / 32) UI; before it the response is below the trim level, and after the last
// sample it is taken as zero.
struct Pulse {
    int lead = 0;
    std::vector<double> h;  // V, 32 taps() + 1 samples

    int taps() const { return h.empty() ? 0 : int((h.size() - 1) / kOs); }
    double at(double t) const;  // linear between samples, 0 outside
};

// Peak time after the bit's start, the cursor a = h(t_peak) and the samples 1 UI before and
// k UI after it.
struct PulseFigures {
    double t_peak = 0, a = 0, hm1 = 0, h1 = 0, h2 = 0;
};
PulseFigures pulse_figures(const Pulse& p);

// A pulse from a response sampled every UI/32 from the bit's start: leading whole UIs under
// trim x peak are dropped, and the tail after the last sample over it (rounded up to a UI).
// Throws InputError for an empty or non-finite response or one with no peak.
Pulse make_pulse(const std::vector<double>& y, double trim = 1e-4);

struct Launch {
    double v = 0.4;          // V, differential amplitude of a symbol into 100 ohm (800 mVppd)
    double edge = 80e-12;    // s, 0 to 100 %
};

// The pad load of the block data: half the termination's differential resistance in parallel
// with the capacitance a side at the pad (pad, strap, termination, CTLE input and their wires).
channel::PadLoad pad_load(const Figures& f);

// The channel from its RLGC(f) model with the 50 ohm a side transmitter and the pad load, times
// `after` (the CTLE), as a symbol response. The AC caps are left out, and the tail after the
// last sample over trim x peak (about 0.3 mV, 45 UI after the cursor) is cut.
Pulse channel_pulse(const channel::Params& p, const channel::PadLoad& load,
                    const std::function<std::complex<double>(double)>& after, const Launch& launch = {},
                    double trim = 1e-3);

struct PulseSet {
    std::array<CtleFit, kCodes> fit;
    std::array<Pulse, kCodes> slicer;  // at the slicer input, one a CTLE code
    Pulse pad;                         // at the CTLE's input (the cal leak acts on it)
};
PulseSet build_pulses(const channel::Params& p, const BlockData& blocks, const Launch& launch = {});

// The slicer input at the quad's pins at a clock crossing, from the undisturbed input v:
// v + kick_offset + kick_gain v. The slicers decide on the undisturbed input, because the block
// benches refer their trips, offsets and LSB to the source behind the pins, which already holds
// the kickback's effect on the decision.
double at_pins(const Figures& f, double v);

// The symbol response at the pins, sampled t_sample + j UI after a bit's start: h[j] =
// (1 + kick_gain) p(t_sample + j UI) for j = -pre .. post, and the constant
// (1 + kick_gain) ctle_offset + kick_offset. A least-squares fit of the pins' samples against the
// bits sent (luavel::isi_fit) gives the same taps from a long enough run.
IsiFit sampled_taps(const Pulse& p, const Figures& f, double t_sample, int pre, int post);

}  // namespace luavel::model
