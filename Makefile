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
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON_EXE ?= python3

LEAVES   := tgate tgate_sample ota_fc bias_tree comparator electrode_driver
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists logic layout layout-png test signoff loop-tt front-tt clean

all: netlists logic layout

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
# layout
# ------------------------------------------------------------------------------
layout: $(BUILD)/layout/ota_fc.gds

# Magic writes NAME.mag and NAME.gds into LAYOUT_DIR and its log beside them.
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	LAYOUT_DIR=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	    > $(BUILD)/layout/$*.log 2>&1 </dev/null
	@test -s $@ && test -s $(BUILD)/layout/$*.mag

# The committed picture is remade by hand after a layout change.
layout-png: $(BUILD)/layout/ota_fc.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/ota_fc_layout.png 420

# ------------------------------------------------------------------------------
# sequencer
# ------------------------------------------------------------------------------
logic: $(BUILD)/synth/phase_seq.v $(BUILD)/cosim/phase_seq.so

$(BUILD)/synth/phase_seq.v: rtl/phase_seq.sv scripts/synth_phase_seq.tcl
	@mkdir -p $(BUILD)/synth
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth/yosys.log -c scripts/synth_phase_seq.tcl
	@test -s $@

$(BUILD)/cosim/phase_seq_flat.v: $(BUILD)/synth/phase_seq.v scripts/cosim_phase_seq.tcl
	@mkdir -p $(BUILD)/cosim
	TMPDIR=/tmp yosys -q -l $(BUILD)/cosim/yosys.log -c scripts/cosim_phase_seq.tcl
	@test -s $@

# The shared library that d_cosim loads. vlnggen names it after the first
# Verilog file and leaves its work in the current folder.
$(BUILD)/cosim/phase_seq.so: $(BUILD)/cosim/phase_seq_flat.v rtl/phase_seq_cosim.sv
	rm -rf $(BUILD)/cosim/phase_seq.so $(BUILD)/cosim/phase_seq_flat_obj_dir
	cd $(BUILD)/cosim && ngspice vlnggen -- -Wno-fatal -Wno-lint -Wno-style \
	    --top-module phase_seq_cosim phase_seq_flat.v ../../rtl/phase_seq_cosim.sv \
	    > vlnggen.log 2>&1
	mv $(BUILD)/cosim/phase_seq_flat.so $@

# ------------------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------------------
test: $(BUILD)/synth/phase_seq.v $(BUILD)/cosim/phase_seq_flat.v
	tclsh tests/run_tests.tcl

signoff: all
	signoff run $(CONFIG)

loop-tt: all
	signoff sim $(CONFIG) loop --corner tt

front-tt: all
	signoff sim $(CONFIG) front --corner tt

clean:
	rm -rf $(BUILD)
