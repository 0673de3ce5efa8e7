// ==========================================================================================
// test_driver.cpp         the C driver on a register fake and on the model
// ==========================================================================================
#include <doctest/doctest.h>

#include <algorithm>
#include <array>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "driver_hook.hpp"
#include "logic_link.hpp"
#include "luavel.h"
#include "luavel/channel_pulse.hpp"
#include "luavel/model/block_data.hpp"
#include "luavel/model/pulse.hpp"

using namespace luavel::model;

namespace {

std::string name(luavel_result r) { return luavel_result_name(r); }

// ==========================================================================================
// A register fake: each CTLE code has an eye of MARGIN offsets or a failure cause
// ==========================================================================================

struct Fake {
    std::array<int, LUAVEL_CODES> low{}, high{};
    std::array<std::uint32_t, LUAVEL_CODES> cause{};
    std::array<bool, LUAVEL_CODES> fails{};  // failed even with cause 0
    bool stuck = false;      // the sequence never ends
    bool counting = true;    // BITS counts in data mode
    bool drops_lock = false; // beyond the eye the checker drops its lock and stops counting

    std::uint32_t ctle = 4, margin = 0, status = 0, bits = 0, errors = 0;
    std::array<std::uint32_t, 3> timeouts{};
    double now_us = 0, first_write_us = -1;

    static int offset(std::uint32_t v) {
        return (v & 0x100u) ? static_cast<int>(v & 0x1FFu) - 512 : static_cast<int>(v);
    }

    std::uint32_t read(std::uint32_t addr) const {
        switch (addr) {
            case LUAVEL_REG_ID: return LUAVEL_ID_VALUE;
            case LUAVEL_REG_STATUS: return status;
            case LUAVEL_REG_CTLE: return ctle;
            case LUAVEL_REG_MARGIN: return margin;
            case LUAVEL_REG_ERRORS: return errors;
            case LUAVEL_REG_BITS: return bits;
            case LUAVEL_REG_CAL_TIMEOUT: return timeouts[0];
            case LUAVEL_REG_LOCK_TIMEOUT: return timeouts[1];
            case LUAVEL_REG_TRAIN_TIMEOUT: return timeouts[2];
            default: return 0;
        }
    }

    void write(std::uint32_t addr, std::uint32_t v) {
        if (first_write_us < 0) first_write_us = now_us;
        switch (addr) {
            case LUAVEL_REG_CTLE: ctle = v & 7u; break;
            case LUAVEL_REG_MARGIN: margin = v & 0x1FFu; break;
            case LUAVEL_REG_ERRORS:
            case LUAVEL_REG_BITS: bits = errors = 0; break;
            case LUAVEL_REG_CAL_TIMEOUT: timeouts[0] = v & 0xFFFFFFu; break;
            case LUAVEL_REG_LOCK_TIMEOUT: timeouts[1] = v & 0xFFFFFFu; break;
            case LUAVEL_REG_TRAIN_TIMEOUT: timeouts[2] = v & 0xFFFFFFu; break;
            case LUAVEL_REG_CTRL:
                if (!(v & LUAVEL_CTRL_START)) break;
                bits = errors = 0;
                if (stuck) status = 2;
                else if (cause[ctle] || fails[ctle]) status = 7u | LUAVEL_FAILED | ((cause[ctle] & 0xFu) << 8);
                else status = 4u | LUAVEL_DONE | LUAVEL_LOCKED;
                break;
            default: break;
        }
    }

    void wait(std::uint32_t us) {
        now_us += us;
        const int m = offset(margin);
        const bool beyond = m < low[ctle] || m > high[ctle];
        if (status == (4u | LUAVEL_DONE) && !beyond) status |= LUAVEL_LOCKED;  // locks again
        if (status != (4u | LUAVEL_DONE | LUAVEL_LOCKED) || !counting) return;
        if (beyond && drops_lock) {
            errors += 40u;
            status &= ~LUAVEL_LOCKED;
            return;
        }
        bits += 2000u * us;
        if (beyond) errors += 3u * us;
    }

    luavel_hook hook() {
        return {[](void* c, std::uint32_t a) { return static_cast<Fake*>(c)->read(a); },
                [](void* c, std::uint32_t a, std::uint32_t v) { static_cast<Fake*>(c)->write(a, v); },
                [](void* c, std::uint32_t us) { static_cast<Fake*>(c)->wait(us); }, this};
    }

    // offset 0 already counts errors
    void close_all() {
        low.fill(1);
        high.fill(5);
    }
};

// A sweep on the fake from init.
luavel_sweep_result sweep(Fake& fake, luavel_result* result = nullptr) {
    const luavel_hook h = fake.hook();
    luavel_dev dev{};
    REQUIRE(luavel_init(&dev, &h) == LUAVEL_OK);
    luavel_sweep_result s{};
    const luavel_result r = luavel_sweep(&dev, &s);
    if (result) *result = r;
    return s;
}

// A failed bring-up as the driver and the logic report it: the result's value and name, and
// the cause in STATUS.
void check_failure(const luavel_dev& dev, const luavel_bring_up_result& b, luavel_result r, luavel_result want,
                   int value, const std::string& want_name, std::uint32_t cause) {
    CHECK(r == want);
    CHECK(static_cast<int>(r) == value);
    CHECK(name(r) == want_name);
    CHECK(b.result == r);
    CHECK((b.status & LUAVEL_FAILED) != 0);
    CHECK(LUAVEL_STATE(b.status) == 7u);
    CHECK(LUAVEL_CAUSE(b.status) == cause);
    CHECK(dev.result == r);
    CHECK(dev.address == LUAVEL_REG_STATUS);
    CHECK(dev.read == b.status);
}

// ==========================================================================================
// The model on the typical block data
// ==========================================================================================

const BlockData& typical_blocks() {
    static const BlockData b = read_blocks("tests/cases/blocks_typ");
    return b;
}

const PulseSet& typical_pulses() {
    static const PulseSet s = [] {
        std::ifstream f("channel/channel.spice");
        if (!f) throw std::runtime_error("test_driver: run from the project's root (no channel/channel.spice)");
        std::stringstream ss;
        ss << f.rdbuf();
        return build_pulses(luavel::channel::params_from_netlist(ss.str(), "channel/channel.spice"), typical_blocks());
    }();
    return s;
}

LinkOptions noisy() {
    LinkOptions o;
    o.jitter.rj = 0.01;
    o.jitter.dcd = 0.02;
    o.seed = 11;
    return o;
}

}  // namespace

// ==========================================================================================
// Fake
// ==========================================================================================

TEST_CASE("driver: init waits 8 ms before its first write, then checks the ID and writes the time-outs") {
    Fake fake;
    const luavel_hook h = fake.hook();
    luavel_dev dev{};
    CHECK(name(luavel_init(&dev, &h)) == "done");
    CHECK(fake.first_write_us >= 8000);
    CHECK(fake.timeouts[0] == LUAVEL_CAL_CYCLES);
    CHECK(fake.timeouts[1] == LUAVEL_LOCK_CYCLES);
    CHECK(fake.timeouts[2] == LUAVEL_TRAIN_CYCLES);

    luavel_hook bad = h;
    bad.read32 = [](void*, std::uint32_t a) { return a == LUAVEL_REG_ID ? 0x4C560001u : 0u; };
    CHECK(name(luavel_init(&dev, &bad)) == "wrong ID");
    CHECK(dev.read == 0x4C560001u);

    bad.wait_us = nullptr;
    CHECK(name(luavel_init(&dev, &bad)) == "bad argument");
}

TEST_CASE("driver: every result keeps its value and name") {
    struct Named {
        luavel_result result;
        int value;
        const char* name;
    };
    const Named all[] = {
        {LUAVEL_OK, 0, "done"},
        {LUAVEL_CAL_TIMEOUT, 1, "cal time-out"},
        {LUAVEL_TRIM_RANGE_END, 2, "trim at range end"},
        {LUAVEL_NO_TRANSITIONS, 3, "no transitions"},
        {LUAVEL_LOCK_TIMEOUT, 4, "lock time-out"},
        {LUAVEL_TRAIN_TIMEOUT, 5, "train time-out"},
        {LUAVEL_LEVEL_RANGE_END, 6, "level at range end"},
        {LUAVEL_UNKNOWN_CAUSE, 7, "unknown cause"},
        {LUAVEL_SEQUENCE_TIMEOUT, 8, "sequence time-out"},
        {LUAVEL_COUNT_TIMEOUT, 9, "bit count time-out"},
        {LUAVEL_BAD_ID, 10, "wrong ID"},
        {LUAVEL_READBACK, 11, "register reads back wrong"},
        {LUAVEL_NO_OPEN_CODE, 12, "no open CTLE code"},
        {LUAVEL_BAD_ARGUMENT, 13, "bad argument"},
    };
    for (const auto& n : all) {
        CAPTURE(n.value);
        CHECK(static_cast<int>(n.result) == n.value);
        CHECK(name(n.result) == n.name);
    }

    // the logic's causes 1 to 6 under the model's names as well
    for (int c = 1; c <= 6; ++c) {
        CAPTURE(c);
        CHECK(name(static_cast<luavel_result>(c)) == cause_name(c));
    }
    CHECK(name(static_cast<luavel_result>(14)) == "unknown result");
    CHECK(name(static_cast<luavel_result>(-1)) == "unknown result");
}

TEST_CASE("driver: each cause in a failed STATUS maps to its own result, and any other to unknown cause") {
    // The fake reports causes that the logic can't, so every 4-bit value is covered here. The
    // real path of each of the logic's causes 1 to 6 is a test on the model below.
    const luavel_result want[16] = {
        LUAVEL_UNKNOWN_CAUSE,   LUAVEL_CAL_TIMEOUT,   LUAVEL_TRIM_RANGE_END, LUAVEL_NO_TRANSITIONS,
        LUAVEL_LOCK_TIMEOUT,    LUAVEL_TRAIN_TIMEOUT, LUAVEL_LEVEL_RANGE_END, LUAVEL_UNKNOWN_CAUSE,
        LUAVEL_UNKNOWN_CAUSE,   LUAVEL_UNKNOWN_CAUSE, LUAVEL_UNKNOWN_CAUSE,  LUAVEL_UNKNOWN_CAUSE,
        LUAVEL_UNKNOWN_CAUSE,   LUAVEL_UNKNOWN_CAUSE, LUAVEL_UNKNOWN_CAUSE,  LUAVEL_UNKNOWN_CAUSE,
    };
    Fake fake;
    const luavel_hook h = fake.hook();
    luavel_dev dev{};
    REQUIRE(luavel_init(&dev, &h) == LUAVEL_OK);
    for (std::uint32_t c = 0; c < 16; ++c) {
        CAPTURE(c);
        fake.cause.fill(c);
        fake.fails.fill(true);
        luavel_bring_up_result b{};
        const luavel_result r = luavel_bring_up(&dev, 3, &b);
        check_failure(dev, b, r, want[c], static_cast<int>(want[c]), name(want[c]), c);
    }
}

TEST_CASE("driver: cause 7, cause 15 and a failure without a cause are unknown cause on the fake") {
    // The logic defines causes 1 to 6 only, so only the fake can report these.
    Fake fake;
    const luavel_hook h = fake.hook();
    luavel_dev dev{};
    REQUIRE(luavel_init(&dev, &h) == LUAVEL_OK);
    luavel_bring_up_result b{};

    fake.cause.fill(7);
    check_failure(dev, b, luavel_bring_up(&dev, 2, &b), LUAVEL_UNKNOWN_CAUSE, 7, "unknown cause", 7);
    CHECK(cause_name(7) == std::string("unknown cause"));

    fake.cause.fill(15);
    check_failure(dev, b, luavel_bring_up(&dev, 2, &b), LUAVEL_UNKNOWN_CAUSE, 7, "unknown cause", 15);

    fake.cause.fill(0);
    fake.fails.fill(true);
    check_failure(dev, b, luavel_bring_up(&dev, 2, &b), LUAVEL_UNKNOWN_CAUSE, 7, "unknown cause", 0);
}

TEST_CASE("driver: the sweep skips a code for each cause of the logic, and a stuck sequence ends it") {
    Fake fake;
    fake.close_all();
    for (int c = 0; c < 6; ++c) fake.cause[c] = static_cast<std::uint32_t>(c + 1);
    fake.cause[6] = 9;                      // not a cause of the logic
    fake.low[7] = -20, fake.high[7] = 30;
    luavel_result r = LUAVEL_BAD_ARGUMENT;
    const luavel_sweep_result s = sweep(fake, &r);
    CHECK(name(r) == "done");
    CHECK(s.best == 7);
    const char* names[7] = {"cal time-out",   "trim at range end",  "no transitions", "lock time-out",
                            "train time-out", "level at range end", "unknown cause"};
    for (int c = 0; c < 7; ++c) {
        CAPTURE(c);
        CHECK(name(s.bring_up[c].result) == names[c]);
        CHECK(static_cast<int>(s.bring_up[c].result) == c + 1);
        CHECK(LUAVEL_CAUSE(s.bring_up[c].status) == fake.cause[c]);
        CHECK(s.margin[c].open == 0);
    }
    CHECK(name(s.final.result) == "done");
    CHECK(fake.ctle == 7);

    Fake stuck;
    stuck.stuck = true;
    const luavel_sweep_result t = sweep(stuck, &r);
    CHECK(r == LUAVEL_SEQUENCE_TIMEOUT);
    CHECK(name(r) == "sequence time-out");
    CHECK(t.best == -1);
    CHECK(name(t.bring_up[0].result) == "sequence time-out");
    CHECK(t.bring_up[1].result == LUAVEL_BAD_ARGUMENT);
}

TEST_CASE("driver: the sweep skips closed codes, measures each open one and leaves its choice running") {
    Fake fake;
    fake.cause[0] = 4;
    fake.low[1] = 3, fake.high[1] = 10;     // offset 0 counts errors
    fake.low[2] = -30, fake.high[2] = 25;
    fake.low[3] = -41, fake.high[3] = 38;
    fake.low[4] = -37, fake.high[4] = 42;
    fake.low[5] = -50, fake.high[5] = 45;   // the largest smaller side, 45
    fake.low[6] = -3, fake.high[6] = 91;
    fake.cause[7] = 6;
    luavel_result r = LUAVEL_BAD_ARGUMENT;
    const luavel_sweep_result s = sweep(fake, &r);
    CHECK(name(r) == "done");
    CHECK(s.best == 5);
    CHECK(s.margin[1].open == 0);
    CHECK(s.margin[1].width == 0);
    CHECK(s.margin[1].side == 0);
    for (int c = 2; c <= 6; ++c) {
        CAPTURE(c);
        CHECK(s.margin[c].open == 1);
        CHECK(s.margin[c].low == fake.low[c]);
        CHECK(s.margin[c].high == fake.high[c]);
        CHECK(s.margin[c].width == fake.high[c] - fake.low[c]);
        CHECK(s.margin[c].side == std::min(fake.high[c], -fake.low[c]));
    }
    CHECK(name(s.final.result) == "done");
    CHECK(fake.ctle == 5);
    CHECK(fake.margin == 0);
}

TEST_CASE("driver: the sweep ranks codes by min(high, -low), not by the width") {
    // Each lopsided code is wider than the balanced one, one open mostly above 0 and one mostly
    // below, on either side of it in code.
    Fake fake;
    fake.close_all();
    int balanced = 0;
    SUBCASE("lopsided codes below the balanced one") {
        fake.low[1] = -10, fake.high[1] = 120;    // width 130, side 10
        fake.low[2] = -125, fake.high[2] = 12;    // width 137, side 12
        fake.low[5] = -50, fake.high[5] = 50;     // width 100, side 50
        balanced = 5;
    }
    SUBCASE("lopsided codes above the balanced one") {
        fake.low[2] = -50, fake.high[2] = 50;
        fake.low[5] = -10, fake.high[5] = 120;
        fake.low[6] = -125, fake.high[6] = 12;
        balanced = 2;
    }
    luavel_result r = LUAVEL_BAD_ARGUMENT;
    const luavel_sweep_result s = sweep(fake, &r);
    CHECK(name(r) == "done");
    CHECK(s.best == balanced);
    CHECK(s.margin[balanced].side == 50);
    CHECK(fake.ctle == static_cast<std::uint32_t>(balanced));
    for (int c = 0; c < LUAVEL_CODES; ++c)
        if (s.margin[c].open && c != balanced) {
            CAPTURE(c);
            CHECK(s.margin[c].width > s.margin[balanced].width);
            CHECK(s.margin[c].side < s.margin[balanced].side);
        }
}

TEST_CASE("driver: a tie on the smaller side goes to the lower code") {
    Fake fake;
    fake.close_all();
    int best = 0;
    SUBCASE("the higher code is wider") {
        fake.low[3] = -40, fake.high[3] = 40;
        fake.low[6] = -70, fake.high[6] = 40;
        best = 3;
    }
    SUBCASE("the lower code is wider") {
        fake.low[3] = -40, fake.high[3] = 70;
        fake.low[6] = -40, fake.high[6] = 40;
        best = 3;
    }
    SUBCASE("one code more on the higher code's smaller side") {
        fake.low[3] = -40, fake.high[3] = 70;
        fake.low[6] = -41, fake.high[6] = 41;
        best = 6;
    }
    const luavel_sweep_result s = sweep(fake);
    CHECK(s.best == best);
    CHECK(fake.ctle == static_cast<std::uint32_t>(best));
}

TEST_CASE("driver: an eye wider than the MARGIN register ends at the register's range, and no open code fails") {
    Fake fake;
    fake.low.fill(-400);
    fake.high.fill(400);
    const luavel_hook h = fake.hook();
    luavel_dev dev{};
    REQUIRE(luavel_init(&dev, &h) == LUAVEL_OK);
    luavel_bring_up_result b{};
    luavel_margin_result m{};
    REQUIRE(luavel_bring_up(&dev, 2, &b) == LUAVEL_OK);
    CHECK(luavel_margin(&dev, &m) == LUAVEL_OK);
    CHECK(m.high == LUAVEL_MARGIN_LIMIT);
    CHECK(m.low == -LUAVEL_MARGIN_LIMIT);
    CHECK(m.side == LUAVEL_MARGIN_LIMIT);

    fake.close_all();
    luavel_sweep_result s{};
    CHECK(name(luavel_sweep(&dev, &s)) == "no open CTLE code");
    CHECK(s.best == -1);
}

TEST_CASE("driver: the model's STATUS decoder reads the inversion flag and the slip count") {
    const auto a = decode_status(0xA5000000u | LUAVEL_INVERTED | LUAVEL_LOCKED | (5u << 16) | LUAVEL_DONE | 4u);
    CHECK(a.state == 4);
    CHECK(a.done);
    CHECK(a.locked);
    CHECK(a.inverted);
    CHECK_FALSE(a.clip);
    CHECK(a.trim_end_mask == 5);
    CHECK(a.slips == 0xA5);
    CHECK(a.slips == static_cast<int>(LUAVEL_SLIPS(0xA5000000u)));

    const auto b = decode_status(0x01000000u | (1u << 13));
    CHECK_FALSE(b.inverted);
    CHECK(b.clip);
    CHECK_FALSE(b.locked);
    CHECK(b.slips == 1);
}

TEST_CASE("driver: a checker that drops its lock beyond the eye counts as errors, not as a time-out") {
    Fake fake;
    fake.drops_lock = true;
    fake.low = {-10, -30, -50, -60, -70, -75, -80, -40};
    fake.high = {10, 30, 50, 60, 70, 75, 78, 40};
    const auto s = sweep(fake);
    REQUIRE(name(s.result) == "done");
    CHECK(s.best == 6);
    CHECK(s.margin[6].low == -80);
    CHECK(s.margin[6].high == 78);

    const luavel_hook h = fake.hook();
    luavel_dev dev{};
    REQUIRE(luavel_init(&dev, &h) == LUAVEL_OK);
    luavel_bring_up_result b{};
    REQUIRE(luavel_bring_up(&dev, 2, &b) == LUAVEL_OK);
    std::uint32_t errors = 0;
    REQUIRE(name(luavel_count_errors(&dev, 80, &errors)) == "done");
    CHECK(errors > 0);
    CHECK((fake.status & LUAVEL_LOCKED) == 0);
    REQUIRE(luavel_bring_up(&dev, 2, &b) == LUAVEL_OK);
    REQUIRE(name(luavel_count_errors(&dev, 20, &errors)) == "done");
    CHECK(errors == 0);
}

TEST_CASE("driver: a sequence that never ends and a checker that never counts are the driver's own time-outs") {
    Fake fake;
    const luavel_hook h = fake.hook();
    luavel_dev dev{};
    REQUIRE(luavel_init(&dev, &h) == LUAVEL_OK);

    fake.stuck = true;
    luavel_bring_up_result b{};
    CHECK(name(luavel_bring_up(&dev, 3, &b)) == "sequence time-out");
    CHECK(b.elapsed_us == LUAVEL_SEQUENCE_TIMEOUT_US);
    CHECK(dev.address == LUAVEL_REG_STATUS);
    CHECK(LUAVEL_STATE(b.status) == 2);

    fake.stuck = false;
    fake.counting = false;
    REQUIRE(luavel_bring_up(&dev, 3, &b) == LUAVEL_OK);
    std::uint32_t errors = 0;
    CHECK(name(luavel_count_errors(&dev, 0, &errors)) == "bit count time-out");
    CHECK(dev.address == LUAVEL_REG_BITS);
    CHECK(name(luavel_count_errors(&dev, 300, &errors)) == "bad argument");
}

// ==========================================================================================
// Model
// ==========================================================================================

TEST_CASE("driver on the model: a bring-up at code 4 on the typical block data reaches data mode with an open margin") {
    Link link(typical_pulses(), typical_blocks().figures, noisy());
    LogicLink ll(link);
    DriverHook hook(ll);
    const luavel_hook h = hook.hook();
    luavel_dev dev{};
    REQUIRE(name(luavel_init(&dev, &h)) == "done");
    CHECK(hook.waited_before_write_us >= LUAVEL_CM_SETTLE_US);

    luavel_bring_up_result b{};
    REQUIRE(name(luavel_bring_up(&dev, 4, &b)) == "done");
    CHECK(LUAVEL_STATE(b.status) == 4);
    CHECK(hook.train_ui() > 20000);
    CHECK(hook.train_ui() < 100000);
    CHECK(ll.logic().pins().ctle_code == 4);
    for (int s = 0; s < LUAVEL_SLICERS; ++s) {
        CAPTURE(s);
        CHECK(std::abs(b.trim[s]) <= 1);       // the typical quad has no offset
        CHECK(std::abs(b.threshold[s]) <= 4);  // h1 of code 4 is under 1 mV
    }

    // The eye is about 420 mV high, 170 codes of 2.46 mV.
    luavel_margin_result m{};
    REQUIRE(name(luavel_margin(&dev, &m)) == "done");
    CHECK(m.open == 1);
    CHECK(m.high > 50);
    CHECK(m.low < -50);
    CHECK(m.width > 120);
    CHECK(m.width < 200);
    CHECK(m.side == std::min(m.high, -m.low));
    std::uint32_t errors = 0;
    REQUIRE(luavel_count_errors(&dev, m.high + LUAVEL_MARGIN_STEP, &errors) == LUAVEL_OK);
    CHECK(errors > 0);

    // far beyond the eye the checker drops its lock, which counts as errors
    REQUIRE(name(luavel_count_errors(&dev, 200, &errors)) == "done");
    CHECK(errors > 0);
    CHECK((ll.logic().read(LUAVEL_REG_STATUS) & LUAVEL_LOCKED) == 0);

    REQUIRE(luavel_count_errors(&dev, 0, &errors) == LUAVEL_OK);
    CHECK(errors == 0);
}

// One test a cause of the logic (rx_seq's causes 1 to 6), each on a path that the logic takes.

TEST_CASE("driver on the model: cause 1, a calibration limit shorter than calibration, is cal time-out") {
    Link link(typical_pulses(), typical_blocks().figures, noisy());
    LogicLink ll(link);
    DriverHook hook(ll);
    const luavel_hook h = hook.hook();
    luavel_dev dev{};
    REQUIRE(luavel_init(&dev, &h) == LUAVEL_OK);

    // Written over init's limit through the hook, as another master on the bus would.
    std::uint32_t limit = 0;
    SUBCASE("a limit of 0") { limit = 0; }
    SUBCASE("a limit of 100 cycles (0.8 us) against about 5 us of calibration") { limit = 100; }
    h.write32(h.ctx, LUAVEL_REG_CAL_TIMEOUT, limit);

    luavel_bring_up_result b{};
    const luavel_result r = luavel_bring_up(&dev, 4, &b);
    check_failure(dev, b, r, LUAVEL_CAL_TIMEOUT, 1, "cal time-out", 1);
    CHECK(name(r) == cause_name(decode_status(b.status).cause));
    CHECK(LUAVEL_TRIM_ENDS(b.status) == 0u);
}

TEST_CASE("driver on the model: cause 2, calibration that can't succeed, is trim at range end") {
    SUBCASE("slicer 2 is 250 mV off, beyond the trim's 157 mV") {
        Figures f = typical_blocks().figures;
        f.slicer_offset_mv[2] = 250;
        Link link(typical_pulses(), f, noisy());
        LogicLink ll(link);
        DriverHook hook(ll);
        const luavel_hook h = hook.hook();
        luavel_dev dev{};
        REQUIRE(luavel_init(&dev, &h) == LUAVEL_OK);
        luavel_bring_up_result b{};
        const luavel_result r = luavel_bring_up(&dev, 4, &b);
        check_failure(dev, b, r, LUAVEL_TRIM_RANGE_END, 2, "trim at range end", 2);
        CHECK(name(r) == cause_name(decode_status(b.status).cause));
        CHECK(LUAVEL_TRIM_ENDS(b.status) == 4u);
    }
    SUBCASE("rxd stuck at 0 from reset") {
        Link link(typical_pulses(), typical_blocks().figures, noisy());
        LogicLink ll(link, [](std::uint8_t) { return std::uint8_t{0}; });
        DriverHook hook(ll);
        const luavel_hook h = hook.hook();
        luavel_dev dev{};
        REQUIRE(luavel_init(&dev, &h) == LUAVEL_OK);
        luavel_bring_up_result b{};
        const luavel_result r = luavel_bring_up(&dev, 4, &b);
        check_failure(dev, b, r, LUAVEL_TRIM_RANGE_END, 2, "trim at range end", 2);
        CHECK(LUAVEL_TRIM_ENDS(b.status) == 15u);
    }
}

TEST_CASE("driver on the model: cause 3, rxd forced to 0 as the cal pin falls, is no transitions") {
    Link link(typical_pulses(), typical_blocks().figures, noisy());
    LogicLink ll(link, [&link](std::uint8_t byte) { return link.pins().cal ? byte : std::uint8_t{0}; });
    DriverHook hook(ll);
    const luavel_hook h = hook.hook();
    luavel_dev dev{};
    REQUIRE(luavel_init(&dev, &h) == LUAVEL_OK);
    luavel_bring_up_result b{};
    const luavel_result r = luavel_bring_up(&dev, 4, &b);
    check_failure(dev, b, r, LUAVEL_NO_TRANSITIONS, 3, "no transitions", 3);
    CHECK(name(r) == cause_name(decode_status(b.status).cause));
    CHECK(LUAVEL_TRIM_ENDS(b.status) == 0u);
}

TEST_CASE("driver on the model: cause 4, an idle far end whose noise toggles the decisions, is lock time-out") {
    Link link(typical_pulses(), typical_blocks().figures, noisy());
    link.source_idle();
    LogicLink ll(link);
    DriverHook hook(ll);
    const luavel_hook h = hook.hook();
    luavel_dev dev{};
    REQUIRE(luavel_init(&dev, &h) == LUAVEL_OK);
    luavel_bring_up_result b{};
    const luavel_result r = luavel_bring_up(&dev, 4, &b);
    check_failure(dev, b, r, LUAVEL_LOCK_TIMEOUT, 4, "lock time-out", 4);
    CHECK(name(r) == cause_name(decode_status(b.status).cause));
}

TEST_CASE("driver on the model: cause 5, a training limit shorter than training, is train time-out") {
    Link link(typical_pulses(), typical_blocks().figures, noisy());
    LogicLink ll(link);
    DriverHook hook(ll);
    const luavel_hook h = hook.hook();
    luavel_dev dev{};
    REQUIRE(luavel_init(&dev, &h) == LUAVEL_OK);

    // 256 cycles (2 us) against about 25 us of training, written over init's limit
    h.write32(h.ctx, LUAVEL_REG_TRAIN_TIMEOUT, 256);
    luavel_bring_up_result b{};
    const luavel_result r = luavel_bring_up(&dev, 4, &b);
    check_failure(dev, b, r, LUAVEL_TRAIN_TIMEOUT, 5, "train time-out", 5);
    CHECK(name(r) == cause_name(decode_status(b.status).cause));
    CHECK(hook.train_ui() < 20000);
}

TEST_CASE("driver on the model: cause 6, levels beyond the DAC's full scale, is level at range end") {
    // A quarter of the typical step puts the levels of code 4 (cursor 235 mV) near 380 codes,
    // past the DAC's 255, while the trims of the offset-free quad stay inside their range.
    Figures f = typical_blocks().figures;
    f.lsb_mv /= 4;
    Link link(typical_pulses(), f, noisy());
    LogicLink ll(link);
    DriverHook hook(ll);
    const luavel_hook h = hook.hook();
    luavel_dev dev{};
    REQUIRE(luavel_init(&dev, &h) == LUAVEL_OK);
    luavel_bring_up_result b{};
    const luavel_result r = luavel_bring_up(&dev, 4, &b);
    check_failure(dev, b, r, LUAVEL_LEVEL_RANGE_END, 6, "level at range end", 6);
    CHECK(name(r) == cause_name(decode_status(b.status).cause));
    CHECK(LUAVEL_TRIM_ENDS(b.status) == 0u);
}

TEST_CASE("driver on the model: a register that reads back wrong is reported with its address and values") {
    Link link(typical_pulses(), typical_blocks().figures, noisy());
    LogicLink ll(link);
    DriverHook hook(ll);
    int ctle_reads = 0;
    hook.on_read = [&ctle_reads](std::uint32_t addr, std::uint32_t v) {
        return addr == LUAVEL_REG_CTLE && ++ctle_reads == 1 ? v ^ 0x2u : v;
    };
    const luavel_hook h = hook.hook();
    luavel_dev dev{};
    REQUIRE(luavel_init(&dev, &h) == LUAVEL_OK);
    luavel_bring_up_result b{};
    const luavel_result r = luavel_bring_up(&dev, 5, &b);
    CHECK(r == LUAVEL_READBACK);
    CHECK(name(r) == "register reads back wrong");
    CHECK(b.result == r);
    CHECK(dev.address == LUAVEL_REG_CTLE);
    CHECK(dev.wrote == 5u);
    CHECK(dev.read == 7u);
    CHECK(hook.starts == 0);
    CHECK(name(luavel_bring_up(&dev, 5, &b)) == "done");
}
