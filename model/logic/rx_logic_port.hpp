// ==========================================================================================
// rx_logic_port.hpp       the Verilated rx_logic, clocked byte by byte
// ==========================================================================================
#pragma once

#include <cstdint>
#include <functional>
#include <memory>

#include "luavel/model/link.hpp"

class Vrx_logic;

namespace luavel::model {

// register addresses
namespace reg {
constexpr std::uint32_t ctrl = 0x00, status = 0x04, ctle = 0x08, margin = 0x0C;
constexpr std::uint32_t trim0 = 0x10, th0 = 0x20, level0 = 0x30;
constexpr std::uint32_t errors = 0x40, bits = 0x44;
constexpr std::uint32_t cal_timeout = 0x48, lock_timeout = 0x4C, train_timeout = 0x50;
constexpr std::uint32_t lms = 0x54, cal = 0x58, force = 0x5C, id = 0x60;
}  // namespace reg

// STATUS fields
struct Status {
    int state = 0;
    bool done = false, failed = false, locked = false, clip = false, inverted = false;
    int cause = 0;
    int trim_end_mask = 0;
    int slips = 0;
};
Status decode_status(std::uint32_t s);
const char* cause_name(int cause);
const char* state_name(int state);

// One ck250 period a byte; the APB port runs on the logic's clk125. The byte source is asked
// for rxd once a ck250 period, with the pins as they stand before that period's rising edge.
class RxLogicPort {
public:
    using ByteSource = std::function<std::uint8_t(const Pins&)>;

    explicit RxLogicPort(ByteSource source);
    ~RxLogicPort();
    RxLogicPort(const RxLogicPort&) = delete;
    RxLogicPort& operator=(const RxLogicPort&) = delete;

    void reset(int periods = 8);
    void run(long periods);
    void write(std::uint32_t addr, std::uint32_t data);
    std::uint32_t read(std::uint32_t addr);

    Pins pins() const;
    std::uint16_t word() const;
    long periods() const { return periods_; }  // ck250 periods since construction (8 UI each)

private:
    void period();
    void to_clk125_rise();

    std::unique_ptr<Vrx_logic> top_;
    ByteSource source_;
    long periods_ = 0;
    bool clk125_rose_ = false;  // clk125 rose with ck250 in the last period
};

int signed9(std::uint32_t v);

}  // namespace luavel::model
