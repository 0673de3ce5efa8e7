// ==========================================================================================
// blocks.cpp              block benches of one corner, standalone or under signoff
// ==========================================================================================
#include <sys/stat.h>

#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <iostream>
#include <string>

#include "luavel/blocks.hpp"

namespace {

std::string env(const char* name) {
    const char* v = std::getenv(name);
    if (!v || !*v)
        throw luavel::InputError(std::string("$") + name +
                                 " is not set (run under signoff, or give --header, --netlist and --dir)");
    return v;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        std::string header, netlist, dir;
        for (int i = 1; i < argc; ++i) {
            const std::string a = argv[i];
            if ((a == "--header" || a == "--netlist" || a == "--dir") && i + 1 < argc)
                (a == "--header" ? header : a == "--netlist" ? netlist : dir) = argv[++i];
            else
                throw luavel::InputError("unknown or incomplete argument '" + a +
                                         "' (blocks [--header H --netlist N --dir D])");
        }
        // under signoff
        if (header.empty() && netlist.empty() && dir.empty()) {
            header = env("SIGNOFF_HEADER");
            netlist = env("SIGNOFF_NETLIST");
            dir = env("SIGNOFF_DIR") + "/blocks";
        } else if (header.empty() || netlist.empty() || dir.empty()) {
            throw luavel::InputError("--header, --netlist and --dir go together");
        }
        if (::mkdir(dir.c_str(), 0755) != 0 && errno != EEXIST)
            throw luavel::InputError(dir + ": cannot make the folder: " + std::strerror(errno));

        luavel::blocks::run_block_benches(header, netlist, dir);

        const auto f = luavel::blocks::read_figures(dir + "/figures.txt");
        for (const auto& n : luavel::blocks::figure_names())
            std::cout << luavel::figure_line(n, f.value.at(n)) << "\n";
        std::cerr << "blocks: " << dir << "/figures.txt written; ngspice CPU " << luavel::blocks::children_cpu_s()
                  << " s\n";
        return 0;
    } catch (const std::exception& e) {
        std::cerr << "blocks: error: " << e.what() << "\n";
        return 1;
    }
}
