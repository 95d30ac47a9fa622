# ibahold build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup build test signoff check tt size datasheet clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: benches/function.sp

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

size:
	$(PYTHON) -m sizing --corners tt --modes fast slow --evaluations 300 --jobs 8 --write 2>&1 | tee sizing/size.log

datasheet:
	$(PYTHON) tools/datasheet.py

clean:
	rm -rf build
