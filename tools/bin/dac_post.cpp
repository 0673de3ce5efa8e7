// dac_post: figures of the DAC bench (benches/dac.sp) from its wrdata file.
//
//   dac_post --ta T --tfs T --ts T [--table OUT] [FILE]
//       FILE defaults to $SIGNOFF_DIR/dac.txt; the supply is $SIGNOFF_VDD; --table writes
//       "code vdiff_mv dnl_lsb inl_lsb" a line (the step into each code, end-point line) for plots
//
// The bench holds code -256 until ta, +255 from ta for tfs, -256 for tfs, then counts
// c = u - 256 for u = 1 .. 511 with each code held ts from tc + u ts (tc = ta + 2 tfs - ts), so
// code c = u - 256 ends its hold at tc + (u + 1) ts. The DC transfer is vthp - vthn 1 ns
// before each hold ends. Figures:
//   lsb_mv        end-point step, (v(+255) - v(-256)) / 511 (the DAC's own output step)
//   range_pos_mv  v(+255), range_neg_mv v(-256), range_min_mv the smaller magnitude of the two
//   zero_mv       v(0);  dnl_max_lsb, inl_max_lsb over all 512 codes;  monotonic 1 or 0
//   out_cm_v      (vthp + vthn) / 2 at code 0;  cm_shift_mv its largest move over the codes
//   idd_ua, p_uw  current from vdd, the mean over the second half of every hold (the bias
//                 reference's 100 uA included; the current does not depend on the code)
//   settle_ns     worst time to stay within 1/2 LSB of the held value over all 513 code changes
//   settle_fs_ns  the worse of the two full-scale steps (-256 -> +255 and back)
// Any missing column, time or measurement exits non-zero.
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

#include "luavel/dac.hpp"
#include "luavel/tdec.hpp"
#include "luavel/wrdata.hpp"

using namespace luavel;

namespace {

double positive(const char* what, const char* s) {
    char* end = nullptr;
    const double v = std::strtod(s, &end);
    if (end == s || *end != '\0' || !std::isfinite(v) || v <= 0)
        throw DacError(std::string(what) + " is not a positive number: " + s);
    return v;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        double ta = -1, tfs = -1, ts = -1;
        std::string path, table;
        for (int i = 1; i < argc; ++i) {
            const std::string a = argv[i];
            if (a == "--table" && i + 1 < argc) {
                table = argv[++i];
            } else if ((a == "--ta" || a == "--tfs" || a == "--ts") && i + 1 < argc) {
                const double v = positive(a.c_str(), argv[++i]);
                (a == "--ta" ? ta : a == "--tfs" ? tfs : ts) = v;
            } else if (a.rfind("--", 0) == 0) {
                throw DacError("unknown or incomplete option " + a);
            } else if (path.empty()) {
                path = a;
            } else {
                throw DacError("more than one file given");
            }
        }
        if (ta < 0 || tfs < 0 || ts < 0) throw DacError("--ta, --tfs and --ts are all needed");
        if (path.empty()) {
            const char* dir = std::getenv("SIGNOFF_DIR");
            if (!dir || !*dir) throw DacError("no file given and $SIGNOFF_DIR is not set");
            path = std::string(dir) + "/dac.txt";
        }
        const char* vs = std::getenv("SIGNOFF_VDD");
        if (!vs || !*vs) throw DacError("$SIGNOFF_VDD is not set");
        const double vdd = positive("$SIGNOFF_VDD", vs);

        const Table tab = read_wrdata(path);
        const auto& t = tab.col("time");
        const auto& vp = tab.col("v(thp)");
        const auto& vn = tab.col("v(thn)");
        const auto& ivdd = tab.col("vdd#branch");
        std::vector<double> vd(t.size()), cm(t.size());
        for (std::size_t i = 0; i < t.size(); ++i) {
            vd[i] = vp[i] - vn[i];
            cm[i] = 0.5 * (vp[i] + vn[i]);
        }
        const double tc = ta + 2 * tfs - ts;
        const double t_stop = tc + 512 * ts;
        if (t.back() < t_stop - 1e-12)
            throw DacError("the run ends at " + std::to_string(t.back() * 1e9) +
                           " ns, before the sweep's end");
        auto hold_end = [&](int u) { return u == 0 ? ta + 2 * tfs : tc + (u + 1) * ts; };

        std::vector<DacPoint> pts;
        double cm0 = 0, idd0 = 0, v0 = 0, idd_sum = 0;
        long idd_n = 0;
        for (int u = 0; u < 512; ++u) {
            const double at = hold_end(u) - 1e-9;
            pts.push_back({u - 256, value_at(t, vd, at)});
            if (u == 256) {
                v0 = pts.back().vdiff;
                cm0 = value_at(t, cm, at);
            }
            // supply current: mean over the hold's second half (1 ns samples), all codes
            for (double x = hold_end(u) - ts / 2; x <= hold_end(u) - 0.99e-9; x += 1e-9)
                idd_sum += -value_at(t, ivdd, x), ++idd_n;
        }
        idd0 = idd_sum / idd_n;
        double cm_shift = 0;
        for (int u = 0; u < 512; ++u)
            cm_shift = std::fmax(cm_shift, std::fabs(value_at(t, cm, hold_end(u) - 1e-9) - cm0));
        const DacTransfer r = analyse_transfer(pts);
        if (!(idd0 > 0)) throw DacError("no current drawn from vdd");

        // settling: the two full-scale steps, then every count step u = 1 .. 511
        const double tol = 0.5 * std::fabs(r.lsb);
        const double fs1 = settle_band(t, vd, ta, ta + tfs, tol);
        const double fs2 = settle_band(t, vd, ta + tfs, ta + 2 * tfs, tol);
        double worst = std::fmax(fs1, fs2);
        int worst_code = fs1 >= fs2 ? 255 : -256;
        for (int u = 1; u < 512; ++u) {
            const double s = settle_band(t, vd, tc + u * ts, hold_end(u), tol);
            if (s > worst) {
                worst = s;
                worst_code = u - 256;
            }
        }
        if (!table.empty()) {
            FILE* f = std::fopen(table.c_str(), "w");
            if (!f) throw DacError("cannot write " + table);
            for (std::size_t k = 0; k < pts.size(); ++k) {
                const double line = r.v_bottom + r.lsb * (pts[k].code - r.code_bottom);
                const double dnl =
                    k == 0 ? 0.0 : (pts[k].vdiff - pts[k - 1].vdiff) / r.lsb - 1.0;
                std::fprintf(f, "%d %.6f %.5f %.5f\n", pts[k].code, pts[k].vdiff * 1e3, dnl,
                             (pts[k].vdiff - line) / r.lsb);
            }
            if (std::fclose(f) != 0) throw DacError("cannot write " + table);
        }
        std::printf("# worst DNL at the step into code %d; slowest settling into code %d\n",
                    r.dnl_code, worst_code);

        std::puts(figure_line("lsb_mv", r.lsb * 1e3).c_str());
        std::puts(figure_line("range_pos_mv", r.v_top * 1e3).c_str());
        std::puts(figure_line("range_neg_mv", r.v_bottom * 1e3).c_str());
        std::puts(figure_line("range_min_mv", std::fmin(r.v_top, -r.v_bottom) * 1e3).c_str());
        std::puts(figure_line("zero_mv", v0 * 1e3).c_str());
        std::puts(figure_line("dnl_max_lsb", r.dnl_max).c_str());
        std::puts(figure_line("inl_max_lsb", r.inl_max).c_str());
        std::puts(figure_line("monotonic", r.monotonic ? 1 : 0).c_str());
        std::puts(figure_line("out_cm_v", cm0).c_str());
        std::puts(figure_line("cm_shift_mv", cm_shift * 1e3).c_str());
        std::puts(figure_line("idd_ua", idd0 * 1e6).c_str());
        std::puts(figure_line("p_uw", idd0 * vdd * 1e6).c_str());
        std::puts(figure_line("settle_ns", worst * 1e9).c_str());
        std::puts(figure_line("settle_fs_ns", std::fmax(fs1, fs2) * 1e9).c_str());
        return 0;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "dac_post: %s\n", e.what());
        return 1;
    }
}
