// ==========================================================================================
// slicer_post.cpp         figures of the slicer bench from its wrdata
// ==========================================================================================
// slicer_post [FILE]; FILE defaults to $SIGNOFF_DIR/slicer.txt, the supply is $SIGNOFF_VDD.
//
// Each rising edge of a phase's clock is judged up to that phase's next edge, unless the force
// pins move in between. The selected threshold is the "+" slicer's when the other phase's
// output was 1 at the edge, else the "-" one's (or the forced one's), read just before the
// edge; the overdrive is the source input less that threshold. With the loop closed the output
// must take the overdrive's sign once it is 10 mV or more, else the run fails. Cases of 10 to
// 25 mV whose output must change give the decision time (edge to the output's last 50%
// crossing). The first crossing after any edge but the first gives the contamination delay. Forced edges make
// one trip sweep for each forced slicer; the trips' distance over the thresholds' is the
// threshold gain. The kickback is the largest |(inp - inn) at the pins less the source's| once
// the source has held still for 600 ps, from the second ck180 edge on.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "luavel/tdec.hpp"
#include "luavel/trip.hpp"
#include "luavel/wrdata.hpp"

using namespace luavel;

namespace {

struct Phase {
    std::string name, ck, d, other, thp, thm, fen, fval;
};

// The threshold comes from a DAC whose output the slicer kicks once the clock rises, so it is
// read this long before the clock's 50% point, at the start of the edge.
constexpr double kThresholdLead = 40e-12;

double env_double(const char* name) {
    const char* s = std::getenv(name);
    if (!s || !*s) throw MeasureError(std::string("$") + name + " is not set");
    char* end = nullptr;
    const double v = std::strtod(s, &end);
    if (end == s || *end != '\0' || !std::isfinite(v) || v <= 0)
        throw MeasureError(std::string("$") + name + " is not a positive number: " + s);
    return v;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        std::string path;
        if (argc > 1) {
            path = argv[1];
        } else {
            const char* dir = std::getenv("SIGNOFF_DIR");
            if (!dir || !*dir) throw MeasureError("no file given and $SIGNOFF_DIR is not set");
            path = std::string(dir) + "/slicer.txt";
        }
        const double vdd = env_double("SIGNOFF_VDD");
        const double half = vdd / 2;
        const Table tab = read_wrdata(path);
        const auto& t = tab.col("time");
        const auto& vin = tab.col("vin_src");
        const auto& vpin = tab.col("vin_pin");

        const Phase phases[2] = {{"0", "ck0", "d0", "d180", "th0", "th1", "f0en", "f0val"},
                                 {"180", "ck180", "d180", "d0", "th2", "th3", "f1en", "f1val"}};
        std::vector<double> pos, neg;
        double tcd = -1;
        std::vector<double> gains;
        for (const auto& ph : phases) {
            const auto& d = tab.col(ph.d);
            const auto e = crossings(t, tab.col(ph.ck), half, Edge::Rise);
            if (e.size() < 3) throw MeasureError("phase " + ph.name + ": fewer than 3 clock edges");
            int n_pos = 0, n_neg = 0;
            std::map<bool, TripSweep> sweeps;  // forced points, keyed by the slicer forced ("+" or "-")
            for (std::size_t i = 0; i + 1 < e.size(); ++i) {
                const double te = e[i], tn = e[i + 1];
                const bool forced = value_at(t, tab.col(ph.fen), te) > half;
                const bool fval = value_at(t, tab.col(ph.fval), te) > half;
                // the force pins moved inside this window: no one selection holds all of it, so
                // the edge is not judged
                if (forced != (value_at(t, tab.col(ph.fen), tn) > half)) continue;
                if (forced && fval != (value_at(t, tab.col(ph.fval), tn) > half)) continue;
                bool sel_plus;
                if (forced)
                    sel_plus = fval;
                else
                    sel_plus = value_at(t, tab.col(ph.other), te) > half;
                const double th =
                    value_at(t, tab.col(sel_plus ? ph.thp : ph.thm), te - kThresholdLead);
                const double x = value_at(t, vin, te);
                const double od = x - th;
                const bool before = value_at(t, d, te) > half;
                const bool after = value_at(t, d, tn) > half;
                if (!forced && std::fabs(od) >= 10e-3 && after != (od > 0)) {
                    char buf[200];
                    std::snprintf(buf, sizeof buf,
                                  "phase %s, edge at %.3f ns: input %+.1f mV, threshold %+.1f mV, "
                                  "decided %d",
                                  ph.name.c_str(), te * 1e9, x * 1e3, th * 1e3, after ? 1 : 0);
                    throw MeasureError(std::string("wrong decision: ") + buf);
                }
                // the first edge starts from the operating point's latch states, which no
                // decision left there, so it gives no contamination delay
                const double fc = i > 0 ? first_change(t, d, te, tn, half) : -1;
                if (fc >= 0 && (tcd < 0 || fc < tcd)) tcd = fc;
                if (forced) {
                    auto& s = sweeps[sel_plus];
                    s.x.push_back(x);
                    s.decision.push_back(after ? 1 : 0);
                    s.threshold.push_back(th);
                    continue;
                }
                if (std::fabs(od) < 10e-3 || std::fabs(od) > 25e-3) continue;
                if (before == (od > 0)) continue;  // output need not change: nothing to time
                const double ts = settle_time(t, d, te, tn, half, od > 0);
                std::printf("# phase %s edge %.3f ns overdrive %+.1f mV: %.1f ps\n",
                            ph.name.c_str(), te * 1e9, od * 1e3, ts * 1e12);
                if (od > 0) {
                    pos.push_back(ts);
                    ++n_pos;
                } else {
                    neg.push_back(ts);
                    ++n_neg;
                }
            }
            if (n_pos == 0 || n_neg == 0)
                throw MeasureError("phase " + ph.name + ": no decision-time case of each sign");
            if (sweeps.size() != 2)
                throw MeasureError("phase " + ph.name + ": forced sweeps on " +
                                   std::to_string(sweeps.size()) + " slicers, expected 2");
            const GainFit f = threshold_gain(sweeps.at(false), sweeps.at(true));
            const double g = f.gain;
            const double offset = f.offset;
            std::printf("# phase %s: trips %+.2f mV at %+.2f mV, %+.2f mV at %+.2f mV\n",
                        ph.name.c_str(), f.trip_minus * 1e3, f.th_minus * 1e3, f.trip_plus * 1e3,
                        f.th_plus * 1e3);
            std::cout << figure_line("threshold_gain_" + ph.name, g) << "\n";
            std::cout << figure_line("trip_offset_mv_" + ph.name, offset * 1e3) << "\n";
            gains.push_back(g);
        }
        if (tcd < 0) throw MeasureError("the outputs never changed: no contamination delay");

        // kickback: deviation of the pin input from the source once the source has been still
        // (from the second ck180 edge on: before it, no slicer has yet reset while another
        // evaluates, and the first evaluations start from the operating point, not a reset)
        const auto e180 = crossings(t, tab.col("ck180"), half, Edge::Rise);
        if (e180.size() < 2) throw MeasureError("fewer than 2 ck180 edges");
        double kick = -1;
        std::size_t still_from = 0;
        for (std::size_t i = 1; i < t.size(); ++i) {
            if (std::fabs(vin[i] - vin[i - 1]) > 1e-4) still_from = i;
            if (t[i] >= e180[1] && t[i] - t[still_from] >= 600e-12)
                kick = std::max(kick, std::fabs(vpin[i] - vin[i]));
        }
        if (kick < 0) throw MeasureError("the input never held still for 600 ps: no kickback");

        double pmax = 0, nmax = 0;
        for (double x : pos) pmax = std::max(pmax, x);
        for (double x : neg) nmax = std::max(nmax, x);
        std::cout << figure_line("tdec_pos_ps", pmax * 1e12) << "\n";
        std::cout << figure_line("tdec_neg_ps", nmax * 1e12) << "\n";
        std::cout << figure_line("tdec_ps", worst_delay(pmax, nmax) * 1e12) << "\n";
        std::cout << figure_line("tcd_ps", tcd * 1e12) << "\n";
        std::cout << figure_line("kickback_mvd", kick * 1e3) << "\n";
        std::cout << figure_line("threshold_gain", 0.5 * (gains[0] + gains[1])) << "\n";
        return 0;
    } catch (const std::exception& ex) {
        std::cerr << "slicer_post: " << ex.what() << "\n";
        return 1;
    }
}
