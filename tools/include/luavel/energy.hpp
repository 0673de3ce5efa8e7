// Power drawn from each block's own supply source, and energy per bit.
//
// ngspice's branch current i(V) of a voltage source flows from its + node through the source to
// its - node, so a supply that delivers power shows a negative current. For a DC supply V:
//     P = -V * mean(i),  mean over [t0, t1] by the trapezoid rule on the simulator's own (uneven)
//     time points, with linear interpolation at the window ends.
//     energy per bit = sum of P / bit rate.
#pragma once

#include <vector>

namespace luavel {

// Throws std::invalid_argument for unequal lengths, time not increasing, t1 <= t0, or a window
// outside the data.
double time_average(const std::vector<double>& t, const std::vector<double>& y, double t0, double t1);

// Average power (W) delivered by a DC supply of v_supply volts whose branch current is i.
double supply_power(const std::vector<double>& t, const std::vector<double>& i, double v_supply,
                    double t0, double t1);

// Joules per bit; throws for a non-positive bit rate.
double energy_per_bit(double total_w, double bit_rate);

}  // namespace luavel
