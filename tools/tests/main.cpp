// Test runner for the C++ tools: doctest's console output, then one closing line
// "N passed, N failed" counted over test cases, as the project's CI reads it.
#define DOCTEST_CONFIG_IMPLEMENT
#include <doctest/doctest.h>

#include <cstdio>

namespace {
struct Totals {
    int cases = 0;
    int failed = 0;
    int skipped = 0;
};
Totals g_totals;

struct CountingListener : doctest::IReporter {
    explicit CountingListener(const doctest::ContextOptions&) {}
    void report_query(const doctest::QueryData&) override {}
    void test_run_start() override {}
    void test_run_end(const doctest::TestRunStats& s) override {
        g_totals.cases = static_cast<int>(s.numTestCasesPassingFilters);
        g_totals.failed = static_cast<int>(s.numTestCasesFailed);
    }
    void test_case_start(const doctest::TestCaseData&) override {}
    void test_case_reenter(const doctest::TestCaseData&) override {}
    void test_case_end(const doctest::CurrentTestCaseStats&) override {}
    void test_case_exception(const doctest::TestCaseException&) override {}
    void subcase_start(const doctest::SubcaseSignature&) override {}
    void subcase_end() override {}
    void log_assert(const doctest::AssertData&) override {}
    void log_message(const doctest::MessageData&) override {}
    void test_case_skipped(const doctest::TestCaseData&) override { ++g_totals.skipped; }
};
REGISTER_LISTENER("luavel_totals", 1, CountingListener);
}  // namespace

int main(int argc, char** argv) {
    doctest::Context ctx;
    ctx.applyCommandLine(argc, argv);
    const int rc = ctx.run();
    if (ctx.shouldExit()) return rc;
    const int passed = g_totals.cases - g_totals.failed;
    std::printf("%d passed, %d failed\n", passed, g_totals.failed);
    return rc;
}
