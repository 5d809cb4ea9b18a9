# FINCAT: build what the benches need, run the main job, run the tests.
#   make sweep    the whole circuit at typical: calibration and six conversions, its codes
#   make test     pytest on the measurement code, then signoff run on each configuration
#   make cosim    the controller and the bench logic compiled for ngspice's d_cosim
SHELL := /bin/bash
BUILD := build
CORNER ?= tt

RTL     := rtl/fincat_ctrl.sv
COSIM   := $(BUILD)/cosim/fincat_cosim.so
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all cosim sweep noise test pytest signoff lint clean

all: cosim

cosim: $(COSIM)

# ngspice's vlnggen runs Verilator and builds the library that d_cosim loads. It takes its
# output's name from a .v file and passes every argument to Verilator, so a generated
# top file includes the sources.
$(COSIM): $(RTL) benches/fincat_cosim.sv
	@rm -rf $(dir $@) && mkdir -p $(dir $@)
	printf '`include "%s"\n' $(abspath $^) > $(dir $@)fincat_cosim.v
	cd $(dir $@) && ngspice vlnggen fincat_cosim.v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(dir $@)vlnggen.log; echo "vlnggen made no $@"; exit 1; }

lint: $(RTL)
	verilator --lint-only -Wall $(RTL)

# The main job: one sweep at one corner, printing each code as the bench logic logged it.
sweep: cosim
	signoff sim signoff/fincat.toml sweep --corner $(CORNER) --samples 0 --out $(BUILD)/sweep-$(CORNER) -j 1
	@grep -h '^fincat_bench: code' $(BUILD)/sweep-$(CORNER)/spec/sweep/$(CORNER)/run.log

noise:
	signoff sim signoff/fincat.toml noise --corner $(CORNER) --samples 0 --out $(BUILD)/noise-$(CORNER) -j 1

pytest:
	python3 -m pytest -q tests

# Every configuration, whole; the verdict is the last line of each.
signoff: cosim
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: pytest signoff

clean:
	rm -rf $(BUILD)
