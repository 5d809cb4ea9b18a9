SHELL := /bin/bash
BUILD := build
CORNER ?= tt

RTL     := rtl/fincat_ctrl.sv rtl/fincat_clock_gate.sv
COSIM   := $(BUILD)/cosim/fincat_cosim.so $(BUILD)/cosim-clock/fincat_clock.so \
           $(BUILD)/cosim-point/fincat_point.so $(BUILD)/cosim-vr/fincat_vr.so \
           $(BUILD)/cosim-ver/fincat_ver.so
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CROSS_CONFIG  := crossings/fincat_crossings.toml
CROSS_CORNERS := x_ff_hot_low x_ss_cold_bcs x_ss_hot_bcs x_ff_hot_wcs x_ff_hot_low_wcs
CROSS_BENCHES := mirror switches comparator sweep
JOBS ?= 4

CELLS   := fincat_bias fincat_mirror fincat_switches fincat_comparator
GDS     := $(CELLS:%=$(BUILD)/layout/%.gds)
CORE_GDS := $(BUILD)/layout/fincat_core.gds
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all cosim layout sweep sweep-vernier-corners noise vr-load crossings test pytest signoff lint clean

all: cosim layout

cosim: $(COSIM)

# ngspice's vlnggen runs Verilator and builds the library that d_cosim loads. It takes its
# output's name from a .v file and passes every argument to Verilator, so a generated
# top file includes the sources.
LOGIC   := $(RTL) benches/fincat_bench_logic.sv
$(BUILD)/cosim/fincat_cosim.so: $(LOGIC) benches/fincat_cosim.sv
$(BUILD)/cosim-clock/fincat_clock.so: $(RTL) benches/fincat_clock.sv
$(BUILD)/cosim-point/fincat_point.so: $(LOGIC) benches/fincat_cosim.sv benches/fincat_point.sv
$(BUILD)/cosim-vr/fincat_vr.so: $(LOGIC) benches/fincat_cosim.sv benches/fincat_vr.sv
$(BUILD)/cosim-ver/fincat_ver.so: $(LOGIC) benches/fincat_ver.sv
$(COSIM):
	@rm -rf $(dir $@) && mkdir -p $(dir $@)
	printf '`include "%s"\n' $(abspath $^) > $(basename $@).v
	cd $(dir $@) && ngspice vlnggen $(notdir $(basename $@)).v > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(dir $@)vlnggen.log; echo "vlnggen made no $@"; exit 1; }

layout: $(GDS) $(CORE_GDS)

# One Magic run a cell, from layout/CELL.tcl; a cell it did not write fails the target. The
# core reads the four blocks' GDS, so it is drawn after them.
define magic_cell
	@mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(basename $@).log 2>&1 < /dev/null || { cat $(basename $@).log; exit 1; }
	@test -s $@ || { tail -20 $(basename $@).log; echo "layout: no $@"; exit 1; }
endef

$(GDS): $(BUILD)/layout/%.gds: layout/%.tcl layout/common.tcl
	$(magic_cell)

$(CORE_GDS): layout/fincat_core.tcl layout/common.tcl $(GDS)
	$(magic_cell)

lint: $(RTL)
	verilator --lint-only -Wall $(RTL)

# The main job: one sweep at one corner, printing each code as the bench logic logged it.
sweep: cosim layout
	signoff sim signoff/fincat.toml sweep --corner $(CORNER) --samples 0 --out $(BUILD)/sweep-$(CORNER) -j 1
	@grep -h '^fincat_bench: code' $(BUILD)/sweep-$(CORNER)/spec/sweep/$(CORNER)/run.log

# The vernier sweep at the corners and in the samples that CI leaves out, one run a corner
# and sample, JOBS at a time; each run's figures go to build/vernier/CORNER.txt.
VERNIER_CORNERS := slow_hot fast_hot
sweep-vernier-corners: cosim layout
	@rm -rf $(BUILD)/vernier && mkdir -p $(BUILD)/vernier
	@{ for corner in $(VERNIER_CORNERS); do echo "$$corner 0"; done; \
	   for corner in tt slow_cold $(VERNIER_CORNERS); do echo "$$corner 10"; done; } | \
	xargs -P $(JOBS) -n 2 sh -c 'signoff sim signoff/fincat.toml sweep_vernier --corner $$0 --samples $$1 \
	    --out $(BUILD)/vernier/$$0-$$1 -j 1 > $(BUILD)/vernier/$$0-$$1.txt 2>&1 || \
	    { echo "sweep-vernier-corners: $$0 with $$1 samples failed"; touch $(BUILD)/vernier/$$0-$$1.failed; }'
	@grep -h '^row' $(BUILD)/vernier/*.txt
	@! ls $(BUILD)/vernier/*.failed 2>/dev/null

noise: layout
	signoff sim signoff/fincat.toml noise --corner $(CORNER) --samples 0 --out $(BUILD)/noise-$(CORNER) -j 1

# VR behind 10 kOhm, 100 kOhm and 1 MOhm with 10 pF at the pin, beside an ideal VR, at one corner
vr-load: $(BUILD)/cosim-vr/fincat_vr.so
	python3 tools/vr_figures.py run --corner $(CORNER) --rvr 1,10k,100k,1meg --out $(BUILD)/vr-$(CORNER) -j 3

# The corners' crossings, outside CI: each block bench and the sweep once at each crossing.
# Each run's figures go to build/crossings/BENCH-CORNER.txt; a failed run leaves its log and
# fails the target at the end.
crossings: cosim layout
	@rm -rf $(BUILD)/crossings && mkdir -p $(BUILD)/crossings
	@for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES); do echo "$$bench $$corner"; done; done | \
	xargs -P $(JOBS) -n 2 sh -c 'signoff sim $(CROSS_CONFIG) $$0 --corner $$1 --samples 0 \
	    --out $(BUILD)/crossings/$$0-$$1 -j 1 > $(BUILD)/crossings/$$0-$$1.txt 2>&1 || \
	    { echo "crossings: $$0 at $$1 failed"; touch $(BUILD)/crossings/$$0-$$1.failed; }'
	@grep -h -e '^[a-z]* x_' -e '^row' $(BUILD)/crossings/*.txt
	@! ls $(BUILD)/crossings/*.failed 2>/dev/null
	@! grep -l -e 'missed' -e 'Error' $(BUILD)/crossings/*.txt

pytest:
	python3 -m pytest -q tests

# Every configuration, whole and side by side (the whole circuit's clock deck sets the time);
# each log is printed in turn, its verdict on its last line, and any run that fails fails this.
signoff: cosim layout
	@mkdir -p $(BUILD)/logs; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(BUILD)/logs/$$(basename $$config .toml).log; echo; done; \
	exit $$status

test: pytest signoff

clean:
	rm -rf $(BUILD)
