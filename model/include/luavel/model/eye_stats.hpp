// ==========================================================================================
// eye_stats.hpp           histogram eye, bathtub and horizontal margin
// ==========================================================================================
#pragma once

#include <cstddef>
#include <cstdint>
#include <vector>

namespace luavel::model {

// Q^-1: the x at which 0.5 erfc(x / sqrt 2) = ber (ber in (0, 0.5]). Throws std::invalid_argument
// outside that range.
double q_of_ber(double ber);

// An open span of sampling phases around a nominal instant.
struct SpanWidth {
    double left = 0, right = 0, width = 0;       // UI from the centre
    double slope_left = 0, slope_right = 0;      // |d margin / d phase| at the crossings (per UI)
    bool clipped_left = false, clipped_right = false;
    bool open = false;
};

// The span of grid points around `centre` where margin[j] > 0, each end crossing interpolated
// linearly between the last open and the first closed point, grid points step_ui apart. A closed
// centre gives a closed span of width 0. An end that stays open to the edge of the grid is
// clipped there and flagged.
SpanWidth width_from_margin(const std::vector<double>& margin, std::size_t centre, double step_ui);
SpanWidth width_from_margin(const double* margin, std::size_t size, std::size_t centre, double step_ui);

// The span open in both: the inner end of each side, with its slope and clip flag. Closed if
// either is.
SpanWidth intersect(const SpanWidth& a, const SpanWidth& b);

// Gaussian tail of one side of the bathtub, phi = mu + sigma q (left) or mu - sigma q (right),
// fitted by least squares over the order statistics with BER in [count_lo / N, ber_hi].
struct TailFit {
    double mu = 0, sigma = 0;   // UI
    std::size_t points = 0;
    bool fitted = false;        // false: too few points or no spread; the edge is the worst seen
    double worst = 0;           // UI, the innermost edge seen
    double edge = 0;            // UI, at the target BER (never outside the worst seen)
};

struct EyeOptions {
    double ber_target = 1e-12;
    double fit_ber_hi = 1e-3;
    double fit_count_lo = 10;
    std::size_t fit_points_min = 20;
    double hist_step_v = 1e-3;
    double hist_span_v = 0.6;   // histogram covers +-span
};

struct EyeStats {
    std::size_t bits = 0;
    // noise- and jitter-free (ISI only)
    double height_isi = 0;  // V, at the nominal instant
    SpanWidth width_isi;
    // with noise, no jitter: the histogram eye
    double height = 0;
    SpanWidth width;
    // bathtub: BER every 1/128 UI over +-1 UI, from the noisy, jittered samples
    std::vector<double> phase_ui, ber;
    TailFit left, right;
    double hmargin = 0;     // UI, right.edge - left.edge at the target BER (estimate)
    bool extrapolated = false;  // both tails fitted; otherwise hmargin is the width seen
    // histogram eye: counts[bin][level], bins -16..15 / 32 UI, levels from -span in hist_step_v
    std::vector<std::vector<std::uint32_t>> counts;
};

// Accumulates, bit by bit, the DFE-corrected slicer input e = v - th(true previous bit) on a
// grid of 2 kHalf + 1 phases, 1/32 UI apart, centred on the bit's nominal instant.
class EyeCollector {
public:
    static constexpr int kHalf = 32;
    static constexpr int kGrid = 2 * kHalf + 1;

    explicit EyeCollector(const EyeOptions& options = {});
    // e_clean: kGrid values without noise; noise: the sample's noise (V), constant over the grid;
    // jitter_ui: the clock edge's displacement from nominal.
    void add(int bit, const double* e_clean, double noise, double jitter_ui);
    EyeStats stats() const;
    std::size_t bits() const { return n_; }

private:
    EyeOptions opt_;
    std::size_t n_ = 0;
    double min_one_isi_, max_zero_isi_, min_one_, max_zero_;  // at the nominal instant
    SpanWidth span_isi_, span_;                                 // every bit open, without jitter
    std::vector<double> left_, right_;  // per bit: crossing less jitter
    std::vector<std::vector<std::uint32_t>> counts_;
};

}  // namespace luavel::model
