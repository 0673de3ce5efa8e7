// ==========================================================================================
// model_run.cpp           link model on one corner's block data
// ==========================================================================================
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

#include "luavel/channel_pulse.hpp"
#include "luavel/model/block_data.hpp"
#include "luavel/model/eye_stats.hpp"
#include "luavel/model/link.hpp"
#include "luavel/model/pulse.hpp"
#include "luavel/wrdata.hpp"

using namespace luavel;
using namespace luavel::model;

namespace {

const char* kUsage =
    "usage: model_run BLOCKS_DIR CHANNEL_NETLIST [--ui N] [--code C] [--rj UI] [--dcd UI]\n"
    "                 [--sj UI --sj-hz HZ] [--seed N] [--no-noise] [--no-tap] [--speed]\n"
    "                 [--bathtub FILE]\n";

double number(const std::string& flag, const char* text) {
    char* end = nullptr;
    const double v = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(v))
        throw InputError("model_run: " + flag + " needs a number, got '" + text + "'");
    return v;
}

void print(const std::string& name, double v) { std::cout << figure_line(name, v) << "\n"; }

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc < 3) {
            std::cerr << kUsage;
            return 2;
        }
        const std::string blocks_dir = argv[1], netlist = argv[2];
        long ui = 100000;
        int code = 7;
        bool speed = false;
        bool tap = true;
        std::string bathtub_path;
        LinkOptions opt;
        opt.jitter.rj = 0.01;
        opt.jitter.dcd = 0.02;
        for (int i = 3; i < argc; ++i) {
            const std::string a = argv[i];
            auto value = [&]() -> const char* {
                if (i + 1 >= argc) throw InputError("model_run: " + a + " needs a value");
                return argv[++i];
            };
            if (a == "--ui") ui = long(number(a, value()));
            else if (a == "--code") code = int(number(a, value()));
            else if (a == "--rj") opt.jitter.rj = number(a, value());
            else if (a == "--dcd") opt.jitter.dcd = number(a, value());
            else if (a == "--sj") opt.jitter.sj = number(a, value());
            else if (a == "--sj-hz") opt.jitter.sj_hz = number(a, value());
            else if (a == "--seed") opt.seed = std::uint64_t(number(a, value()));
            else if (a == "--no-noise") opt.noise = false;
            else if (a == "--speed") speed = true;
            else if (a == "--no-tap") tap = false;
            else if (a == "--bathtub") bathtub_path = value();
            else throw InputError("model_run: unknown option '" + a + "'\n" + kUsage);
        }
        if (ui < 1000) throw InputError("model_run: --ui must be at least 1000");
        if (code < 0 || code >= kCodes) throw InputError("model_run: --code must be 0..7");

        // pulses
        std::ifstream nf(netlist);
        if (!nf) throw InputError(netlist + ": cannot open");
        std::stringstream ns;
        ns << nf.rdbuf();
        const channel::Params p = channel::params_from_netlist(ns.str(), netlist);
        const BlockData blocks = read_blocks(blocks_dir);
        const PulseSet pulses = build_pulses(p, blocks);
        for (int c = 0; c < kCodes; ++c) {
            const std::string s = "_c" + std::to_string(c);
            const CtleFit& f = pulses.fit[c];
            const PulseFigures g = pulse_figures(pulses.slicer[c]);
            print("ctle_fit_err_pct" + s, 100 * f.err);
            print("ctle_fit_err_max_pct" + s, 100 * f.err_max);
            print("ctle_k" + s, f.k);
            print("ctle_fz_ghz" + s, f.fz / 1e9);
            print("ctle_fp1_ghz" + s, f.fp1 / 1e9);
            print("ctle_fp2_ghz" + s, f.fp2 / 1e9);
            print("t_peak_ps" + s, g.t_peak * 1e12);
            print("a_mv" + s, g.a * 1e3);
            print("hm1_mv" + s, g.hm1 * 1e3);
            print("h1_mv" + s, g.h1 * 1e3);
            print("h2_mv" + s, g.h2 * 1e3);
        }

        // thresholds where training would put them: each level pair's midpoint, trims cancelling
        // offsets; with --no-tap the same without h1
        const Figures& fig = blocks.figures;
        const PulseFigures g = pulse_figures(pulses.slicer[code]);
        Pins pins;
        pins.ctle_code = code;
        const double v_os = fig.ctle_offset_mv * 1e-3;
        for (int s = 0; s < kSlicers; ++s) {
            const double h1 = tap ? g.h1 : 0;
            const double level = (s % 2 == 0 ? h1 : -h1) + v_os - fig.slicer_offset_mv[s] * 1e-3;
            pins.code[s] = int(std::lround(level / (fig.lsb_mv * 1e-3)));
            print("code_s" + std::to_string(s), pins.code[s]);
        }

        // bit-by-bit run
        Link link(pulses, fig, opt);
        link.set_pins(pins);
        EyeCollector eye;
        link.collect(&eye);  // from the first bit with a whole history
        long errors = 0, compared = 0;
        const std::clock_t c0 = std::clock();
        for (long k = 0; k < ui; ++k) {
            const BitStep b = link.step();
            if (k >= 16) {
                ++compared;
                if (b.bit != (b.sent == 1 ? 1 : 0)) ++errors;
            }
        }
        const double cpu = double(std::clock() - c0) / CLOCKS_PER_SEC;
        const EyeStats e = eye.stats();
        if (!e.extrapolated && (opt.noise || opt.jitter.rj > 0))
            throw InputError("model_run: too few bits for the Q-scale fit of the bathtub's tails (" +
                             std::to_string(e.left.points) + " and " + std::to_string(e.right.points) +
                             " points, 20 needed): run at least 30000 UI");

        const double sigma_n = 1e-3 * std::hypot(fig.ctle_noise_mv[code], fig.slicer_noise_mv);
        const double q = q_of_ber(1e-12);
        const double noise_term = (e.width_isi.slope_left > 0 && e.width_isi.slope_right > 0)
                                      ? q * sigma_n * (1 / e.width_isi.slope_left + 1 / e.width_isi.slope_right)
                                      : NAN;
        print("code", code);
        print("t_sample_ps", link.sampling_time() * 1e12);
        print("bits", double(compared));
        print("errors", double(errors));
        print("height_isi_mv", e.height_isi * 1e3);
        print("width_isi_ui", e.width_isi.width);
        print("height_mv", e.height * 1e3);
        print("width_ui", e.width.width);
        print("hmargin_ui", e.hmargin);
        print("hmargin_left_ui", e.left.edge);
        print("hmargin_right_ui", e.right.edge);
        print("tail_sigma_left_ui", e.left.sigma);
        print("tail_sigma_right_ui", e.right.sigma);
        print("tail_points_left", double(e.left.points));
        print("tail_points_right", double(e.right.points));
        print("closure_rj_ui", 2 * q * opt.jitter.rj);
        print("closure_dcd_ui", opt.jitter.dcd);
        print("closure_clock_ui", (fig.clk_duty_err_ps + fig.clk_skew_ps) * 1e-12 / kUi);
        print("closure_noise_ui", noise_term);
        print("assumed_rj_ui", opt.jitter.rj);
        print("assumed_noise_mv", sigma_n * 1e3);
        if (e.extrapolated)
            std::cout << "hmargin_ui is an estimate at 1e-12 from " << compared
                      << " bits, extrapolated on the Q scale, with the noise and jitter above\n";
        else
            std::cout << "hmargin_ui is the width seen in " << compared << " bits, without noise or Rj\n";
        if (!bathtub_path.empty()) {
            std::ofstream out(bathtub_path);
            if (!out) throw InputError(bathtub_path + ": cannot write");
            out << "# phase_ui ber fit_left fit_right (model_run, code " << code << ", " << compared << " bits)\n";
            auto tail = [](double z) { return 0.5 * std::erfc(z / std::sqrt(2.0)); };
            for (std::size_t j = 0; j < e.phase_ui.size(); ++j) {
                const double phi = e.phase_ui[j];
                out << phi << " " << e.ber[j] << " "
                    << (e.left.fitted ? tail((phi - e.left.mu) / e.left.sigma) : NAN) << " "
                    << (e.right.fitted ? tail((e.right.mu - phi) / e.right.sigma) : NAN) << "\n";
            }
            if (!out) throw InputError(bathtub_path + ": write failed");
        }
        if (speed) {
            print("cpu_s", cpu);
            print("ui_per_cpu_s", double(ui) / cpu);
        }
        return 0;
    } catch (const std::exception& ex) {
        std::cerr << "error: " << ex.what() << "\n";
        return 1;
    }
}
