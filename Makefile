# ------------------------------------------------------------------------------
# Makefile  build, test and sign-off of titanratesense
# ------------------------------------------------------------------------------

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds the sky130A kit)
endif
PDK      ?= sky130A
export PDK_ROOT PDK

SHELL    := /bin/bash
BUILD    := build
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
HD       := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
CONFIG   := signoff/titanratesense.toml

LEAVES   := tgate tgate_sample ota_fc bias_tree comparator electrode_driver
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists logic test signoff loop-tt front-tt offset-budget clean

all: netlists logic

# ------------------------------------------------------------------------------
# schematics
# ------------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem needs a settings folder under HOME, which CI starts empty
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/xschem $<
	@test -s $@

# ------------------------------------------------------------------------------
# sequencer
# ------------------------------------------------------------------------------
logic: $(BUILD)/synth/phase_seq.v $(BUILD)/phase_seq.vvp

$(BUILD)/synth/phase_seq.v: rtl/phase_seq.sv scripts/synth_phase_seq.tcl
	@mkdir -p $(BUILD)/synth
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth/yosys.log -c scripts/synth_phase_seq.tcl
	@test -s $@

# The kit models are read with a 1 ns time precision in place of 1 ps, which
# their unit delays never use, so that the co-simulation tolerates the
# analog solver stepping back by up to 1 ns.
NS_GRID  := sed 's@^`timescale .*@`timescale 1ns / 1ns@'

$(BUILD)/phase_seq.vvp: rtl/phase_seq_cosim.sv $(BUILD)/synth/phase_seq.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s phase_seq_cosim -o $@ \
	    <($(NS_GRID) $(HD)/verilog/primitives.v) \
	    <($(NS_GRID) $(HD)/verilog/sky130_fd_sc_hd.v) \
	    $(BUILD)/synth/phase_seq.v rtl/phase_seq_cosim.sv

# ------------------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------------------
test: $(BUILD)/synth/phase_seq.v $(NETLISTS)
	tclsh tests/run_tests.tcl

signoff: all
	signoff run $(CONFIG)

loop-tt: all
	signoff sim $(CONFIG) loop --corner tt

front-tt: all
	signoff sim $(CONFIG) front --corner tt

# ------------------------------------------------------------------------------
# offset budget
# ------------------------------------------------------------------------------
# front at ss_cold and ss_hot with one side of each matched pair moved by one
# sigma, on copies of the netlists under $(BUILD)/offset_budget. CASES picks
# some cases by name; the nominal case is always needed for the report.
BUDGET      := scripts/offset_budget.tcl
BUDGET_JOBS ?= 3

offset-budget: all
	tclsh $(BUDGET) prepare
	set -o pipefail; tclsh $(BUDGET) jobs $(CASES) | xargs -P $(BUDGET_JOBS) -L 1 tclsh $(BUDGET) run
	tclsh $(BUDGET) report

clean:
	rm -rf $(BUILD)
