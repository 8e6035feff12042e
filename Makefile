PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python
export TMPDIR ?= /tmp

.PHONY: setup logic main unit rtl-test signoff test benchmark crossings clean

setup:
	bash scripts/setup.sh

logic: build/kirshunt_sar.vvp build/logic_gates.sp

build/kirshunt_sar.vvp: rtl/kirshunt_sar.sv rtl/kirshunt_sar_cosim.sv scripts/build_cosim.sh
	sh scripts/build_cosim.sh

build/logic_gates.sp: rtl/kirshunt_sar.sv scripts/gen_logic_gates.py
	$(PYTHON) scripts/gen_logic_gates.py

# MAIN JOB
main: setup logic
	$(PYTHON) -m kirshunt.main

# SIMULATION COST
benchmark: setup logic
	$(PYTHON) -m kirshunt.benchmark

# CROSSINGS OUTSIDE CI
crossings: setup logic
	$(PYTHON) scripts/crossings.py

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	mkdir -p build
	iverilog -g2012 -o build/kirshunt_sar_tb.vvp rtl/kirshunt_sar.sv tests/kirshunt_sar_tb.sv
	vvp -n build/kirshunt_sar_tb.vvp | tee build/kirshunt_sar_tb.log
	grep -q '^PASS' build/kirshunt_sar_tb.log

signoff: logic
	signoff run signoff/kirshunt.toml

test: setup logic unit rtl-test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
