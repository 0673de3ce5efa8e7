// ==========================================================================================
// slicer_post.cpp         figures of the slicer bench from its wrdata
// ==========================================================================================
// slicer_post [FILE]; FILE defaults to $SIGNOFF_DIR/slicer.txt, the supply is $SIGNOFF_VDD.
//
// Each rising edge of a phase's clock is judged up to that phase's next edge, unless the force
// pins move in between. The selected threshold is the "+" slicer's when the other phase's
// previous decision was 1, else the "-" one's (or the forced one's); that decision is the other
// phase's output at its next edge, and the threshold is read just before the edge. The overdrive
// is the source input less that threshold. With the loop closed the output must take the
// overdrive's sign once it is 10 mV or more, else the run fails. Cases of 10 to 25 mV whose
// output crosses 50% after the edge are timed to its last crossing, a glitch away and back
// included. A timed case whose other phase's previous decision was itself such a case follows a
// late decision (tdec_chain_*); the others give tdec_*. The first crossing after any edge but the
// first gives the contamination delay. Forced edges make one trip sweep for each forced slicer;
// the trips' distance over the thresholds' is the threshold gain. The kickback is the largest
// |(inp - inn) at the pins less the source's| once the source has held still for 600 ps, from the
// second ck180 edge on.
#include <algorithm>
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

// the other phase's previous decision lies half a period (500 ps) before an edge
constexpr double kLateWindow = 600e-12;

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
        std::vector<double> edges[2];
        for (int p = 0; p < 2; ++p) {
            edges[p] = crossings(t, tab.col(phases[p].ck), half, Edge::Rise);
            if (edges[p].size() < 3)
                throw MeasureError("phase " + phases[p].name + ": fewer than 3 clock edges");
        }

        struct Timed {
            double edge, settle, overdrive;
        };
        std::vector<Decided> decided[2];
        std::vector<Timed> timed[2];
        double tcd = -1;
        std::vector<double> gains;
        for (int p = 0; p < 2; ++p) {
            const auto& ph = phases[p];
            const auto& d = tab.col(ph.d);
            const auto& other = tab.col(ph.other);
            const auto& e = edges[p];
            const auto& e_other = edges[1 - p];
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
                if (forced) {
                    sel_plus = fval;
                } else {
                    // the other phase's previous decision, as it stands at that phase's next edge
                    const auto next = std::upper_bound(e_other.begin(), e_other.end(), te);
                    sel_plus = value_at(t, other, next != e_other.end() ? *next : te) > half;
                }
                const double th =
                    value_at(t, tab.col(sel_plus ? ph.thp : ph.thm), te - kThresholdLead);
                const double x = value_at(t, vin, te);
                const double od = x - th;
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
                const bool small = std::fabs(od) >= 10e-3 && std::fabs(od) <= 25e-3;
                const double ts = small ? last_settle(t, d, te, tn, half, od > 0) : -1;
                decided[p].push_back({te, ts >= 0});
                if (ts >= 0) timed[p].push_back({te, ts, od});
            }
            if (sweeps.size() != 2)
                throw MeasureError("phase " + ph.name + ": forced sweeps on " +
                                   std::to_string(sweeps.size()) + " slicers, expected 2");
            const GainFit f = threshold_gain(sweeps.at(false), sweeps.at(true));
            std::printf("# phase %s: trips %+.2f mV at %+.2f mV, %+.2f mV at %+.2f mV\n",
                        ph.name.c_str(), f.trip_minus * 1e3, f.th_minus * 1e3, f.trip_plus * 1e3,
                        f.th_plus * 1e3);
            std::cout << figure_line("threshold_gain_" + ph.name, f.gain) << "\n";
            std::cout << figure_line("trip_offset_mv_" + ph.name, f.offset * 1e3) << "\n";
            gains.push_back(f.gain);
        }

        // lone decisions and those that follow a late decision of the other phase, each sign
        double worst[2][2] = {{-1, -1}, {-1, -1}};  // [chained][positive]
        for (int p = 0; p < 2; ++p) {
            int seen[2][2] = {{0, 0}, {0, 0}};
            for (const auto& c : timed[p]) {
                const bool chained = follows_late(decided[1 - p], c.edge, kLateWindow);
                const bool positive = c.overdrive > 0;
                std::printf("# phase %s edge %.3f ns overdrive %+.1f mV%s: %.1f ps\n",
                            phases[p].name.c_str(), c.edge * 1e9, c.overdrive * 1e3,
                            chained ? ", after a late decision" : "", c.settle * 1e12);
                ++seen[chained][positive];
                worst[chained][positive] = std::max(worst[chained][positive], c.settle);
            }
            for (int k = 0; k < 2; ++k)
                if (seen[k][0] == 0 || seen[k][1] == 0)
                    throw MeasureError("phase " + phases[p].name + ": no decision-time case of each sign" +
                                       (k ? " after a late decision" : ""));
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

        std::cout << figure_line("tdec_pos_ps", worst[0][1] * 1e12) << "\n";
        std::cout << figure_line("tdec_neg_ps", worst[0][0] * 1e12) << "\n";
        std::cout << figure_line("tdec_ps", worst_delay(worst[0][1], worst[0][0]) * 1e12) << "\n";
        std::cout << figure_line("tdec_chain_pos_ps", worst[1][1] * 1e12) << "\n";
        std::cout << figure_line("tdec_chain_neg_ps", worst[1][0] * 1e12) << "\n";
        std::cout << figure_line("tdec_chain_ps", worst_delay(worst[1][1], worst[1][0]) * 1e12) << "\n";
        std::cout << figure_line("tcd_ps", tcd * 1e12) << "\n";
        std::cout << figure_line("kickback_mvd", kick * 1e3) << "\n";
        std::cout << figure_line("threshold_gain", 0.5 * (gains[0] + gains[1])) << "\n";
        return 0;
    } catch (const std::exception& ex) {
        std::cerr << "slicer_post: " << ex.what() << "\n";
        return 1;
    }
}
