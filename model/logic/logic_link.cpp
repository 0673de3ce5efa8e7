// ==========================================================================================
// logic_link.cpp          the Verilated logic closed around the link model
// ==========================================================================================
#include "logic_link.hpp"

namespace luavel::model {

LogicLink::LogicLink(Link& link, RxdFilter filter)
    : link_(link), logic_([&link, filter](const Pins& pins) {
          const std::uint8_t rxd = link.byte(pins);
          return filter ? filter(rxd) : rxd;
      }) {}

void LogicLink::read_codes(BringUp& b) {
    const Pins p = logic_.pins();
    for (int s = 0; s < kSlicers; ++s) {
        const auto u = static_cast<std::uint32_t>(s);
        b.code[s] = p.code[s];
        b.trim[s] = signed9(logic_.read(reg::trim0 + 4 * u));
        b.th[s] = signed9(logic_.read(reg::th0 + 4 * u));
        const std::uint32_t lv = logic_.read(reg::level0 + 4 * u);
        b.level[s] = {signed9(lv), signed9(lv >> 16)};
    }
}

BringUp LogicLink::bring_up(int ctle_code, long max_ui, const Writes& writes, long trace_every_ui) {
    BringUp b;
    logic_.reset();
    logic_.write(reg::ctle, static_cast<std::uint32_t>(ctle_code));
    for (const auto& [addr, value] : writes) logic_.write(addr, value);
    b.start_ui = static_cast<long>(link_.bits());
    logic_.write(reg::ctrl, 1);

    // poll
    constexpr long kPollUi = 256;
    long next_trace = 0;
    for (;;) {
        const long ui = static_cast<long>(link_.bits()) - b.start_ui;
        b.status = decode_status(logic_.read(reg::status));
        if (trace_every_ui > 0 && ui >= next_trace) {
            b.trace.push_back({ui, b.status.state, logic_.pins().code});
            next_trace += trace_every_ui;
        }
        if (b.status.done || b.status.failed || ui >= max_ui) break;
        run_ui(kPollUi);
    }
    b.end_ui = static_cast<long>(link_.bits());

    // the data-mode codes reach the pins a few clk125 cycles after STATUS says done
    run_ui(256);
    read_codes(b);
    return b;
}

}  // namespace luavel::model
