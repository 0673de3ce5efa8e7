// ==========================================================================================
// test_fingers.cpp        merging an extracted netlist's fingers
// ==========================================================================================
#include <doctest/doctest.h>

#include <string>

#include "luavel/fingers.hpp"

using namespace luavel;

namespace {

const char* kHead = "* test\n.subckt cell a b g vdd vss\n";

}  // namespace

TEST_CASE("fingers: four fingers, two turned, become one device with m = 4") {
    const std::string net = std::string(kHead) +
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=0.6 ps=4.0 w=2 l=0.3\n"
        "X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.0 as=0.3 ps=2.0 w=2 l=0.3\n"
        "X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=0.6 ps=4.0 w=2 l=0.3\n"
        "X3 b g a vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.0 as=0.3 ps=2.0 w=2 l=0.3\n"
        "C0 a vss 1.5f\n.ends cell\n";
    FingerCount c;
    const std::string out = merge_fingers(net, &c);
    CHECK(c.devices_in == 4);
    CHECK(c.devices_out == 1);
    // the drain is X0's (a): ad 0.3 on every finger once the turned ones are read the other way
    CHECK(out.find("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=2 l=0.3 m=4 mult=4\n") != std::string::npos);
    CHECK(out.find("C0 a vss 1.5f\n") != std::string::npos);
    CHECK(out.find("X1") == std::string::npos);
}

TEST_CASE("fingers: unequal sides are averaged, not added") {
    const std::string net = std::string(kHead) +
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.4 ps=3 w=1 l=0.15\n"
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=5 as=0.8 ps=7 w=1 l=0.15\n.ends\n";
    const std::string out = merge_fingers(net);
    CHECK(out.find("ad=0.4 pd=3 as=0.6 ps=5 w=1 l=0.15 m=2 mult=2") != std::string::npos);
}

TEST_CASE("fingers: other widths, gates, bulks or models stay apart") {
    const std::string net = std::string(kHead) +
        "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15\n"
        "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=3 l=0.15\n"
        "X2 a b g vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15\n"
        "X3 a g b vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15\n"
        "X4 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.3\n.ends\n";
    FingerCount c;
    const std::string out = merge_fingers(net, &c);
    CHECK(c.devices_out == 5);
    CHECK(out.find(" m=") == std::string::npos);
}

TEST_CASE("fingers: a device on one net is dropped, one with three is kept") {
    const std::string net = std::string(kHead) +
        "X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15\n"
        "X1 a vss vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15\n.ends\n";
    FingerCount c;
    const std::string out = merge_fingers(net, &c);
    CHECK(c.dummies == 1);
    CHECK(c.devices_out == 1);
    CHECK(out.find("X1 a vss vss vss") != std::string::npos);
}

TEST_CASE("fingers: missing or garbled input fails") {
    const std::string dev = "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15\n";
    CHECK_THROWS_AS(merge_fingers(dev), InputError);  // no .subckt
    CHECK_THROWS_AS(merge_fingers(std::string(kHead) + "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 w=2 l=0.15\n"), InputError);
    CHECK_THROWS_AS(merge_fingers(std::string(kHead) + "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=x w=2 l=0.15\n"), InputError);
    CHECK_THROWS_AS(merge_fingers(std::string(kHead) + "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15 m=2\n"), InputError);
    CHECK_THROWS_AS(merge_fingers(std::string(kHead) + dev + "+ w=4\n"), InputError);
    CHECK_THROWS_AS(merge_fingers(std::string(kHead) + "M0 a g b vss nmos w=2 l=0.15\n"), InputError);
    CHECK_THROWS_AS(merge_fingers(std::string(kHead) + "X0 a g b\n"), InputError);
}
