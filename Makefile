# ibahold build and checks

PYTHON ?= python3
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup build test signoff check tt size corners-log datasheet layout layout-png clean crossings

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: benches/function.sp layout

benches/function.sp: benches/function_stimulus.py
	$(PYTHON) benches/function_stimulus.py

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

tt: build
	signoff sim signoff/ibahold.toml function --corner tt

# at most 300 evaluations; the guard keeps every row that the start point meets met
EVALUATIONS ?= 300
size:
	set -o pipefail; $(PYTHON) -m sizing --corners tt ss_cold ss_hot ff_cold ff_hot --modes fast slow --evaluations $(EVALUATIONS) --jobs 10 --guard --write 2>&1 | tee sizing/size.log

corners-log:
	set -o pipefail; $(PYTHON) -m sizing --corners tt ss_cold ss_hot ff_cold ff_hot --modes fast slow --evaluations 1 --jobs 10 2>&1 | tee sizing/corners.log

datasheet:
	$(PYTHON) tools/datasheet.py

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

layout-png: layout
	$${PYTHON_EXE:-python3} tools/layout_png.py bootswitch && $${PYTHON_EXE:-python3} tools/layout_png.py ota --width 400

crossings: build
	$(PYTHON) tools/crossings.py --jobs 4

clean:
	rm -rf build
