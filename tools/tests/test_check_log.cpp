// ==========================================================================================
// test_check_log.cpp      ngspice log: unfinished operating points
// ==========================================================================================
#include <doctest/doctest.h>

#include "luavel/blocks.hpp"

using luavel::InputError;
using luavel::blocks::check_log;
using luavel::blocks::op_stepping;

TEST_CASE("check_log: an operating point found by Newton alone passes and counts no aid") {
    const std::string log = "Circuit: lane\nInitial Transient Solution\nNo. of Data Rows : 9000\n";
    CHECK_NOTHROW(check_log(log, "direct"));
    CHECK(op_stepping(log) == 0);
}

TEST_CASE("check_log: gmin stepping that fails and source stepping that completes passes") {
    const std::string log = "Note: Starting dynamic gmin stepping\n"
                            "Warning: Dynamic gmin stepping failed\n"
                            "Note: Starting true gmin stepping\n"
                            "Warning: True gmin stepping failed\n"
                            "Note: Starting source stepping\n"
                            "Note: Source stepping completed\n"
                            "No. of Data Rows : 9000\n";
    CHECK_NOTHROW(check_log(log, "stepped"));
    CHECK(op_stepping(log) == 3);
}

TEST_CASE("check_log: every aid failed, and the transient ran on, fails") {
    const std::string log = "Note: Starting dynamic gmin stepping\n"
                            "Warning: Dynamic gmin stepping failed\n"
                            "Note: Starting true gmin stepping\n"
                            "Warning: True gmin stepping failed\n"
                            "Note: Starting source stepping\n"
                            "Warning: source stepping failed\n"
                            "No. of Data Rows : 9000\n";
    CHECK_THROWS_AS(check_log(log, "failed"), InputError);
}

TEST_CASE("check_log: an aid that started and never ended fails, naming its line") {
    const std::string log = "Circuit: lane\nNote: Starting source stepping\nNo. of Data Rows : 9000\n";
    CHECK_THROWS_WITH_AS(check_log(log, "lane.log"), doctest::Contains("lane.log:2"), InputError);
}

TEST_CASE("check_log: a completion before a later failure does not hide it") {
    const std::string log = "Note: Starting source stepping\nNote: Source stepping completed\n"
                            "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n";
    CHECK_THROWS_AS(check_log(log, "two ops"), InputError);
    CHECK(op_stepping(log) == 2);
}

TEST_CASE("check_log: every aid failed and the transient op reported success fails") {
    // seen on the lane at ff with a wrong initial guess: the pads came out at 0.20 V
    const std::string log = "Note: Starting dynamic gmin stepping\n"
                            "Warning: Dynamic gmin stepping failed\n"
                            "Note: Starting true gmin stepping\n"
                            "Warning: True gmin stepping failed\n"
                            "Note: Starting source stepping\n"
                            "Warning: source stepping failed\n"
                            "Note: Transient op started\n"
                            "Note: Transient op finished successfully\n"
                            "Initial Transient Solution\n";
    CHECK_THROWS_WITH_AS(check_log(log, "lane.log"), doctest::Contains("lane.log:1:"), InputError);
    CHECK(op_stepping(log) == 4);
}

TEST_CASE("check_log: the transient op alone is an unfinished operating point") {
    const std::string log = "Note: Transient op started\nNote: Transient op finished successfully\n";
    CHECK_THROWS_AS(check_log(log, "optran"), InputError);
    CHECK(op_stepping(log) == 1);
}
