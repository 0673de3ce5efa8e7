#include "luavel/timing.hpp"

#include <algorithm>
#include <cmath>

namespace luavel {

namespace {

void check_sorted(const std::vector<double>& x, const char* what) {
    for (std::size_t i = 1; i < x.size(); ++i)
        if (x[i] < x[i - 1]) throw InputError(std::string(what) + ": times are not sorted");
}

}  // namespace

std::vector<Capture> captures(const std::vector<double>& clock_edges,
                              const std::vector<double>& data_changes, double t_from,
                              double t_to) {
    check_sorted(clock_edges, "captures: clock edges");
    check_sorted(data_changes, "captures: data changes");
    std::vector<Capture> out;
    for (double tc : clock_edges) {
        if (tc < t_from || tc > t_to) continue;
        Capture c;
        c.t_edge = tc;
        auto it = std::lower_bound(data_changes.begin(), data_changes.end(), tc);
        if (it != data_changes.end()) c.hold = *it - tc;
        if (it != data_changes.begin()) c.setup = tc - *(it - 1);
        out.push_back(c);
    }
    if (out.empty()) throw InputError("captures: no clock edge in the window");
    return out;
}

Worst worst_of(const std::vector<Capture>& caps) {
    if (caps.empty()) throw InputError("worst_of: no captures");
    Worst w;
    for (const auto& c : caps) {
        if (c.setup < w.setup) {
            w.setup = c.setup;
            w.t_setup = c.t_edge;
        }
        if (c.hold < w.hold) {
            w.hold = c.hold;
            w.t_hold = c.t_edge;
        }
    }
    w.count = caps.size();
    if (!std::isfinite(w.setup) || !std::isfinite(w.hold))
        throw InputError("worst_of: the data never changed on one side of the captures");
    return w;
}

double worst_transition(const std::vector<double>& t, const std::vector<double>& v, double vdd,
                        double lo, double hi, Edge dir, double t_from, double t_to) {
    if (dir == Edge::Any) throw InputError("worst_transition: ask for Rise or Fall");
    if (!(vdd > 0) || !(lo < hi)) throw InputError("worst_transition: bad levels");
    const double first = dir == Edge::Rise ? lo * vdd : hi * vdd;
    const double second = dir == Edge::Rise ? hi * vdd : lo * vdd;
    const auto starts = crossings(t, v, first, dir);
    const auto ends = crossings(t, v, second, dir);
    double worst = -1;
    for (double s : starts) {
        if (s < t_from || s > t_to) continue;
        auto it = std::upper_bound(ends.begin(), ends.end(), s);
        if (it == ends.end()) continue;
        worst = std::max(worst, *it - s);
    }
    if (worst < 0) throw InputError("worst_transition: no full edge in the window");
    return worst;
}

double worst_duty_error(const std::vector<double>& t, const std::vector<double>& v, double vdd,
                        double t_from, double t_to) {
    const auto rise = crossings(t, v, vdd / 2, Edge::Rise);
    const auto fall = crossings(t, v, vdd / 2, Edge::Fall);
    double worst = -1;
    for (std::size_t i = 0; i + 1 < rise.size(); ++i) {
        if (rise[i] < t_from || rise[i + 1] > t_to) continue;
        auto it = std::upper_bound(fall.begin(), fall.end(), rise[i]);
        if (it == fall.end() || *it > rise[i + 1])
            throw InputError("worst_duty_error: no falling edge inside a period");
        const double period = rise[i + 1] - rise[i];
        worst = std::max(worst, std::fabs((*it - rise[i]) - period / 2));
    }
    if (worst < 0) throw InputError("worst_duty_error: no whole period in the window");
    return worst;
}

double worst_skew(const std::vector<double>& a_edges, const std::vector<double>& b_edges,
                  double offset, double t_from, double t_to) {
    check_sorted(b_edges, "worst_skew: b edges");
    if (b_edges.empty()) throw InputError("worst_skew: no edges on b");
    double worst = -1;
    for (double a : a_edges) {
        if (a < t_from || a > t_to) continue;
        const double want = a + offset;
        auto it = std::lower_bound(b_edges.begin(), b_edges.end(), want);
        double best = std::numeric_limits<double>::infinity();
        if (it != b_edges.end()) best = std::fabs(*it - want);
        if (it != b_edges.begin()) best = std::min(best, std::fabs(*(it - 1) - want));
        worst = std::max(worst, best);
    }
    if (worst < 0) throw InputError("worst_skew: no edge of a in the window");
    return worst;
}

double median_delay(const std::vector<double>& edges, const std::vector<double>& changes) {
    check_sorted(edges, "median_delay: edges");
    std::vector<double> d;
    for (double c : changes) {
        auto it = std::lower_bound(edges.begin(), edges.end(), c);
        if (it == edges.begin()) continue;
        d.push_back(c - *(it - 1));
    }
    if (d.empty()) throw InputError("median_delay: no change follows an edge");
    std::sort(d.begin(), d.end());
    return d.size() % 2 ? d[d.size() / 2] : 0.5 * (d[d.size() / 2 - 1] + d[d.size() / 2]);
}

int level_at(const std::vector<double>& t, const std::vector<double>& v, double level, double tq) {
    return value_at(t, v, tq) > level ? 1 : 0;
}

WordCompare compare_words(const std::vector<LaunchedBit>& launched, const std::vector<Word>& words,
                          double first_offset, double spacing) {
    if (!(spacing > 0)) throw InputError("compare_words: spacing must be positive");
    for (std::size_t i = 1; i < launched.size(); ++i)
        if (!(launched[i].t > launched[i - 1].t))
            throw InputError("compare_words: launched bits are not in time order");
    WordCompare r;
    for (const auto& w : words) {
        std::array<int, 8> want{};
        bool all = true;
        for (int j = 0; j < 8 && all; ++j) {
            const double tj = w.t_load + first_offset + j * spacing;
            auto it = std::lower_bound(launched.begin(), launched.end(), tj - spacing / 2,
                                       [](const LaunchedBit& b, double x) { return b.t < x; });
            if (it == launched.end() || it->t > tj + spacing / 2) {
                all = false;
            } else {
                want[j] = it->value;
            }
        }
        if (!all) {
            ++r.skipped;
            continue;
        }
        ++r.words;
        for (int j = 0; j < 8; ++j) {
            if (w.rxd[j] != 0 && w.rxd[j] != 1)
                throw InputError("compare_words: a word bit is neither 0 nor 1");
            ++r.bits;
            if (w.rxd[j] != want[j]) ++r.errors;
        }
    }
    if (r.words == 0) throw InputError("compare_words: no word could be compared");
    return r;
}

}  // namespace luavel
