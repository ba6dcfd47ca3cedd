# gyre-duo build and test

CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -pedantic
BUILD := build

MEAS_SRC := $(wildcard meas/*.cpp)
MEAS_OBJ := $(patsubst meas/%.cpp,$(BUILD)/obj/meas/%.o,$(MEAS_SRC))
TOOLS := $(patsubst meas/tools/%.cpp,$(BUILD)/bin/%,$(wildcard meas/tools/*.cpp))
TEST_SRC := $(wildcard tests/*.cpp)
TEST_BIN := $(BUILD)/bin/meas_tests

.PHONY: all tools test lane channel plots clean

all: tools

tools: $(TOOLS)

$(BUILD)/obj/meas/%.o: meas/%.cpp $(wildcard meas/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas -c $< -o $@

$(BUILD)/bin/%: meas/tools/%.cpp $(MEAS_OBJ) $(wildcard meas/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas $< $(MEAS_OBJ) -o $@

$(TEST_BIN): $(TEST_SRC) $(MEAS_OBJ) $(wildcard meas/*.hpp tests/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas -Itests $(TEST_SRC) $(MEAS_OBJ) -o $@

test: $(TEST_BIN) tools
	$(TEST_BIN)

# Channel model against its targets: SDD21 at 8 GHz, FEXT peak, pulse against the IFFT of S21
channel: tools
	@mkdir -p $(BUILD)/channel
	cd $(BUILD)/channel && ngspice -b $(CURDIR)/benches/channel.sp > channel.log 2>&1
	cd $(BUILD)/channel && $(CURDIR)/$(BUILD)/bin/pulse_check --ac channel_ac.txt --pulse channel_pulse.txt > pulse.out
	@cat $(BUILD)/channel/pulse.out
	@grep -E '^(sdd21_8g_db|fext_peak_pct) = ' $(BUILD)/channel/channel.log
	@awk '$$1 == "sdd21_8g_db" { n++; if ($$3 < -14.5 || $$3 > -13.5) bad = 1 } \
	      $$1 == "fext_peak_pct" { n++; if ($$3 < 4.75 || $$3 > 5.25) bad = 1 } \
	      END { if (n != 2 || bad) { print "channel: SDD21 or FEXT off target"; exit 1 } }' $(BUILD)/channel/channel.log
	@awk '$$1 == "pulse_rms_error_pct" { n++; if ($$3 > 1) bad = 1 } \
	      END { if (n != 1 || bad) { print "channel: pulse differs from the IFFT of S21"; exit 1 } }' $(BUILD)/channel/pulse.out
	@echo "channel: on target"

lane: tools
	signoff sim signoff/lane.toml lane --corner tt

# Fold the lane's slicer input over two UI, past the settling bits, and plot it with the channel loss
LANE_RUN ?= $(BUILD)/signoff/lane.sim.lane/spec/lane/tt
plots: channel
	@mkdir -p $(BUILD)/plots
	awk 'NR == 1 { for (i = 1; i <= NF; i++) column[$$i] = i; next } \
	     $$1 > 3.5e-9 { printf "%.3f %.3f\n", ($$1 * 1e12) % 125, ($$column["v(xl.outp)"] - $$column["v(xl.outn)"]) * 1e3 }' \
	     $(LANE_RUN)/main.dat > $(BUILD)/plots/lane_eye.dat
	gnuplot doc/plots/lane_eye.gp
	gnuplot -e "data='$(BUILD)/channel/channel_ac.txt'" doc/plots/channel_loss.gp

clean:
	rm -rf $(BUILD)
