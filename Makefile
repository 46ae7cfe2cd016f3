# ============================================================================
# Makefile  Sokvar simulation and sign-off
# ============================================================================
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER     ?= typical
PYTHON_EXE ?= python3

.PHONY: sim bench test layout png plots model rtl flow ncorr-sweep crossings mismatch-300 tester-check clean

# Main job: start-up of the whole macro at one corner
sim: layout
	signoff sim signoff/sokvar.toml macro --corner $(CORNER)

# One bench at one corner, e.g. make bench BENCH=tc CORNER=slow_cold
bench: layout
	signoff sim signoff/sokvar.toml $(BENCH) --corner $(CORNER)

# Whole sign-off of every configuration; only SIGNOFF PASS is signed off,
# SIGNOFF OPEN means that every miss is on signoff/pending
test: layout
	@mkdir -p build
	@python3 tests/run_measure_tests.py
	@python3 tests/run_metal_tests.py
	@python3 -m unittest -q tests/test_samples.py tests/test_crossings_table.py
	@python3 -m unittest -q tests/test_datasheet_table.py
	@python3 -m unittest -q tests/test_model_fit.py
	@python3 -m unittest -q tests/test_logic_flow.py
	@python3 -m unittest -q tests/test_tester.py tests/test_tester_check.py
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/$$name.log; \
	  verdict=$$(tail -n 1 build/$$name.log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "$$config: $$verdict"; status=1 ;; \
	  esac; \
	done; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

# GDS of the drawn core and trim tree, build/layout/sokvar_core.gds and
# build/layout/sokvar_trim.gds
layout:
	$(PYTHON_EXE) layout/sokvar_core.py
	$(PYTHON_EXE) layout/sokvar_trim.py

# PNGs of the drawn core and trim tree for the datasheet,
# doc/sokvar_core_layout.png and doc/sokvar_trim_layout.png
png: layout
	$(PYTHON_EXE) layout/render.py
	$(PYTHON_EXE) layout/render.py --gds build/layout/sokvar_trim.gds \
	  --png doc/sokvar_trim_layout.png --width 1000

# Datasheet curves from the last signoff run of the macro and a run of the
# noise bench; matplotlib is installed into a virtual environment under
# build/ on first use
RUN_SPEC ?= build/signoff/sokvar/spec
plots: build/plotenv/bin/python
	signoff sim signoff/sokvar.toml noise --corner typical,slow_cold,fast_hot \
	  --samples 0 -j 3 --out build/noise
	build/plotenv/bin/python tools/datasheet_plots.py $(RUN_SPEC) build/noise/spec doc \
	  $(if $(UNTRIMMED),--untrimmed $(UNTRIMMED))
	python3 tools/datasheet_table.py $(RUN_SPEC)/values.csv

build/plotenv/bin/python:
	python3 -m venv build/plotenv
	build/plotenv/bin/python -m pip install -q matplotlib

# Verilog-A model for ngspice, build/model/sokvar.osdi
model:
	@mkdir -p build/model
	openvaf model/sokvar.va -o build/model/sokvar.osdi

# Icarus testbench and reset test of the control
rtl:
	python3 rtl/run_bench.py build/logic

# Stock OpenROAD flow of the control, then its netlist written back to
# spice/sokvar_ctrl.spice
flow:
	python3 flow/run_flow.py --write-spice build/flow

# Ncorr size, gate node and tilt sweep at typical, for the design notes
ncorr-sweep:
	tools/ncorr_sweep.sh

# Shortest benches at the crossings of the ranges, outside CI
crossings:
	tools/crossings.sh

# VREF and the EA offset over 300 mismatch samples and die TC over 30,
# outside CI
mismatch-300:
	tools/mismatch300.sh

# Tester procedure on the macro's own pad readings at -40 and 125 C, three
# corners and 30 samples, against the tc bench (about 20 minutes on 2 cores)
tester-check: layout
	tools/tester_check.sh

# Production trim flow through the pad over 300 dies at typical, outside CI:
# both insertions, the tester's codes and a trimmed sweep of every die, on
# the extracted core and trim tree (VIEW=--schematic for the schematics);
# JOBS sets the cores and SAMPLES=4 runs a few dies.
.PHONY: trim-300
trim-300: layout
	tools/trim300.sh

clean:
	rm -rf build
