# Luavel build. Every C++ source is found by its folder, so adding a file needs no edit here:
#   tools/lib/*.cpp    -> build/lib/libluavel.a   (measurements and writers, the tested product code)
#   tools/bin/*.cpp    -> build/bin/<name>        (one program a file: bench drivers and post scripts)
#   tools/tests/*.cpp  -> build/bin/luavel_tests  (doctest; ends on "N passed, N failed")
# No -march=native: builds must run on any x86-64 host.

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -g -Wall -Wextra -Wpedantic
CPPFLAGS += -Itools/include
LDLIBS   += -lfftw3 -lm

B := build
LIB_SRC  := $(wildcard tools/lib/*.cpp)
BIN_SRC  := $(wildcard tools/bin/*.cpp)
TEST_SRC := $(wildcard tools/tests/*.cpp)
LIB_OBJ  := $(LIB_SRC:tools/lib/%.cpp=$(B)/obj/lib/%.o)
TEST_OBJ := $(TEST_SRC:tools/tests/%.cpp=$(B)/obj/tests/%.o)
BINS     := $(BIN_SRC:tools/bin/%.cpp=$(B)/bin/%)
HDRS     := $(wildcard tools/include/luavel/*.hpp)

.PHONY: all tools test rtl-test check clean
all: tools

tools: $(BINS) $(B)/bin/luavel_tests

$(B)/obj/lib/%.o: tools/lib/%.cpp $(HDRS)
	@mkdir -p $(@D)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c $< -o $@

$(B)/obj/tests/%.o: tools/tests/%.cpp $(HDRS)
	@mkdir -p $(@D)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c $< -o $@

$(B)/lib/libluavel.a: $(LIB_OBJ)
	@mkdir -p $(@D)
	rm -f $@
	ar rcs $@ $^

$(B)/bin/%: tools/bin/%.cpp $(B)/lib/libluavel.a $(HDRS)
	@mkdir -p $(@D)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) $< -o $@ -L$(B)/lib -lluavel $(LDLIBS)

$(B)/bin/luavel_tests: $(TEST_OBJ) $(B)/lib/libluavel.a
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(TEST_OBJ) -o $@ -L$(B)/lib -lluavel $(LDLIBS)

# The C++ measurement tests.
test: $(B)/bin/luavel_tests
	$(B)/bin/luavel_tests

check: test rtl-test

clean:
	rm -rf $(B)
