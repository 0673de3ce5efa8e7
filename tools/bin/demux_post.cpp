// demux_post: figures of the demux bench (benches/demux.sp) from its wrdata files.
//
//   demux_post FILE...      (a relative FILE is read from $SIGNOFF_DIR when that is set)
//
// Each FILE is one run of the deck (demux_d440.txt, demux_d200.txt: the tag after "demux_"
// names the run). For each run it prints, in ps:
//   setup_TAG_ps, hold_TAG_ps   least setup and hold over every capture at the flops' pins:
//       both demuxes' shift and load flops, the retiming latch (closing on ck0 falling), the
//       ld generator's two flops and both dividers' flops, each against its own clock pin;
//   d0_TAG_ps, d180_TAG_ps     the data sources' measured D (median, from ck0 / ck180);
//   errors_TAG, bits_TAG       the words loaded by ld and sampled on ck250's rising edge
//       against the bits driven, in the bit order of rx_demux4 (rxd[j] launched at
//       t_load - 5.5 ns + j * 0.5 ns);
//   word_setup_TAG_ps, word_hold_TAG_ps   the words' stable time before and after ck250 rises;
// then setup_ps, hold_ps, errors, bits over all runs. The file tagged "clk" (demux_clk.txt,
// the deck's 6 ns delay run at a 2 ps step, the real loads on the clocks) gives the clock
// buffer's figures instead, over its last 3 ns: delay_ps (source to ck0, rising, 50 %),
// edge_ps (worst 10-90 % transition of ck0 ck0b ck180 ck180b), duty_err_ps (worst |high time -
// period/2|), skew_ps (ck180 rising against ck0 rising + half a period) and comp_skew_ps (ck0b
// falling against ck0 rising). Exits non-zero if any figure can't be made.
#include "luavel/timing.hpp"
#include "luavel/wrdata.hpp"

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

using namespace luavel;

namespace {

struct Cap {
    const char* name;
    std::string data;
    std::string clock;
    Edge edge;
};

std::vector<Cap> capture_list() {
    std::vector<Cap> c;
    for (const char* dm : {"xdm0", "xdm1"}) {
        const std::string p = std::string("v(") + dm + ".";
        const std::string first = std::string(dm) == "xdm0" ? "v(d0)" : "v(rt)";
        c.push_back({dm, first, "v(ck0)", Edge::Rise});                // s3 <- d
        c.push_back({dm, p + "s3)", "v(ck0)", Edge::Rise});            // s2 <- s3
        c.push_back({dm, p + "s2)", "v(ck0)", Edge::Rise});            // s1 <- s2
        c.push_back({dm, p + "s1)", "v(ck0)", Edge::Rise});            // s0 <- s1
        for (int i = 0; i < 4; ++i)                                    // load flops <- mux
            c.push_back({dm, p + "y" + std::to_string(i) + ")", "v(ck0)", Edge::Rise});
    }
    c.push_back({"retime", "v(d180)", "v(ck0)", Edge::Fall});  // latch open while ck0 is high
    c.push_back({"ldgen", "v(xld.n1)", "v(ck0)", Edge::Rise});  // first flop <- state decode
    c.push_back({"ldgen", "v(xld.l1)", "v(ck0)", Edge::Rise});  // second flop -> ld
    c.push_back({"div1", "v(xdv1.fb)", "v(ck0)", Edge::Rise});
    c.push_back({"div2", "v(xdv2.fb)", "v(c500)", Edge::Rise});
    return c;
}

std::string tag_of(const std::string& path) {
    std::string base = path.substr(path.find_last_of('/') + 1);
    const auto dot = base.find_last_of('.');
    if (dot != std::string::npos) base = base.substr(0, dot);
    const std::string pre = "demux_";
    if (base.rfind(pre, 0) == 0) base = base.substr(pre.size());
    if (base.empty()) throw InputError(path + ": no run tag in the file name");
    return base;
}

struct RunResult {
    Worst worst;
    WordCompare words;
};

void print_ps(const std::string& name, double seconds) {
    std::cout << figure_line(name, seconds * 1e12) << "\n";
}

void clock_run(const std::string& path) {
    const Table tb = read_wrdata(path);
    const auto& t = tb.col("time");
    const double vdd = tb.col("v(vdd)").front();
    if (!(vdd > 0.5)) throw InputError(path + ": v(vdd) is not a supply");
    const double h = vdd / 2;
    const double to = t.back(), from = to - 3e-9;
    if (from < t.front() + 2e-9) throw InputError(path + ": record too short for the clock figures");
    double edge = 0, duty = 0;
    for (const char* n : {"v(ck0)", "v(ck0b)", "v(ck180)", "v(ck180b)"}) {
        const auto& v = tb.col(n);
        edge = std::max(edge, worst_transition(t, v, vdd, 0.1, 0.9, Edge::Rise, from, to));
        edge = std::max(edge, worst_transition(t, v, vdd, 0.1, 0.9, Edge::Fall, from, to));
        duty = std::max(duty, worst_duty_error(t, v, vdd, from, to));
    }
    const auto e0 = crossings(t, tb.col("v(ck0)"), h, Edge::Rise);
    const auto e180 = crossings(t, tb.col("v(ck180)"), h, Edge::Rise);
    const auto src = crossings(t, tb.col("v(c0s)"), h, Edge::Rise);
    if (e0.size() < 3 || src.size() < 3) throw InputError(path + ": too few clock edges");
    const double period = (e0.back() - e0.front()) / static_cast<double>(e0.size() - 1);
    const double skew = worst_skew(e0, e180, period / 2, from, to);
    const auto f0b = crossings(t, tb.col("v(ck0b)"), h, Edge::Fall);
    const double comp = worst_skew(e0, f0b, 0.0, from, to);
    // delay: the last source edge that has a ck0 edge after it, to that ck0 edge
    double delay = -1;
    for (double x : src) {
        auto it = std::lower_bound(e0.begin(), e0.end(), x);
        if (it != e0.end() && x >= from - 1e-9) delay = *it - x;
    }
    if (delay < 0) throw InputError(path + ": no source edge followed by ck0");
    print_ps("delay_ps", delay);
    print_ps("edge_ps", edge);
    print_ps("duty_err_ps", duty);
    print_ps("skew_ps", skew);
    print_ps("comp_skew_ps", comp);
}

RunResult one_run(const std::string& path, const std::string& tag) {
    const Table tb = read_wrdata(path);
    const auto& t = tb.col("time");
    const double vdd = tb.col("v(vdd)").front();
    if (!(vdd > 0.5)) throw InputError(path + ": v(vdd) is not a supply");
    const double h = vdd / 2;
    const double t_end = t.back();
    const auto rst = crossings(t, tb.col("v(rstb)"), h, Edge::Rise);
    if (rst.empty()) throw InputError(path + ": rstb never rises");
    const double t_run = rst.front() + 1e-9;  // a cycle after reset for the registers
    if (t_end < t_run + 15e-9) throw InputError(path + ": record too short after reset");

    RunResult rr;
    // Setup and hold of every capture.
    for (const auto& c : capture_list()) {
        const auto ck = crossings(t, tb.col(c.clock), h, c.edge);
        const auto dc = crossings(t, tb.col(c.data), h, Edge::Any);
        const Worst w = worst_of(captures(ck, dc, t_run, t_end - 0.2e-9));
        std::fprintf(stderr, "%s %-6s %-14s setup %7.1f ps (edge %.3f ns)  hold %7.1f ps (edge %.3f ns)\n",
                     tag.c_str(), c.name, c.data.c_str(), w.setup * 1e12, w.t_setup * 1e9,
                     w.hold * 1e12, w.t_hold * 1e9);
        if (w.setup < rr.worst.setup) {
            rr.worst.setup = w.setup;
            rr.worst.t_setup = w.t_setup;
        }
        if (w.hold < rr.worst.hold) {
            rr.worst.hold = w.hold;
            rr.worst.t_hold = w.t_hold;
        }
        rr.worst.count += w.count;
    }

    // The bits driven: each source's value D + 250 ps after its launching edge.
    const auto e0 = crossings(t, tb.col("v(ck0)"), h, Edge::Rise);
    const auto e180 = crossings(t, tb.col("v(ck180)"), h, Edge::Rise);
    const auto& d0 = tb.col("v(d0)");
    const auto& d180 = tb.col("v(d180)");
    const double D0 = median_delay(e0, crossings(t, d0, h, Edge::Any));
    const double D180 = median_delay(e180, crossings(t, d180, h, Edge::Any));
    std::vector<LaunchedBit> bits;
    auto launch = [&](const std::vector<double>& edges, const std::vector<double>& v, double D) {
        for (double e : edges)
            if (e + D + 250e-12 <= t_end) bits.push_back({e, level_at(t, v, h, e + D + 250e-12)});
    };
    launch(e0, d0, D0);
    launch(e180, d180, D180);
    std::sort(bits.begin(), bits.end(),
              [](const LaunchedBit& a, const LaunchedBit& b) { return a.t < b.t; });

    // The words: loaded on the ck0 edge where ld is high, sampled by the logic on ck250.
    const auto& ld = tb.col("v(ld)");
    const auto r250 = crossings(t, tb.col("v(c250)"), h, Edge::Rise);
    const char* q0[4] = {"v(q0_0)", "v(q0_1)", "v(q0_2)", "v(q0_3)"};
    const char* q1[4] = {"v(q1_0)", "v(q1_1)", "v(q1_2)", "v(q1_3)"};
    std::vector<double> qchg;
    for (int i = 0; i < 4; ++i) {
        for (const char* n : {q0[i], q1[i]}) {
            const auto c = crossings(t, tb.col(n), h, Edge::Any);
            qchg.insert(qchg.end(), c.begin(), c.end());
        }
    }
    std::sort(qchg.begin(), qchg.end());
    std::vector<Word> words;
    std::vector<double> sample_edges;
    for (double r : r250) {
        if (r < rst.front() + 6e-9) continue;
        double tl = -1;
        for (double e : e0) {
            if (e >= r) break;
            if (e - 250e-12 > t.front() && level_at(t, ld, h, e - 250e-12)) tl = e;
        }
        if (tl < 0) continue;
        Word w;
        w.t_load = tl;
        for (int i = 0; i < 4; ++i) {
            w.rxd[2 * i] = level_at(t, tb.col(q1[i]), h, r);      // phase 180, the earlier bit
            w.rxd[2 * i + 1] = level_at(t, tb.col(q0[i]), h, r);  // phase 0
        }
        words.push_back(w);
        sample_edges.push_back(r);
    }
    rr.words = compare_words(bits, words, -5.5e-9, 0.5e-9);
    const Worst ww = worst_of(captures(sample_edges, qchg, t.front(), t_end));

    print_ps("setup_" + tag + "_ps", rr.worst.setup);
    print_ps("hold_" + tag + "_ps", rr.worst.hold);
    print_ps("d0_" + tag + "_ps", D0);
    print_ps("d180_" + tag + "_ps", D180);
    std::cout << figure_line("errors_" + tag, static_cast<double>(rr.words.errors)) << "\n";
    std::cout << figure_line("bits_" + tag, static_cast<double>(rr.words.bits)) << "\n";
    print_ps("word_setup_" + tag + "_ps", ww.setup);
    print_ps("word_hold_" + tag + "_ps", ww.hold);

    return rr;
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fprintf(stderr, "usage: demux_post FILE...  (relative to $SIGNOFF_DIR if set)\n");
        return 2;
    }
    const char* dir = std::getenv("SIGNOFF_DIR");
    try {
        double setup = std::numeric_limits<double>::infinity(), hold = setup;
        std::size_t errors = 0, bits = 0, runs = 0;
        for (int i = 1; i < argc; ++i) {
            std::string path = argv[i];
            if (dir && !path.empty() && path[0] != '/') path = std::string(dir) + "/" + path;
            const std::string tag = tag_of(path);
            if (tag == "clk") {
                clock_run(path);
                continue;
            }
            const RunResult r = one_run(path, tag);
            ++runs;
            setup = std::min(setup, r.worst.setup);
            hold = std::min(hold, r.worst.hold);
            errors += r.words.errors;
            bits += r.words.bits;
        }
        if (runs == 0) throw InputError("no data run given (only a clock file)");
        print_ps("setup_ps", setup);
        print_ps("hold_ps", hold);
        std::cout << figure_line("errors", static_cast<double>(errors)) << "\n";
        std::cout << figure_line("bits", static_cast<double>(bits)) << "\n";
    } catch (const std::exception& e) {
        std::fprintf(stderr, "demux_post: %s\n", e.what());
        return 1;
    }
    return 0;
}
