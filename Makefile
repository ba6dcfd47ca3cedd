# gyre-duo build and test

CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -pedantic
BUILD := build

MEAS_SRC := $(wildcard meas/*.cpp)
MEAS_OBJ := $(patsubst meas/%.cpp,$(BUILD)/obj/meas/%.o,$(MEAS_SRC))
TOOLS := $(patsubst meas/tools/%.cpp,$(BUILD)/bin/%,$(wildcard meas/tools/*.cpp))
TEST_SRC := $(wildcard tests/*.cpp)
TEST_BIN := $(BUILD)/bin/meas_tests

# Link model, with rx_top through Verilator when the rtl is present
MODEL_SRC := $(filter-out model/verilated_logic.cpp model/no_logic.cpp,$(wildcard model/*.cpp))
MODEL_OBJ := $(patsubst model/%.cpp,$(BUILD)/obj/model/%.o,$(MODEL_SRC))
MODEL_HDR := $(wildcard meas/*.hpp model/*.hpp)
MODEL_TOOLS := $(patsubst model/tools/%.cpp,$(BUILD)/bin/%,$(wildcard model/tools/*.cpp))
RTL := $(wildcard rtl/*.sv)
VERILATOR ?= verilator
VERILATED := $(BUILD)/verilated
ifneq ($(wildcard rtl/rx_top.sv),)
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
LOGIC_OBJ := $(BUILD)/obj/model/verilated_logic.o
LOGIC_LIBS := $(VERILATED)/Vrx_top__ALL.a $(VERILATED)/libverilated.a -pthread
else
LOGIC_OBJ := $(BUILD)/obj/model/no_logic.o
LOGIC_LIBS :=
endif
comma := ,
SPEED_PARAMS ?= tests/cases/synthetic.params

.PHONY: all tools test lane channel plots training-plot clean model-speed wire2 ci-table long

all: tools $(MODEL_TOOLS)

tools: $(TOOLS)

$(BUILD)/obj/meas/%.o: meas/%.cpp $(wildcard meas/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas -c $< -o $@

$(BUILD)/bin/%: meas/tools/%.cpp $(MEAS_OBJ) $(wildcard meas/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas $< $(MEAS_OBJ) -o $@

$(BUILD)/obj/model/%.o: model/%.cpp $(MODEL_HDR)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas -Imodel -c $< -o $@

# Verilator runs its own make; -j 1 keeps it to one core
$(VERILATED)/Vrx_top__ALL.a: $(RTL) rtl/files.f
	@mkdir -p $(VERILATED)
	$(VERILATOR) --cc --build -j 1 -O3 --x-assign fast --x-initial fast -Wno-fatal \
	    --top-module rx_top -Mdir $(VERILATED) -CFLAGS "-O2" -f rtl/files.f > $(VERILATED)/verilator.log 2>&1 \
	    || { tail -40 $(VERILATED)/verilator.log; exit 1; }

$(BUILD)/obj/model/verilated_logic.o: model/verilated_logic.cpp $(MODEL_HDR) $(VERILATED)/Vrx_top__ALL.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Wno-unused-parameter -Imeas -Imodel -isystem $(VERILATED) -isystem $(VERILATOR_ROOT)/include \
	    -isystem $(VERILATOR_ROOT)/include/vltstd -c $< -o $@

$(BUILD)/bin/%: model/tools/%.cpp $(MODEL_OBJ) $(LOGIC_OBJ) $(MEAS_OBJ) $(MODEL_HDR)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas -Imodel $< $(MODEL_OBJ) $(LOGIC_OBJ) $(MEAS_OBJ) $(LOGIC_LIBS) -o $@

$(TEST_BIN): $(TEST_SRC) $(MEAS_OBJ) $(MODEL_OBJ) $(BUILD)/obj/model/no_logic.o $(MODEL_HDR) $(wildcard tests/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas -Imodel -Itests $(TEST_SRC) $(MEAS_OBJ) $(MODEL_OBJ) $(BUILD)/obj/model/no_logic.o -o $@

test: $(TEST_BIN) tools $(MODEL_TOOLS)
	$(TEST_BIN)

# Bits a second with the logic in the loop, on one core
model-speed: $(BUILD)/bin/model_speed
	$(BUILD)/bin/model_speed --params $(SPEED_PARAMS)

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

# Training trace at tt on the model, plotted
training-plot: $(BUILD)/bin/model_trace
	@mkdir -p $(BUILD)/plots
	$(BUILD)/bin/model_trace --params tests/cases/model_tt.params --cycles 40000 --every 50 > $(BUILD)/plots/training.dat
	gnuplot doc/plots/training.gp

# Eye-scan maps from the model's long runs at tt and ss, plotted
.PHONY: eye-scan-plot
eye-scan-plot: $(BUILD)/bin/model
	@mkdir -p $(BUILD)/plots
	for corner in tt ss; do \
	    $(BUILD)/bin/model --params tests/cases/model_$$corner.params --no-lane --scan-maps $(BUILD)/plots/eye_scan_$$corner \
	        > $(BUILD)/plots/eye_scan_$$corner.out || exit 1; \
	    grep -E '^(eyescan|ppm_(plus|minus)_scan_width)' $(BUILD)/plots/eye_scan_$$corner.out; \
	done
	gnuplot doc/plots/eye_scan.gp

lane: all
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

# Every bench at every corner with doubled wire loads, beside the same benches at wire = 1, from both the
# sign-off's and the long regression's configurations.
# WIRE1_VALUES names the values.csv of earlier whole runs at wire = 1, so that only wire = 2 is run.
# signoff sim exits non-zero when a row misses, so its status is ignored here: the table shows every missed or unmeasured row.
WIRE_BENCHES ?= rl ctle thr model lane
WIRE_LONG_BENCHES ?= pi decision offset
WIRE_CORNERS ?= tt,ss,ss_cold,ff
WIRE_JOBS ?= $(shell nproc)
WIRE1_VALUES ?=
WIRE_AT = $(if $(WIRE1_VALUES),2,1$(comma)2)
wire2: all
	@mkdir -p $(BUILD)/plots
	-signoff sim signoff/lane.toml $(WIRE_BENCHES) --corner $(WIRE_CORNERS) --at wire=$(WIRE_AT) -j $(WIRE_JOBS) --out $(BUILD)/wire2
	-signoff sim benches/long.toml $(WIRE_LONG_BENCHES) --corner $(WIRE_CORNERS) --at wire=$(WIRE_AT) -j $(WIRE_JOBS) --out $(BUILD)/wire2_long
	$(BUILD)/bin/wire_table --limits signoff/lane.limits.toml,signoff/lane.toml,benches/long.toml \
	    --values $(BUILD)/wire2/spec/values.csv,$(BUILD)/wire2_long/spec/values.csv$(if $(WIRE1_VALUES),$(comma)$(WIRE1_VALUES)) \
	    --command "make wire2 WIRE_BENCHES='$(WIRE_BENCHES)' WIRE_LONG_BENCHES='$(WIRE_LONG_BENCHES)' WIRE_CORNERS=$(WIRE_CORNERS)$(if $(WIRE1_VALUES), WIRE1_VALUES=$(WIRE1_VALUES))" \
	    --plot $(BUILD)/plots/wire_margin.dat > $(BUILD)/wire2/wire_load.table
	{ echo "# Wire loads doubled"; echo; \
	  echo "Written by \`make wire2\` with meas/tools/wire_table.cpp. Every figure is from the schematic with estimated wire loads, except the model rows, which come from the model on block figures measured at the same corner and wire load. A margin is the distance to the nearer bound in the row's unit, positive when the row is met."; \
	  $(if $(WIRE1_VALUES),echo; echo "The wire = 1 figures come from $(WIRE1_VALUES) (the values of earlier whole runs at the same commit).";) \
	  echo; cat $(BUILD)/wire2/wire_load.table; } > runs/wire_load.md
	gnuplot doc/plots/wire_margin.gp

clean:
	rm -rf $(BUILD)

# Logic: lint, Verilator tests and a generic synthesis for the cell count
RTL_FILES := $(shell cat rtl/files.f)
LOGIC_BUILD := $(BUILD)/logic
LOGIC_VERILATOR := verilator --cc --exe --build -j 1 -Wall -CFLAGS "-O1 -std=c++17 -I$(CURDIR)/meas -I$(CURDIR)/tb"
LOGIC_TESTS := $(LOGIC_BUILD)/prbs_pair/test_prbs $(LOGIC_BUILD)/rx_top/test_sequencer $(LOGIC_BUILD)/mm_cdr/test_clock_loop

.PHONY: logic-lint logic-test logic-synth

logic-lint:
	verilator --lint-only -Wall -f rtl/files.f --top-module rx_top

# The PRBS pair uses only part of rx_pkg, so its unused parameters are expected
$(LOGIC_BUILD)/prbs_pair/test_prbs: $(RTL_FILES) tb/prbs_pair.sv tb/test_prbs.cpp tb/check.hpp meas/prbs.hpp
	@mkdir -p $(dir $@)
	$(LOGIC_VERILATOR) -Wno-UNUSEDPARAM -Mdir $(LOGIC_BUILD)/prbs_pair -o test_prbs \
	    rtl/rx_pkg.sv rtl/prbs7_gen.sv rtl/prbs7_chk.sv tb/prbs_pair.sv tb/test_prbs.cpp --top-module prbs_pair

$(LOGIC_BUILD)/rx_top/test_sequencer: $(RTL_FILES) tb/test_sequencer.cpp tb/rx_harness.hpp tb/check.hpp meas/prbs.hpp
	@mkdir -p $(dir $@)
	$(LOGIC_VERILATOR) -Mdir $(LOGIC_BUILD)/rx_top -o test_sequencer \
	    -f rtl/files.f tb/test_sequencer.cpp --top-module rx_top

$(LOGIC_BUILD)/mm_cdr/test_clock_loop: rtl/rx_pkg.sv rtl/mm_cdr.sv tb/test_clock_loop.cpp tb/check.hpp
	@mkdir -p $(dir $@)
	$(LOGIC_VERILATOR) -Wno-UNUSEDPARAM -Wno-UNUSEDSIGNAL -Mdir $(LOGIC_BUILD)/mm_cdr -o test_clock_loop \
	    rtl/rx_pkg.sv rtl/mm_cdr.sv tb/test_clock_loop.cpp --top-module mm_cdr

logic-test: $(LOGIC_TESTS)
	@status=0; for test in $(LOGIC_TESTS); do echo "== $$test"; $$test || status=1; done; exit $$status

logic-synth:
	@mkdir -p $(LOGIC_BUILD)
	yosys -p "read_slang $(RTL_FILES) --top rx_top; synth -top rx_top; stat" > $(LOGIC_BUILD)/synth.log 2>&1
	@awk '/Printing statistics/ { found = 1 } found && / cells$$/ { cells = $$1 } END { if (!cells) exit 1; print "rx_top: " cells " generic cells" }' $(LOGIC_BUILD)/synth.log

# Cell estimate on the asap7 RVT TT libraries of the ORFS platform, not the flow. The eye scan's
# row takes a latch-gated clock, so dfflegalize must keep the latch.
ASAP7_LIB ?= /opt/orfs/flow/platforms/asap7/lib/NLDM
.PHONY: logic-asap7
logic-asap7:
	@mkdir -p $(LOGIC_BUILD)/asap7
	for kind in SIMPLE AO OA INVBUF; do \
	    zcat $(ASAP7_LIB)/asap7sc7p5t_$${kind}_RVT_TT_nldm_*.lib.gz > $(LOGIC_BUILD)/asap7/$$kind.lib || exit 1; \
	done
	cp $(ASAP7_LIB)/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib $(LOGIC_BUILD)/asap7/SEQ.lib
	cd $(LOGIC_BUILD)/asap7 && yosys -p "read_slang $(addprefix $(CURDIR)/,$(RTL_FILES)) --top rx_top; synth -top rx_top; \
	    dfflegalize -cell \$$_DFF_P_ 01 -cell \$$_DFF_PN0_ 01 -cell \$$_DFF_PN1_ 01 -cell \$$_DLATCH_N_ x -cell \$$_DLATCH_P_ x; \
	    dfflibmap -liberty SEQ.lib; abc -liberty SIMPLE.lib -liberty AO.lib -liberty OA.lib -liberty INVBUF.lib -liberty SEQ.lib; \
	    opt_clean; stat" > synth.log 2>&1
	@awk '/Printing statistics/ { found = 1 } found && / cells$$/ { cells = $$1 } END { if (!cells) exit 1; print "rx_top: " cells " asap7 cells" }' $(LOGIC_BUILD)/asap7/synth.log

# Logic bench around the link model
all: $(BUILD)/bin/logic_bench

$(BUILD)/bin/logic_bench: tb/logic_bench.cpp $(MODEL_OBJ) $(LOGIC_OBJ) $(MEAS_OBJ) $(MODEL_HDR)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imeas -Imodel $< $(MODEL_OBJ) $(LOGIC_OBJ) $(MEAS_OBJ) $(LOGIC_LIBS) -o $@

# Table of a sign-off run's figures by row and corner, for the CI records in runs/
CI_VALUES ?= $(BUILD)/signoff/lane/values.csv
ci-table: $(BUILD)/bin/ci_table
	$(BUILD)/bin/ci_table --limits signoff/lane.limits.toml,signoff/lane.toml --values $(CI_VALUES)

# Long regression: the benches that CI cannot hold, the corner benches at every corner and the flow once,
# into runs/long.md. signoff sim exits non-zero when a row misses, so its status is ignored here: the table
# marks every miss, and a figure that no run printed stays blank. LONG_FLOW=no leaves the flow out when the
# logic and its flow scripts have not changed since its last run; the record then says so.
LONG_BENCHES ?= pi decision offset
LONG_JOBS ?= $(shell nproc)
LONG_FLOW ?= yes
long: all
	-signoff sim benches/long.toml $(LONG_BENCHES) --corner tt,ss,ss_cold,ff -j $(LONG_JOBS) --out $(BUILD)/long
	$(if $(filter yes,$(LONG_FLOW)),-signoff sim benches/long.toml flow --corner tt -j 1 --out $(BUILD)/long_flow)
	{ echo "# Long regression"; echo; \
	  echo "Written by \`make long LONG_FLOW=$(LONG_FLOW)\` (\`signoff sim benches/long.toml $(LONG_BENCHES) --corner tt,ss,ss_cold,ff\`$(if $(filter yes,$(LONG_FLOW)), and \`signoff sim benches/long.toml flow --corner tt\`)) with meas/tools/ci_table.cpp, at commit $$(git rev-parse --short HEAD). \"schematic\" is transistors with estimated wire loads, \"model\" the link model with the Verilated logic, \"routed logic\" the flow's routed database.$(if $(filter yes,$(LONG_FLOW)),, The flow was not run, so its rows are blank here.)"; \
	  echo; $(BUILD)/bin/ci_table --measured --limits signoff/lane.limits.toml,benches/long.toml \
	      --values $(BUILD)/long/spec/values.csv$(if $(filter yes,$(LONG_FLOW)),$(comma)$(BUILD)/long_flow/spec/values.csv); } > runs/long.md

# Stock OpenROAD flow for rx_top on asap7, and a picture of the routed logic
FLOW_WORK := $(BUILD)/flow
FLOW_ODB := $(FLOW_WORK)/results/asap7/rx_top/base/6_final.odb
FLOW_INPUTS := $(RTL_FILES) rtl/files.f flow/config.mk flow/synth.sdc flow/constraint.sdc flow/clk500_gate.tcl flow/run.sh

.PHONY: flow flow-plot flow-check

flow: $(FLOW_ODB)

$(FLOW_ODB): $(FLOW_INPUTS)
	bash flow/run.sh $(FLOW_WORK)

# Worst slack at both corners after synthesis and floorplan, in a few CPU-minutes
flow-check:
	bash flow/check.sh $(BUILD)/flow_check

flow-plot: $(FLOW_ODB)
	FLOW_ODB=$(FLOW_ODB) FLOW_PNG=doc/plots/flow.png QT_QPA_PLATFORM=offscreen \
	    openroad -no_init -no_splash -exit flow/plot.tcl

# Crossed corners: each block's shortest bench at the crossings of the specification's ranges that no
# locked corner covers, into the generated section of runs/crossed_corners.md. Each entry of
# CROSSED_CORNERS names a corner of benches/crossed.toml and the locked corner whose restricted rows it
# takes. signoff sim exits non-zero when a row misses, so its status is recorded, not obeyed.
CROSSED_BENCHES ?= rl ctle thr pi decision
CROSSED_CORNERS ?= ff_hot_lowv=ff ss_lowrc=ss ss_cold_lowrc=ss_cold ff_highrc=ff
CROSSED_JOBS ?= $(shell nproc)
empty :=
space := $(empty) $(empty)
CROSSED_NAMES = $(subst $(space),$(comma),$(strip $(foreach corner,$(CROSSED_CORNERS),$(firstword $(subst =, ,$(corner))))))
CROSSED_MAP = $(subst $(space),$(comma),$(strip $(CROSSED_CORNERS)))
CROSSED_OUT := $(BUILD)/crossed
.PHONY: crossed
crossed: all
	rm -rf $(CROSSED_OUT)
	@mkdir -p $(CROSSED_OUT)
	@for bench in $(CROSSED_BENCHES); do \
	    echo "crossed: $$bench at $(CROSSED_NAMES)"; \
	    status=0; \
	    /usr/bin/time -f "%U %S" -o $(CROSSED_OUT)/$$bench.time signoff sim benches/crossed.toml $$bench \
	        --corner $(CROSSED_NAMES) -j $(CROSSED_JOBS) --out $(CROSSED_OUT)/$$bench || status=$$?; \
	    echo "$$bench $$status $$(tail -1 $(CROSSED_OUT)/$$bench.time)" >> $(CROSSED_OUT)/cpu.txt; \
	done
	$(BUILD)/bin/ci_table --corners $(CROSSED_MAP) --benches $(subst $(space),$(comma),$(strip $(CROSSED_BENCHES))) \
	    --limits signoff/lane.limits.toml,signoff/lane.toml,benches/long.toml \
	    --values $$(ls $(CROSSED_OUT)/*/spec/values.csv | paste -sd, -) > $(CROSSED_OUT)/table.md
	{ echo "<!-- make crossed: begin -->"; echo; \
	  echo "Written by \`make crossed\` at commit $$(git rev-parse --short HEAD), with \`CROSSED_JOBS=$(CROSSED_JOBS)\`. Each bench ran as \`signoff sim benches/crossed.toml BENCH --corner $(CROSSED_NAMES) -j $(CROSSED_JOBS)\`, and meas/tools/ci_table.cpp printed the table. Every figure is from the schematic (transistors with estimated wire loads, wire = 1). A row that the locked limits hold at some corners only holds at the crossings that take those corners ($(CROSSED_MAP)), and elsewhere its figure is marked \"not held\". A row that a bench did not print where it holds reads \"missing\"."; \
	  echo; echo "| Bench | CPU (s) | signoff sim exit status |"; echo "|---|---|---|"; \
	  awk '{ printf "| %s | %.0f | %s |\n", $$1, $$3 + $$4, $$2 }' $(CROSSED_OUT)/cpu.txt; \
	  echo; cat $(CROSSED_OUT)/table.md; echo; echo "<!-- make crossed: end -->"; } > $(CROSSED_OUT)/section.md
	awk -v section=$(CROSSED_OUT)/section.md \
	    '/^<!-- make crossed: begin -->$$/ { while ((getline line < section) > 0) print line; skip = 1; found++; next } \
	     /^<!-- make crossed: end -->$$/ { skip = 0; ended++; next } \
	     !skip { print } \
	     END { if (found != 1 || ended != 1) { print "crossed: runs/crossed_corners.md needs one generated section" > "/dev/stderr"; exit 1 } }' \
	    runs/crossed_corners.md > $(CROSSED_OUT)/crossed_corners.md
	mv $(CROSSED_OUT)/crossed_corners.md runs/crossed_corners.md
	@echo "crossed: runs/crossed_corners.md written"
