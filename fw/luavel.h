// ==========================================================================================
// luavel.h                bring-up driver of the receiver slice
// ==========================================================================================
#ifndef LUAVEL_H
#define LUAVEL_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

// ==========================================================================================
// Registers
// ==========================================================================================

#define LUAVEL_REG_CTRL               0x00u
#define LUAVEL_REG_STATUS             0x04u
#define LUAVEL_REG_CTLE               0x08u
#define LUAVEL_REG_MARGIN             0x0Cu
#define LUAVEL_REG_TRIM0              0x10u
#define LUAVEL_REG_TH0                0x20u
#define LUAVEL_REG_LEVEL0             0x30u
#define LUAVEL_REG_ERRORS             0x40u
#define LUAVEL_REG_BITS               0x44u
#define LUAVEL_REG_CAL_TIMEOUT        0x48u
#define LUAVEL_REG_LOCK_TIMEOUT       0x4Cu
#define LUAVEL_REG_TRAIN_TIMEOUT      0x50u
#define LUAVEL_REG_ID                 0x60u

#define LUAVEL_ID_VALUE               0x4C560002u
#define LUAVEL_CTRL_START             0x1u

// STATUS fields
#define LUAVEL_STATE(s)               ((s) & 0x7u)
#define LUAVEL_DONE                   (1u << 3)
#define LUAVEL_FAILED                 (1u << 4)
#define LUAVEL_CAUSE(s)               (((s) >> 8) & 0xFu)
#define LUAVEL_LOCKED                 (1u << 12)
#define LUAVEL_INVERTED               (1u << 14)
#define LUAVEL_TRIM_ENDS(s)           (((s) >> 16) & 0xFu)
#define LUAVEL_SLIPS(s)               (((s) >> 24) & 0xFFu)

#define LUAVEL_CODES                  8
#define LUAVEL_SLICERS                4

// ==========================================================================================
// Fixed times and counts
// ==========================================================================================

// The pad common mode is within 1 mV of its final value 7.06 ms after power-up at ss.
#define LUAVEL_CM_SETTLE_US           8000u

// The logic's own limits in clk125 cycles (8 ns), written at init: 131 us, 131 us and 2.1 ms,
// against about 5 us of calibration and 25 us of training on the model.
#define LUAVEL_CAL_CYCLES             0x004000u
#define LUAVEL_LOCK_CYCLES            0x004000u
#define LUAVEL_TRAIN_CYCLES           0x040000u

// Longer than the three limits above together (2.36 ms), so that the logic names its own
// time-out first and this one means that the sequence is stuck.
#define LUAVEL_SEQUENCE_TIMEOUT_US    5000u
#define LUAVEL_POLL_US                1u

// A MARGIN write reaches the four codes within six clk125 cycles and the DACs settle in 50 ns.
#define LUAVEL_MARGIN_SETTLE_US       1u

// 20,000 bits (10 us at 2 Gb/s) hold every PRBS7 pattern about 150 times.
#define LUAVEL_MARGIN_BITS            20000u
#define LUAVEL_COUNT_TIMEOUT_US       100u

// The sweep moves 4 codes a step until errors, then 1 code a step back over the last 4.
#define LUAVEL_MARGIN_STEP            4
#define LUAVEL_MARGIN_LIMIT           255

// ==========================================================================================
// Hook, results and status
// ==========================================================================================

struct luavel_hook {
    uint32_t (*read32)(void *ctx, uint32_t addr);
    void (*write32)(void *ctx, uint32_t addr, uint32_t value);
    void (*wait_us)(void *ctx, uint32_t us);
    void *ctx;
};

// The failures from "cal time-out" to "level at range end" are the logic's causes 1 to 6, by
// the logic's names. A failed STATUS with any other cause (0 or 7 to 15) reads as unknown cause.
enum luavel_result {
    LUAVEL_OK = 0,
    LUAVEL_CAL_TIMEOUT,
    LUAVEL_TRIM_RANGE_END,
    LUAVEL_NO_TRANSITIONS,
    LUAVEL_LOCK_TIMEOUT,
    LUAVEL_TRAIN_TIMEOUT,
    LUAVEL_LEVEL_RANGE_END,
    LUAVEL_UNKNOWN_CAUSE,
    LUAVEL_SEQUENCE_TIMEOUT,
    LUAVEL_COUNT_TIMEOUT,
    LUAVEL_BAD_ID,
    LUAVEL_READBACK,
    LUAVEL_NO_OPEN_CODE,
    LUAVEL_BAD_ARGUMENT
};

const char *luavel_result_name(enum luavel_result result);

struct luavel_dev {
    struct luavel_hook hook;

    // the first failure of the last call
    enum luavel_result result;
    uint32_t address;          // register that read back wrong, or that was polled
    uint32_t wrote;
    uint32_t read;
};

// One run of the sequence: offset calibration, lock, training.
struct luavel_bring_up_result {
    enum luavel_result result;
    uint32_t status;           // the last STATUS read
    uint32_t elapsed_us;       // start to done, failure or time-out
    int16_t trim[LUAVEL_SLICERS];
    int16_t threshold[LUAVEL_SLICERS];
};

// Threshold offsets (DAC codes) over which the checker counts no error.
struct luavel_margin_result {
    enum luavel_result result;
    int open;                  // 0 when offset 0 already counts errors
    int low, high;
    int width;                 // high - low
    int side;                  // min(high, -low), the sweep's rank
};

struct luavel_sweep_result {
    enum luavel_result result;
    int best;                  // CTLE code kept, -1 when none is open
    struct luavel_bring_up_result bring_up[LUAVEL_CODES];
    struct luavel_margin_result margin[LUAVEL_CODES];
    struct luavel_bring_up_result final;
};

// ==========================================================================================
// Calls
// ==========================================================================================

// After power-up: waits for the pad common mode, checks the ID and writes the time-outs. It is
// called again after a common-mode step at the far end.
enum luavel_result luavel_init(struct luavel_dev *dev, const struct luavel_hook *hook);

// Offset calibration and tap training at one CTLE code, MARGIN at 0.
enum luavel_result luavel_bring_up(struct luavel_dev *dev, int ctle_code, struct luavel_bring_up_result *out);

// Checker errors over LUAVEL_MARGIN_BITS with MARGIN at offset (data mode). Where the checker
// drops its lock before that, its count so far (at least 1) is returned: the offset is beyond the
// eye, and the checker counts nothing until it locks again.
enum luavel_result luavel_count_errors(struct luavel_dev *dev, int offset, uint32_t *errors);

// MARGIN swept up and down from 0 until errors; leaves MARGIN at 0.
enum luavel_result luavel_margin(struct luavel_dev *dev, struct luavel_margin_result *out);

// Every CTLE code brought up and its margin swept; the open code with the largest smaller side,
// min(high, -low), is brought up again and left running. The smaller side ranks the codes because
// a lopsided range with a wide total can still sit close to errors on one side. A tie goes to the
// lower code, which reaches the same margin with less peaking.
enum luavel_result luavel_sweep(struct luavel_dev *dev, struct luavel_sweep_result *out);

#ifdef __cplusplus
}
#endif

#endif
