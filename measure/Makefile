# Measurement programs and their tests

MAKEFLAGS += --no-print-directory

CXX ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
BUILD := ../build/measure
BINDIR := $(BUILD)/bin
OBJDIR := $(BUILD)/obj
TESTDIR := $(BUILD)/tests
CASEDIR := ../tests/cases/measure

PROGRAMS := injected_error held_cycles period_spread power band_overlap sel_margin division window_edge tuning_fit \
    settling correction division_sweep step_response injection_shift replica_offset reference_capture
LIBRARY := waveform edges program
TESTS := edges $(PROGRAMS)

LIBRARY_OBJECTS := $(LIBRARY:%=$(OBJDIR)/%.o)
PROGRAM_BINS := $(PROGRAMS:%=$(BINDIR)/%)
TEST_BINS := $(TESTS:%=$(TESTDIR)/test_%)

.PHONY: all test clean
.SECONDARY:

all: $(PROGRAM_BINS)

# Build
$(OBJDIR)/%.o: %.cpp $(wildcard *.hpp)
	@mkdir -p $(OBJDIR)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(OBJDIR)/test_%.o: tests/test_%.cpp tests/test_support.hpp $(wildcard *.hpp)
	@mkdir -p $(OBJDIR)
	$(CXX) $(CXXFLAGS) -I. -c $< -o $@

$(OBJDIR)/test_support.o: tests/test_support.cpp tests/test_support.hpp
	@mkdir -p $(OBJDIR)
	$(CXX) $(CXXFLAGS) -I. -c $< -o $@

$(BINDIR)/%: $(OBJDIR)/%.o $(LIBRARY_OBJECTS)
	@mkdir -p $(BINDIR)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(TESTDIR)/test_%: $(OBJDIR)/test_%.o $(OBJDIR)/test_support.o $(LIBRARY_OBJECTS)
	@mkdir -p $(TESTDIR)
	$(CXX) $(CXXFLAGS) $^ -o $@

# Run every test, then total the cases
test: $(PROGRAM_BINS) $(TEST_BINS)
	@sh tests/run_tests.sh $(BINDIR) $(CASEDIR) $(BUILD)/work $(TEST_BINS)

clean:
	rm -rf $(BUILD)
