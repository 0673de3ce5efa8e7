// ==========================================================================================
// ngspice_run.cpp         ngspice batch run with progress and cost
// ==========================================================================================
#include "luavel/ngspice_run.hpp"

#include <fcntl.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <sstream>

#include "luavel/wrdata.hpp"

namespace luavel {

namespace {

double number_after(const std::string& log, const std::string& key) {
    const auto at = log.rfind(key);
    if (at == std::string::npos) throw InputError("ngspice log: no '" + key + "' line (rusage all)");
    const auto eq = log.find('=', at);
    if (eq == std::string::npos) throw InputError("ngspice log: '" + key + "' has no value");
    std::istringstream in(log.substr(eq + 1, 40));
    double v = 0;
    if (!(in >> v) || !std::isfinite(v) || v < 0)
        throw InputError("ngspice log: '" + key + "' is not a number");
    return v;
}

std::string tail_of(const std::string& path, std::streamoff bytes) {
    std::ifstream f(path, std::ios::binary);
    if (!f) return "";
    f.seekg(0, std::ios::end);
    const std::streamoff size = f.tellg();
    f.seekg(size > bytes ? size - bytes : 0);
    std::stringstream ss;
    ss << f.rdbuf();
    return ss.str();
}

}  // namespace

Rusage parse_rusage(const std::string& log) {
    Rusage r;
    r.analysis_s = number_after(log, "Total analysis time (seconds)");
    r.timepoints = std::lround(number_after(log, "Transient timepoints"));
    r.equations = std::lround(number_after(log, "Circuit Equations"));
    return r;
}

// The simulated time only grows, and stdout's lines reach the log in bursts after stderr's, so
// the largest of the keys' last values is taken.
double last_reference_time(const std::string& log) {
    double t = -1;
    for (const std::string key : {"Reference value :", "progress_s = ", "when time = "}) {
        const auto at = log.rfind(key);
        if (at == std::string::npos) continue;
        std::istringstream in(log.substr(at + key.size(), 40));
        double v = -1;
        if (in >> v && std::isfinite(v)) t = std::max(t, v);
    }
    return t;
}

int run_ngspice_progress(const std::string& deck, const std::string& dir, const std::string& log,
                         double t_stop, const std::string& label, int every_s) {
    const pid_t pid = ::fork();
    if (pid < 0) throw InputError("cannot fork for ngspice");
    if (pid == 0) {
        const int fd = ::open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (fd < 0 || ::chdir(dir.c_str()) != 0) ::_exit(127);
        ::dup2(fd, 1);
        ::dup2(fd, 2);
        ::execlp("ngspice", "ngspice", "-b", deck.c_str(), static_cast<char*>(nullptr));
        ::_exit(127);
    }

    int status = 0;
    int waited = 0;
    for (;;) {
        const pid_t w = ::waitpid(pid, &status, WNOHANG);
        if (w == pid) break;
        if (w < 0) throw InputError("lost the ngspice process");
        ::sleep(1);
        if (++waited % every_s) continue;
        const double t = last_reference_time(tail_of(log, 4096));
        char line[160];
        if (t >= 0)
            std::snprintf(line, sizeof line, "%s: simulated %.1f of %.1f ns (%.0f %%) after %d s\n",
                          label.c_str(), t * 1e9, t_stop * 1e9, 100 * t / t_stop, waited);
        else
            std::snprintf(line, sizeof line, "%s: ngspice is setting up, %d s\n", label.c_str(), waited);
        std::cerr << line << std::flush;
    }
    if (WIFEXITED(status)) {
        if (WEXITSTATUS(status) == 127) throw InputError("ngspice could not be started in " + dir);
        return WEXITSTATUS(status);
    }
    return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

}  // namespace luavel
