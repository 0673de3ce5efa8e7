// ==========================================================================================
// test_model_pulse.cpp    CTLE fit and symbol responses
// ==========================================================================================
#include <doctest/doctest.h>

#include <cmath>
#include <fstream>
#include <sstream>

#include "luavel/channel_pulse.hpp"
#include "luavel/isi_fit.hpp"
#include "luavel/model/link.hpp"
#include "luavel/prbs.hpp"
#include "luavel/model/ctle_fit.hpp"
#include "luavel/model/pulse.hpp"
#include "luavel/wrdata.hpp"
#include "model_helpers.hpp"

using namespace luavel::model;
using cd = std::complex<double>;

namespace {

CtleAc known_ctle(double k, double fz, double fp1, double fp2) {
    CtleAc ac;
    for (int i = 0; i <= 200; ++i) {
        const double f = 1e6 * std::pow(10.0, i / 50.0);
        const cd jf(0, f);
        ac.f.push_back(f);
        ac.h.push_back(k * (1.0 + jf / fz) / ((1.0 + jf / fp1) * (1.0 + jf / fp2)));
    }
    return ac;
}

luavel::channel::Params committed_channel() {
    std::ifstream f("channel/channel.spice");  // tests run from the repository root
    REQUIRE(f);
    std::stringstream ss;
    ss << f.rdbuf();
    return luavel::channel::params_from_netlist(ss.str(), "channel/channel.spice");
}

}  // namespace

TEST_CASE("ctle fit: a response made from a known zero and poles returns them") {
    const CtleFit r = fit_ctle(known_ctle(0.82, 250e6, 1.3e9, 3.6e9));
    CHECK(r.k == doctest::Approx(0.82).epsilon(1e-5));
    CHECK(r.fz == doctest::Approx(250e6).epsilon(1e-4));
    CHECK(r.fp1 == doctest::Approx(1.3e9).epsilon(1e-4));
    CHECK(r.fp2 == doctest::Approx(3.6e9).epsilon(1e-4));
    CHECK(r.err < 1e-6);
    CHECK(r.points == 185);  // 1 MHz .. 5 GHz at 50 a decade: 10^(184/50) MHz is the last
}

TEST_CASE("ctle fit: poles given in either order come back lowest first") {
    const CtleFit a = fit_ctle(known_ctle(1.1, 400e6, 4e9, 1.5e9));
    CHECK(a.fp1 == doctest::Approx(1.5e9).epsilon(1e-4));
    CHECK(a.fp2 == doctest::Approx(4e9).epsilon(1e-4));
    CHECK(a.fz == doctest::Approx(400e6).epsilon(1e-4));
}

TEST_CASE("ctle fit: a zero-pole pair of a real sweep fits with its error printed") {
    const BlockData b = read_blocks("tests/cases/blocks_typ");
    for (int c = 0; c < kCodes; ++c) {
        const CtleFit r = fit_ctle(b.ctle[c]);
        INFO("code " << c << ": err " << r.err);
        CHECK(r.err < 0.05);
        CHECK(r.fz < r.fp1);
    }
}

TEST_CASE("ctle fit: too few points fail") {
    CtleAc ac = known_ctle(1, 1e8, 1e9, 2e9);
    CHECK_THROWS_AS(fit_ctle(ac, 1.1e6), luavel::InputError);
}

TEST_CASE("pulse: figures of a known pulse (cursor, h1, h2, peak time)") {
    // 0 at 0, 0.02 at 1 UI, 0.1 at 2 UI (peak), 0.04 at 3 UI, -0.01 at 4 UI, 0 at 5 UI
    const Pulse p = model_test::corner_pulse({0, 0.02, 0.1, 0.04, -0.01, 0});
    const PulseFigures f = pulse_figures(p);
    CHECK(f.t_peak == doctest::Approx(2 * kUi));
    CHECK(f.a == doctest::Approx(0.1));
    CHECK(f.hm1 == doctest::Approx(0.02));
    CHECK(f.h1 == doctest::Approx(0.04));
    CHECK(f.h2 == doctest::Approx(-0.01));
    CHECK(p.at(2.5 * kUi) == doctest::Approx(0.07));
    CHECK(p.at(-kUi) == 0);
    CHECK(p.at(40 * kUi) == 0);
}

TEST_CASE("pulse: leading UIs under the trim are dropped and the time base kept") {
    const Pulse p = model_test::corner_pulse({0, 0, 0, 0, 0.05, 0.2, 0.05, 0});
    CHECK(p.lead == 2);  // one whole UI kept before the first sample over the trim
    CHECK(pulse_figures(p).t_peak == doctest::Approx(5 * kUi));
    CHECK(p.at(4.5 * kUi) == doctest::Approx(0.125));
    CHECK_THROWS_AS(make_pulse({0, 0, 0}), luavel::InputError);
    CHECK_THROWS_AS(make_pulse({}), luavel::InputError);
    CHECK_THROWS_AS(make_pulse({0, NAN, 1}), luavel::InputError);
}

TEST_CASE("pulse: the channel alone gives the datasheet's pad pulse at 400 mVd a symbol") {
    // the channel's check: cursor 0.383, h1 0.153, h2 0.076 of an 800 mV pulse at the pad
    const Pulse p = channel_pulse(committed_channel(), luavel::channel::PadLoad{}, [](double) { return cd(1.0); });
    const PulseFigures f = pulse_figures(p);
    CHECK(f.a == doctest::Approx(0.4 * 0.383).epsilon(0.02));
    CHECK(f.h1 == doctest::Approx(0.4 * 0.153).epsilon(0.03));
    CHECK(f.h2 == doctest::Approx(0.4 * 0.076).epsilon(0.05));
    // 0.41 m of stripline at about 6.7 ns/m, then the edge and the loss: a few ns after the bit
    CHECK(f.t_peak > 2.5e-9);
    CHECK(f.t_peak < 4.5e-9);
}

TEST_CASE("pulse: a CTLE gain of 2 doubles the symbol response") {
    const auto ch = committed_channel();
    const PulseFigures one = pulse_figures(channel_pulse(ch, luavel::channel::PadLoad{}, [](double) { return cd(1.0); }));
    const PulseFigures two = pulse_figures(channel_pulse(ch, luavel::channel::PadLoad{}, [](double) { return cd(2.0); }));
    CHECK(two.a == doctest::Approx(2 * one.a).epsilon(1e-6));
    CHECK(two.t_peak == doctest::Approx(one.t_peak));
}

TEST_CASE("pulse: the typical block data give the cursor, h1 and peak time of each code") {
    const BlockData b = read_blocks("tests/cases/blocks_typ");
    const PulseSet s = build_pulses(committed_channel(), b);
    // code 0 and code 7, as make model-speed prints them; the termination's 101.6 ohm lifts every
    // sample by 0.77 % over the 100 ohm and 200 fF load used before (0.1348, 0.0446, 0.2872, -0.0239)
    const PulseFigures c0 = pulse_figures(s.slicer[0]);
    const PulseFigures c7 = pulse_figures(s.slicer[7]);
    CHECK(c0.a == doctest::Approx(0.1359).epsilon(0.002));
    CHECK(c0.h1 == doctest::Approx(0.0452).epsilon(0.005));
    CHECK(c7.a == doctest::Approx(0.2893).epsilon(0.002));
    CHECK(c7.h2 == doctest::Approx(-0.0241).epsilon(0.005));
    CHECK(c7.t_peak == doctest::Approx(3250e-12));
    // the boost lifts the cursor code by code
    for (int c = 1; c < kCodes; ++c) CHECK(pulse_figures(s.slicer[c]).a > pulse_figures(s.slicer[c - 1]).a);
    CHECK(pulse_figures(s.pad).a == doctest::Approx(0.4 * 0.383 * 1.0077).epsilon(0.02));
    CHECK(s.slicer[7].taps() < 64);
}

TEST_CASE("pulse: the pad load is half the termination's differential resistance and the capacitance a side") {
    Figures f = model_test::quiet_figures();
    f.term_rdiff_ohm = 85.3;
    f.input_cap_ff = 267.7;
    const luavel::channel::PadLoad load = pad_load(f);
    CHECK(load.r == doctest::Approx(42.65));
    CHECK(load.c == doctest::Approx(267.7e-15));
    f.term_rdiff_ohm = 0;
    CHECK_THROWS_AS(pad_load(f), luavel::InputError);
}

TEST_CASE("pulse: a termination under 50 ohm a side lowers the cursor by 2R / (R + 50)") {
    // the line's odd-mode impedance is near 50 ohm at every frequency that shapes the cursor
    const auto ch = committed_channel();
    const auto one = [](double) { return cd(1.0); };
    const double a50 = pulse_figures(channel_pulse(ch, {50, 267.7e-15}, one)).a;
    const double a42 = pulse_figures(channel_pulse(ch, {42.65, 267.7e-15}, one)).a;
    const double a60 = pulse_figures(channel_pulse(ch, {60.3, 267.7e-15}, one)).a;
    CHECK(a42 / a50 == doctest::Approx(2 * 42.65 / 92.65).epsilon(0.01));
    CHECK(a60 / a50 == doctest::Approx(2 * 60.3 / 110.3).epsilon(0.01));
    // more capacitance at the pad slows the edge and lowers the cursor a little
    const double c400 = pulse_figures(channel_pulse(ch, {50, 400e-15}, one)).a;
    CHECK(c400 < a50);
    CHECK(c400 > 0.97 * a50);
}

TEST_CASE("pulse: the sampled taps at the pins are the ones a least-squares fit of the pins' samples finds") {
    // hm1 20 mV, cursor 100 mV at 2 UI, h1 40 mV, h2 -10 mV; the kickback pulls 2 % towards zero
    const Pulse p = model_test::corner_pulse({0, 0.02, 0.1, 0.04, -0.01, 0});
    Figures f = model_test::quiet_figures();
    f.ctle_offset_mv = 1.5;
    f.kick_gain = -0.02;
    f.kick_offset_mv = 0.4;
    const luavel::IsiFit want = sampled_taps(p, f, 2 * kUi, 1, 3);
    CHECK(want.cursor() == doctest::Approx(0.098));
    CHECK(want.tap(-1) == doctest::Approx(0.0196));
    CHECK(want.tap(1) == doctest::Approx(0.0392));
    CHECK(want.tap(2) == doctest::Approx(-0.0098));
    CHECK(want.tap(3) == doctest::Approx(0.0).scale(1));
    CHECK(want.c == doctest::Approx(0.98 * 1.5e-3 + 0.4e-3));

    const std::vector<int> bits = luavel::prbs7(300);
    const CleanRun run = clean_run(model_test::same_pulse(p), f, Pins{}, bits, 2 * kUi);
    const luavel::IsiFit got = luavel::isi_fit(run.v, bits, 1, 3);
    for (int j = -1; j <= 3; ++j) CHECK(got.tap(j) == doctest::Approx(want.tap(j)).scale(1).epsilon(1e-9));
    CHECK(got.c == doctest::Approx(want.c).epsilon(1e-9));
    CHECK_THROWS_AS(sampled_taps(p, f, 2 * kUi, -1, 3), luavel::InputError);
}
