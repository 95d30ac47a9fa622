# ibahold build and checks

PYTHON ?= python3
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup build test signoff check tt bench-time size wire-loads corners-log datasheet layout layout-png clean crossings linearity

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: benches/function.sp benches/mode.sp layout build/ctrl/ibahold_ctrl.spice

benches/function.sp: benches/function_stimulus.py
	$(PYTHON) benches/function_stimulus.py

benches/mode.sp: benches/mode_stimulus.py
	$(PYTHON) benches/mode_stimulus.py

# OpenROAD writes the control netlist from the flow's own synthesis step, so the transistors run the logic that the flow places.
CTRL_SYNTH := build/ctrl/synth
CTRL_FLOW = MAKEFLAGS= $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/benches/ctrl/flow/config.mk WORK_HOME=$(CURDIR)/$(CTRL_SYNTH)
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
build/ctrl/ibahold_ctrl.spice: rtl/ibahold_ctrl.sv tools/ctrl_cdl.tcl tools/ctrl_cdl.py benches/ctrl/flow/config.mk benches/ctrl/flow/constraint.sdc
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set"; exit 1; }
	rm -rf $(CTRL_SYNTH) && mkdir -p $(CTRL_SYNTH)
	$(CTRL_FLOW) synth > $(CTRL_SYNTH)/synth.log 2>&1 || { tail -n 30 $(CTRL_SYNTH)/synth.log; exit 1; }
	platform_cdl=$$($(CTRL_FLOW) -s print-CDL_FILE | sed -n 's/^CDL_FILE: *//p'); \
	test -f "$$platform_cdl" || { echo "the flow names no CDL file ($$platform_cdl)"; exit 1; }; \
	CTRL_ODB=$(CTRL_SYNTH)/results/sky130hd/ibahold_ctrl/base/1_synth.odb CTRL_MASTERS="$(KIT_CELLS) $$platform_cdl" \
		CTRL_CDL=$(CTRL_SYNTH)/ibahold_ctrl.cdl openroad -no_init -exit -threads 1 tools/ctrl_cdl.tcl \
		> $(CTRL_SYNTH)/cdl.log 2>&1 || { tail -n 20 $(CTRL_SYNTH)/cdl.log; exit 1; }
	$(PYTHON) tools/ctrl_cdl.py $(CTRL_SYNTH)/ibahold_ctrl.cdl --library $(KIT_CELLS) --top ibahold_ctrl \
		--ports clk rst_n speed fast ready vdd vss -o $@

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

tt: build
	signoff sim signoff/ibahold.toml function --corner tt

# seconds a corner of each testbench, from the run folders of the last signoff run
bench-time:
	$(PYTHON) tools/bench_time.py build/signoff/ibahold

# at most 300 evaluations; the guard brings every error but gain to its target and keeps it there, noise
# included, and lets gain (the architecture's budget, which no row needs) miss by no more than at the start
EVALUATIONS ?= 300
size:
	set -o pipefail; $(PYTHON) -m sizing --corners tt ss_cold ss_hot ff_cold ff_hot fs_hot ff_rc_high --modes fast slow --evaluations $(EVALUATIONS) --jobs 8 --guard --may-miss gain --write 2>&1 | tee sizing/size.log

# the drawn blocks' extracted capacitors, which the sizing runs add to the schematic
wire-loads:
	signoff extract signoff/ibahold.toml ota bootswitch --to build/wires && $(PYTHON) -m sizing.wires build/wires

corners-log:
	set -o pipefail; $(PYTHON) -m sizing --corners tt ss_cold ss_hot ff_cold ff_hot fs_hot ff_rc_high --modes fast slow --evaluations 1 --jobs 8 2>&1 | tee sizing/corners.log

datasheet:
	$(PYTHON) tools/datasheet.py

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

layout-png: layout
	$${PYTHON_EXE:-python3} tools/layout_png.py bootswitch && $${PYTHON_EXE:-python3} tools/layout_png.py ota --width 400

crossings: build
	$(PYTHON) tools/crossings.py --jobs 4

# long model records at tt, from the parameters that the model's command benches write
linearity: build
	signoff sim signoff/ibahold.toml model_fast model_slow --corner tt --out build/linearity -j 2
	$(PYTHON) -m model.linearity build/linearity

clean:
	rm -rf build
