PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
export TMPDIR ?= /tmp

.PHONY: setup logic main unit signoff test clean

setup:
	bash scripts/setup.sh

logic: build/kirshunt_sar.vvp

build/kirshunt_sar.vvp: rtl/kirshunt_sar.sv rtl/kirshunt_sar_cosim.sv scripts/build_cosim.sh
	sh scripts/build_cosim.sh

# MAIN JOB
main: setup logic
	$(PYTHON) -m kirshunt.main

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

signoff: logic
	signoff run signoff/kirshunt.toml

test: setup logic unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
