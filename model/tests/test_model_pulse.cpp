// ==========================================================================================
// test_model_pulse.cpp    CTLE fit and symbol responses
// ==========================================================================================
#include <doctest/doctest.h>

#include <cmath>
#include <fstream>
#include <sstream>

#include "luavel/channel_pulse.hpp"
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
    const Pulse p = channel_pulse(committed_channel(), [](double) { return cd(1.0); });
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
    const PulseFigures one = pulse_figures(channel_pulse(ch, [](double) { return cd(1.0); }));
    const PulseFigures two = pulse_figures(channel_pulse(ch, [](double) { return cd(2.0); }));
    CHECK(two.a == doctest::Approx(2 * one.a).epsilon(1e-6));
    CHECK(two.t_peak == doctest::Approx(one.t_peak));
}

TEST_CASE("pulse: the typical block data give the cursor, h1 and peak time of each code") {
    const BlockData b = read_blocks("tests/cases/blocks_typ");
    const PulseSet s = build_pulses(committed_channel(), b);
    // code 0 and code 7, as make model-speed prints them
    const PulseFigures c0 = pulse_figures(s.slicer[0]);
    const PulseFigures c7 = pulse_figures(s.slicer[7]);
    CHECK(c0.a == doctest::Approx(0.1348).epsilon(0.01));
    CHECK(c0.h1 == doctest::Approx(0.0446).epsilon(0.02));
    CHECK(c7.a == doctest::Approx(0.2872).epsilon(0.01));
    CHECK(c7.h2 == doctest::Approx(-0.0239).epsilon(0.02));
    CHECK(c7.t_peak == doctest::Approx(3250e-12));
    // the boost lifts the cursor code by code
    for (int c = 1; c < kCodes; ++c) CHECK(pulse_figures(s.slicer[c]).a > pulse_figures(s.slicer[c - 1]).a);
    CHECK(pulse_figures(s.pad).a == doctest::Approx(0.4 * 0.383).epsilon(0.02));
    CHECK(s.slicer[7].taps() < 64);
}
