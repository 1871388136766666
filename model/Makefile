# Loop model, its programs and their tests

MAKEFLAGS += --no-print-directory

CXX ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
VERILATOR ?= verilator
BUILD := ../build/model
BINDIR := $(BUILD)/bin
OBJDIR := $(BUILD)/obj
TESTDIR := $(BUILD)/tests
VERILATED := $(BUILD)/verilated
CASEDIR := ../tests/cases/model
MEASURE := ../measure
RTL := $(wildcard ../rtl/*.sv)

# The measurement programs' option parsing, tables and test support are shared
SHARED := program waveform
LIBRARY := parameters reference logic loop runs
PROGRAMS := model spur agreement $(if $(wildcard jitter.cpp),jitter)
TESTS := $(PROGRAMS)

SHARED_OBJECTS := $(SHARED:%=$(OBJDIR)/measure_%.o)
LIBRARY_OBJECTS := $(LIBRARY:%=$(OBJDIR)/%.o) $(SHARED_OBJECTS)
PROGRAM_BINS := $(PROGRAMS:%=$(BINDIR)/%)
TEST_BINS := $(TESTS:%=$(TESTDIR)/test_%)
INCLUDES := -I. -I$(MEASURE)

VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
VERILATED_LIBRARIES := $(VERILATED)/Vseiquad_ctrl__ALL.a $(VERILATED)/libverilated.a
VERILATED_INCLUDES := -isystem $(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd

.PHONY: all test clean
.SECONDARY:

all: $(PROGRAM_BINS) $(TEST_BINS)

# Verilate the control logic
$(VERILATED)/Vseiquad_ctrl__ALL.a: $(RTL)
	@test -n "$(RTL)" || { echo "error: no logic sources in ../rtl" >&2; exit 1; }
	@test -n "$(VERILATOR_ROOT)" || { echo "error: $(VERILATOR) not found" >&2; exit 1; }
	@mkdir -p $(VERILATED)
	$(VERILATOR) --cc --build -j 2 --top-module seiquad_ctrl --Mdir $(VERILATED) -CFLAGS -O2 $(RTL)

$(VERILATED)/libverilated.a: $(VERILATED)/Vseiquad_ctrl__ALL.a

# Build
$(OBJDIR)/%.o: %.cpp $(wildcard *.hpp) $(MEASURE)/program.hpp
	@mkdir -p $(OBJDIR)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -c $< -o $@

$(OBJDIR)/measure_%.o: $(MEASURE)/%.cpp $(wildcard $(MEASURE)/*.hpp)
	@mkdir -p $(OBJDIR)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(OBJDIR)/verilated_logic.o: verilated_logic.cpp logic.hpp $(VERILATED)/Vseiquad_ctrl__ALL.a
	@mkdir -p $(OBJDIR)
	$(CXX) $(CXXFLAGS) $(INCLUDES) $(VERILATED_INCLUDES) -c $< -o $@

$(OBJDIR)/test_%.o: tests/test_%.cpp $(MEASURE)/tests/test_support.hpp $(wildcard tests/*.hpp)
	@mkdir -p $(OBJDIR)
	$(CXX) $(CXXFLAGS) -I$(MEASURE)/tests -Itests -c $< -o $@

$(OBJDIR)/test_support.o: $(MEASURE)/tests/test_support.cpp $(MEASURE)/tests/test_support.hpp
	@mkdir -p $(OBJDIR)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(OBJDIR)/model_cases.o: tests/model_cases.cpp tests/model_cases.hpp
	@mkdir -p $(OBJDIR)
	$(CXX) $(CXXFLAGS) -I$(MEASURE)/tests -Itests -c $< -o $@

# Only the model program carries the Verilated logic
$(BINDIR)/model: $(OBJDIR)/model.o $(LIBRARY_OBJECTS) $(OBJDIR)/verilated_logic.o $(VERILATED_LIBRARIES)
	@mkdir -p $(BINDIR)
	$(CXX) $(CXXFLAGS) $^ -pthread -o $@

$(BINDIR)/%: $(OBJDIR)/%.o $(OBJDIR)/parameters.o $(SHARED_OBJECTS)
	@mkdir -p $(BINDIR)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(TESTDIR)/test_%: $(OBJDIR)/test_%.o $(OBJDIR)/test_support.o $(OBJDIR)/model_cases.o
	@mkdir -p $(TESTDIR)
	$(CXX) $(CXXFLAGS) $^ -o $@

# Run every test, then total the cases
test: $(PROGRAM_BINS) $(TEST_BINS)
	@sh $(MEASURE)/tests/run_tests.sh $(BINDIR) $(CASEDIR) $(BUILD)/work $(TEST_BINS)

clean:
	rm -rf $(BUILD)
