// ==========================================================================================
// ngspice_run.hpp         ngspice batch run with progress and cost
// ==========================================================================================
#pragma once

#include <string>

namespace luavel {

// figures of ngspice's `rusage all`
struct Rusage {
    double analysis_s = 0;
    long timepoints = 0;
    long equations = 0;
};

// Throws InputError when any of the three lines is missing or unreadable.
Rusage parse_rusage(const std::string& log);

// The largest of the last "Reference value : T" (ngspice's own progress, which a long deck may not
// print), the last "progress_s = T" and the last "condition met: stop when time = T" (a deck's
// breakpoints; the last goes to stderr, which is not buffered), or -1 when there is none yet.
double last_reference_time(const std::string& log);

// Runs `ngspice -b deck` in dir, stdout and stderr to log. While it runs, prints
// "label: simulated X of Y ns" to stderr every `every_s` seconds. Returns ngspice's exit code
// (128 + signal when it was killed). Throws InputError when it cannot be started.
int run_ngspice_progress(const std::string& deck, const std::string& dir, const std::string& log,
                         double t_stop, const std::string& label, int every_s = 60);

}  // namespace luavel
