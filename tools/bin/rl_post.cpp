// rl_post: the rl bench's figures. Reads rl_c0.txt and rl_c7.txt (wrdata: frequency and the
// complex differential impedance zd at the pads, CTLE at code 0 and code 7) from $SIGNOFF_DIR
// (or the folder given as the only argument) and prints, over 50 MHz..1 GHz against 100 ohm:
//   rl_min_db       worst return loss of both codes
//   rl_at_1ghz_db   worst of both at 1 GHz
//   rl_fmin_mhz     where the worst lies
//   rl_worst_code   the code (0 or 7) that gave it
// Exits non-zero with a message when a file is missing or garbled, or a figure is not finite.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>

#include "luavel/rl.hpp"
#include "luavel/wrdata.hpp"

int main(int argc, char** argv) {
    std::string dir;
    if (argc == 2) {
        dir = argv[1];
    } else if (argc == 1) {
        const char* d = std::getenv("SIGNOFF_DIR");
        if (!d) {
            std::cerr << "rl_post: SIGNOFF_DIR is not set and no folder was given\n";
            return 2;
        }
        dir = d;
    } else {
        std::cerr << "usage: rl_post [folder]\n";
        return 2;
    }
    try {
        const int codes[2] = {0, 7};
        double worst = 0, at1g = 0, fworst = 0;
        int worst_code = -1;
        for (int i = 0; i < 2; ++i) {
            const auto t = luavel::read_wrdata(dir + "/rl_c" + std::to_string(codes[i]) + ".txt");
            const auto r = luavel::return_loss_table(t, "zd", 50e6, 1e9, 1e9);
            if (worst_code < 0 || r.min_db < worst) {
                worst = r.min_db;
                fworst = r.f_min_hz;
                worst_code = codes[i];
            }
            if (i == 0 || r.at_probe_db < at1g) at1g = r.at_probe_db;
        }
        if (!std::isfinite(worst) || !std::isfinite(at1g)) {
            std::cerr << "rl_post: return loss is not finite (a perfect match?)\n";
            return 1;
        }
        std::cout << luavel::figure_line("rl_min_db", worst) << "\n"
                  << luavel::figure_line("rl_at_1ghz_db", at1g) << "\n"
                  << luavel::figure_line("rl_fmin_mhz", fworst / 1e6) << "\n"
                  << luavel::figure_line("rl_worst_code", worst_code) << "\n";
    } catch (const std::exception& e) {
        std::cerr << "rl_post: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
