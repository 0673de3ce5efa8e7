// ==========================================================================================
// logic_link.hpp          the Verilated logic closed around the link model
// ==========================================================================================
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <vector>

#include "luavel/model/link.hpp"
#include "rx_logic_port.hpp"

namespace luavel::model {

struct TracePoint {
    long ui = 0;
    int state = 0;
    std::array<int, kSlicers> code{};
};

struct BringUp {
    Status status;
    long start_ui = 0, end_ui = 0;  // bits sent when start was written and when the run ended
    std::array<int, kSlicers> trim{}, th{}, code{};
    std::array<std::array<int, 2>, kSlicers> level{};
    std::vector<TracePoint> trace;

    long train_ui() const { return end_ui - start_ui; }
};

// Register writes made before start (address, value), such as a time-out or the LMS step.
using Writes = std::vector<std::pair<std::uint32_t, std::uint32_t>>;

class LogicLink {
public:
    // filter: what reaches the logic's rxd pins from the lane's byte (a stuck input, say)
    using RxdFilter = std::function<std::uint8_t(std::uint8_t)>;
    explicit LogicLink(Link& link, RxdFilter filter = {});

    RxLogicPort& logic() { return logic_; }
    Link& link() { return link_; }

    // Reset, CTLE code, the writes, start; runs until the sequence is in data mode or has failed,
    // or max_ui bits have passed. trace_every_ui > 0 records the codes that often.
    BringUp bring_up(int ctle_code, long max_ui, const Writes& writes = {}, long trace_every_ui = 0);

    // Codes, trims, thresholds and levels as the registers hold them now.
    void read_codes(BringUp& b);

    void run_ui(long ui) { logic_.run((ui + 7) / 8); }
    std::uint32_t errors() { return logic_.read(reg::errors); }
    std::uint32_t bits_checked() { return logic_.read(reg::bits); }
    Status status() { return decode_status(logic_.read(reg::status)); }

private:
    Link& link_;
    RxLogicPort logic_;
};

}  // namespace luavel::model
