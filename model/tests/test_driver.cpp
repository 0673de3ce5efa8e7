// ==========================================================================================
// test_driver.cpp         the C driver on a register fake and on the model
// ==========================================================================================
#include <doctest/doctest.h>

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
    bool stuck = false;      // the sequence never ends
    bool counting = true;    // BITS counts in data mode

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
                else if (cause[ctle]) status = 7u | LUAVEL_FAILED | (cause[ctle] << 8);
                else status = 4u | LUAVEL_DONE;
                break;
            default: break;
        }
    }

    void wait(std::uint32_t us) {
        now_us += us;
        if (status != (4u | LUAVEL_DONE) || !counting) return;
        bits += 2000u * us;
        const int m = offset(margin);
        if (m < low[ctle] || m > high[ctle]) errors += 3u * us;
    }

    luavel_hook hook() {
        return {[](void* c, std::uint32_t a) { return static_cast<Fake*>(c)->read(a); },
                [](void* c, std::uint32_t a, std::uint32_t v) { static_cast<Fake*>(c)->write(a, v); },
                [](void* c, std::uint32_t us) { static_cast<Fake*>(c)->wait(us); }, this};
    }
};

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

TEST_CASE("driver: the sweep keeps the widest code, skips failed and closed codes, and leaves it running") {
    Fake fake;
    fake.cause[0] = 4;                      // lock time-out
    fake.low[1] = 3, fake.high[1] = 10;     // offset 0 counts errors
    fake.low[2] = -30, fake.high[2] = 25;
    fake.low[3] = -41, fake.high[3] = 38;   // 79 codes
    fake.low[4] = -37, fake.high[4] = 42;   // 79 codes, after code 3: not kept
    fake.low[5] = -50, fake.high[5] = 45;   // 95 codes, the widest
    fake.low[6] = -3, fake.high[6] = 91;    // 94 codes
    fake.cause[7] = 6;                      // level at range end
    const luavel_hook h = fake.hook();
    luavel_dev dev{};
    REQUIRE(luavel_init(&dev, &h) == LUAVEL_OK);
    luavel_sweep_result s{};
    CHECK(name(luavel_sweep(&dev, &s)) == "done");
    CHECK(s.best == 5);
    CHECK(name(s.bring_up[0].result) == "lock time-out");
    CHECK(name(s.bring_up[7].result) == "level at range end");
    CHECK(s.margin[1].open == 0);
    CHECK(s.margin[1].width == 0);
    for (int c = 2; c <= 6; ++c) {
        CAPTURE(c);
        CHECK(s.margin[c].open == 1);
        CHECK(s.margin[c].low == fake.low[c]);
        CHECK(s.margin[c].high == fake.high[c]);
        CHECK(s.margin[c].width == fake.high[c] - fake.low[c]);
    }
    CHECK(name(s.final.result) == "done");
    CHECK(fake.ctle == 5);
    CHECK(fake.margin == 0);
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

    fake.low.fill(1);
    fake.high.fill(5);
    luavel_sweep_result s{};
    CHECK(name(luavel_sweep(&dev, &s)) == "no open CTLE code");
    CHECK(s.best == -1);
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
    std::uint32_t errors = 0;
    REQUIRE(luavel_count_errors(&dev, m.high + LUAVEL_MARGIN_STEP, &errors) == LUAVEL_OK);
    CHECK(errors > 0);
    REQUIRE(luavel_count_errors(&dev, 0, &errors) == LUAVEL_OK);
    CHECK(errors == 0);
}

TEST_CASE("driver on the model: calibration that can't succeed is reported as trim at range end") {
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
        CHECK(name(r) == "trim at range end");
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
        CHECK(name(luavel_bring_up(&dev, 4, &b)) == "trim at range end");
        CHECK(LUAVEL_TRIM_ENDS(b.status) == 15u);
    }
}

TEST_CASE("driver on the model: an idle far end ends in lock time-out") {
    Link link(typical_pulses(), typical_blocks().figures, noisy());
    link.source_idle();
    LogicLink ll(link);
    DriverHook hook(ll);
    const luavel_hook h = hook.hook();
    luavel_dev dev{};
    REQUIRE(luavel_init(&dev, &h) == LUAVEL_OK);
    luavel_bring_up_result b{};
    CHECK(name(luavel_bring_up(&dev, 4, &b)) == "lock time-out");
    CHECK(cause_name(decode_status(b.status).cause) == std::string("lock time-out"));
    CHECK(dev.address == LUAVEL_REG_STATUS);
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
    CHECK(name(luavel_bring_up(&dev, 5, &b)) == "register reads back wrong");
    CHECK(dev.address == LUAVEL_REG_CTLE);
    CHECK(dev.wrote == 5u);
    CHECK(dev.read == 7u);
    CHECK(hook.starts == 0);
    CHECK(name(luavel_bring_up(&dev, 5, &b)) == "done");
}
