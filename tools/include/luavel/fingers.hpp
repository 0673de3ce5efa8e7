// ==========================================================================================
// fingers.hpp             parallel fingers of an extracted netlist as one device
// ==========================================================================================
#pragma once

#include <string>

#include "luavel/wrdata.hpp"  // InputError

namespace luavel {

struct FingerCount {
    int devices_in = 0;   // transistor lines read
    int devices_out = 0;  // transistor lines written
    int dummies = 0;      // dropped: all four terminals on one net
};

// Magic's flat extraction draws a transistor of n fingers as n lines. Fingers with the same gate,
// bulk, model, w and l and the same pair of diffusion nets (in either order) become one line with
// m = n and mult = n: m multiplies the device in ngspice, mult scales the kit's mismatch to the
// whole area. ad, as, pd and ps become the mean over the fingers, each finger's drain side taken
// on the first finger's drain net. Devices with all four terminals on one net are dropped.
// Capacitors, comments and the subcircuit lines pass through unchanged.
//
// Throws InputError (naming the line) for a continuation line, a transistor line without
// d g s b, model, w, l, ad, as, pd and ps, one that already carries m or mult, a value that is
// not a number, an element other than X, C or R, or text with no .subckt.
std::string merge_fingers(const std::string& netlist, FingerCount* count = nullptr,
                          const std::string& origin = "<text>");

}  // namespace luavel
