// The channel's RLGC(f) model and its ABCD matrices (see luavel/channel.hpp).
#include "luavel/channel.hpp"

#include <cmath>
#include <map>
#include <sstream>

namespace luavel::channel {

namespace {

struct Field {
    const char* name;
    double Params::*member;
    const char* unit;
};

const Field kFields[] = {
    {"r0", &Params::r0, "ohm/m"},       {"rs", &Params::rs, "ohm/(m sqrt(Hz))"},
    {"l", &Params::l, "H/m"},           {"lm", &Params::lm, "H/m"},
    {"c", &Params::c, "F/m"},           {"cm", &Params::cm, "F/m"},
    {"tand", &Params::tand, "at f_ref"}, {"f_ref", &Params::f_ref, "Hz"},
    {"ds_f1", &Params::ds_f1, "Hz"},    {"ds_f2", &Params::ds_f2, "Hz"},
    {"len_main", &Params::len_main, "m"}, {"len_stub", &Params::len_stub, "m"},
    {"c_conn", &Params::c_conn, "F"},   {"c_ac", &Params::c_ac, "F"},
};

std::string trim(const std::string& s) {
    const auto b = s.find_first_not_of(" \t\r");
    if (b == std::string::npos) return "";
    const auto e = s.find_last_not_of(" \t\r");
    return s.substr(b, e - b + 1);
}

}  // namespace

Params parse_params(const std::string& text, const std::string& origin) {
    Params p;
    std::map<std::string, int> seen;
    std::istringstream in(text);
    std::string raw;
    int lineno = 0;
    while (std::getline(in, raw)) {
        ++lineno;
        std::string line = trim(raw);
        const std::string tag = "* param ";
        if (line.rfind(tag, 0) == 0) line = trim(line.substr(tag.size()));
        else if (line.empty() || line[0] == '*' || line[0] == '#') continue;
        const auto hash = line.find('#');
        if (hash != std::string::npos) line = trim(line.substr(0, hash));
        if (line.empty()) continue;
        const auto eq = line.find('=');
        const std::string where = origin + ":" + std::to_string(lineno) + ": ";
        if (eq == std::string::npos) throw InputError(where + "no '=' in '" + line + "'");
        const std::string name = trim(line.substr(0, eq));
        const std::string val = trim(line.substr(eq + 1));
        const Field* field = nullptr;
        for (const auto& f : kFields)
            if (name == f.name) field = &f;
        if (!field) throw InputError(where + "unknown parameter '" + name + "'");
        if (seen[name]++) throw InputError(where + "parameter '" + name + "' given twice");
        std::size_t used = 0;
        double v = 0;
        try {
            v = std::stod(val, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (val.empty() || used != val.size() || !std::isfinite(v))
            throw InputError(where + "'" + val + "' is not a finite number for " + name);
        p.*(field->member) = v;
    }
    for (const auto& f : kFields)
        if (!seen.count(f.name))
            throw InputError(origin + ": parameter '" + std::string(f.name) + "' is missing");
    validate(p);
    return p;
}

std::string format_params(const Params& p, const std::string& prefix) {
    std::ostringstream o;
    o.precision(10);
    for (const auto& f : kFields) o << prefix << f.name << " = " << p.*(f.member) << "\n";
    return o.str();
}

void validate(const Params& p) {
    auto need = [](bool ok, const std::string& what) {
        if (!ok) throw InputError("channel parameters: " + what);
    };
    need(p.r0 >= 0 && p.rs >= 0 && p.tand >= 0, "r0, rs and tand must not be negative");
    need(p.l > 0 && p.c > 0, "l and c must be positive");
    need(p.lm >= 0 && p.lm < p.l, "lm must lie in [0, l)");
    need(p.cm >= 0 && p.cm < p.c, "cm must lie in [0, c)");
    need(p.f_ref > 0, "f_ref must be positive");
    need(p.ds_f1 > 0 && p.ds_f1 < p.f_ref && p.f_ref < p.ds_f2,
         "the Djordjevic-Sarkar band must hold f_ref (ds_f1 < f_ref < ds_f2)");
    need(p.len_main > 0 && p.len_stub > 0, "lengths must be positive");
    need(p.c_conn >= 0 && p.c_ac > 0, "c_conn must not be negative and c_ac must be positive");
    const double vo = std::sqrt(mode_l(p, Mode::odd) * mode_c(p, Mode::odd));
    const double ve = std::sqrt(mode_l(p, Mode::even) * mode_c(p, Mode::even));
    need(std::fabs(vo / ve - 1) < 1e-3,
         "odd and even modes must travel at one velocity (a stripline in one dielectric)");
}

double mode_l(const Params& p, Mode m) { return m == Mode::odd ? p.l - p.lm : p.l + p.lm; }
double mode_c(const Params& p, Mode m) { return m == Mode::odd ? p.c + p.cm : p.c - p.cm; }
double mode_z0(const Params& p, Mode m) { return std::sqrt(mode_l(p, m) / mode_c(p, m)); }
double delay_per_m(const Params& p) {
    return std::sqrt(mode_l(p, Mode::odd) * mode_c(p, Mode::odd));
}

namespace {
// log10((f2 + j f) / (f1 + j f)): falls from log10(f2/f1) at DC to 0, with a near-constant
// negative imaginary part between f1 and f2.
cd ds_shape(const Params& p, double f) {
    return std::log(cd(p.ds_f2, f) / cd(p.ds_f1, f)) / std::log(10.0);
}
}  // namespace

cd eps_n(const Params& p, double f) {
    const cd s_ref = ds_shape(p, p.f_ref);
    const double k = -p.tand / s_ref.imag();  // sets Im eps_n(f_ref) = -tan_d
    const double e_inf = 1.0 - k * s_ref.real();  // sets Re eps_n(f_ref) = 1
    return e_inf + k * ds_shape(p, f);
}

cd z_skin(const Params& p, double f) { return p.rs * std::sqrt(f) * cd(1, 1); }

Rlgc rlgc(const Params& p, Mode m, double f) {
    const double w = 2 * kPi * f;
    Rlgc r;
    r.z = p.r0 + z_skin(p, f) + cd(0, w * mode_l(p, m));
    r.y = cd(0, w * mode_c(p, m)) * eps_n(p, f);
    return r;
}

Abcd operator*(const Abcd& x, const Abcd& y) {
    return {x.a * y.a + x.b * y.c, x.a * y.b + x.b * y.d, x.c * y.a + x.d * y.c,
            x.c * y.b + x.d * y.d};
}
Abcd series(cd z) { return {1.0, z, 0.0, 1.0}; }
Abcd shunt(cd y) { return {1.0, 0.0, y, 1.0}; }

Abcd line(cd z, cd y, double len) {
    const cd gamma = std::sqrt(z * y);
    const cd zc = std::sqrt(z / y);
    const cd gl = gamma * len;
    return {std::cosh(gl), zc * std::sinh(gl), std::sinh(gl) / zc, std::cosh(gl)};
}

Abcd ideal_line(double z0, double td, double f) {
    const double th = 2 * kPi * f * td;
    return {std::cos(th), cd(0, z0 * std::sin(th)), cd(0, std::sin(th) / z0), std::cos(th)};
}

Abcd channel_abcd(const Params& p, Mode m, double f, Parts parts) {
    const double w = 2 * kPi * f;
    const Rlgc r = rlgc(p, m, f);
    Abcd t;
    if (parts.caps) t = t * series(1.0 / cd(0, w * p.c_ac));
    t = t * line(r.z, r.y, p.len_main);
    if (parts.connector) t = t * shunt(cd(0, w * p.c_conn));
    t = t * line(r.z, r.y, p.len_stub);
    return t;
}

cd s21(const Abcd& t, double z0) { return 2.0 / (t.a + t.b / z0 + t.c * z0 + t.d); }

cd v_ratio(const Abcd& t, cd zs, cd zl) {
    return zl / (t.a * zl + t.b + t.c * zs * zl + t.d * zs);
}

double insertion_loss_db(const Params& p, double f) {
    return -20 * std::log10(std::abs(s21(channel_abcd(p, Mode::odd, f), 50.0)));
}

}  // namespace luavel::channel
