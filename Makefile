# gyre-duo build and test

CXX ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -pedantic
BUILD := build

MEAS_SRC := $(wildcard meas/*.cpp)
MEAS_OBJ := $(patsubst meas/%.cpp,$(BUILD)/obj/meas/%.o,$(MEAS_SRC))
TOOLS := $(patsubst meas/tools/%.cpp,$(BUILD)/bin/%,$(wildcard meas/tools/*.cpp))
TEST_SRC := $(wildcard tests/*.cpp)
TEST_BIN := $(BUILD)/bin/meas_tests

.PHONY: all tools test lane clean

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

lane: tools
	signoff sim signoff/lane.toml lane --corner tt

clean:
	rm -rf $(BUILD)
