// ==========================================================================================
// driver_hook.hpp         the C driver's register hook on the logic link
// ==========================================================================================
#pragma once

#include <algorithm>
#include <cstdint>
#include <functional>
#include <vector>

#include "logic_link.hpp"
#include "luavel.h"

namespace luavel::model {

// read32 and write32 go through the logic's APB port, and wait_us runs the link for 250 ck250
// periods a microsecond. A wait before the first start runs at most kIdleUs of link and is
// counted in full in waited_us, because the model has no pad common mode, the logic sits in idle
// until then, and init's 8 ms would cost 8.6 CPU s a run.
class DriverHook {
public:
    static constexpr long kPeriodsPerUs = 250;
    static constexpr long kIdleUs = 20;
    static constexpr long kChunkPeriods = 32;  // 256 UI between the sequence's STATUS reads

    // A power-on reset of the logic (rst_n falling, then released).
    explicit DriverHook(LogicLink& ll) : ll_(ll) { ll_.logic().reset(); }

    luavel_hook hook() { return {&DriverHook::read32, &DriverHook::write32, &DriverHook::wait_us, this}; }

    // changes a value on its way to the driver (a test's corrupted read)
    std::function<std::uint32_t(std::uint32_t addr, std::uint32_t value)> on_read;

    // waits asked for in all, and before the driver's first write (-1 before that write)
    double waited_us = 0;
    double waited_before_write_us = -1;

    // The last start as the link saw it: bits sent at the start write and when STATUS first
    // read done or failed, and the slicer codes every trace_every_ui until then.
    int starts = 0;
    long start_ui = -1, end_ui = -1;
    long trace_every_ui = 0;
    std::vector<TracePoint> trace;

    long train_ui() const { return end_ui - start_ui; }

private:
    long bits() const { return static_cast<long>(ll_.link().bits()); }
    bool running() const { return starts > 0 && end_ui < 0; }

    void watch(std::uint32_t status) {
        const Status s = decode_status(status);
        const long ui = bits() - start_ui;
        if (trace_every_ui > 0 && (trace.empty() || ui >= trace.back().ui + trace_every_ui))
            trace.push_back({ui, s.state, ll_.logic().pins().code});
        if (s.done || s.failed) end_ui = bits();
    }

    static std::uint32_t read32(void* ctx, std::uint32_t addr) {
        auto& h = *static_cast<DriverHook*>(ctx);
        const std::uint32_t v = h.ll_.logic().read(addr);
        if (addr == reg::status && h.running()) h.watch(v);
        return h.on_read ? h.on_read(addr, v) : v;
    }

    static void write32(void* ctx, std::uint32_t addr, std::uint32_t value) {
        auto& h = *static_cast<DriverHook*>(ctx);
        if (h.waited_before_write_us < 0) h.waited_before_write_us = h.waited_us;
        if (addr == reg::ctrl && (value & 1u)) {
            ++h.starts;
            h.start_ui = h.bits();
            h.end_ui = -1;
            h.trace.clear();
        }
        h.ll_.logic().write(addr, value);
    }

    static void wait_us(void* ctx, std::uint32_t us) {
        auto& h = *static_cast<DriverHook*>(ctx);
        h.waited_us += us;
        const long run_us = h.starts == 0 ? std::min<long>(us, kIdleUs) : static_cast<long>(us);
        auto& logic = h.ll_.logic();
        const long until = logic.periods() + run_us * kPeriodsPerUs;
        while (logic.periods() < until) {
            logic.run(std::min(kChunkPeriods, until - logic.periods()));
            if (h.running()) h.watch(logic.read(reg::status));
        }
    }

    LogicLink& ll_;
};

}  // namespace luavel::model
