// chgen: the board channel's generator and check.
//
//   chgen write OUT.spice          fit the ladder to the parameters below and write the netlist
//   chgen check IN.spice WORKDIR   ngspice transient and ac of the netlist against the RLGC(f)
//                                  model of the parameters in its header; prints figures as
//                                  `name = number`, writes WORKDIR/loss.dat and WORKDIR/pulse.dat
//                                  for the plot, exits non-zero if a tolerance is broken
//   chgen loss                     the RLGC(f) insertion loss table, 10 MHz to 5 GHz (no ngspice)
//
// The channel (the specification, The IP; the architecture, Data and clock path): bench
// transmitter -> 100 nF AC caps -> coupled differential stripline -> 0.4 pF connector -> 8 cm of
// the same line -> receiver pads. 14 dB +-0.5 dB differential insertion loss at 1 GHz between
// matched 100 ohm terminations, whole channel, connector included.
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

#include "luavel/channel.hpp"
#include "luavel/channel_ladder.hpp"
#include "luavel/channel_pulse.hpp"
#include "luavel/wrdata.hpp"

using namespace luavel::channel;
using luavel::figure_line;
using luavel::InputError;

namespace {

// The per-unit-length design, per conductor. The stripline sits in one dielectric (er 4 at
// 1 GHz), so both modes travel at v = c / 2 = 0.1499 m/ns (6.671 ns/m), and L C = er / c^2 for
// each mode: the pair is set by Zodd = 50 ohm (100 ohm differential) and Zeven = 62 ohm (an
// edge-coupled pair about two trace widths apart: moderate coupling, common-mode 31 ohm).
Params design() {
    Params p;
    p.r0 = 20.0;        // ohm/m: DC resistance of a 50 um (2 mil) by 17.5 um (0.5 oz) copper
                        // strip, 1.72e-8 ohm m / (50 um x 17.5 um) = 19.7 ohm/m, planes negligible
    p.rs = 0.01125;     // ohm/(m sqrt(Hz)): skin loss, 356 ohm/m at 1 GHz; set so the whole
                        // channel loses 14.0 dB at 1 GHz over 0.41 m, as the specification asks.
                        // That is about three times smooth copper on a 2 mil strip (8.2 mohm/sq at
                        // 1 GHz over both faces and the plane return): a narrow, rough trace
    p.l = 373.6e-9;     // H/m: (Zeven + Zodd) / (2 v) = 112 ohm / 0.2998 m/ns
    p.lm = 40.0e-9;     // H/m: (Zeven - Zodd) / (2 v) = 12 ohm / 0.2998 m/ns
    p.c = 120.5e-12;    // F/m: (1/Zeven + 1/Zodd) / (2 v), to ground plus mutual
    p.cm = 12.9e-12;    // F/m: (1/Zodd - 1/Zeven) / (2 v); so odd (l - lm)/(c + cm) = 50^2,
                        // even (l + lm)/(c - cm) = 62^2, both at 6.671 ns/m
    p.tand = 0.02;      // loss tangent at f_ref (an FR-4 class laminate): G = w C tan_d,
                        // 1.5 dB of the 14 dB at 1 GHz
    p.f_ref = 1e9;      // Hz: er = 4.0 and tan_d are stated at 1 GHz, the loss figure's frequency
    p.ds_f1 = 1e4;      // Hz: Djordjevic-Sarkar band (wideband Debye, causal): tan_d near-constant
    p.ds_f2 = 1e12;     //     from well below the 2 Gb/s band to well above it
    p.len_main = 0.33;  // m: transmitter to connector; with the stub the line is 0.41 m
    p.len_stub = 0.08;  // m: connector to pads; 2 x 0.08 m x 6.671 ns/m = 1.07 ns = 2.1 UI
                        // round trip, so the connector's re-reflection of the pad's reflection
                        // returns about 2 UI after the cursor
    p.c_conn = 0.4e-12; // F a side: capacitive connector (pads and via stubs of a board-to-board
                        // connector)
    p.c_ac = 100e-9;    // F a side: the board's AC-coupling caps at the transmitter
    return p;
}

// The ladder: 16 + 4 loss cells of about 2 cm (134 ps) between ideal T lines. A lumped cell is a
// periodic structure: its first stop band, 1 / (2 x cell delay) = 3.7 GHz here, must lie where the
// pulse has little energy left (the line is 30 dB down there) and above the band that the CTLE
// lifts by up to 10 dB (its poles at 1.4 and 3.5 GHz in the plan); below it the cells add loss and
// lose delay as they near it (0.36 dB extra at 1 GHz with 15 plain cells). The skin lumps
// are therefore set so that each cell propagates exactly as the line does (its Bloch propagation
// constant equals the line's) up to half the stop band. Seven skin poles (0.7 MHz .. 50 GHz, 1.3
// a decade) and four Debye poles (4 MHz .. 20 GHz) are fitted near-minimax from 10 MHz to 5 GHz.
// More cells or poles cost nodes and CPU time in the lane (this ladder: about 600 nodes).
LadderOptions ladder_options() {
    LadderOptions o;
    o.cells_main = 16;
    o.cells_stub = 4;
    o.bloch = true;
    o.fit_lo = 1e7;
    o.fit_hi = 5e9;
    o.err_lo = 1e7;
    o.err_hi = 5e9;
    const int k_skin = 7, k_deb = 4;
    for (int k = 0; k < k_skin; ++k)
        o.skin_poles.push_back(7e5 * std::pow(5e10 / 7e5, k / double(k_skin - 1)));
    for (int k = 0; k < k_deb; ++k)
        o.debye_poles.push_back(4e6 * std::pow(2e10 / 4e6, k / double(k_deb - 1)));
    return o;
}

void usage() {
    std::cerr << "usage: chgen write OUT.spice | chgen check IN.spice WORKDIR | chgen loss\n";
}

int cmd_write(const std::string& out) {
    const Ladder lad = fit_ladder(design(), ladder_options());
    const std::string text = write_netlist(lad, "build/bin/chgen write " + out);
    std::ofstream f(out);
    if (!f) throw InputError(out + ": cannot write");
    f << text;
    std::cout << "wrote " << out << ": " << count_nodes(text) << " nodes, skin fit "
              << 100 * lad.skin_fit_err << " %, permittivity fit " << 100 * lad.eps_fit_err
              << " % of tan_d\n";
    return 0;
}

int cmd_check(const std::string& in, const std::string& dir) {
    // The committed netlist must be what this generator writes (no hand edits): compare its body.
    double f_stop = 0;
    {
        std::ifstream f(in);
        if (!f) throw InputError(in + ": cannot open");
        std::stringstream ss;
        ss << f.rdbuf();
        const std::string have = ss.str();
        const Ladder lad = fit_ladder(design(), ladder_options());
        f_stop = stop_band(lad);
        const std::string want = write_netlist(lad, "x");
        auto body = [](const std::string& s) {
            const auto i = s.find(".subckt");
            return i == std::string::npos ? std::string() : s.substr(i);
        };
        if (body(have).empty() || body(have) != body(want)) {
            std::cerr << in << ": differs from what chgen writes now; run `make channel`\n";
            return 1;
        }
        std::cout << figure_line("channel_nodes", count_nodes(have)) << "\n";
    }
    const Tolerance tol;
    const CheckResult r = check_channel(in, dir, tol);
    auto pct = [](double v) { return 100 * v; };
    std::cout << "# ladder (ngspice) against RLGC(f) (IFFT of S21); tolerance: peak within "
              << pct(tol.peak) << " %, 1-UI samples within " << pct(tol.sample)
              << " % of the peak, peak time within " << tol.peak_time * 1e12 << " ps\n";
    std::cout << figure_line("il_1ghz_rlgc_db", r.il_1g_ref) << "\n"
              << figure_line("il_1ghz_ladder_db", r.il_1g_ladder) << "\n"
              << figure_line("il_dev_to_2ghz_db", r.il_dev_2g_db) << "\n"
              << figure_line("il_worst_dev_db", r.il_worst_dev_db) << "\n"
              << figure_line("il_worst_dev_mhz", r.il_worst_dev_f / 1e6) << "\n"
              << figure_line("matched_peak_err_pct", pct(r.matched.peak_err)) << "\n"
              << figure_line("matched_sample_err_pct", pct(r.matched.worst_sample_err)) << "\n"
              << figure_line("matched_worst_k_ui", r.matched.worst_k) << "\n"
              << figure_line("matched_peak_dt_ps", (r.matched.t_dut_peak - r.matched.t_ref_peak) * 1e12) << "\n"
              << figure_line("pad_peak_err_pct", pct(r.pad.peak_err)) << "\n"
              << figure_line("pad_sample_err_pct", pct(r.pad.worst_sample_err)) << "\n"
              << figure_line("pad_worst_k_ui", r.pad.worst_k) << "\n"
              << figure_line("pad_peak_dt_ps", (r.pad.t_dut_peak - r.pad.t_ref_peak) * 1e12) << "\n";
    std::cout << "# pulse at the pad (200 fF and 50 ohm a side), 500 ps 80 ps-edge pulse, fractions of "
                 "the 800 mVppd launch\n";
    for (const auto& [tag, fg] : {std::pair<const char*, PulseFigures>{"ladder", r.fig_ladder},
                                  std::pair<const char*, PulseFigures>{"rlgc", r.fig_ref}}) {
        const std::string t = tag;
        std::cout << figure_line("pad_" + t + "_t_cursor_ns", fg.t_cursor * 1e9) << "\n"
                  << figure_line("pad_" + t + "_cursor", fg.cursor) << "\n"
                  << figure_line("pad_" + t + "_hm1", fg.hm1) << "\n"
                  << figure_line("pad_" + t + "_h1", fg.h1) << "\n"
                  << figure_line("pad_" + t + "_h2", fg.h2) << "\n"
                  << figure_line("pad_" + t + "_h3", fg.h3) << "\n";
    }
    std::cout << "# the connector's echo of the pad's reflection (RLGC(f)), fraction of the launch\n"
              << figure_line("pad_rlgc_echo_peak", r.refl) << "\n"
              << figure_line("pad_rlgc_echo_peak_at_ui", r.t_refl_ui) << "\n"
              << figure_line("pad_rlgc_echo_at_2ui", r.refl_2ui) << "\n";
    {
        std::ofstream f(dir + "/loss.dat");
        if (!f) throw InputError(dir + "/loss.dat: cannot write");
        f << "# f_hz il_ladder_ngspice_db il_rlgc_db\n";
        for (std::size_t i = 0; i < r.ac_f.size(); ++i)
            f << r.ac_f[i] << " " << r.ac_il_ladder[i] << " " << r.ac_il_ref[i] << "\n";
    }
    {
        std::ofstream f(dir + "/pulse.dat");
        if (!f) throw InputError(dir + "/pulse.dat: cannot write");
        f << "# t_ns pad_ladder pad_rlgc (fractions of the launch)\n";
        for (double t = 0.5e-9; t < 11.5e-9; t += 5e-12)
            f << t * 1e9 << " " << r.pad_ladder.at(t) << " " << r.pad_ref.at(t) << "\n";
    }
    {
        // labels for the plot, from this run's figures
        std::ofstream f(dir + "/loss_labels.gp");
        if (!f) throw InputError(dir + "/loss_labels.gp: cannot write");
        char buf[400];
        std::snprintf(buf, sizeof buf,
                      "set label 1 \"at 1 GHz: RLGC(f) %.2f dB, ladder %.2f dB\" at graph 0.03, graph 0.66 left\n"
                      "set label 2 \"ladder cells' stop band %.2f GHz\" at %g, graph 0.40 right\n"
                      "set arrow 2 from %g, graph 0.43 to %g, graph 0.58 lc rgb \"gray40\"\n",
                      r.il_1g_ref, r.il_1g_ladder, f_stop / 1e9, f_stop * 0.95, f_stop * 0.93, f_stop);
        f << buf;
    }
    if (std::fabs(r.il_1g_ladder - 14.0) > 0.5 || std::fabs(r.il_1g_ref - 14.0) > 0.5) {
        std::cout << "FAIL: insertion loss at 1 GHz outside 14 +- 0.5 dB\n";
        return 1;
    }
    if (!r.ok) {
        std::cout << "FAIL: the ladder's pulse breaks the tolerance\n";
        return 1;
    }
    std::cout << "channel check passed\n";
    return 0;
}

int cmd_loss() {
    const Params p = design();
    std::cout << "# f_hz il_rlgc_db\n";
    for (int i = 0; i <= 200; ++i) {
        const double f = 1e7 * std::pow(500.0, i / 200.0);
        std::cout << f << " " << insertion_loss_db(p, f) << "\n";
    }
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        const std::string cmd = argc > 1 ? argv[1] : "";
        if (cmd == "write" && argc == 3) return cmd_write(argv[2]);
        if (cmd == "check" && argc == 4) return cmd_check(argv[2], argv[3]);
        if (cmd == "loss" && argc == 2) return cmd_loss();
        usage();
        return 2;
    } catch (const std::exception& e) {
        std::cerr << "chgen: " << e.what() << "\n";
        return 1;
    }
}
