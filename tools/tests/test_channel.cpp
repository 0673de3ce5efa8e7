// Tests of the channel model, its ladder and its check (luavel/channel*.hpp).
#include <doctest/doctest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "luavel/channel.hpp"
#include "luavel/channel_ladder.hpp"
#include "luavel/channel_pulse.hpp"

using namespace luavel::channel;
using luavel::InputError;

namespace {

// A 50 ohm odd-mode, 62 ohm even-mode pair at er 4 (6.671 ns/m), with the given losses.
Params pair(double r0, double rs, double tand) {
    Params p;
    p.r0 = r0;
    p.rs = rs;
    p.l = 373.6e-9;
    p.lm = 40.0e-9;
    p.c = 120.5e-12;
    p.cm = 12.9e-12;
    p.tand = tand;
    p.f_ref = 1e9;
    p.ds_f1 = 1e4;
    p.ds_f2 = 1e12;
    p.len_main = 0.33;
    p.len_stub = 0.08;
    p.c_conn = 0.4e-12;
    p.c_ac = 100e-9;
    return p;
}

std::string read(const std::string& path) {
    std::ifstream f(path);
    std::stringstream ss;
    ss << f.rdbuf();
    return ss.str();
}

const char* kCommitted = "channel/channel.spice";  // tests run from the repository root

double wrap(double a) { return std::remainder(a, 2 * kPi); }

}  // namespace

TEST_CASE("channel: a lossless line has |S21| = 1 and its phase gives the delay") {
    const Params p = pair(0, 0, 0);
    const double tau = (p.len_main + p.len_stub) * delay_per_m(p);
    CHECK(tau == doctest::Approx(0.41 * 6.671e-9).epsilon(1e-3));
    for (double f : {1e7, 1e8, 7e8, 3e9}) {
        const cd s = s21(channel_abcd(p, Mode::odd, f, Parts{false, false}), 50.0);
        CHECK(std::abs(s) == doctest::Approx(1.0).epsilon(1e-6));
        CHECK(std::fabs(wrap(std::arg(s) + 2 * kPi * f * tau)) < 1e-3);
    }
    // the phase lags (negative), and by 2 pi f tau, not twice or half of it
    const cd s = s21(channel_abcd(p, Mode::odd, 1e8, Parts{false, false}), 50.0);
    CHECK(std::arg(s) == doctest::Approx(-2 * kPi * 1e8 * tau).epsilon(1e-3));
    // the even mode is mismatched to 50 ohm (62 ohm): |S21| < 1 at some frequency
    double worst = 1;
    for (double f = 1e8; f < 1e9; f += 1e7)
        worst = std::min(worst, std::abs(s21(channel_abcd(p, Mode::even, f, Parts{false, false}), 50.0)));
    CHECK(worst < 0.999);
}

TEST_CASE("channel: a single series-R shunt-C section's S21 against its formula") {
    const double r = 20, c = 2e-12, z0 = 50;
    for (double f : {1e8, 1e9, 5e9}) {
        const double w = 2 * kPi * f;
        const Abcd t = series(r) * shunt(cd(0, w * c));
        const cd formula = 2.0 / (2.0 + r / z0 + cd(0, w * c * (z0 + r)));
        CHECK(std::abs(s21(t, z0) - formula) < 1e-12);
        // the same by the circuit, with unequal source and load: V_load / V_source =
        // Zp / (zs + r + Zp), Zp = zl || C
        const double zs = 25, zl = 100;
        const cd zp = zl / (1.0 + cd(0, w * c * zl));
        CHECK(std::abs(v_ratio(t, zs, zl) - zp / (zs + r + zp)) < 1e-12);
        // order matters: shunt then series is a different network
        const Abcd u = shunt(cd(0, w * c)) * series(r);
        CHECK(std::abs(u.a - 1.0) < 1e-12);
        CHECK(std::abs(t.a - (1.0 + cd(0, w * c * r))) < 1e-12);
    }
}

TEST_CASE("channel: permittivity and skin impedance have their stated values and signs") {
    const Params p = pair(20, 0.01, 0.02);
    const cd e = eps_n(p, 1e9);
    CHECK(e.real() == doctest::Approx(1.0).epsilon(1e-9));
    CHECK(e.imag() == doctest::Approx(-0.02).epsilon(1e-9));  // loss is -j, not +j
    for (double f : {1e7, 1e8, 3e9}) {
        const cd x = eps_n(p, f);
        CHECK(-x.imag() / x.real() == doctest::Approx(0.02).epsilon(0.1));  // near-constant tan d
    }
    CHECK(eps_n(p, 1e8).real() > eps_n(p, 3e9).real());  // causal: eps' falls with f
    const cd z = z_skin(p, 4e8);
    CHECK(z.real() == doctest::Approx(0.01 * 2e4));
    CHECK(z.imag() == doctest::Approx(0.01 * 2e4));
    const Rlgc odd = rlgc(p, Mode::odd, 1e9), even = rlgc(p, Mode::even, 1e9);
    CHECK(odd.z.imag() < even.z.imag());  // odd mode: l - lm
    CHECK(odd.y.imag() > even.y.imag());  // odd mode: c + cm
    CHECK(odd.y.real() == doctest::Approx(2 * kPi * 1e9 * (p.c + p.cm) * 0.02));  // G = w C tan d
    CHECK(mode_z0(p, Mode::odd) == doctest::Approx(50.0).epsilon(1e-3));
    CHECK(mode_z0(p, Mode::even) == doctest::Approx(62.0).epsilon(1e-3));
}

TEST_CASE("channel: the committed channel loses 14 +- 0.5 dB at 1 GHz") {
    const std::string text = read(kCommitted);
    REQUIRE_MESSAGE(!text.empty(), "cannot read ", kCommitted);
    const Params p = params_from_netlist(text, kCommitted);
    const double il = insertion_loss_db(p, 1e9);
    CHECK(il == doctest::Approx(14.0).epsilon(0.5 / 14.0));
    CHECK(insertion_loss_db(p, 2e9) > il);  // loss rises with frequency
    CHECK(insertion_loss_db(p, 1e8) < il);
    CHECK(text.rfind("* luavel_channel: GENERATED FILE", 0) == 0);
    CHECK(text.find(".subckt luavel_channel txp txn padp padn\n") != std::string::npos);
}

TEST_CASE("channel: parameters that are garbled, missing or unphysical fail") {
    const std::string good = format_params(pair(20, 0.01, 0.02));
    const Params back = parse_params(good);
    CHECK(back.rs == doctest::Approx(0.01));
    CHECK(back.c_conn == doctest::Approx(0.4e-12));
    CHECK(parse_params(format_params(back, "* param "), "hdr").lm == doctest::Approx(40e-9));

    auto with = [&](const std::string& from, const std::string& to) {
        std::string s = good;
        const auto i = s.find(from);
        REQUIRE(i != std::string::npos);
        s.replace(i, from.size(), to);
        return s;
    };
    CHECK_THROWS_AS(parse_params(""), InputError);
    CHECK_THROWS_AS(parse_params(with("rs = 0.01", "rs = 0.01x")), InputError);
    CHECK_THROWS_AS(parse_params(with("rs = 0.01", "rs = ")), InputError);
    CHECK_THROWS_AS(parse_params(with("rs = 0.01", "rs = nan")), InputError);
    CHECK_THROWS_AS(parse_params(with("rs = 0.01\n", "")), InputError);           // missing
    CHECK_THROWS_AS(parse_params(with("rs = 0.01", "rs 0.01")), InputError);      // no '='
    CHECK_THROWS_AS(parse_params(good + "rz = 1\n"), InputError);                 // unknown
    CHECK_THROWS_AS(parse_params(good + "rs = 0.01\n"), InputError);              // twice
    CHECK_THROWS_AS(parse_params(with("cm = 1.29e-11", "cm = 2e-11")), InputError);  // two velocities
    CHECK_THROWS_AS(parse_params(with("r0 = 20", "r0 = -20")), InputError);
    CHECK_THROWS_AS(parse_params(with("len_stub = 0.08", "len_stub = 0")), InputError);
    CHECK_THROWS_AS(params_from_netlist(".subckt luavel_channel txp txn padp padn\n.ends\n", "x"),
                    InputError);
}

TEST_CASE("channel ladder: lossless, it is the distributed line exactly") {
    Params p = pair(0, 0, 0);
    LadderOptions o;
    o.skin_poles = {1e7, 1e9};
    o.debye_poles = {1e7, 1e9};
    // with no loss the fits are all zero, which fit_ladder rejects as non-positive branches:
    // build the lossless ladder by hand instead
    Ladder lad;
    lad.p = p;
    lad.opt = o;
    lad.skin_r = {0, 0};
    lad.debye_d = {0, 0};
    lad.e_t = 1;
    for (double f : {1e8, 1e9, 4e9}) {
        const cd a = s21(channel_abcd(p, Mode::odd, f), 50.0);
        const cd b = s21(ladder_abcd(lad, Mode::odd, f), 50.0);
        CHECK(std::abs(a - b) < 1e-9);
        const cd ae = s21(channel_abcd(p, Mode::even, f), 50.0);
        const cd be = s21(ladder_abcd(lad, Mode::even, f), 50.0);
        // the rounded L and C give the even mode a velocity 1e-5 off the odd one; the T lines
        // use the odd mode's, so the even mode's phase differs by about 1e-3 at 4 GHz
        CHECK(std::abs(ae - be) < 2e-3);
    }
    // the three T lines: odd mode 1/Zg + 2/Zb = 1/50, even 1/Zg = 1/62
    CHECK(t_z_ground(lad) == doctest::Approx(62.0).epsilon(1e-3));
    CHECK(1.0 / t_z_ground(lad) + 2.0 / t_z_between(lad) == doctest::Approx(1.0 / 50).epsilon(1e-3));
}

TEST_CASE("channel ladder: fits and netlist") {
    const Params p = params_from_netlist(read(kCommitted), kCommitted);
    LadderOptions o;
    o.cells_main = 4;
    o.cells_stub = 1;
    o.fit_lo = 1e7;
    o.fit_hi = 5e9;
    o.skin_poles = {3e6, 3e7, 3e8, 3e9, 3e10};
    o.debye_poles = {5e6, 1e8, 2e9};
    o.bloch = false;  // the plain per-unit-length fit
    const Ladder lad = fit_ladder(p, o);
    CHECK(lad.skin_fit_err < 0.06);
    CHECK(lad.eps_fit_err < 0.3);  // three Debye poles: about 26% of tan d at worst
    // the fitted series loss at 1 GHz is R0 + Rs sqrt(f) within the fit error, not twice it
    const double r1g = p.r0 + p.rs * std::sqrt(1e9);
    CHECK(ladder_z_loss(lad, 1e9).real() == doctest::Approx(r1g).epsilon(0.06));
    CHECK(ladder_z_loss(lad, 0.0).real() == doctest::Approx(p.r0));  // DC: R0 alone
    CHECK(-ladder_eps(lad, 1e9).imag() == doctest::Approx(p.tand).epsilon(0.3));

    const std::string net = write_netlist(lad, "test");
    CHECK(net.rfind("* luavel_channel: GENERATED FILE", 0) == 0);
    CHECK(net.find(".subckt luavel_channel txp txn padp padn\n") != std::string::npos);
    CHECK(net.find(".ends luavel_channel") != std::string::npos);
    // per cell and side: T output, 5 skin nodes, the shunt node, 3 Debye nodes; 3 between sides;
    // plus the ports, the nodes after the caps and the connector nodes (each section ends on a T)
    const int cells = o.cells_main + o.cells_stub;
    const int expect = cells * (2 * (1 + 5 + 1 + 3) + 3) + 2 /*txp txn*/ + 2 /*after the caps*/ +
                       2 /*connector*/ + 2 /*padp padn*/;
    CHECK(count_nodes(net) == expect);
    CHECK(params_from_netlist(net, "net").rs == doctest::Approx(p.rs));
    // clustered poles, whose plain least-squares fit alternates in sign, still give no negative
    // element: the fit is non-negative, and the netlist holds no negative or zero value
    LadderOptions odd = o;
    odd.skin_poles = {1e9, 1.01e9, 1.02e9, 1.03e9};
    const Ladder lo = fit_ladder(p, odd);
    for (double r : lo.skin_r) CHECK(r >= 0);
    std::istringstream in(write_netlist(lo, "test"));
    int values = 0;
    for (std::string line; std::getline(in, line);) {
        if (line.empty() || line[0] == '*' || line[0] == '.' || line[0] == 'T') continue;
        std::istringstream ls(line);
        std::string name, n1, n2, v;
        ls >> name >> n1 >> n2 >> v;
        CHECK_MESSAGE(std::stod(v) > 0, line);
        ++values;
    }
    CHECK(values > 20);
    // unusable options fail
    LadderOptions bad = o;
    bad.cells_main = 0;
    CHECK_THROWS_AS(fit_ladder(p, bad), InputError);
    bad = o;
    bad.skin_poles.clear();
    CHECK_THROWS_AS(fit_ladder(p, bad), InputError);
    bad = o;
    bad.fit_lo = 1e10;
    CHECK_THROWS_AS(fit_ladder(p, bad), InputError);
}

TEST_CASE("channel ladder: its netlist in ngspice ac is the ladder's own ABCD, both modes") {
    const Params p = params_from_netlist(read(kCommitted), kCommitted);
    LadderOptions o;
    o.cells_main = 3;
    o.cells_stub = 1;
    o.fit_lo = 1e7;
    o.fit_hi = 5e9;
    o.skin_poles = {3e6, 1e8, 3e9};
    o.debye_poles = {1e7, 1e9};
    const Ladder lad = fit_ladder(p, o);
    const std::string dir = "build/channel/test";
    std::filesystem::create_directories(dir);
    {
        std::ofstream f(dir + "/small.spice");
        f << write_netlist(lad, "test");
    }
    // differential (odd) drive on x1, common (even) drive on x2; 50 ohm a side at both ends
    const std::string deck =
        "* small ladder, ac\n.include small.spice\n"
        "vp sp 0 dc 0 ac 1\nvn sn 0 dc 0 ac 1 180\nvc sc 0 dc 0 ac 1\n"
        "r1 sp a1 50\nr2 sn b1 50\nx1 a1 b1 c1 d1 luavel_channel\nr3 c1 0 50\nr4 d1 0 50\n"
        "r5 sc a2 50\nr6 sc b2 50\nx2 a2 b2 c2 d2 luavel_channel\nr7 c2 0 50\nr8 d2 0 50\n"
        ".control\nset wr_singlescale\nset wr_vecnames\nac dec 4 1e7 4e9\n"
        "let sdd = v(c1) - v(d1)\nlet scc = 2 * v(c2)\nwrdata small_ac.txt sdd scc\n.endc\n.end\n";
    const auto t = run_ngspice(deck, dir, "small", {"small_ac.txt"}).at(0);
    const auto& fr = t.col("frequency");
    const auto sdd = t.complex_col("sdd"), scc = t.complex_col("scc");
    REQUIRE(fr.size() > 10);
    for (std::size_t i = 0; i < fr.size(); ++i) {
        const cd odd = s21(ladder_abcd(lad, Mode::odd, fr[i]), 50.0);
        const cd even = s21(ladder_abcd(lad, Mode::even, fr[i]), 50.0);
        CHECK_MESSAGE(std::abs(sdd[i] - odd) < 1e-3 * std::abs(odd) + 1e-6, "odd at ", fr[i]);
        CHECK_MESSAGE(std::abs(scc[i] - even) < 2e-3 * std::abs(even) + 1e-6, "even at ", fr[i]);
    }
}

TEST_CASE("channel ladder: the Bloch correction brings a coarse ladder onto the line") {
    const Params p = params_from_netlist(read(kCommitted), kCommitted);
    LadderOptions o;
    o.cells_main = 8;
    o.cells_stub = 2;
    o.fit_lo = 1e7;
    o.fit_hi = 5e9;
    for (int k = 0; k < 7; ++k) o.skin_poles.push_back(7e5 * std::pow(5e10 / 7e5, k / 6.0));
    o.debye_poles = {4e6, 7e7, 1.2e9, 2e10};
    o.bloch = false;
    const Ladder plain = fit_ladder(p, o);
    o.bloch = true;
    const Ladder corr = fit_ladder(p, o);
    CHECK(std::abs(skin_target(plain, 5e8) - z_skin(p, 5e8)) == doctest::Approx(0.0));
    // 8 cells of 41 mm: stop band 1 / (2 x 41 mm x 6.48 ns/m) = 1.9 GHz
    CHECK(stop_band(corr) == doctest::Approx(1.0 / (2 * 0.04125 * 6.475e-9)).epsilon(0.01));
    // at 10 MHz the correction is negligible; at 900 MHz the plain cells lose too much, so the
    // corrected series loss is lower, not higher
    CHECK(std::abs(skin_target(corr, 1e7) - z_skin(p, 1e7)) < 0.005 * std::abs(z_skin(p, 1e7)));
    CHECK(skin_target(corr, 9e8).real() < z_skin(p, 9e8).real());
    const double il = insertion_loss_db(p, 9e8);  // plain cells 0.8 dB over, corrected 0.2
    auto il_of = [&](const Ladder& l) { return -20 * std::log10(std::abs(s21(ladder_abcd(l, Mode::odd, 9e8), 50.0))); };
    CHECK(std::fabs(il_of(corr) - il) < 0.5 * std::fabs(il_of(plain) - il));
}

TEST_CASE("channel pulse: the IFFT of a known spectrum gives back the pulse") {
    const PulseSpec s;  // 500 ps at 50%, 80 ps edges, starting at 100 ps: centre 390 ps
    const Waveform w = ifft_pulse([](double) { return cd(1, 0); }, s, 1e-12, 1 << 14);
    CHECK(w.at(390e-12) == doctest::Approx(1.0).epsilon(0.01));
    CHECK(w.at(140e-12) == doctest::Approx(0.5).epsilon(0.02));  // 50% on the rising edge
    CHECK(w.at(640e-12) == doctest::Approx(0.5).epsilon(0.02));  // and on the falling one
    CHECK(std::fabs(w.at(60e-12)) < 0.01);
    CHECK(std::fabs(w.at(800e-12)) < 0.01);
    // a 1 ns delay moves it by 1 ns, later, not earlier
    const double tau = 1e-9;
    const Waveform d = ifft_pulse([&](double f) { return std::exp(cd(0, -2 * kPi * f * tau)); }, s,
                                  1e-12, 1 << 14);
    CHECK(d.t[d.argmax()] == doctest::Approx(1390e-12).epsilon(0.01));
    // a gain of -0.5 flips and halves it
    const Waveform n = ifft_pulse([](double) { return cd(-0.5, 0); }, s, 1e-12, 1 << 14);
    CHECK(n.at(390e-12) == doctest::Approx(-0.5).epsilon(0.01));
    CHECK_THROWS_AS(ifft_pulse([](double) { return cd(NAN, 0); }, s, 1e-12, 1 << 14), InputError);
    CHECK_THROWS_AS(ifft_pulse([](double) { return cd(1, 0); }, s, 1e-12, 1000), InputError);
    CHECK_THROWS_AS(w.at(1.0), InputError);  // outside the run
}

TEST_CASE("channel pulse: comparison and figures pick the worst, in either order") {
    auto tri = [](double peak, double t0) {  // 1 ns wide triangle sampled at 1 ps
        Waveform w;
        for (int i = 0; i < 8000; ++i) {
            const double t = i * 1e-12;
            w.t.push_back(t);
            w.y.push_back(std::max(0.0, peak * (1 - std::fabs(t - t0) / 1e-9)));
        }
        return w;
    };
    Waveform ref = tri(1.0, 3e-9);
    Waveform a = ref, b = ref;
    // a: error 0.03 at +1 UI and 0.01 at +3 UI; b: the other way round
    auto bump = [](Waveform& w, double t, double v) {
        for (std::size_t i = 0; i < w.t.size(); ++i)
            if (std::fabs(w.t[i] - t) < 20e-12) w.y[i] += v;
    };
    bump(a, 3e-9 + kUi, 0.03);
    bump(a, 3e-9 + 3 * kUi, 0.01);
    bump(b, 3e-9 + kUi, -0.01);
    bump(b, 3e-9 + 3 * kUi, 0.03);
    const PulseCompare ca = compare_pulses(ref, a, -2, 6), cb = compare_pulses(ref, b, -2, 6);
    CHECK(ca.worst_sample_err == doctest::Approx(0.03).epsilon(0.01));
    CHECK(ca.worst_k == 1);
    CHECK(cb.worst_sample_err == doctest::Approx(0.03).epsilon(0.01));
    CHECK(cb.worst_k == 3);
    const PulseCompare big = compare_pulses(ref, tri(1.1, 3.03e-9), -1, 1);
    CHECK(big.peak_err == doctest::Approx(0.10).epsilon(0.01));
    CHECK(big.t_dut_peak - big.t_ref_peak == doctest::Approx(30e-12).epsilon(0.01));
    Tolerance tol;
    CHECK(within(ca, tol) == false);  // 3% > 2%
    CHECK_FALSE(within(big, tol));    // 10% peak
    CHECK(within(compare_pulses(ref, ref, -2, 6), tol));
    // the peak-time limit alone fails a late pulse
    CHECK_FALSE(within(compare_pulses(ref, tri(1.0, 3.05e-9), -2, 6), tol));

    const PulseFigures fg = pulse_figures(ref);
    CHECK(fg.t_cursor == doctest::Approx(3e-9));
    CHECK(fg.cursor == doctest::Approx(1.0));
    CHECK(fg.h1 == doctest::Approx(0.5).epsilon(0.01));   // half-way down the triangle
    CHECK(fg.hm1 == doctest::Approx(0.5).epsilon(0.01));
    CHECK(fg.h2 == doctest::Approx(0.0).epsilon(0.01));
    Waveform flat;
    CHECK_THROWS_AS(compare_pulses(tri(0.0, 3e-9), ref, 0, 1), InputError);  // no reference peak
    CHECK_THROWS_AS(flat.argmax(), InputError);
}

TEST_CASE("channel check: the committed ladder's pulse matches the RLGC(f) model (ngspice)") {
    const std::string dir = "build/channel/test";
    std::filesystem::create_directories(dir);
    const CheckResult r = check_channel(kCommitted, dir);
    CHECK(r.matched.peak_err < 0.05);
    CHECK(r.matched.worst_sample_err < 0.02);
    CHECK(r.pad.peak_err < 0.05);
    CHECK(r.pad.worst_sample_err < 0.02);
    CHECK(r.ok);
    CHECK(r.il_1g_ladder == doctest::Approx(14.0).epsilon(0.5 / 14.0));
    CHECK(r.fig_ladder.cursor > r.fig_ladder.h1);
    CHECK(r.fig_ladder.h1 > r.fig_ladder.h2);
    CHECK(r.fig_ladder.cursor < 1.0);
}

TEST_CASE("channel check: a missing ngspice, netlist or output fails") {
    const std::string dir = "build/channel/test";
    std::filesystem::create_directories(dir);
    CHECK_THROWS_AS(check_channel(kCommitted, dir, Tolerance{}, "nokit-ngspice-missing"), InputError);
    CHECK_THROWS_AS(check_channel("channel/no_such_file.spice", dir), InputError);
    // a netlist without the subckt, and one whose parameters are garbled
    const std::string bad = dir + "/garbled.spice";
    {
        std::ofstream f(bad);
        f << "* param r0 = 20\n.subckt something a b\n.ends\n";
    }
    CHECK_THROWS_AS(check_channel(bad, dir), InputError);
    {
        std::ofstream f(bad);
        f << read(kCommitted).replace(read(kCommitted).find("* param rs = "), 13, "* param rs = x");
    }
    CHECK_THROWS_AS(check_channel(bad, dir), InputError);
    // an ngspice run that writes no output file is an error, not an empty result
    CHECK_THROWS_AS(run_ngspice("* nothing\n.control\n.endc\n.end\n", dir, "empty", {"empty_out.txt"}),
                    InputError);
    // and one whose deck fails
    CHECK_THROWS_AS(run_ngspice("* bad\nx1 a b nosuchsubckt\n.control\nrun\nwrdata bad_out.txt v(a)\n.endc\n.end\n",
                                dir, "bad", {"bad_out.txt"}),
                    InputError);
}

TEST_CASE("channel: the pad load is r in parallel with c, and the specification's is 50 ohm and 200 fF") {
    using luavel::channel::PadLoad;
    using luavel::channel::pad_load;
    // 1 GHz: w c r = 2 pi 1e9 * 268 fF * 42.65 ohm = 0.0718
    const double r = 42.65, c = 268e-15, x = 2 * M_PI * 1e9 * c * r;
    const std::complex<double> z = pad_load(1e9, PadLoad{r, c});
    CHECK(z.real() == doctest::Approx(r / (1 + x * x)).epsilon(1e-12));
    CHECK(z.imag() == doctest::Approx(-r * x / (1 + x * x)).epsilon(1e-12));
    CHECK(std::abs(pad_load(1e3, PadLoad{r, c})) == doctest::Approx(r).epsilon(1e-9));
    CHECK(pad_load(2e9) == pad_load(2e9, PadLoad{50, 200e-15}));
    CHECK(pad_load(2e9, PadLoad{100, 0}).real() == doctest::Approx(100));
    CHECK_THROWS_AS(pad_load(1e9, PadLoad{0, c}), luavel::InputError);
    CHECK_THROWS_AS(pad_load(1e9, PadLoad{r, -1e-15}), luavel::InputError);
}
