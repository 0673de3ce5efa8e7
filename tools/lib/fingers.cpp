// ==========================================================================================
// fingers.cpp             parallel fingers of an extracted netlist as one device
// ==========================================================================================
#include "luavel/fingers.hpp"

#include <cmath>
#include <cstdlib>
#include <map>
#include <sstream>
#include <tuple>
#include <vector>

namespace luavel {

namespace {

struct Finger {
    std::string drain, source;
    double ad, as, pd, ps;
};

struct Device {
    std::string name, drain, gate, source, bulk, model;
    std::vector<std::pair<std::string, std::string>> extra;  // other parameters, in order
    std::string w, l;
    std::vector<Finger> fingers;
};

double number(const std::string& text, const std::string& where) {
    char* end = nullptr;
    const double v = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(v))
        throw InputError(where + ": '" + text + "' is not a number");
    return v;
}

std::string fmt(double v) {
    std::ostringstream s;
    s.precision(6);
    s << v;
    return s.str();
}

}  // namespace

std::string merge_fingers(const std::string& netlist, FingerCount* count,
                          const std::string& origin) {
    std::istringstream in(netlist);
    std::string line;
    int number_of_line = 0;
    bool subckt = false;

    // each output line is text or a device slot
    std::vector<std::string> text;
    std::vector<int> slot;
    std::vector<Device> devices;
    std::map<std::string, int> index;
    FingerCount c;

    while (std::getline(in, line)) {
        ++number_of_line;
        const std::string where = origin + ":" + std::to_string(number_of_line);
        if (!line.empty() && line.back() == '\r') line.pop_back();
        const auto first = line.find_first_not_of(" \t");
        const char lead = first == std::string::npos ? '\0' : line[first];

        if (lead == '+') throw InputError(where + ": continuation lines are not read");
        if (lead == '\0' || lead == '*' || lead == '.') {
            if (line.compare(first == std::string::npos ? 0 : first, 7, ".subckt") == 0) subckt = true;
            text.push_back(line);
            slot.push_back(-1);
            continue;
        }
        if (lead == 'C' || lead == 'c' || lead == 'R' || lead == 'r') {
            text.push_back(line);
            slot.push_back(-1);
            continue;
        }
        if (lead != 'X' && lead != 'x') throw InputError(where + ": element '" + line.substr(first, 12) + "' is not X, C or R");

        // transistor
        std::istringstream f(line);
        Device d;
        f >> d.name >> d.drain >> d.gate >> d.source >> d.bulk >> d.model;
        if (d.model.empty() || d.model.find('=') != std::string::npos)
            throw InputError(where + ": a transistor needs d g s b and a model");
        Finger fin{d.drain, d.source, NAN, NAN, NAN, NAN};
        std::string kv;
        while (f >> kv) {
            const auto eq = kv.find('=');
            if (eq == std::string::npos || eq == 0) throw InputError(where + ": '" + kv + "' is not name=value");
            const std::string key = kv.substr(0, eq), value = kv.substr(eq + 1);
            if (key == "m" || key == "mult") throw InputError(where + ": the line already carries " + key);
            if (key == "ad") fin.ad = number(value, where);
            else if (key == "as") fin.as = number(value, where);
            else if (key == "pd") fin.pd = number(value, where);
            else if (key == "ps") fin.ps = number(value, where);
            else if (key == "w") { number(value, where); d.w = value; }
            else if (key == "l") { number(value, where); d.l = value; }
            else d.extra.emplace_back(key, value);
        }
        if (d.w.empty() || d.l.empty() || std::isnan(fin.ad) || std::isnan(fin.as) ||
            std::isnan(fin.pd) || std::isnan(fin.ps))
            throw InputError(where + ": a transistor needs w, l, ad, as, pd and ps");
        ++c.devices_in;

        if (d.drain == d.gate && d.gate == d.source && d.source == d.bulk) {
            ++c.dummies;
            continue;
        }

        const bool forward = d.drain < d.source;
        std::ostringstream key;
        key << (forward ? d.drain : d.source) << ' ' << (forward ? d.source : d.drain) << ' '
            << d.gate << ' ' << d.bulk << ' ' << d.model << ' ' << d.w << ' ' << d.l;
        for (const auto& [k, v] : d.extra) key << ' ' << k << '=' << v;

        const auto it = index.find(key.str());
        if (it == index.end()) {
            d.fingers.push_back(fin);
            index[key.str()] = static_cast<int>(devices.size());
            text.emplace_back();
            slot.push_back(static_cast<int>(devices.size()));
            devices.push_back(d);
        } else {
            devices[it->second].fingers.push_back(fin);
        }
    }
    if (!subckt) throw InputError(origin + ": no .subckt line");

    std::ostringstream out;
    for (std::size_t i = 0; i < text.size(); ++i) {
        if (slot[i] < 0) {
            out << text[i] << '\n';
            continue;
        }
        const Device& d = devices[slot[i]];
        double ad = 0, as = 0, pd = 0, ps = 0;
        for (const Finger& fin : d.fingers) {
            const bool same = fin.drain == d.drain;
            ad += same ? fin.ad : fin.as;
            as += same ? fin.as : fin.ad;
            pd += same ? fin.pd : fin.ps;
            ps += same ? fin.ps : fin.pd;
        }
        const double n = static_cast<double>(d.fingers.size());
        out << d.name << ' ' << d.drain << ' ' << d.gate << ' ' << d.source << ' ' << d.bulk << ' '
            << d.model << " ad=" << fmt(ad / n) << " pd=" << fmt(pd / n) << " as=" << fmt(as / n)
            << " ps=" << fmt(ps / n) << " w=" << d.w << " l=" << d.l;
        for (const auto& [k, v] : d.extra) out << ' ' << k << '=' << v;
        if (d.fingers.size() > 1) out << " m=" << d.fingers.size() << " mult=" << d.fingers.size();
        out << '\n';
        ++c.devices_out;
    }
    if (count) *count = c;
    return out.str();
}

}  // namespace luavel
