// ==========================================================================================
// test_blocks.cpp         block data of a corner and its measurements
// ==========================================================================================
#include <doctest/doctest.h>

#include "luavel/blocks.hpp"

#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

using namespace luavel;
using namespace luavel::blocks;

namespace {

// every figure, each with a different value
Figures full_set() {
    Figures f;
    double v = 0.125;
    for (const auto& n : figure_names()) {
        f.value[n] = v;
        v = -1.5 * v + 0.75;
    }
    f.source["lsb_mv"] = "rx_thdac op x threshold gain";
    f.source["slicer_noise_mv"] = "estimate: gm of the input pair";
    return f;
}

std::string as_text(const Figures& f) {
    std::ostringstream s;
    for (const auto& n : figure_names()) s << n << " = " << f.value.at(n) << "\n";
    return s.str();
}

std::string temp_path(const char* name) { return std::string("/tmp/luavel_test_blocks_") + name; }

// Staircase on a 1 ps grid: level j holds from 0.75 + j ns, the clock rises at 1 + j ns, and the
// decision of edge j (1 when the level is above trip, or below it with hysteresis the other
// way) appears 300 ps after the edge.
struct Stair {
    std::vector<double> t, x, d, edges;
};

Stair staircase(const std::vector<double>& levels, double trip) {
    Stair s;
    const double stop = 1.5e-9 + levels.size() * 1e-9;
    for (double x = 0; x <= stop; x += 1e-12) s.t.push_back(x);
    for (std::size_t j = 0; j < levels.size() + 1; ++j) s.edges.push_back(1e-9 + j * 1e-9);
    for (double x : s.t) {
        long j = std::lround(std::floor((x - 0.75e-9) / 1e-9));
        j = std::max(0L, std::min(j, static_cast<long>(levels.size()) - 1));
        s.x.push_back(levels[static_cast<std::size_t>(j)]);
        long k = std::lround(std::floor((x - 1.3e-9) / 1e-9));  // the decision on show
        double dv = 0;
        if (k >= 0) {
            k = std::min(k, static_cast<long>(levels.size()) - 1);
            dv = levels[static_cast<std::size_t>(k)] > trip ? 1.8 : 0.0;
        }
        s.d.push_back(dv);
    }
    return s;
}

std::vector<double> stair_levels(double from, double step, int n) {
    std::vector<double> v;
    for (int j = 0; j < n; ++j) v.push_back(from + j * step);
    return v;
}

}  // namespace

TEST_CASE("blocks: figures written and read back keep every value and comment") {
    const Figures f = full_set();
    const std::string path = temp_path("roundtrip.txt");
    write_figures(path, f);
    const Figures g = read_figures(path);
    REQUIRE(g.value.size() == figure_names().size());
    for (const auto& n : figure_names()) CHECK(g.value.at(n) == doctest::Approx(f.value.at(n)).epsilon(1e-5));
    CHECK(g.source.at("lsb_mv") == "rx_thdac op x threshold gain");
    CHECK(g.source.at("slicer_noise_mv") == "estimate: gm of the input pair");
    std::remove(path.c_str());
}

TEST_CASE("blocks: a missing, repeated, unknown or non-numeric figure is an error") {
    const Figures f = full_set();
    const std::string ok = as_text(f);
    CHECK_NOTHROW(parse_figures(ok, "ok"));
    CHECK_NOTHROW(parse_figures("# a comment\n\n" + ok, "comments"));

    // missing: drop the clock skew line
    std::string missing = ok.substr(0, ok.find("clk_skew_ps"));
    CHECK_THROWS_AS(parse_figures(missing, "missing"), InputError);
    CHECK_THROWS_AS(parse_figures("", "empty"), InputError);
    CHECK_THROWS_AS(parse_figures(ok + "lsb_mv = 2.5\n", "repeated"), InputError);
    CHECK_THROWS_AS(parse_figures(ok + "slicer_offset_mv_4 = 0\n", "unknown"), InputError);
    for (const char* bad : {"abc", "2.5 mV", "1.2.3", "nan", "inf", ""}) {
        std::string g = ok;
        const auto at = g.find("lsb_mv = ");
        const auto end = g.find('\n', at);
        g.replace(at, end - at, std::string("lsb_mv = ") + bad);
        CHECK_THROWS_AS(parse_figures(g, bad), InputError);
    }
    CHECK_THROWS_AS(parse_figures(ok + "lsb_mv 2.5\n", "no equals"), InputError);
    CHECK_THROWS_AS(read_figures(temp_path("does_not_exist.txt")), InputError);

    Figures short_set = f;
    short_set.value.erase("ctle_offset_mv");
    CHECK_THROWS_AS(write_figures(temp_path("short.txt"), short_set), InputError);
    Figures extra = f;
    extra.value["ctle_noise_mv_c8"] = 1;
    CHECK_THROWS_AS(write_figures(temp_path("extra.txt"), extra), InputError);
}

TEST_CASE("blocks: noise of a flat 10 nV/rtHz over 1 MHz .. 10 GHz is 1.0 mV rms") {
    std::vector<double> f, n, n2;
    for (int i = 0; i <= 200; ++i) {
        f.push_back(1e6 * std::pow(10.0, i / 50.0));
        n.push_back(10e-9);
        n2.push_back(20e-9);
    }
    const double want = 10e-9 * std::sqrt(1e10 - 1e6);
    CHECK(noise_rms(f, n, 1e6, 1e10) == doctest::Approx(want).epsilon(1e-9));
    CHECK(noise_rms(f, n2, 1e6, 1e10) == doctest::Approx(2 * want).epsilon(1e-9));
    // a band inside the data: 1 .. 2 GHz
    CHECK(noise_rms(f, n, 1e9, 2e9) == doctest::Approx(10e-9 * std::sqrt(1e9)).epsilon(1e-9));
    // a density only above 1 GHz: linear in f, not in log f
    std::vector<double> hi;
    for (double x : f) hi.push_back(x >= 1e9 ? 10e-9 : 0.0);
    const double r = noise_rms(f, hi, 1e6, 1e10);
    CHECK(r > 10e-9 * std::sqrt(9e9 - 0.1e9));
    CHECK(r < 10e-9 * std::sqrt(9e9 + 0.1e9));
}

TEST_CASE("blocks: noise outside the data, negative or non-finite, is an error") {
    std::vector<double> f = {1e6, 1e8, 1e10}, n = {1e-8, 1e-8, 1e-8};
    CHECK_THROWS_AS(noise_rms(f, n, 1e5, 1e10), InputError);
    CHECK_THROWS_AS(noise_rms(f, n, 1e6, 2e10), InputError);
    CHECK_THROWS_AS(noise_rms(f, n, 1e9, 1e9), InputError);
    CHECK_THROWS_AS(noise_rms(f, {1e-8, -1e-8, 1e-8}, 1e6, 1e10), InputError);
    CHECK_THROWS_AS(noise_rms(f, {1e-8, NAN, 1e-8}, 1e6, 1e10), InputError);
    CHECK_THROWS_AS(noise_rms({1e6, 1e6, 1e10}, n, 1e6, 1e10), InputError);
    CHECK_THROWS_AS(noise_rms(f, {1e-8, 1e-8}, 1e6, 1e10), InputError);
}

TEST_CASE("blocks: staircase trip going up lies between the last 0 and the first 1") {
    // -4 .. +4 mV in 0.5 mV steps, flip between +1.0 and +1.5 mV
    const auto s = staircase(stair_levels(-4e-3, 0.5e-3, 17), 1.2e-3);
    CHECK(staircase_trip(s.t, s.x, s.d, s.edges, 0.9, 0.9e-9, 18e-9) ==
          doctest::Approx(1.25e-3).epsilon(1e-6));
    // a window that ends before the flip sees none
    CHECK_THROWS_AS(staircase_trip(s.t, s.x, s.d, s.edges, 0.9, 0.9e-9, 5e-9), InputError);
}

TEST_CASE("blocks: staircase trip going down, and the sign is kept") {
    // +4 .. -4 mV, flip between -2.0 and -2.5 mV
    const auto s = staircase(stair_levels(4e-3, -0.5e-3, 17), -2.2e-3);
    CHECK(staircase_trip(s.t, s.x, s.d, s.edges, 0.9, 0.9e-9, 18e-9) ==
          doctest::Approx(-2.25e-3).epsilon(1e-6));
    // the same levels read up and down give one trip
    const auto u = staircase(stair_levels(-4e-3, 0.5e-3, 17), -2.2e-3);
    CHECK(staircase_trip(u.t, u.x, u.d, u.edges, 0.9, 0.9e-9, 18e-9) ==
          doctest::Approx(-2.25e-3).epsilon(1e-6));
}

TEST_CASE("blocks: a staircase with no flip, two flips or too few edges is an error") {
    const auto none = staircase(stair_levels(-4e-3, 0.5e-3, 17), 10e-3);
    CHECK_THROWS_AS(staircase_trip(none.t, none.x, none.d, none.edges, 0.9, 0.9e-9, 18e-9), InputError);
    // up then down: the decision flips twice in one window
    auto lv = stair_levels(-2e-3, 0.5e-3, 9);
    for (int j = 7; j >= 0; --j) lv.push_back(lv[static_cast<std::size_t>(j)]);
    const auto two = staircase(lv, 0.2e-3);
    CHECK_THROWS_AS(staircase_trip(two.t, two.x, two.d, two.edges, 0.9, 0.9e-9, 18e-9), InputError);
    CHECK_THROWS_AS(staircase_trip(two.t, two.x, two.d, two.edges, 0.9, 0.9e-9, 1.5e-9), InputError);
}

TEST_CASE("blocks: mean at edges and peak to peak") {
    std::vector<double> t, v;
    for (int i = 0; i <= 1000; ++i) {
        t.push_back(i * 1e-12);
        v.push_back(i < 500 ? 0.2 : -0.3);
    }
    CHECK(mean_at_edges(t, v, {100e-12, 200e-12, 700e-12}, 0, 1e-9) ==
          doctest::Approx((0.2 + 0.2 - 0.3) / 3));
    CHECK(mean_at_edges(t, v, {100e-12, 700e-12}, 600e-12, 1e-9) == doctest::Approx(-0.3));
    CHECK_THROWS_AS(mean_at_edges(t, v, {100e-12}, 600e-12, 1e-9), InputError);
    CHECK(peak_to_peak(t, v, 0, 1e-9) == doctest::Approx(0.5));
    CHECK(peak_to_peak(t, v, 600e-12, 1e-9) == doctest::Approx(0.0));
    CHECK_THROWS_AS(peak_to_peak(t, v, 2e-9, 3e-9), InputError);
}

TEST_CASE("blocks: the slowest decision is the worst of the cases, in either order") {
    // edges at 1, 2, 3 ns; d rises 250 ps after the first and falls 310 ps after the second
    std::vector<double> t, d;
    for (int i = 0; i <= 4000; ++i) {
        const double x = i * 1e-12;
        t.push_back(x);
        d.push_back(x >= 1.25e-9 && x < 2.31e-9 ? 1.8 : 0.0);
    }
    const std::vector<double> edges = {1e-9, 2e-9, 3e-9};
    const DecisionCase rise{0.9e-9, 1.5e-9, true}, fall{1.9e-9, 2.5e-9, false};
    CHECK(slowest_decision(t, d, edges, 0.9, {rise, fall}) == doctest::Approx(310e-12).epsilon(1e-3));
    CHECK(slowest_decision(t, d, edges, 0.9, {fall, rise}) == doctest::Approx(310e-12).epsilon(1e-3));
    CHECK(slowest_decision(t, d, edges, 0.9, {rise}) == doctest::Approx(250e-12).epsilon(1e-3));
    // a swapped sign does not settle as asked; a window with no edge has no case
    CHECK_THROWS_AS(slowest_decision(t, d, edges, 0.9, {{0.9e-9, 1.5e-9, false}}), InputError);
    CHECK_THROWS_AS(slowest_decision(t, d, edges, 0.9, {{1.2e-9, 1.5e-9, true}}), InputError);
    CHECK_THROWS_AS(slowest_decision(t, d, edges, 0.9, {}), InputError);
}

TEST_CASE("blocks: clock delay, duty error and skew of known clocks, worst in either order") {
    // 1 GHz; ck0_in rises at 0.1 + k ns; ck0 200 ps later with a 5 ps duty error, ck180 at
    // 700 ps + 3 ps of skew; the complements' duty error 8 ps on one of them
    auto build = [](double duty_b0, double duty_b180) {
        Table tab;
        tab.names = {"time", "v(ck0_in)", "v(ck0)", "v(ck0b)", "v(ck180)", "v(ck180b)"};
        tab.columns.assign(6, {});
        auto clk = [](double x, double rise, double high) {
            const double ph = std::fmod(x - rise + 10e-9, 1e-9);
            return ph < high ? 1.8 : 0.0;
        };
        for (int i = 0; i <= 12000; ++i) {
            const double x = i * 1e-12 + 0.5e-12;
            tab.columns[0].push_back(x);
            tab.columns[1].push_back(clk(x, 0.1e-9, 500e-12));
            tab.columns[2].push_back(clk(x, 0.3e-9, 505e-12));
            tab.columns[3].push_back(clk(x, 0.8e-9, 500e-12 + duty_b0));
            tab.columns[4].push_back(clk(x, 0.803e-9, 500e-12));
            tab.columns[5].push_back(clk(x, 0.303e-9, 500e-12 + duty_b180));
        }
        return tab;
    };
    const ClockFigures a = clock_figures(build(8e-12, 2e-12), 1.8, 4e-9, 10e-9);
    CHECK(a.delay == doctest::Approx(200e-12).epsilon(1e-2));
    CHECK(a.duty_err == doctest::Approx(8e-12).epsilon(0.15));
    CHECK(a.skew == doctest::Approx(3e-12).epsilon(0.4));
    const ClockFigures b = clock_figures(build(2e-12, 8e-12), 1.8, 4e-9, 10e-9);
    CHECK(b.duty_err == doctest::Approx(8e-12).epsilon(0.15));
    Table broken = build(0, 0);
    broken.names[2] = "v(ck0x)";
    CHECK_THROWS_AS(clock_figures(broken, 1.8, 4e-9, 10e-9), InputError);
}

TEST_CASE("blocks: a failed simulation's log is an error, a recovered op is not") {
    CHECK_NOTHROW(check_log("Note: Starting dynamic gmin stepping\n"
                            "Warning: Dynamic gmin stepping failed\n"
                            "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
                            "No. of Data Rows : 1\nfinancial = 3\n",
                            "ok"));
    CHECK_THROWS_AS(check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "tstep"), InputError);
    CHECK_THROWS_AS(check_log("Error: no such vector v(xq.a4)\n", "vector"), InputError);
    CHECK_THROWS_AS(check_log("run simulation(s) aborted\n", "aborted"), InputError);
    CHECK_THROWS_AS(check_log("ctle_zout_ohm = nan\n", "nan"), InputError);
    CHECK_THROWS_AS(check_log("Warning: source stepping failed\nop failed\n", "op"), InputError);
}

TEST_CASE("blocks: the benches refuse a missing header, a header without vdd and a short netlist") {
    const std::string dir = "/tmp";
    const std::string head = temp_path("header.spice"), cells = temp_path("cells.spice");
    {
        std::ofstream h(head);
        h << "* corner\n.temp 27\n";
        std::ofstream c(cells);
        c << ".subckt rx_term inp inn vcm vdd vss\n.ends\n";
    }
    CHECK_THROWS_AS(run_block_benches(temp_path("no_header.spice"), cells, dir), InputError);
    CHECK_THROWS_AS(run_block_benches(head, cells, dir), InputError);  // no .param vdd
    {
        std::ofstream h(head);
        h << "* corner\n.temp 27\n.param vdd = 1.8\n";
    }
    CHECK_THROWS_AS(run_block_benches(head, cells, dir), InputError);  // rx_ctle and others missing
    CHECK_THROWS_AS(run_block_benches(head, temp_path("no_cells.spice"), dir), InputError);
    {
        std::ofstream h(head);
        h << "* corner\n.temp hot\n.param vdd = 1.8\n";
    }
    CHECK_THROWS_AS(run_block_benches(head, cells, dir), InputError);  // garbled .temp
    std::remove(head.c_str());
    std::remove(cells.c_str());
}

TEST_CASE("blocks: pad load of a known R || C, with the capacitance counted a side") {
    // 101.6 ohm differential, 280 fF a side (140 fF across the pair)
    const double rd = 101.6, cs = 280e-15;
    std::vector<double> f;
    std::vector<std::complex<double>> z;
    for (int i = 0; i <= 165; ++i) {
        f.push_back(1e6 * std::pow(10.0, i / 50.0));
        z.push_back(1.0 / (1.0 / rd + std::complex<double>(0, M_PI * f.back() * cs)));
    }
    const PadLoadFit a = pad_load_fit(f, z, 1e9);
    CHECK(a.r_diff == doctest::Approx(rd).epsilon(1e-6));
    CHECK(a.c_side == doctest::Approx(cs).epsilon(1e-9));
    CHECK(a.worst_dev < 1e-7);  // Re(Zd) at 1 MHz lies 8e-9 under R

    // 2 ohm in series a side, as a strap would add: the fit keeps R, and its deviation shows at 2 GHz
    std::vector<std::complex<double>> zs = z;
    for (auto& x : zs) x += 4.0;
    const PadLoadFit b = pad_load_fit(f, zs, 1e9);
    CHECK(b.r_diff == doctest::Approx(rd + 4).epsilon(1e-6));
    CHECK(b.worst_dev > 1e-4);
    CHECK(b.worst_dev < 0.02);
}

TEST_CASE("blocks: a pad load sweep that is garbled, short or off its band is an error") {
    std::vector<double> f = {1e6, 1e8, 1e9, 2e9};
    std::vector<std::complex<double>> z(4, std::complex<double>(100, -1));
    CHECK_NOTHROW(pad_load_fit(f, z, 1e9));
    CHECK_THROWS_AS(pad_load_fit(f, {z.begin(), z.end() - 1}, 1e9), InputError);
    CHECK_THROWS_AS(pad_load_fit({1e7, 1e8, 1e9, 2e9}, z, 1e9), InputError);   // starts above 1 MHz
    CHECK_THROWS_AS(pad_load_fit(f, z, 3e9), InputError);                      // 1 GHz point missing
    CHECK_THROWS_AS(pad_load_fit({1e6, 1e9, 1e8, 2e9}, z, 1e9), InputError);   // not rising
    auto bad = z;
    bad[2] = std::complex<double>(NAN, 0);
    CHECK_THROWS_AS(pad_load_fit(f, bad, 1e9), InputError);
    bad = z;
    bad[0] = std::complex<double>(-100, 0);
    CHECK_THROWS_AS(pad_load_fit(f, bad, 1e9), InputError);                    // no positive R
    CHECK_THROWS_AS(pad_load_fit(f, std::vector<std::complex<double>>(4, std::complex<double>(100, 1)), 1e9),
                    InputError);                                               // inductive: no C
}

TEST_CASE("blocks: kickback of a known gain and offset, its sign kept, in either order") {
    std::vector<double> src, pins;
    for (int i = -10; i <= 10; ++i) {
        const double v = 0.015 * i;
        src.push_back(v);
        pins.push_back(v + 0.3e-3 - 0.014 * v);
    }
    const KickFit a = kick_fit(src, pins);
    CHECK(a.gain == doctest::Approx(-0.014).epsilon(1e-9));
    CHECK(a.offset == doctest::Approx(0.3e-3).epsilon(1e-9));
    CHECK(a.rms < 1e-12);
    CHECK(a.edges == 21);
    CHECK(a.v_min == doctest::Approx(-0.15));
    CHECK(a.v_max == doctest::Approx(0.15));
    const KickFit r = kick_fit({src.rbegin(), src.rend()}, {pins.rbegin(), pins.rend()});
    CHECK(r.gain == doctest::Approx(a.gain).epsilon(1e-12));
    // source and pins swapped: the input is pushed away from zero
    CHECK(kick_fit(pins, src).gain > 0.013);
    // a disturbance that alternates by +-0.1 mV shows as the residual
    auto wobble = pins;
    for (std::size_t i = 0; i < wobble.size(); ++i) wobble[i] += (i % 2 ? 0.1e-3 : -0.1e-3);
    CHECK(kick_fit(src, wobble).rms == doctest::Approx(0.1e-3).epsilon(0.01));
}

TEST_CASE("blocks: kickback from too few edges, no spread, sizes that differ or NaN is an error") {
    CHECK_THROWS_AS(kick_fit({0.1, -0.1}, {0.099, -0.099}), InputError);
    CHECK_THROWS_AS(kick_fit({0.1, 0.1, 0.1005}, {0.099, 0.099, 0.099}), InputError);
    CHECK_THROWS_AS(kick_fit({0.1, -0.1, 0.0}, {0.099, -0.099}), InputError);
    CHECK_THROWS_AS(kick_fit({0.1, NAN, 0.0}, {0.099, -0.099, 0.0}), InputError);
    CHECK_NOTHROW(kick_fit({0.1, -0.1, 0.0}, {0.099, -0.099, 0.0}));
}
