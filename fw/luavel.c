// ==========================================================================================
// luavel.c                bring-up driver of the receiver slice
// ==========================================================================================
#include "luavel.h"

#include <stddef.h>

// ==========================================================================================
// Register access
// ==========================================================================================

static uint32_t read_reg(struct luavel_dev *dev, uint32_t addr)
{
    return dev->hook.read32(dev->hook.ctx, addr);
}

static void write_reg(struct luavel_dev *dev, uint32_t addr, uint32_t value)
{
    dev->hook.write32(dev->hook.ctx, addr, value);
}

static void wait_us(struct luavel_dev *dev, uint32_t us)
{
    dev->hook.wait_us(dev->hook.ctx, us);
}

static enum luavel_result fail(struct luavel_dev *dev, enum luavel_result result, uint32_t addr,
                               uint32_t wrote, uint32_t read)
{
    dev->result = result;
    dev->address = addr;
    dev->wrote = wrote;
    dev->read = read;
    return result;
}

// Writes and reads back the bits in mask.
static enum luavel_result write_checked(struct luavel_dev *dev, uint32_t addr, uint32_t value,
                                        uint32_t mask)
{
    uint32_t back;

    write_reg(dev, addr, value);
    back = read_reg(dev, addr);
    if ((back & mask) != (value & mask))
        return fail(dev, LUAVEL_READBACK, addr, value, back);
    return LUAVEL_OK;
}

static int16_t signed9(uint32_t v)
{
    v &= 0x1FFu;
    return (int16_t)((v & 0x100u) ? (int32_t)v - 512 : (int32_t)v);
}

static void clear(struct luavel_dev *dev)
{
    dev->result = LUAVEL_OK;
    dev->address = 0;
    dev->wrote = 0;
    dev->read = 0;
}

const char *luavel_result_name(enum luavel_result result)
{
    switch (result) {
    case LUAVEL_OK:               return "done";
    case LUAVEL_CAL_TIMEOUT:      return "cal time-out";
    case LUAVEL_TRIM_RANGE_END:   return "trim at range end";
    case LUAVEL_NO_TRANSITIONS:   return "no transitions";
    case LUAVEL_LOCK_TIMEOUT:     return "lock time-out";
    case LUAVEL_TRAIN_TIMEOUT:    return "train time-out";
    case LUAVEL_LEVEL_RANGE_END:  return "level at range end";
    case LUAVEL_UNKNOWN_CAUSE:    return "unknown cause";
    case LUAVEL_SEQUENCE_TIMEOUT: return "sequence time-out";
    case LUAVEL_COUNT_TIMEOUT:    return "bit count time-out";
    case LUAVEL_BAD_ID:           return "wrong ID";
    case LUAVEL_READBACK:         return "register reads back wrong";
    case LUAVEL_NO_OPEN_CODE:     return "no open CTLE code";
    case LUAVEL_BAD_ARGUMENT:     return "bad argument";
    }
    return "unknown result";
}

// ==========================================================================================
// Init
// ==========================================================================================

enum luavel_result luavel_init(struct luavel_dev *dev, const struct luavel_hook *hook)
{
    uint32_t id;
    enum luavel_result r;

    if (!dev || !hook || !hook->read32 || !hook->write32 || !hook->wait_us)
        return LUAVEL_BAD_ARGUMENT;
    dev->hook = *hook;
    clear(dev);

    // The AC caps charge through the termination's divider: no start before the pads settle.
    wait_us(dev, LUAVEL_CM_SETTLE_US);

    id = read_reg(dev, LUAVEL_REG_ID);
    if (id != LUAVEL_ID_VALUE)
        return fail(dev, LUAVEL_BAD_ID, LUAVEL_REG_ID, LUAVEL_ID_VALUE, id);

    r = write_checked(dev, LUAVEL_REG_CAL_TIMEOUT, LUAVEL_CAL_CYCLES, 0xFFFFFFu);
    if (r == LUAVEL_OK)
        r = write_checked(dev, LUAVEL_REG_LOCK_TIMEOUT, LUAVEL_LOCK_CYCLES, 0xFFFFFFu);
    if (r == LUAVEL_OK)
        r = write_checked(dev, LUAVEL_REG_TRAIN_TIMEOUT, LUAVEL_TRAIN_CYCLES, 0xFFFFFFu);
    return r;
}

// ==========================================================================================
// Bring-up
// ==========================================================================================

static enum luavel_result from_cause(uint32_t cause)
{
    if (cause >= LUAVEL_CAL_TIMEOUT && cause <= LUAVEL_LEVEL_RANGE_END)
        return (enum luavel_result)cause;
    return LUAVEL_UNKNOWN_CAUSE;
}

enum luavel_result luavel_bring_up(struct luavel_dev *dev, int ctle_code, struct luavel_bring_up_result *out)
{
    enum luavel_result r;
    uint32_t s = 0;
    int k;

    if (!dev || !out)
        return LUAVEL_BAD_ARGUMENT;
    clear(dev);
    out->status = 0;
    out->elapsed_us = 0;
    for (k = 0; k < LUAVEL_SLICERS; ++k) {
        out->trim[k] = 0;
        out->threshold[k] = 0;
    }
    if (ctle_code < 0 || ctle_code >= LUAVEL_CODES)
        return out->result = LUAVEL_BAD_ARGUMENT;

    r = write_checked(dev, LUAVEL_REG_CTLE, (uint32_t)ctle_code, 0x7u);
    if (r == LUAVEL_OK)
        r = write_checked(dev, LUAVEL_REG_MARGIN, 0, 0x1FFu);
    if (r == LUAVEL_OK)
        r = write_checked(dev, LUAVEL_REG_CTRL, LUAVEL_CTRL_START, 0x1Fu & ~LUAVEL_CTRL_START);
    if (r != LUAVEL_OK)
        return out->result = r;

    // STATUS can still show the last run's done just after the start write, so every read
    // follows a wait.
    for (;;) {
        wait_us(dev, LUAVEL_POLL_US);
        out->elapsed_us += LUAVEL_POLL_US;
        s = read_reg(dev, LUAVEL_REG_STATUS);
        if (s & (LUAVEL_DONE | LUAVEL_FAILED))
            break;
        if (out->elapsed_us >= LUAVEL_SEQUENCE_TIMEOUT_US) {
            out->status = s;
            return out->result = fail(dev, LUAVEL_SEQUENCE_TIMEOUT, LUAVEL_REG_STATUS, 0, s);
        }
    }
    out->status = s;

    for (k = 0; k < LUAVEL_SLICERS; ++k) {
        out->trim[k] = signed9(read_reg(dev, LUAVEL_REG_TRIM0 + 4u * (uint32_t)k));
        out->threshold[k] = signed9(read_reg(dev, LUAVEL_REG_TH0 + 4u * (uint32_t)k));
    }
    if (s & LUAVEL_FAILED)
        return out->result = fail(dev, from_cause(LUAVEL_CAUSE(s)), LUAVEL_REG_STATUS, 0, s);
    return out->result = LUAVEL_OK;
}

// ==========================================================================================
// Margin
// ==========================================================================================

enum luavel_result luavel_count_errors(struct luavel_dev *dev, int offset, uint32_t *errors)
{
    enum luavel_result r;
    uint32_t bits, waited;

    if (!dev || !errors || offset < -LUAVEL_MARGIN_LIMIT || offset > LUAVEL_MARGIN_LIMIT)
        return LUAVEL_BAD_ARGUMENT;
    r = write_checked(dev, LUAVEL_REG_MARGIN, (uint32_t)offset & 0x1FFu, 0x1FFu);
    if (r != LUAVEL_OK)
        return r;
    wait_us(dev, LUAVEL_MARGIN_SETTLE_US);

    // a write to ERRORS clears both counters
    write_reg(dev, LUAVEL_REG_ERRORS, 0);
    waited = LUAVEL_MARGIN_BITS / 2000u;
    wait_us(dev, waited);
    for (;;) {
        bits = read_reg(dev, LUAVEL_REG_BITS);
        if (bits >= LUAVEL_MARGIN_BITS)
            break;
        if (!(read_reg(dev, LUAVEL_REG_STATUS) & LUAVEL_LOCKED)) {
            *errors = read_reg(dev, LUAVEL_REG_ERRORS);
            if (*errors == 0)
                *errors = 1;
            return LUAVEL_OK;
        }
        if (waited >= LUAVEL_COUNT_TIMEOUT_US)
            return fail(dev, LUAVEL_COUNT_TIMEOUT, LUAVEL_REG_BITS, LUAVEL_MARGIN_BITS, bits);
        wait_us(dev, LUAVEL_POLL_US);
        waited += LUAVEL_POLL_US;
    }
    *errors = read_reg(dev, LUAVEL_REG_ERRORS);
    return LUAVEL_OK;
}

// The last error-free offset from 0 in one direction (+1 or -1).
static enum luavel_result edge(struct luavel_dev *dev, int direction, int *last_open)
{
    enum luavel_result r;
    uint32_t errors = 0;
    int open = 0;
    int offset;

    // coarse
    for (offset = LUAVEL_MARGIN_STEP; offset <= LUAVEL_MARGIN_LIMIT; offset += LUAVEL_MARGIN_STEP) {
        r = luavel_count_errors(dev, direction * offset, &errors);
        if (r != LUAVEL_OK)
            return r;
        if (errors)
            break;
        open = offset;
    }

    // fine
    for (offset = open + 1; offset < open + LUAVEL_MARGIN_STEP && offset <= LUAVEL_MARGIN_LIMIT;
         ++offset) {
        r = luavel_count_errors(dev, direction * offset, &errors);
        if (r != LUAVEL_OK)
            return r;
        if (errors)
            break;
        open = offset;
    }
    *last_open = direction * open;
    return LUAVEL_OK;
}

enum luavel_result luavel_margin(struct luavel_dev *dev, struct luavel_margin_result *out)
{
    enum luavel_result r;
    uint32_t errors = 0;

    if (!dev || !out)
        return LUAVEL_BAD_ARGUMENT;
    clear(dev);
    out->open = 0;
    out->low = 0;
    out->high = 0;
    out->width = 0;
    out->side = 0;

    r = luavel_count_errors(dev, 0, &errors);
    if (r == LUAVEL_OK && errors == 0) {
        out->open = 1;
        r = edge(dev, +1, &out->high);
        if (r == LUAVEL_OK)
            r = edge(dev, -1, &out->low);
        out->width = out->high - out->low;
        out->side = out->high < -out->low ? out->high : -out->low;
    }
    if (r == LUAVEL_OK)
        r = write_checked(dev, LUAVEL_REG_MARGIN, 0, 0x1FFu);
    return out->result = r;
}

// ==========================================================================================
// CTLE sweep
// ==========================================================================================

// A failure of the logic's sequence leaves that code out; any other failure ends the sweep.
static int code_failure(enum luavel_result r)
{
    return r >= LUAVEL_CAL_TIMEOUT && r <= LUAVEL_UNKNOWN_CAUSE;
}

enum luavel_result luavel_sweep(struct luavel_dev *dev, struct luavel_sweep_result *out)
{
    enum luavel_result r;
    int code;

    if (!dev || !out)
        return LUAVEL_BAD_ARGUMENT;
    out->best = -1;
    for (code = 0; code < LUAVEL_CODES; ++code) {
        out->bring_up[code].result = LUAVEL_BAD_ARGUMENT;
        out->margin[code].result = LUAVEL_BAD_ARGUMENT;
        out->margin[code].open = 0;
        out->margin[code].low = 0;
        out->margin[code].high = 0;
        out->margin[code].width = 0;
        out->margin[code].side = 0;
    }
    out->final.result = LUAVEL_BAD_ARGUMENT;

    for (code = 0; code < LUAVEL_CODES; ++code) {
        r = luavel_bring_up(dev, code, &out->bring_up[code]);
        if (code_failure(r))
            continue;
        if (r != LUAVEL_OK)
            return out->result = r;

        r = luavel_margin(dev, &out->margin[code]);
        if (r != LUAVEL_OK)
            return out->result = r;
        // codes rise, so a tie keeps the lower one
        if (out->margin[code].open &&
            (out->best < 0 || out->margin[code].side > out->margin[out->best].side))
            out->best = code;
    }
    if (out->best < 0)
        return out->result = fail(dev, LUAVEL_NO_OPEN_CODE, LUAVEL_REG_STATUS, 0, 0);

    r = luavel_bring_up(dev, out->best, &out->final);
    return out->result = r;
}
