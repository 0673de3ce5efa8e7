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

.PHONY: all tools test rtl-test check clean setup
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

# The README's test command: the gearbox's RTL bench, then the C++ tests (whose runner prints the
# closing 'N passed, N failed' line last).
check:
	$(MAKE) rtl-test
	$(MAKE) test

# Everything the build, benches and tests need from Debian on a fresh machine of this kind (ngspice,
# Icarus, signoff and the SKY130 kit come with the machine; their absence is an error).
APT_PKGS := g++ make doctest-dev libfftw3-dev gnuplot-nox
.PHONY: setup
setup:
	@missing=""; for p in $(APT_PKGS); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then \
	  export DEBIAN_FRONTEND=noninteractive; apt-get update -qq && apt-get install -y -qq $$missing >/dev/null; \
	fi
	@for t in ngspice iverilog vvp signoff gnuplot; do command -v $$t >/dev/null || { echo "error: '$$t' is not installed; this project needs it" >&2; exit 1; }; done
	@test -d "$$PDK_ROOT/sky130A" || { echo "error: the SKY130 kit is not under PDK_ROOT ($$PDK_ROOT)" >&2; exit 1; }
	@echo "setup: all tools present"

clean:
	rm -rf $(B)

# The gearbox's self-checking Icarus bench (rtl/rx_gearbox.sv, tb/tb_rx_gearbox.sv): N passed, N failed.
rtl-test:
	@mkdir -p $(B)/rtl
	iverilog -g2012 -o $(B)/rtl/tb_rx_gearbox.vvp rtl/rx_gearbox.sv tb/tb_rx_gearbox.sv
	vvp -n $(B)/rtl/tb_rx_gearbox.vvp

# The transistor lane at tt through signoff, then doc/plots/eye_tt.png from that run's wrdata.
.PHONY: lane-tt
lane-tt: tools
	signoff sim signoff/luavel.toml lane --corner tt
	$(B)/bin/lane --plot $(B)/signoff/luavel.sim.lane/spec/lane/tt doc/plots/eye_tt.png

# Board channel: regenerate channel/channel.spice, check its pulse against the RLGC(f) S21, draw the loss plot.
.PHONY: channel
channel: $(B)/bin/chgen
	@mkdir -p $(B)/channel
	$(B)/bin/chgen write channel/channel.spice
	$(B)/bin/chgen check channel/channel.spice $(B)/channel
	gnuplot -e "datafile='$(B)/channel/loss.dat'; labels='$(B)/channel/loss_labels.gp'; outfile='doc/plots/channel_loss.png'" channel/loss.gp
