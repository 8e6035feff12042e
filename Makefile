PYTHON ?= python3
PYTHON_EXE ?= python3
export PYTHONPATH := $(CURDIR)/python
export TMPDIR ?= /tmp
# Where the machine image puts OpenROAD-flow-scripts, unless the environment names it
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: setup logic layout extract main unit rtl-test signoff test benchmark crossings model-records clean

setup:
	bash scripts/setup.sh

logic: build/kirshunt_sar.vvp build/logic_gates.sp

build/kirshunt_sar.vvp: rtl/kirshunt_sar.sv rtl/kirshunt_sar_cosim.sv scripts/build_cosim.sh
	sh scripts/build_cosim.sh

build/logic_gates.sp: rtl/kirshunt_sar.sv scripts/gen_logic_gates.py
	$(PYTHON) scripts/gen_logic_gates.py

# AMPLIFIER LAYOUT
# The layout's schematic is the amplifier without the wire-load estimates that the macro's
# schematic runs carry, which stand last in the subcircuit.
layout: build/layout/amp.gds build/spice/amp_core.sp

build/layout/amp.gds: layout/amp.py
	$(PYTHON_EXE) layout/amp.py

build/spice/amp_core.sp: spice/amp.sp
	mkdir -p build/spice
	sed '/^\* WIRE LOADS/,/^\.ends/{/^\.ends/!d}' spice/amp.sp > $@

# AMPLIFIER EXTRACTION
# The whole-macro runs simulate the extracted amplifier with its parallel fingers merged.
extract: layout
	signoff extract signoff/amp.toml amp
	$(PYTHON) scripts/reduce_extracted.py

# The committed picture of the layout, made again by hand after a change
doc/amp_layout.png: build/layout/amp.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py

# MAIN JOB
main: setup logic extract
	$(PYTHON) -m kirshunt.main

# SIMULATION COST
benchmark: setup logic extract
	$(PYTHON) -m kirshunt.benchmark

# CROSSINGS OUTSIDE CI
crossings: setup logic extract
	$(PYTHON) scripts/crossings.py

# MODEL RECORDS OUTSIDE CI
model-records: setup extract
	$(PYTHON) -m kirshunt.model records --corner tt --output doc/model_records.rst

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	mkdir -p build
	iverilog -g2012 -o build/kirshunt_sar_tb.vvp rtl/kirshunt_sar.sv tests/kirshunt_sar_tb.sv
	vvp -n build/kirshunt_sar_tb.vvp | tee build/kirshunt_sar_tb.log
	grep -q '^PASS' build/kirshunt_sar_tb.log

signoff: logic layout extract
	status=0; for config in signoff/amp.toml signoff/kirshunt.toml; do signoff run $$config || status=1; done; exit $$status

test: setup logic unit rtl-test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
