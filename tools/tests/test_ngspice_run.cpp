// ==========================================================================================
// test_ngspice_run.cpp    ngspice log readers
// ==========================================================================================
#include <doctest/doctest.h>

#include "luavel/ngspice_run.hpp"
#include "luavel/wrdata.hpp"

using namespace luavel;

namespace {
const char* kLog =
    " Reference value :  3.34975e-08\r Reference value :  6.90545e-08\r"
    "Circuit Equations = 7612\n"
    "Transient timepoints = 9021\n"
    "Total analysis time (seconds) = 15.2881\n"
    "Transient analysis time = 15.2878\n";
}

TEST_CASE("rusage: the three figures of a known log") {
    const auto r = parse_rusage(kLog);
    CHECK(r.analysis_s == doctest::Approx(15.2881));
    CHECK(r.timepoints == 9021);
    CHECK(r.equations == 7612);
}

TEST_CASE("rusage: a missing or garbled line fails") {
    CHECK_THROWS_AS(parse_rusage("Circuit Equations = 10\nTransient timepoints = 5\n"), InputError);
    CHECK_THROWS_AS(parse_rusage("Circuit Equations = 10\nTransient timepoints = many\n"
                                 "Total analysis time (seconds) = 1\n"),
                    InputError);
    CHECK_THROWS_AS(parse_rusage(""), InputError);
}

TEST_CASE("progress: the last value of each line, the largest of them") {
    CHECK(last_reference_time(kLog) == doctest::Approx(6.90545e-08));
    CHECK(last_reference_time("progress_s = 1.000000e-08\nprogress_s = 2.000000e-08\n") == doctest::Approx(2e-08));
    CHECK(last_reference_time("progress_s = 3.0e-08\n Reference value :  4.0e-08\r") == doctest::Approx(4e-08));
    CHECK(last_reference_time(" Reference value :  4.0e-08\rprogress_s = 5.0e-08\n") == doctest::Approx(5e-08));
    CHECK(last_reference_time("25: condition met: stop  when time = 1e-08\n26: condition met: stop  when time = 2e-08\n") ==
          doctest::Approx(2e-08));
    CHECK(last_reference_time("26: condition met: stop  when time = 2e-08\nprogress_s = 1.0e-08\n") ==
          doctest::Approx(2e-08));
    CHECK(last_reference_time("no progress yet") == -1);
    CHECK(last_reference_time(" Reference value :  junk") == -1);
}
