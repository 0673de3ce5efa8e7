// ctle_post: the ctle bench's ac figures. Reads ctle_c0.txt .. ctle_c7.txt (wrdata: frequency
// and the complex response h = (vop - von) / (inp - inn) for each code) from $SIGNOFF_DIR (or
// the folder given as the only argument) and prints, for each code N:
//   dc_gain_db_cN   |H| at the sweep's first point (at most 10 MHz)
//   peak_db_cN      |H| at 1 GHz over DC
//   fmax_ghz_cN     where |H| is largest
// and over the codes in order:
//   peak_span_db    span of the longest run of codes each peaking more than the one before
//   codes           the number of codes in that run
//   span_first_code the run's first code
// and from ctle_zout.txt (the differential output impedance, inputs quiet, code 0):
//   zout_ohm        its value at the sweep's first point (2 RL in parallel with the rest)
//   p2_ghz          where it has fallen 3 dB: the output pole, the CTLE's second pole
// Exits non-zero with a message when a file is missing or garbled.
#include <complex>
#include <cstdlib>
#include <iostream>
#include <string>
#include <vector>

#include "luavel/peaking.hpp"
#include "luavel/wrdata.hpp"

int main(int argc, char** argv) {
    std::string dir;
    if (argc == 2) {
        dir = argv[1];
    } else if (argc == 1) {
        const char* d = std::getenv("SIGNOFF_DIR");
        if (!d) {
            std::cerr << "ctle_post: SIGNOFF_DIR is not set and no folder was given\n";
            return 2;
        }
        dir = d;
    } else {
        std::cerr << "usage: ctle_post [folder]\n";
        return 2;
    }
    try {
        std::vector<double> peaks;
        std::vector<std::string> lines;
        for (int c = 0; c < 8; ++c) {
            const auto t = luavel::read_wrdata(dir + "/ctle_c" + std::to_string(c) + ".txt");
            const auto p = luavel::peaking_table(t, "h", 1e9, 10e6);
            const std::string n = std::to_string(c);
            lines.push_back(luavel::figure_line("dc_gain_db_c" + n, p.dc_gain_db));
            lines.push_back(luavel::figure_line("peak_db_c" + n, p.peak_db));
            lines.push_back(luavel::figure_line("fmax_ghz_c" + n, p.f_max_hz / 1e9));
            peaks.push_back(p.peak_db);
        }
        const auto run = luavel::longest_rising_run(peaks);
        const auto tz = luavel::read_wrdata(dir + "/ctle_zout.txt");
        const auto zf = tz.col("frequency");
        const auto zo = tz.complex_col("zo");
        const double p2 = luavel::corner_3db_hz(zf, zo);
        if (zf.front() > 10e6) throw luavel::InputError("ctle_zout.txt starts above 10 MHz");
        lines.push_back(luavel::figure_line("zout_ohm", std::abs(zo.front())));
        lines.push_back(luavel::figure_line("p2_ghz", p2 / 1e9));
        for (const auto& l : lines) std::cout << l << "\n";
        std::cout << luavel::figure_line("peak_span_db", run.span_db) << "\n"
                  << luavel::figure_line("codes", static_cast<double>(run.count)) << "\n"
                  << luavel::figure_line("span_first_code", static_cast<double>(run.first)) << "\n";
    } catch (const std::exception& e) {
        std::cerr << "ctle_post: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
