// ==========================================================================================
// merge_fingers.cpp       extracted quad with its fingers merged
// ==========================================================================================
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>

#include "luavel/fingers.hpp"

using namespace luavel;

int main(int argc, char** argv) {
    if (argc != 3) {
        std::cerr << "usage: merge_fingers IN.spice OUT.spice\n";
        return 2;
    }
    const std::string in_path = argv[1], out_path = argv[2];

    try {
        std::ifstream in(in_path);
        if (!in) throw InputError(in_path + ": cannot be read");
        std::ostringstream text;
        text << in.rdbuf();

        FingerCount count;
        const std::string merged = merge_fingers(text.str(), &count, in_path);

        // write beside the target, then rename, so a failed run leaves the old file whole
        const std::string tmp = out_path + ".tmp";
        {
            std::ofstream out(tmp);
            out << "* written by merge_fingers from " << in_path << ": parallel fingers merged (m, mult)\n"
                << merged;
            if (!out) throw InputError(tmp + ": cannot be written");
        }
        if (std::rename(tmp.c_str(), out_path.c_str()) != 0) throw InputError(out_path + ": cannot be written");

        std::cout << "merge_fingers: " << count.devices_in << " transistor lines, " << count.dummies
                  << " shorted dummies dropped, " << count.devices_out << " written to " << out_path << "\n";
    } catch (const InputError& e) {
        std::cerr << "merge_fingers: " << e.what() << "\n";
        return 1;
    }
    return 0;
}
