// lane: the transistor lane of the Luavel receiver, the sign-off bench `lane`.
//
// PRBS7 from the bench transmitter goes through the channel, the pads and the whole receiver
// (analog/rx_lane.spice) to the 8-bit words at 250 MHz; the words captured at ck250 go through
// the RTL gearbox (rtl/rx_gearbox.sv in Icarus) to 16-bit words at 125 MHz, which are compared in
// order with the bits sent. Figures on stdout as "name = value"; diagnostics on stderr.
//
// Run by signoff from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST,
// SIGNOFF_CORNER and SIGNOFF_VDD set; it works in SIGNOFF_DIR and exits non-zero when the
// simulation fails or a figure can't be made.
//
//   lane                      the lane (as signoff runs it)
//   lane --pulse [--ctle N]   the same deck with a single-bit pulse: prints the pulse at the
//                             CTLE output (cursor, h1, h2, ...) and the clock buffer's delay,
//                             from which the hand-set codes and the sampling phase below are set
//   lane --plot DIR PNG       the eye at the selected slicer from the run in DIR (its wrdata)
//   lane --analyse            debugging only: measure the lane.wrdata already in SIGNOFF_DIR
//   lane --ctle N --h1 N --offset PS   debugging only: other codes or sampling offset
//   lane --stand-in CELLS     debugging only, never used by signoff: the named cells (comma
//                             separated, or "all") come from benches/behavioural/ instead of
//                             the netlist; "all" needs no netlist
//
// ---------------------------------------------------------------------------------------------
// Release 1's hand-set codes and sampling phase (see kCtleCode .. kSampleOffsetPs below).
// They are chosen from a pulse run of this same deck at tt (`lane --pulse`), and the DAC's LSB
// from the dac bench:
//   * CTLE code: the code whose pulse at the CTLE output has the largest cursor over the sum of
//     its residual taps (h2 onwards and the precursor), h1 being cancelled by the unrolled tap.
//   * +-h1 thresholds: h1 of that pulse (its value one UI after the peak, signed) over the DAC's
//     LSB referred to the slicer input, rounded; the "+" slicers (selected after a 1) get h1, the
//     "-" slicers -h1.
//   * trims: 0 (release 1; offset calibration is the logic's, release 2).
//   * sampling phase: the transmitter's first bit is placed so that the slicers' clock edges at
//     the quad fall on the pulse's peak: kSampleOffsetPs = (peak time after the bit's start) -
//     (delay of ck0_in to ck0 at the quad), both from the pulse run.
// The values and the run they came from are printed to stderr at the start of every run.
// ---------------------------------------------------------------------------------------------

#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "luavel/energy.hpp"
#include "luavel/eye.hpp"
#include "luavel/prbs.hpp"
#include "luavel/pwl.hpp"
#include "luavel/words.hpp"
#include "luavel/wrdata.hpp"

namespace {

using namespace luavel;

// --- hand-set (see the header) ---------------------------------------------------------------
constexpr int kCtleCode = 7;
constexpr int kH1Code = -1;           // h1 in DAC LSBs, signed: "+" slicers get h1, "-" slicers -h1
constexpr double kLsbMv = 2.5;        // DAC LSB referred to the slicer input, mV
constexpr double kSampleOffsetPs = 3026;  // pulse peak after the bit's start, less the clock delay
const char* const kCodesFrom =
    "pulse runs at tt, 2026-12-19 (build/bin/lane --pulse --ctle N): cursor less the sum of "
    "|h-1|, |h2| .. |h14| is 58, 99, 140, 180, ~210, 226, 237, 244 mV for codes 0..7, so code 7; "
    "two code-7 pulse runs (before and after the clock buffer's update) give h1 = -3.7 and -0.4 mV, "
    "mean -2.0 mV = -1 LSB of 2.5 mV (the DAC's design LSB; its aux pair equals the main pair), and "
    "peak less clock delay 3237 - 210 = 3027 ps and 3223 - 197 = 3025 ps";

// --- the bench -------------------------------------------------------------------------------
constexpr double kUi = 500e-12;
constexpr double kTxEdge = 80e-12;       // 0-100 % linear ramp
constexpr double kTxVppOpen = 1.6;       // open circuit, so 800 mVppd into 100 ohm
constexpr double kTxCm = 0.0;            // ground-referenced transmitter; the AC caps block it
constexpr unsigned kSeed = 0x7F;
constexpr std::size_t kSettleBits = 40;
constexpr std::size_t kComparedMin = 254;  // two PRBS7 periods
constexpr std::size_t kLatencyBits = 48;   // channel, slicers, demux and word framing
constexpr double kCk0Rise = 200e-12;       // ck0_in ramp starts here (50 % at +25 ps), 1 ns period
constexpr double kClkEdge = 50e-12;
constexpr double kResetRelease = 3e-9;
constexpr double kFirstBitNotBefore = 6e-9;
// Step ceiling and tolerance of the lane's own deck (note lane-step-and-tolerance): against 5 ps and
// reltol 1e-4, 20 ps and reltol 1e-3 moved the CTLE output by at most 4.2 mV of 697 mVpp and the
// clock edges by under 5 ps in a 20 ns copy of the deck, for about half the run time.
constexpr double kTmax = 20e-12;
constexpr const char* kLaneOptions = ".option reltol=1e-3";

struct Options {
    bool pulse = false;
    int ctle = kCtleCode;          // --ctle N (pulse runs; lane runs: debugging only)
    int h1 = kH1Code;              // --h1 N (debugging only)
    double offset_ps = kSampleOffsetPs;  // --offset PS (debugging only)
    std::string plot_dir, plot_png;
    std::set<std::string> stand_in;
    bool stand_in_all = false;
    bool analyse_only = false;  // --analyse: measure the lane.wrdata already in SIGNOFF_DIR
};

[[noreturn]] void die(const std::string& msg) {
    std::cerr << "lane: error: " << msg << "\n";
    std::exit(1);
}

std::string env(const char* name, bool required = true) {
    const char* v = std::getenv(name);
    if (!v || !*v) {
        if (required) die(std::string("$") + name + " is not set (run it as the signoff bench lane)");
        return "";
    }
    return v;
}

bool exists(const std::string& p) {
    struct stat st;
    return ::stat(p.c_str(), &st) == 0;
}

std::string slurp(const std::string& p) {
    std::ifstream f(p);
    if (!f) die("cannot read " + p);
    std::stringstream ss;
    ss << f.rdbuf();
    return ss.str();
}

void spit(const std::string& p, const std::string& s) {
    std::ofstream f(p);
    if (!f) die("cannot write " + p);
    f << s;
    if (!f) die("cannot write " + p);
}

std::string cwd() {
    char buf[4096];
    if (!::getcwd(buf, sizeof buf)) die("getcwd failed");
    return buf;
}

int run(const std::string& cmd) {
    std::cerr << "lane: $ " << cmd << "\n";
    const int rc = std::system(cmd.c_str());
    if (rc == -1) return -1;
    return WIFEXITED(rc) ? WEXITSTATUS(rc) : 128;
}

std::string lower(std::string s) {
    for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

// Removes the .subckt NAME ... .ends blocks of the given cells from a netlist.
std::string drop_subckts(const std::string& text, const std::set<std::string>& cells) {
    std::istringstream in(text);
    std::string line, out;
    bool skipping = false;
    while (std::getline(in, line)) {
        std::istringstream ls(line);
        std::string a, b;
        ls >> a >> b;
        const std::string la = lower(a);
        if (!skipping && la == ".subckt" && cells.count(lower(b))) {
            skipping = true;
            continue;
        }
        if (skipping) {
            if (la == ".ends") skipping = false;
            continue;
        }
        out += line + "\n";
    }
    return out;
}

bool defines(const std::string& text, const std::string& cell) {
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream ls(line);
        std::string a, b;
        ls >> a >> b;
        if (lower(a) == ".subckt" && lower(b) == cell) return true;
    }
    return false;
}

// Two's complement code pins, MSB first, for a signed 9-bit value.
std::vector<int> code9(int v) {
    if (v < -256 || v > 255) die("DAC code out of range: " + std::to_string(v));
    const unsigned u = static_cast<unsigned>(v) & 0x1FFu;
    std::vector<int> b;
    for (int k = 8; k >= 0; --k) b.push_back(static_cast<int>((u >> k) & 1u));
    return b;
}

struct Plan {
    double t_first = 0;
    double t_stop = 0;
    std::vector<int> sent;
    int th[4] = {0, 0, 0, 0};  // codes of slicers 0..3 (A0+ A0- A1+ A1-), trims 0
};

Plan make_plan(bool pulse, int h1, double offset_ps) {
    Plan p;
    // Slicer clock edges at the quad fall at 225 ps + delay + m * 500 ps; the bit whose start is
    // t_b peaks at t_b + peak. So t_b = 225 ps - kSampleOffsetPs + m * 500 ps.
    const double base = kCk0Rise + kClkEdge / 2 - offset_ps * 1e-12;
    const double m = std::ceil((kFirstBitNotBefore - base) / kUi);
    p.t_first = base + m * kUi;
    const std::size_t nbits = pulse ? 1 : kSettleBits + kComparedMin + kLatencyBits;
    p.sent = pulse ? std::vector<int>{1} : prbs7(nbits, kSeed);
    p.t_stop = pulse ? p.t_first + 11e-9 : p.t_first + static_cast<double>(nbits) * kUi;
    p.th[0] = h1;
    p.th[1] = -h1;
    p.th[2] = h1;
    p.th[3] = -h1;
    return p;
}

const std::vector<std::string> kBlocks = {"pad", "term", "ctle", "clk", "div", "dac", "slicer", "demux"};

std::string write_deck(const Options& o, const Plan& p, const std::string& root,
                       const std::string& dir, const std::string& vdd) {
    std::ostringstream d;
    d << "* Luavel lane" << (o.pulse ? " (pulse)" : "") << ", corner "
      << env("SIGNOFF_CORNER", false) << ", written by build/bin/lane\n";
    d << ".include " << env("SIGNOFF_HEADER") << "\n";
    d << "* after the header, so that it overrides the block benches' reltol\n" << kLaneOptions << "\n";

    // The cells: signoff's netlist, less any stand-ins (debugging only).
    std::string netlist;
    if (!o.stand_in_all) {
        netlist = slurp(env("SIGNOFF_NETLIST"));
        if (!o.stand_in.empty()) {
            spit(dir + "/cells_kept.spice", drop_subckts(netlist, o.stand_in));
            d << ".include " << dir << "/cells_kept.spice\n";
        } else {
            d << ".include " << env("SIGNOFF_NETLIST") << "\n";
        }
    }
    const bool any_stand_in = o.stand_in_all || !o.stand_in.empty();
    if (any_stand_in) {
        d << "* stand-ins (debugging only): " << (o.stand_in_all ? "all" : "");
        for (const auto& c : o.stand_in) d << c << " ";
        d << "\n.include " << root << "/benches/behavioural/bh_common.spice\n";
        const std::vector<std::string> all = {"rx_pad", "rx_term", "rx_ctle", "rx_clkbuf", "rx_div2",
                                              "rx_ldgen", "rx_retime", "rx_thdac", "rx_slicer_quad",
                                              "rx_demux4"};
        for (const auto& c : all)
            if (o.stand_in_all || o.stand_in.count(c))
                d << ".include " << root << "/benches/behavioural/" << c << ".spice\n";
    }
    // Cells the lane needs that must come from the netlist (or a stand-in).
    for (const std::string c : {"rx_retime", "rx_ldgen"}) {
        const bool stood = o.stand_in_all || o.stand_in.count(c);
        if (!stood && !defines(netlist, c))
            die("the netlist defines no subckt " + c + " (rx_lane instantiates it)");
    }
    // Levels above the cells.
    const bool bank_stood = o.stand_in_all || o.stand_in.count("rx_slicer_bank");
    const std::string bank = bank_stood ? root + "/benches/behavioural/rx_slicer_bank.spice"
                                        : root + "/analog/rx_slicer_bank.spice";
    if (!exists(bank)) die(bank + " does not exist");
    d << ".include " << bank << "\n";
    d << ".include " << root << "/analog/rx_lane.spice\n";
    const bool ch_stood = o.stand_in_all || o.stand_in.count("luavel_channel");
    const std::string ch = ch_stood ? root + "/benches/behavioural/luavel_channel.spice"
                                    : root + "/channel/channel.spice";
    if (!exists(ch)) die(ch + " does not exist");
    d << ".include " << ch << "\n\n";

    d << "* one supply a block, so power is summed block by block\n";
    for (const auto& b : kBlocks) d << "Vdd_" << b << " vdd_" << b << " 0 {vdd}\n";
    d << "Vtie tie_hi 0 {vdd}   $ code pins tied high (no block's power)\n";
    d << "* reference currents: 100 uA from the block's supply into its bias pin, 1 Meg beside it\n";
    d << "Ib_ctle vdd_ctle ib_ctle 100u\nRb_ctle vdd_ctle ib_ctle 1Meg\n";
    for (int k = 0; k < 4; ++k)
        d << "Ib_dac" << k << " vdd_dac ib_dac" << k << " 100u\nRb_dac" << k << " vdd_dac ib_dac" << k
          << " 1Meg\n";
    d << "* reset from the logic: low until " << kResetRelease * 1e9
      << " ns, then a 100 ps edge through 200 ohm\n";
    d << "Vrst rstb_s 0 PWL(0 0 " << kResetRelease * 1e12 << "p 0 " << (kResetRelease + 100e-12) * 1e12
      << "p {vdd})\nRrst rstb_s rstb 200\n";
    d << "* 1 GHz clock phases through 50 ohm a side, 50 ps edges (0-100 %)\n";
    d << "Vck0 ck0_s 0 PULSE(0 {vdd} " << kCk0Rise * 1e12 << "p 50p 50p 450p 1n)\nRck0 ck0_s ck0_in 50\n";
    d << "Vck180 ck180_s 0 PULSE(0 {vdd} " << (kCk0Rise + 500e-12) * 1e12
      << "p 50p 50p 450p 1n)\nRck180 ck180_s ck180_in 50\n";

    d << "* transmitter: " << (o.pulse ? "one bit" : "PRBS7 x^7+x^6+1 from seed 0x7F") << ", "
      << kTxVppOpen << " Vppd open circuit behind 50 ohm a side (800 mVppd into 100 ohm), "
      << kTxEdge * 1e12 << " ps edges, 0 mVd until the first bit at " << p.t_first * 1e12 << " ps\n";
    NrzPwl w;
    if (o.pulse) {
        // 0 mVd, one UI at the level of a 1, back to 0 mVd: the pulse response of one symbol.
        const double a = kTxVppOpen / 2, t0 = p.t_first;
        const std::vector<double> tt = {0, t0 - kTxEdge / 2, t0 + kTxEdge / 2, t0 + kUi - kTxEdge / 2,
                                        t0 + kUi + kTxEdge / 2};
        const std::vector<double> dd = {0, 0, a, a, 0};
        for (std::size_t i = 0; i < tt.size(); ++i) {
            w.p.push_back({tt[i], kTxCm + dd[i] / 2});
            w.n.push_back({tt[i], kTxCm - dd[i] / 2});
        }
    } else {
        w = nrz_pwl(p.sent, kUi, p.t_first, kTxEdge, kTxCm, kTxVppOpen);
    }
    d << pwl_source("Vtxp", "txp_s", "0", w.p) << "Rtxp txp_s txp 50\n";
    d << pwl_source("Vtxn", "txn_s", "0", w.n) << "Rtxn txn_s txn 50\n";
    d << "Xch txp txn padp padn luavel_channel\n\n";

    d << "Xlane padp padn ck0_in ck180_in rstb 0";  // cal = 0
    for (int k = 2; k >= 0; --k) d << ((o.ctle >> k) & 1 ? " tie_hi" : " 0");
    for (int s = 0; s < 4; ++s) {
        d << "\n+";
        for (int b : code9(p.th[s])) d << (b ? " tie_hi" : " 0");
    }
    d << "\n+ 0 0 0 0 ib_ctle ib_dac0 ib_dac1 ib_dac2 ib_dac3\n+";
    for (int k = 7; k >= 0; --k) d << " rxd" << k;
    d << " ck250\n+";
    for (const auto& b : kBlocks) d << " vdd_" << b;
    d << " 0 rx_lane\n";
    d << "* the logic's inputs: a flip-flop's D pin on each bit, the gearbox's clock pin on ck250\n";
    for (int k = 7; k >= 0; --k) d << "Cl_rxd" << k << " rxd" << k << " 0 3f\n";
    d << "Cl_ck250 ck250 0 5f\n\n";

    // Keep only what is measured: ngspice otherwise stores every node of the lane.
    std::string vecs = "v(padp) v(padn) v(xlane.ctlep) v(xlane.ctlen) v(ck0_in) v(xlane.ck0) v(xlane.ck180) v(ck250)";
    for (int k = 7; k >= 0; --k) vecs += " v(rxd" + std::to_string(k) + ")";
    for (const auto& b : kBlocks) vecs += " i(vdd_" + b + ")";
    d << ".save " << vecs << "\n";
    char tran[128];
    std::snprintf(tran, sizeof tran, ".tran %.3fp %.3fp 0 %.3fp\n", kTmax * 1e12, p.t_stop * 1e12, kTmax * 1e12);
    d << tran;
    d << ".control\nset num_threads=1\nrun\nset wr_singlescale\nset wr_vecnames\n";
    d << "wrdata " << dir << "/lane.wrdata " << vecs << "\nquit\n.endc\n.end\n";
    (void)vdd;
    return d.str();
}

void check_log(const std::string& log_path) {
    const std::string log = lower(slurp(log_path));
    for (const char* bad : {"timestep too small", "simulation(s) aborted", "error:", "fatal",
                            "no such vector", "could not find", "unknown subckt"}) {
        if (log.find(bad) != std::string::npos)
            die(std::string("the simulation failed ('") + bad + "' in " + log_path + ")");
    }
}

std::vector<double> diff(const std::vector<double>& a, const std::vector<double>& b) {
    std::vector<double> d(a.size());
    for (std::size_t i = 0; i < a.size(); ++i) d[i] = a[i] - b[i];
    return d;
}

// --- the gearbox in Icarus -------------------------------------------------------------------
std::vector<Word> gearbox(const std::string& root, const std::string& dir,
                          const std::vector<Word>& bytes) {
    spit(dir + "/rxd8.hex", hex_words(bytes, 8));
    const std::string vvp = dir + "/tb_rx_gearbox.vvp";
    if (run("iverilog -g2012 -o " + vvp + " " + root + "/rtl/rx_gearbox.sv " + root +
            "/tb/tb_rx_gearbox.sv > " + dir + "/iverilog.log 2>&1") != 0)
        die("iverilog failed on the gearbox (see " + dir + "/iverilog.log)");
    if (run("vvp -n " + vvp + " +in=" + dir + "/rxd8.hex +n=" + std::to_string(bytes.size()) + " +out=" + dir + "/word16.hex > " + dir +
            "/gearbox.log 2>&1") != 0)
        die("the gearbox run failed (see " + dir + "/gearbox.log)");
    return parse_hex_words(slurp(dir + "/word16.hex"), 16, dir + "/word16.hex");
}

void print(const std::string& name, double v) { std::cout << figure_line(name, v + 0.0) << std::endl; }

// --- pulse mode ------------------------------------------------------------------------------
int pulse_report(const Table& tab, const Plan& p, double vdd, int ctle) {
    const auto& t = tab.col("time");
    const auto v = diff(tab.col("v(xlane.ctlep)"), tab.col("v(xlane.ctlen)"));
    const double base = value_at(t, v, p.t_first - 0.2e-9);  // the CTLE's output offset
    double vmax = -1e9, tpk = 0;
    for (std::size_t i = 0; i < t.size(); ++i)
        if (t[i] > p.t_first && v[i] - base > vmax) vmax = v[i] - base, tpk = t[i];
    const double peak_ps = (tpk - p.t_first) * 1e12;
    // clock delay: ck0_in rising through vdd/2 to the next rising ck0 at the quad
    const auto ein = rising_edges(t, tab.col("v(ck0_in)"), vdd / 2, 5e-9);
    const auto eq = rising_edges(t, tab.col("v(xlane.ck0)"), vdd / 2, 5e-9);
    if (ein.empty() || eq.empty()) die("no clock edge after 5 ns in the pulse run");
    double dclk = 0;
    for (double e : eq)
        if (e > ein.front()) {
            dclk = e - ein.front();
            break;
        }
    print("pulse_peak_ps", peak_ps);
    print("clk_delay_ps", dclk * 1e12);
    print("sample_offset_ps", peak_ps - dclk * 1e12);
    print("ctle_offset_mv", base * 1e3);
    print("cursor_mv", vmax * 1e3);
    double tail = 0;
    for (int k = -1; k <= 14; ++k) {
        if (k == 0) continue;
        const double at = tpk + k * kUi;
        if (at > t.back()) break;
        const double h = value_at(t, v, at) - base;
        print(k < 0 ? "hm1_mv" : "h" + std::to_string(k) + "_mv", h * 1e3);
        if (k != 1) tail += std::fabs(h);
    }
    print("residual_isi_mv", tail * 1e3);
    const double h1 = value_at(t, v, tpk + kUi) - base;
    print("h1_code", std::round(h1 * 1e3 / kLsbMv));
    print("ctle_code", ctle);
    std::cerr << "lane: pulse at CTLE code " << ctle << ": cursor " << vmax * 1e3 << " mV at "
              << peak_ps << " ps, h1 " << h1 * 1e3 << " mV = " << h1 * 1e3 / kLsbMv
              << " LSB, residual ISI (|h-1| + |h2| .. |h14|) " << tail * 1e3 << " mV\n";
    return 0;
}

// --- the eye plot ----------------------------------------------------------------------------
std::map<std::string, std::string> read_info(const std::string& path) {
    std::map<std::string, std::string> m;
    std::istringstream in(slurp(path));
    std::string line;
    while (std::getline(in, line)) {
        const auto eq = line.find(" = ");
        if (eq == std::string::npos) continue;
        m[line.substr(0, eq)] = line.substr(eq + 3);
    }
    for (const char* k : {"corner", "t_from", "t_to", "th_one_mv", "th_zero_mv", "sample_offset",
                          "first_sample", "n_sent", "run"})
        if (!m.count(k)) die(path + " has no '" + k + "'");
    return m;
}

int plot(const std::string& dir, const std::string& png) {
    const auto info = read_info(dir + "/lane.info");
    const auto tab = read_wrdata(dir + "/lane.wrdata");
    const double vdd = std::stod(info.at("vdd"));
    const auto& t = tab.col("time");
    const auto v = diff(tab.col("v(xlane.ctlep)"), tab.col("v(xlane.ctlen)"));
    const double t_from = std::stod(info.at("t_from")), t_to = std::stod(info.at("t_to"));
    const auto inst = merge_instants(rising_edges(t, tab.col("v(xlane.ck0)"), vdd / 2, 0),
                                     rising_edges(t, tab.col("v(xlane.ck180)"), vdd / 2, 0));
    const long off = std::stol(info.at("sample_offset"));
    const auto sent = prbs7(std::stoul(info.at("n_sent")), kSeed);
    const double th1 = std::stod(info.at("th_one_mv")), th0 = std::stod(info.at("th_zero_mv"));
    std::ostringstream dat;
    std::size_t n = 0;
    for (std::size_t k = 0; k < inst.size(); ++k) {
        const long i = static_cast<long>(k) + off;
        if (inst[k] < t_from - 1e-15 || inst[k] > t_to + 1e-15 || i < 1 ||
            i >= static_cast<long>(sent.size()))
            continue;
        const double th = sent[i - 1] ? th1 : th0;
        for (double x = -kUi / 2; x <= kUi / 2 + 1e-15; x += 10e-12) {
            const double at = inst[k] + x;
            if (at < t.front() || at > t.back()) continue;
            dat << x * 1e12 << " " << value_at(t, v, at) * 1e3 - th << "\n";
        }
        dat << "\n";
        ++n;
    }
    if (n == 0) die("no compared sampling instant in " + dir);
    const std::string datp = dir + "/eye_fold.dat";
    spit(datp, dat.str());
    std::ostringstream gp;
    gp << "set terminal png size 640,420 font ',9'\nset output '" << png << "'\n"
       << "set title \"rx_lane: eye at the selected slicer, " << info.at("corner") << ", " << n
       << " bits\\n" << info.at("run") << "\" noenhanced\n"
       << "set xlabel 'time from the slicer clock edge at the quad (ps)'\n"
       << "set ylabel 'slicer input less the selected threshold (mV)'\nset grid\nunset key\n"
       << "set xrange [-250:250]\n"
       << "plot '" << datp << "' with lines lw 0.5 lc rgb '#1f4e9a', 0 with lines lc rgb 'black' dt 2\n";
    spit(dir + "/eye.gp", gp.str());
    if (run("gnuplot " + dir + "/eye.gp") != 0) die("gnuplot failed");
    std::cerr << "lane: wrote " << png << " from " << n << " sampling instants\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    Options o;
    for (int i = 1; i < argc; ++i) {
        const std::string a = argv[i];
        if (a == "--pulse") {
            o.pulse = true;
        } else if (a == "--ctle" && i + 1 < argc) {
            o.ctle = std::atoi(argv[++i]);
            if (o.ctle < 0 || o.ctle > 7) die("--ctle takes 0..7");
        } else if (a == "--plot" && i + 2 < argc) {
            o.plot_dir = argv[++i];
            o.plot_png = argv[++i];
        } else if (a == "--h1" && i + 1 < argc) {
            o.h1 = std::atoi(argv[++i]);
        } else if (a == "--offset" && i + 1 < argc) {
            o.offset_ps = std::atof(argv[++i]);
        } else if (a == "--analyse") {
            o.analyse_only = true;
        } else if (a == "--stand-in" && i + 1 < argc) {
            std::istringstream ss(argv[++i]);
            for (std::string c; std::getline(ss, c, ',');)
                if (c == "all") o.stand_in_all = true;
                else if (!c.empty()) o.stand_in.insert(c);
        } else {
            die("unknown argument '" + a + "' (see the header of tools/bin/lane.cpp)");
        }
    }
    try {
        if (!o.plot_dir.empty()) return plot(o.plot_dir, o.plot_png);

        const std::string root = cwd();
        const std::string dir = env("SIGNOFF_DIR");
        const std::string vdd_s = env("SIGNOFF_VDD");
        const double vdd = std::stod(vdd_s);
        const std::string corner = env("SIGNOFF_CORNER", false);
        if (!exists(root + "/analog/rx_lane.spice")) die("run it from the project's root");

        std::cerr << "lane: corner " << corner << ", vdd " << vdd << " V\n"
                  << "lane: hand-set codes: CTLE " << kCtleCode << "; h1 " << kH1Code << " LSB of "
                  << kLsbMv << " mV (" << kH1Code * kLsbMv << " mV at the slicer input): codes "
                  << kH1Code << " for the \"+\" slicers, " << -kH1Code
                  << " for the \"-\" ones; trims 0; sampling offset " << kSampleOffsetPs
                  << " ps; from " << kCodesFrom << "\n";
        if (o.stand_in_all || !o.stand_in.empty())
            std::cerr << "lane: WARNING: behavioural stand-ins in the deck (debugging run)\n";

        const bool overridden = (!o.pulse && o.ctle != kCtleCode) || o.h1 != kH1Code ||
                                o.offset_ps != kSampleOffsetPs;
        if (overridden)
            std::cerr << "lane: WARNING: debugging run with CTLE " << o.ctle << ", h1 " << o.h1
                      << " LSB, sampling offset " << o.offset_ps << " ps instead of the hand-set values\n";
        const Plan p = make_plan(o.pulse, o.h1, o.offset_ps);
        if (o.analyse_only) {
            std::cerr << "lane: WARNING: --analyse measures the earlier run in " << dir
                      << " (debugging); its deck must match these constants\n";
        } else {
            const std::string deck = dir + "/lane.sp";
            spit(deck, write_deck(o, p, root, dir, vdd_s));
            const int rc = run("cd " + dir + " && ngspice -b " + deck + " > " + dir + "/lane.log 2>&1");
            if (rc != 0) die("ngspice exited " + std::to_string(rc) + " (see " + dir + "/lane.log)");
        }
        check_log(dir + "/lane.log");
        const Table tab = read_wrdata(dir + "/lane.wrdata");
        const auto& t = tab.col("time");
        if (t.back() < p.t_stop - 1e-12)
            die("the transient stopped early, at " + std::to_string(t.back() * 1e12) + " ps");

        if (o.pulse) return pulse_report(tab, p, vdd, o.ctle);

        // Words: rxd[7:0] at ck250's rising edges after reset, then the gearbox.
        std::vector<std::string> cols;
        for (int k = 7; k >= 0; --k) cols.push_back("v(rxd" + std::to_string(k) + ")");
        const auto bytes = capture_words(tab, "v(ck250)", cols, vdd, kResetRelease + 2e-9);
        const auto words = gearbox(root, dir, bytes);
        std::cerr << "lane: " << bytes.size() << " bytes at ck250, " << words.size()
                  << " words from the gearbox\n";
        const auto a = align_compare(serialize(words, 16, BitOrder::lsb_first), p.sent, kSettleBits,
                                     kComparedMin);
        std::cerr << "lane: word compare: received bit j is sent bit j" << (a.offset >= 0 ? "+" : "")
                  << a.offset << ", " << a.compared << " bits compared, " << a.errors << " errors\n";
        if (a.errors > 0) {
            const auto b = align_compare(serialize(words, 16, BitOrder::msb_first), p.sent,
                                         kSettleBits, kComparedMin);
            std::cerr << "lane: in the other bit order (msb_first) the best match has " << b.errors
                      << " errors" << (b.errors < a.errors ? ": the word's bit order is wrong" : "")
                      << "\n";
        }

        // Eye at the selected slicer: the slicer input at each clock edge at the quad.
        const auto vd = diff(tab.col("v(xlane.ctlep)"), tab.col("v(xlane.ctlen)"));
        const auto inst = merge_instants(rising_edges(t, tab.col("v(xlane.ck0)"), vdd / 2, 0),
                                         rising_edges(t, tab.col("v(xlane.ck180)"), vdd / 2, 0));
        std::vector<double> vs;
        for (double ti : inst) vs.push_back(value_at(t, vd, ti));
        const double th1 = p.th[0] * kLsbMv * 1e-3, th0 = p.th[1] * kLsbMv * 1e-3;
        const auto sa = align_samples(vs, p.sent, kSettleBits, th1, th0, kComparedMin);
        const long k0 = std::max(1L, static_cast<long>(kSettleBits) - sa.offset);
        const long k1 = std::min(static_cast<long>(vs.size()), static_cast<long>(p.sent.size()) - sa.offset);
        std::vector<double> ev;
        std::vector<int> eb;
        for (long k = k0 - 1; k < k1; ++k) {
            ev.push_back(vs[k]);
            eb.push_back(p.sent[k + sa.offset]);
        }
        const auto eye = eye_height(ev, eb, th1, th0);
        const auto eye0 = eye_height(ev, eb, 0, 0);
        std::cerr << "lane: eye with both thresholds at 0 (no unrolled tap): " << eye0.height * 1e3
                  << " mV\n";
        std::cerr << "lane: eye: sample k is sent bit k" << (sa.offset >= 0 ? "+" : "") << sa.offset
                  << ", " << eye.ones + eye.zeros << " samples, worst 1 " << eye.min_one * 1e3
                  << " mV, worst 0 " << eye.max_zero * 1e3 << " mV over the selected threshold, "
                  << sa.disagree << " analog decisions disagree with the bits sent\n";

        // Power and the pad's mean differential over two PRBS7 periods (254 UI) of compared bits,
        // from half a UI before the first one's sampling instant: a whole number of periods, so
        // the mean shows the baseline (the design review, R3) and not the pattern's imbalance.
        const double t0 = inst[k0] - kUi / 2, t1 = t0 + static_cast<double>(kComparedMin) * kUi;
        if (t1 > t.back()) die("the run ends before two PRBS7 periods of compared bits");
        const auto vpad = diff(tab.col("v(padp)"), tab.col("v(padn)"));
        double total = 0;
        std::vector<std::pair<std::string, double>> pw;
        for (const auto& b : kBlocks) {
            const double w = supply_power(t, tab.col("i(vdd_" + b + ")"), vdd, t0, t1);
            pw.push_back({b, w});
            total += w;
        }

        print("errors", static_cast<double>(a.errors));
        print("bits", static_cast<double>(a.compared));
        print("mean_pad_mvd", time_average(t, vpad, t0, t1) * 1e3);
        print("eye_height_mv", eye.height * 1e3);
        for (const auto& [b, w] : pw) print("p_" + b + "_mw", w * 1e3);
        print("power_mw", total * 1e3);
        print("energy_pj_per_bit", energy_per_bit(total, 1 / kUi) * 1e12);
        print("ctle_code", o.ctle);
        for (int s = 0; s < 4; ++s) print("th" + std::to_string(s) + "_code", p.th[s]);

        std::ostringstream info;
        info << "corner = " << corner << "\nvdd = " << vdd_s << "\nt_from = " << t0 << "\nt_to = " << t1
             << "\nth_one_mv = " << th1 * 1e3 << "\nth_zero_mv = " << th0 * 1e3
             << "\nsample_offset = " << sa.offset << "\nfirst_sample = " << k0
             << "\nn_sent = " << p.sent.size() << "\nrun = "
             << (dir.find("/build/signoff/") != std::string::npos
                     ? "signoff sim signoff/luavel.toml lane --corner " + corner
                     : "build/bin/lane in " + dir)
             << ((o.stand_in_all || !o.stand_in.empty()) ? " (with stand-ins)" : "")
             << "\\nerrors " << a.errors << " of " << a.compared << " bits, eye "
             << std::lround(eye.height * 1e3) << " mV\n";
        spit(dir + "/lane.info", info.str());
        return 0;
    } catch (const std::exception& e) {
        die(e.what());
    }
}
