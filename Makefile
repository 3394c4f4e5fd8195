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

LEAVES   := tgate_sample ota_fc bias_tree comparator electrode_driver
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists logic layout layout-png flow test signoff loop-tt front-tt loop-mismatch offset-budget \
        crossed crossed-table model-runs model-records plot-model plots plot-loop plot-offset plot-ota datasheet-table clean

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
layout: $(BUILD)/layout/ota_fc.gds $(BUILD)/layout/chargeamp.gds

# Magic writes NAME.mag and NAME.gds into LAYOUT_DIR and its log beside them.
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	LAYOUT_DIR=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< \
	    > $(BUILD)/layout/$*.log 2>&1 </dev/null
	@test -s $@ && test -s $(BUILD)/layout/$*.mag

# The chargeamp script also writes the tgate_sample cell, whose
# sizes it holds, and places the OTA from its .mag.
$(BUILD)/layout/ota_fc.gds: layout/helpers.tcl
$(BUILD)/layout/chargeamp.gds: layout/helpers.tcl layout/transmission_gate.tcl $(BUILD)/layout/ota_fc.gds
$(BUILD)/layout/tgate_sample.gds: $(BUILD)/layout/chargeamp.gds

# The committed pictures are remade by hand after a layout change.
layout-png: $(BUILD)/layout/ota_fc.gds $(BUILD)/layout/chargeamp.gds
	$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/layout/ota_fc.gds doc/ota_fc_layout.png 420
	$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/layout/chargeamp.gds doc/chargeamp_layout.png 900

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

# The stock OpenROAD flow on sky130hd, timed at the slow and the fast corner.
# The script empties and fills $(BUILD)/flow and prints the three figures.
flow:
	tclsh scripts/flow_phase_seq.tcl

# ------------------------------------------------------------------------------
# tests and sign-off
# ------------------------------------------------------------------------------
test: $(BUILD)/synth/phase_seq.v $(BUILD)/cosim/phase_seq_flat.v $(NETLISTS)
	tclsh tests/run_tests.tcl

signoff: all
	signoff run $(CONFIG)

loop-tt: all
	signoff sim $(CONFIG) loop --corner tt --samples 0

front-tt: all
	signoff sim $(CONFIG) front --corner tt --samples 0

# 40 loop samples at ss_hot, outside CI, recorded in doc/loop_mismatch.rst
# with every sample's count of 64, misses and failed runs too. A missed row
# makes signoff exit 1, so its status is ignored here and the table reports
# it. The window is read from density_mismatch in the locked limits.
LOOP_MM_SAMPLES ?= 40
LOOP_MM_JOBS    ?= 8
loop-mismatch: all
	rm -rf $(BUILD)/loop_mismatch
	mkdir -p $(BUILD)/loop_mismatch
	-/usr/bin/time -f '%U s user and %S s system, %e s elapsed' -o $(BUILD)/loop_mismatch/cpu.txt \
	    signoff sim $(CONFIG) loop --corner ss_hot --samples $(LOOP_MM_SAMPLES) -j $(LOOP_MM_JOBS) \
	    --out $(BUILD)/loop_mismatch/run > $(BUILD)/loop_mismatch/run.log 2>&1
	tclsh scripts/loop_mismatch_table.tcl $(BUILD)/loop_mismatch/run/spec/values.csv \
	    signoff/titanratesense.limits.toml density_mismatch ss_hot $(LOOP_MM_SAMPLES) \
	    $(BUILD)/loop_mismatch/cpu.txt doc/loop_mismatch.rst

# ------------------------------------------------------------------------------
# model records, outside CI
# ------------------------------------------------------------------------------
# The model bench at tt and ss_hot leaves the parameters that it took from
# its block runs, and the records reuse them: linearity and spectra at tt,
# the offset sweep at 1.62 V. The offset sigmas are the offset_sigma figures
# of the sign-off run named in the model document.
MODEL_RUNS    := $(BUILD)/model_runs
MODEL_TT      ?= $(MODEL_RUNS)/tt/spec/model/tt
MODEL_SLOW    ?= $(MODEL_RUNS)/ss_hot/spec/model/ss_hot
OFFSET_SIGMAS ?= ss_cold 1.512 ss_hot 1.326
MODEL_JOBS    ?= 4
MODEL_LABEL   ?= the model bench runs of make model-runs

model-runs: all
	rm -rf $(MODEL_RUNS)
	mkdir -p $(MODEL_RUNS)
	for corner in tt ss_hot; do \
	    signoff sim $(CONFIG) model --corner $$corner --samples 0 --out $(MODEL_RUNS)/$$corner \
	        > $(MODEL_RUNS)/$$corner.log 2>&1 & \
	done; wait
	test -s $(MODEL_RUNS)/tt/spec/model/tt/model_parameters.txt
	test -s $(MODEL_RUNS)/ss_hot/spec/model/ss_hot/model_parameters.txt

model-records:
	rm -rf $(BUILD)/model_records
	/usr/bin/time -f 'cpu_s = %U user + %S system, %e s elapsed' -o $(BUILD)/model_records.cpu \
	    tclsh scripts/model_records.tcl $(MODEL_TT) $(MODEL_SLOW) "$(OFFSET_SIGMAS)" \
	    $(BUILD)/model_records $(MODEL_JOBS) doc/model_records.rst "$(MODEL_LABEL)"
	cat $(BUILD)/model_records.cpu

# The model curves of the datasheet, from the records above.
plot-model:
	tclsh scripts/plot_model.tcl $(BUILD)/model_records doc "$(MODEL_LABEL)"

# ------------------------------------------------------------------------------
# crossed corners, outside CI
# ------------------------------------------------------------------------------
CROSSED         := crossed/crossed.toml
CROSSED_BENCHES := ota stability cmfb settle comparator seqcheck noise
CROSSED_FIGURES := ota.gain_db ota.gain_hicm_db \
                   stability.ca_pm_deg stability.lead_pm_deg \
                   stability.ca_reset_pm_deg stability.lead_reset_pm_deg \
                   cmfb.error_mv cmfb.overshoot_mv settle.settle_ns \
                   comparator.preamp_gain comparator.strongarm_offset_mv \
                   comparator.stored_offset_mv comparator.resolve_ns \
                   comparator.comparator_current_ua comparator.electrode_settle_ns \
                   comparator.electrode_droop_mv comparator.sense_ron_ohm \
                   seqcheck.fb_clocks seqcheck.period_ns seqcheck.gap_sense_fb_ns \
                   noise.vn_mv

# Each corner carries its temperature, which must equal the one in
# $(CROSSED). It is given to --at so that noise is taken at the crossing and
# not at the 105 C of its row.
CROSSED_CORNERS := ss_cold_1v98:-40 ff_hot_1v62:105 \
                   ss_cold_rclow:-40 ss_hot_rclow:105 \
                   ff_cold_rchigh:-40 ff_hot_rchigh:105
CROSSED_NAMES   := $(foreach corner,$(CROSSED_CORNERS),$(firstword $(subst :, ,$(corner))))
CROSSED_LOGS    := $(CROSSED_NAMES:%=$(BUILD)/crossed/%.log)
crossed_temp     = $(lastword $(subst :, ,$(filter $(1):%,$(CROSSED_CORNERS))))

# The CPU time covers every run and the table. Three corners run at once,
# each on one thread.
crossed:
	rm -rf $(BUILD)/crossed
	mkdir -p $(BUILD)/crossed
	/usr/bin/time -f 'cpu_s = %U user + %S system, %e s elapsed' -o $(BUILD)/crossed/cpu.txt \
	    $(MAKE) --no-print-directory -j3 crossed-table; \
	    status=$$?; cat $(BUILD)/crossed/cpu.txt; exit $$status

crossed-table: $(CROSSED_LOGS)
	tclsh scripts/crossed_table.tcl $(BUILD)/crossed "$(CROSSED_NAMES)" "$(CROSSED_FIGURES)" \
	    signoff/titanratesense.limits.toml signoff/titanratesense.toml

# A missed row makes signoff exit 1, so its status is ignored here and the
# table reports every miss and every figure that is not printed.
$(CROSSED_LOGS): $(BUILD)/crossed/%.log: | all
	-signoff sim $(CROSSED) $(CROSSED_BENCHES) --corner $* --at temp=$(call crossed_temp,$*) \
	    --samples 0 -j 1 --out $(BUILD)/crossed/$* > $@ 2>&1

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

# ------------------------------------------------------------------------------
# datasheet curves and table, outside CI (plots need gnuplot)
# ------------------------------------------------------------------------------
# RUN is a folder that holds the values.csv of a sign-off run and, in loop_tt,
# the folder of its loop run at tt. VALUES and LOOP_RUN can be given apart,
# and RUN_LABEL names the run in the pictures and the table.
ifdef RUN
VALUES   ?= $(RUN)/values.csv
LOOP_RUN ?= $(RUN)/loop_tt
endif
VALUES      ?= $(BUILD)/signoff/titanratesense/spec/values.csv
LOOP_RUN    ?= $(BUILD)/signoff/titanratesense.sim.loop/spec/loop/tt
LOOP_VDD    ?= 1.8
RUN_LABEL   ?= sign-off run
OTA_CORNERS ?= tt,ss_hot
OTA_LABEL   ?= revision $(shell git rev-parse --short HEAD)
OTA_RUN     := $(BUILD)/signoff/titanratesense.sim.ota/spec/ota

plots: plot-loop plot-offset plot-ota

plot-loop:
	tclsh scripts/plot_loop.tcl $(LOOP_RUN) $(LOOP_VDD) doc/loop_bitstream.png "$(RUN_LABEL)"

plot-offset:
	tclsh scripts/plot_offset.tcl $(VALUES) $(CONFIG) doc/offset_histogram.png "$(RUN_LABEL)"

# The AC sweep takes seconds, so this target runs it.
plot-ota: all
	signoff sim $(CONFIG) ota --corner $(OTA_CORNERS) --samples 0
	tclsh scripts/plot_ota.tcl $(OTA_RUN) $(OTA_CORNERS) doc/ota_gain_phase.png "$(OTA_LABEL)"

datasheet-table:
	tclsh scripts/datasheet_table.tcl $(VALUES) $(CONFIG) "$(RUN_LABEL)" doc/datasheet_table.rst

clean:
	rm -rf $(BUILD)
