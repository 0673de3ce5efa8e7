// ==========================================================================================
// dfe_post.cpp            pattern and error count of the dfe bench
// ==========================================================================================
#include <cmath>
#include <cstdlib>
#include <iostream>
#include <string>

#include "luavel/dfe.hpp"
#include "luavel/prbs.hpp"
#include "luavel/pwl.hpp"
#include "luavel/wrdata.hpp"

using namespace luavel;

namespace {

// pattern: v[k] = cursor s[k] + h1 s[k-1], PRBS7 at 2 Gb/s
constexpr double      cursor    = 0.060;
constexpr double      h1        = 0.100;
constexpr std::size_t bits_sent = 208;
constexpr unsigned    seed      = 0x7F;
constexpr double      ui        = 500e-12;
constexpr double      t_first   = 0.75e-9;
constexpr double      edge      = 120e-12;

// reading: each phase's decision 900 ps after its clock edge, from 3 ns on
constexpr double t_read            = 900e-12;
constexpr double t_from            = 3e-9;
constexpr double pattern_tolerance = 2e-3;

double env_positive(const char* name) {
    const char* s = std::getenv(name);
    if (!s || !*s) throw InputError(std::string("$") + name + " is not set");
    char* end = nullptr;
    const double v = std::strtod(s, &end);
    if (end == s || *end != '\0' || !std::isfinite(v) || v <= 0)
        throw InputError(std::string("$") + name + " is not a positive number: " + s);
    return v;
}

void write_pwl() {
    const auto bits = prbs7(bits_sent, seed);
    const auto a = nrz_pwl(bits, ui, t_first, edge, 0.0, 2 * cursor);
    const auto b = nrz_pwl(bits, ui, t_first + ui, edge, 0.0, 2 * h1);
    std::cout << pwl_source("Vcurp", "srcp", "xp", a.p) << pwl_source("Vh1p", "xp", "cmi", b.p)
              << pwl_source("Vcurn", "srcn", "xn", a.n) << pwl_source("Vh1n", "xn", "cmi", b.n);
}

DecisionCount count_run(const std::string& path, double level, const std::vector<int>& sent) {
    const Table tab = read_wrdata(path);
    const auto& t = tab.col("time");

    // the deck's source must carry this pattern
    const double off = pattern_deviation(t, tab.col("vsrc"), dfe_levels(sent, cursor, h1), t_first, ui);
    if (off > pattern_tolerance)
        throw InputError(path + ": the source is " + std::to_string(off * 1e3) +
                         " mV off the pattern that `dfe_post pwl` writes; regenerate the deck's sources");

    // both phases
    const auto p0 = count_decisions(t, tab.col("ck0"), tab.col("d0"), level, sent, t_first, ui,
                                    t_read, t_from);
    const auto p1 = count_decisions(t, tab.col("ck180"), tab.col("d180"), level, sent, t_first,
                                    ui, t_read, t_from);
    return {p0.errors + p1.errors, p0.bits + p1.bits};
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc > 2) throw InputError("usage: dfe_post pwl (the deck's pattern sources) | dfe_post [DIR] (DIR/dfe_tap.txt and DIR/dfe_notap.txt; DIR defaults to $SIGNOFF_DIR)");
        if (argc == 2 && std::string(argv[1]) == "pwl") {
            write_pwl();
            return 0;
        }
        std::string dir;
        if (argc == 2) {
            dir = argv[1];
        } else {
            const char* d = std::getenv("SIGNOFF_DIR");
            if (!d || !*d) throw InputError("no folder given and $SIGNOFF_DIR is not set");
            dir = d;
        }
        const double level = env_positive("SIGNOFF_VDD") / 2;
        const auto sent = prbs7(bits_sent, seed);

        const auto tap = count_run(dir + "/dfe_tap.txt", level, sent);
        const auto notap = count_run(dir + "/dfe_notap.txt", level, sent);
        std::cout << figure_line("errors_tap", static_cast<double>(tap.errors)) << '\n'
                  << figure_line("bits_tap", static_cast<double>(tap.bits)) << '\n'
                  << figure_line("errors_notap", static_cast<double>(notap.errors)) << '\n'
                  << figure_line("bits_notap", static_cast<double>(notap.bits)) << '\n';
        return 0;
    } catch (const std::exception& e) {
        std::cerr << "dfe_post: " << e.what() << '\n';
        return 1;
    }
}
