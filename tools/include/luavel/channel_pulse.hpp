// Pulse responses of the channel: from the RLGC(f) model by an inverse FFT (FFTW3), and from the
// ladder by an ngspice transient; their comparison, and the figures the lane's codes need.
#pragma once

#include <complex>
#include <functional>
#include <string>
#include <vector>

#include "luavel/channel.hpp"
#include "luavel/wrdata.hpp"

namespace luavel::channel {

constexpr double kUi = 500e-12;  // 2 Gb/s

// A trapezoidal pulse of unit amplitude: 50% width `width`, 0-100% edges `edge`, starting to
// rise at `delay` (ngspice PULSE(0 1 delay edge edge width-edge)).
struct PulseSpec {
    double width = 500e-12;
    double edge = 80e-12;
    double delay = 100e-12;
};
// Its Fourier transform: width sinc(f width) sinc(f edge) exp(-j w (delay + edge/2 + width/2)).
cd trapezoid_spectrum(const PulseSpec& s, double f);

// A waveform on a time grid or on ngspice's own time points; at() interpolates linearly and
// throws InputError outside the covered span.
struct Waveform {
    std::vector<double> t, y;
    double at(double time) const;
    std::size_t argmax() const;
};

// y(t) = inverse FFT of h(f) X(f) over n points at dt (n a power of two). h(0) is taken just
// above DC. Throws InputError for a non-finite h or a bad grid.
Waveform ifft_pulse(const std::function<cd(double)>& h, const PulseSpec& s, double dt, int n);

// Ladder against reference: both peak-normalised by the reference peak.
struct PulseCompare {
    double ref_peak = 0, dut_peak = 0;      // values
    double t_ref_peak = 0, t_dut_peak = 0;  // times
    double peak_err = 0;          // |dut_peak - ref_peak| / ref_peak
    double worst_sample_err = 0;  // max over k of |dut - ref| at t_ref_peak + k UI, / ref_peak
    int worst_k = 0;
};
// Samples at t_ref_peak + k UI for k in [k_from, k_to].
PulseCompare compare_pulses(const Waveform& ref, const Waveform& dut, int k_from, int k_to);

struct Tolerance {
    double peak = 0.05;           // peak within 5% of the reference peak
    double sample = 0.02;         // every 1-UI sample within 2% of the reference peak
    double peak_time = 20e-12;    // peak times within 20 ps
};
bool within(const PulseCompare& c, const Tolerance& tol);

// Cursor (the pulse's peak) and the samples k UI from it, as fractions of the launch.
struct PulseFigures {
    double t_cursor = 0, cursor = 0, hm1 = 0, h1 = 0, h2 = 0, h3 = 0;
};
PulseFigures pulse_figures(const Waveform& w);

// Runs `ngspice -b` on a deck in dir (written as stem.sp, log in stem.log) and reads each named
// wrdata output file (the deck writes them into dir). Old outputs are removed first, so a run
// that fails to write one is an error. Throws InputError when ngspice cannot be started, exits
// non-zero, or leaves an output missing or garbled.
std::vector<Table> run_ngspice(const std::string& deck, const std::string& dir, const std::string& stem,
                               const std::vector<std::string>& outputs,
                               const std::string& ngspice = "ngspice");

// The parameters recorded in a generated netlist's header ("* param name = value" lines).
Params params_from_netlist(const std::string& netlist_text, const std::string& origin);

// The whole check of a generated channel netlist: ngspice transient of the 500 ps pulse into a
// matched 100 ohm load and into the pad load (200 fF and 50 ohm a side), and an ac run, against
// the RLGC(f) model of the parameters in the netlist's header.
struct CheckResult {
    Params p;
    PulseCompare matched, pad;
    PulseFigures fig_ref, fig_ladder;   // at the pad load
    double refl = 0, t_refl_ui = 0;  // the connector's echo at the pad: extreme 1..4 UI after
    double refl_2ui = 0;             // the cursor, where, and its value at 2 UI (RLGC(f))
    double il_1g_ref = 0, il_1g_ladder = 0;  // dB
    double il_worst_dev_db = 0, il_worst_dev_f = 0;  // ladder ac vs RLGC(f), 10 MHz .. 5 GHz
    double il_dev_2g_db = 0;                         // the same, 10 MHz .. 2 GHz
    std::vector<double> ac_f, ac_il_ladder, ac_il_ref;  // for the plot
    Waveform pad_ref, pad_ladder;
    bool ok = false;
};
CheckResult check_channel(const std::string& netlist_path, const std::string& workdir,
                          const Tolerance& tol = {}, const std::string& ngspice = "ngspice");

// The connector's echo of the pad's reflection, seen at the pad, as a fraction of the launch
// (odd mode, AC caps left out): V_pad(f) G_pad(f) G_conn(f) exp(-2 gamma len_stub), both
// reflections taken on the line's own impedance, so the line's loss adds no echo of its own.
cd echo_at_pad(const Params& p, double f);

// A pad load a side (odd-mode half circuit): r to the common mode in parallel with c.
struct PadLoad {
    double r = 50;        // ohm
    double c = 200e-15;   // F
};
cd pad_load(double f, const PadLoad& load);

// The specification's pad load, 50 ohm and 200 fF a side, which the channel's check uses.
cd pad_load(double f);

}  // namespace luavel::channel
