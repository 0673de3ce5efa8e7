// Pulse responses, the ngspice run and the ladder's check (see luavel/channel_pulse.hpp).
#include "luavel/channel_pulse.hpp"

#include <fftw3.h>
#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace luavel::channel {

namespace {
double sinc(double x) { return x == 0 ? 1.0 : std::sin(kPi * x) / (kPi * x); }
}  // namespace

cd trapezoid_spectrum(const PulseSpec& s, double f) {
    const double centre = s.delay + s.edge / 2 + s.width / 2;
    return s.width * sinc(f * s.width) * sinc(f * s.edge) *
           std::exp(cd(0, -2 * kPi * f * centre));
}

double Waveform::at(double time) const {
    if (t.size() < 2 || t.size() != y.size()) throw InputError("waveform: fewer than two points");
    if (time < t.front() || time > t.back())
        throw InputError("waveform: time " + std::to_string(time) + " s outside the run");
    auto it = std::upper_bound(t.begin(), t.end(), time);
    if (it == t.end()) return y.back();
    const std::size_t i = static_cast<std::size_t>(it - t.begin());
    const double t0 = t[i - 1], t1 = t[i];
    if (t1 <= t0) return y[i];
    return y[i - 1] + (y[i] - y[i - 1]) * (time - t0) / (t1 - t0);
}

std::size_t Waveform::argmax() const {
    if (y.empty()) throw InputError("waveform: empty");
    return static_cast<std::size_t>(std::max_element(y.begin(), y.end()) - y.begin());
}

Waveform ifft_pulse(const std::function<cd(double)>& h, const PulseSpec& s, double dt, int n) {
    if (!(dt > 0) || n < 16 || (n & (n - 1))) throw InputError("ifft_pulse: bad grid");
    const double df = 1.0 / (n * dt);
    const int nb = n / 2 + 1;
    fftw_complex* spec = fftw_alloc_complex(static_cast<std::size_t>(nb));
    double* out = fftw_alloc_real(static_cast<std::size_t>(n));
    fftw_plan plan = fftw_plan_dft_c2r_1d(n, spec, out, FFTW_ESTIMATE);
    bool finite = true;
    for (int k = 0; k < nb; ++k) {
        const double f = k == 0 ? 1e-3 * df : k * df;
        cd v = h(f) * trapezoid_spectrum(s, f) * df;  // continuous spectrum to DFT coefficient
        if (k == n / 2) v = v.real();
        if (!std::isfinite(v.real()) || !std::isfinite(v.imag())) finite = false;
        spec[k][0] = v.real();
        spec[k][1] = v.imag();
    }
    fftw_execute(plan);
    Waveform w;
    w.t.resize(static_cast<std::size_t>(n));
    w.y.resize(static_cast<std::size_t>(n));
    for (int i = 0; i < n; ++i) {
        w.t[i] = i * dt;
        w.y[i] = out[i];
    }
    fftw_destroy_plan(plan);
    fftw_free(spec);
    fftw_free(out);
    if (!finite) throw InputError("ifft_pulse: the transfer function is not finite");
    return w;
}

PulseCompare compare_pulses(const Waveform& ref, const Waveform& dut, int k_from, int k_to) {
    PulseCompare c;
    const std::size_t ir = ref.argmax(), id = dut.argmax();
    c.ref_peak = ref.y[ir];
    c.t_ref_peak = ref.t[ir];
    c.dut_peak = dut.y[id];
    c.t_dut_peak = dut.t[id];
    if (!(c.ref_peak > 0)) throw InputError("compare_pulses: reference has no positive peak");
    c.peak_err = std::fabs(c.dut_peak - c.ref_peak) / c.ref_peak;
    for (int k = k_from; k <= k_to; ++k) {
        const double t = c.t_ref_peak + k * kUi;
        const double e = std::fabs(dut.at(t) - ref.at(t)) / c.ref_peak;
        if (e > c.worst_sample_err) {
            c.worst_sample_err = e;
            c.worst_k = k;
        }
    }
    return c;
}

bool within(const PulseCompare& c, const Tolerance& tol) {
    return c.peak_err <= tol.peak && c.worst_sample_err <= tol.sample &&
           std::fabs(c.t_dut_peak - c.t_ref_peak) <= tol.peak_time;
}

PulseFigures pulse_figures(const Waveform& w) {
    PulseFigures f;
    const std::size_t i = w.argmax();
    f.t_cursor = w.t[i];
    f.cursor = w.y[i];
    f.hm1 = w.at(f.t_cursor - kUi);
    f.h1 = w.at(f.t_cursor + kUi);
    f.h2 = w.at(f.t_cursor + 2 * kUi);
    f.h3 = w.at(f.t_cursor + 3 * kUi);
    return f;
}

std::vector<Table> run_ngspice(const std::string& deck, const std::string& dir, const std::string& stem,
                               const std::vector<std::string>& outputs, const std::string& ngspice) {
    const std::string deck_path = dir + "/" + stem + ".sp";
    {
        std::ofstream f(deck_path);
        if (!f) throw InputError(deck_path + ": cannot write the deck (does the folder exist?)");
        f << deck;
    }
    for (const auto& o : outputs) std::remove((dir + "/" + o).c_str());
    const std::string cmd = "cd '" + dir + "' && '" + ngspice + "' -b " + stem + ".sp > " + stem +
                            ".log 2>&1";
    const int rc = std::system(cmd.c_str());
    if (rc == -1 || !WIFEXITED(rc) || WEXITSTATUS(rc) != 0)
        throw InputError("ngspice failed or is missing (" + ngspice + ", exit " +
                         std::to_string(WIFEXITED(rc) ? WEXITSTATUS(rc) : -1) + "); see " + dir +
                         "/" + stem + ".log");
    std::vector<Table> tables;
    for (const auto& o : outputs) tables.push_back(read_wrdata(dir + "/" + o));
    return tables;
}

Params params_from_netlist(const std::string& text, const std::string& origin) {
    std::istringstream in(text);
    std::string line, params;
    while (std::getline(in, line))
        if (line.rfind("* param ", 0) == 0) params += line + "\n";
    if (params.empty()) throw InputError(origin + ": no '* param' lines in the header");
    return parse_params(params, origin);
}

cd pad_load(double f, const PadLoad& load) {
    if (!(load.r > 0) || !(load.c >= 0)) throw InputError("pad_load: r must be positive and c not negative");
    const cd y = 1.0 / load.r + cd(0, 2 * kPi * f * load.c);
    return 1.0 / y;
}

cd pad_load(double f) { return pad_load(f, PadLoad{}); }

cd echo_at_pad(const Params& p, double f) {
    const double w = 2 * kPi * f;
    const Rlgc r = rlgc(p, Mode::odd, f);
    const cd zc = std::sqrt(r.z / r.y), g = std::sqrt(r.z * r.y);
    const cd zl = pad_load(f);
    const cd gl = (zl - zc) / (zl + zc);
    // the connector alone, a shunt C between two lines of impedance zc
    const cd yc = cd(0, w * p.c_conn) * zc;
    const cd gs = -yc / (2.0 + yc);
    const cd h = 2.0 * v_ratio(channel_abcd(p, Mode::odd, f, Parts{false, true}), 50.0, zl);
    return h * gl * gs * std::exp(-2.0 * g * p.len_stub);
}

CheckResult check_channel(const std::string& netlist_path, const std::string& workdir,
                          const Tolerance& tol, const std::string& ngspice) {
    std::ifstream f(netlist_path);
    if (!f) throw InputError(netlist_path + ": cannot open");
    std::stringstream ss;
    ss << f.rdbuf();
    const std::string text = ss.str();
    if (text.find(".subckt luavel_channel txp txn padp padn") == std::string::npos)
        throw InputError(netlist_path + ": no '.subckt luavel_channel txp txn padp padn'");
    CheckResult r;
    r.p = params_from_netlist(text, netlist_path);
    const Params& p = r.p;

    // Absolute path for the include, since ngspice runs in workdir.
    std::string inc = netlist_path;
    if (!inc.empty() && inc[0] != '/') {
        char* cwd = realpath(".", nullptr);
        if (!cwd) throw InputError("cannot resolve the current folder");
        inc = std::string(cwd) + "/" + inc;
        std::free(cwd);
    }
    const PulseSpec ps;
    char pulse[160];
    std::snprintf(pulse, sizeof pulse, "pulse(0 %%g %gp %gp %gp %gp 1)", ps.delay * 1e12,
                  ps.edge * 1e12, ps.edge * 1e12, (ps.width - ps.edge) * 1e12);
    char pp[200], pn[200];
    std::snprintf(pp, sizeof pp, pulse, 0.8);
    std::snprintf(pn, sizeof pn, pulse, -0.8);
    std::ostringstream d;
    d << "* luavel_channel check: 500 ps pulse with 80 ps edges, 800 mVd launch (1.6 V EMF, 50 ohm a side)\n"
      << ".include " << inc << "\n"
      << "vsp sp 0 " << pp << " ac 1\n"
      << "vsn sn 0 " << pn << " ac 1 180\n"
      << "* matched: 50 ohm a side at both ends\n"
      << "rs1p sp tx1p 50\nrs1n sn tx1n 50\n"
      << "x1 tx1p tx1n outp outn luavel_channel\n"
      << "rl1p outp 0 50\nrl1n outn 0 50\n"
      << "* pad load: 200 fF a side and 50 ohm a side to the termination common mode\n"
      << "rs2p sp tx2p 50\nrs2n sn tx2n 50\n"
      << "x2 tx2p tx2n padp padn luavel_channel\n"
      << "rtp padp vcm 50\nrtn padn vcm 50\ncpp padp 0 200f\ncpn padn 0 200f\n"
      << "vcm vcm 0 1.116\n"
      << ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
      << "tran 2p 12n 0 5p\n"
      << "let vd = v(outp) - v(outn)\nlet vpad = v(padp) - v(padn)\n"
      << "wrdata chk_tran.txt vd vpad\n"
      << "ac dec 50 1e7 5e9\n"
      << "let sdd = v(outp) - v(outn)\n"
      << "wrdata chk_ac.txt sdd\n"
      << ".endc\n.end\n";
    const auto tabs = run_ngspice(d.str(), workdir, "chk", {"chk_tran.txt", "chk_ac.txt"}, ngspice);
    const Table& tr = tabs[0];
    const Table& ac = tabs[1];

    Waveform lad_m, lad_pad;
    lad_m.t = tr.col("time");
    lad_pad.t = tr.col("time");
    const double launch = 0.8;
    for (double v : tr.col("vd")) lad_m.y.push_back(v / launch);
    for (double v : tr.col("vpad")) lad_pad.y.push_back(v / launch);
    if (lad_m.t.size() < 100 || lad_m.t.back() < 11e-9)
        throw InputError(netlist_path + ": the transient stopped early (" +
                         std::to_string(lad_m.t.back()) + " s)");

    // References. The 100 nF caps are left out of the IFFT: their 10 us time constant moves the
    // response by about 1e-4 of the launch in 12 ns, while the FFT's 65 ns window would wrap
    // their 10 us tail back into a false baseline of about 1% of the launch.
    const Parts no_caps{false, true};
    const double dt = 1e-12;
    const int n = 1 << 16;
    const Waveform ref_m = ifft_pulse(
        [&](double fr) { return s21(channel_abcd(p, Mode::odd, fr, no_caps), 50.0); }, ps, dt, n);
    auto pad_h = [&](Parts parts) {
        return [&p, parts](double fr) {
            return 2.0 * v_ratio(channel_abcd(p, Mode::odd, fr, parts), 50.0, pad_load(fr));
        };
    };
    const Waveform ref_pad = ifft_pulse(pad_h(no_caps), ps, dt, n);

    r.matched = compare_pulses(ref_m, lad_m, -2, 14);
    r.pad = compare_pulses(ref_pad, lad_pad, -2, 14);
    r.fig_ref = pulse_figures(ref_pad);
    r.fig_ladder = pulse_figures(lad_pad);
    r.pad_ref = ref_pad;
    r.pad_ladder = lad_pad;
    // Re-reflection: the connector's echo of the pad's reflection, V_pad(f) G_L G_C e^(-2 g l), with
    // G_L the pad's and G_C the connector's own reflection on the line's impedance; its extreme
    // between 1 and 4 UI after the cursor.
    const Waveform echo = ifft_pulse([&](double fr) { return echo_at_pad(p, fr); }, ps, dt, n);
    r.refl = 0;
    for (double t = r.fig_ref.t_cursor + kUi; t <= r.fig_ref.t_cursor + 4 * kUi; t += 1e-12) {
        const double v = echo.at(t);
        if (std::fabs(v) > std::fabs(r.refl)) {
            r.refl = v;
            r.t_refl_ui = (t - r.fig_ref.t_cursor) / kUi;
        }
    }
    r.refl_2ui = echo.at(r.fig_ref.t_cursor + 2 * kUi);

    // ac: the ladder's Sdd21 (1 V a side, 180 degrees apart, into 50 ohm a side) against RLGC(f).
    const auto& fr = ac.col("frequency");
    const auto sdd = ac.complex_col("sdd");
    r.il_1g_ref = insertion_loss_db(p, 1e9);
    for (std::size_t i = 0; i < fr.size(); ++i) {
        const double il_l = -20 * std::log10(std::abs(sdd[i]));
        const double il_r = insertion_loss_db(p, fr[i]);
        if (!std::isfinite(il_l)) throw InputError("ac: non-finite Sdd21 at " + std::to_string(fr[i]));
        r.ac_f.push_back(fr[i]);
        r.ac_il_ladder.push_back(il_l);
        r.ac_il_ref.push_back(il_r);
        if (fr[i] <= 2e9) r.il_dev_2g_db = std::max(r.il_dev_2g_db, std::fabs(il_l - il_r));
        if (std::fabs(il_l - il_r) > r.il_worst_dev_db) {
            r.il_worst_dev_db = std::fabs(il_l - il_r);
            r.il_worst_dev_f = fr[i];
        }
    }
    // 1 GHz lies between two points of the sweep: interpolate the loss in log f.
    bool found = false;
    for (std::size_t i = 1; i < r.ac_f.size() && !found; ++i) {
        if (r.ac_f[i - 1] <= 1e9 && r.ac_f[i] >= 1e9) {
            const double u = std::log(1e9 / r.ac_f[i - 1]) / std::log(r.ac_f[i] / r.ac_f[i - 1]);
            r.il_1g_ladder = r.ac_il_ladder[i - 1] + u * (r.ac_il_ladder[i] - r.ac_il_ladder[i - 1]);
            found = true;
        }
    }
    if (!found) throw InputError("ac: the sweep does not span 1 GHz");
    r.ok = within(r.matched, tol) && within(r.pad, tol);
    return r;
}

}  // namespace luavel::channel
