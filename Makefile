# The project's own environment, since the system Python may refuse pip installs.
# Icarus 13 and ngspice 45 are in TOOLS, ahead of any older copies on PATH.
BASE_PYTHON := $(shell command -v python3)
TOOLS  ?= /usr/local/bin
VENV   := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(TOOLS):$(PATH)
CONFIG := signoff/corcdc.toml
COSIM  := build/rtl/cdc_counter_cosim.vvp
RTL    := rtl/cdc_counter.sv rtl/cdc_counter_cosim.sv

.PHONY: all setup rtl gds wells layout-png plots test logic convert short flow signoff check bench clean

all: rtl

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -s cdc_counter_cosim -o $@ rtl/cdc_counter_cosim.sv rtl/cdc_counter.sv

# LAYOUT
# KLayout makes the kit's PCells, gdstk places and wires them; the GDS is never committed
gds: setup
	python3 layout/cdc_core.py cdc_core

# n-wells on different nets at least 1.8 um apart (NW.b1), with nets formed through
# taps, contacts and metals only; the kit's DRC deck joins every source to its drain
wells: gds
	$(PYTHON) layout/wells.py --min 1.8 build/gds/cdc_core.gds cdc_core

# the README's picture of the drawn core, from a Python with the klayout module
PYTHON_EXE ?= python3
layout-png: gds
	$(PYTHON_EXE) layout/plot.py build/gds/cdc_core.gds doc/cdc_core_layout.png

# the datasheet's plots, from the sign-off run in build/signoff/corcdc
plots: setup
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[doc]"
	$(PYTHON) doc/plots.py build/signoff/corcdc doc

# TESTS
test: setup rtl
	$(PYTHON) -m pytest -q tests

# the counter's own testbench, then the logic bench on the real-number model of both rings,
# which must end with no failed check and no unknown output
logic: setup
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/cdc_counter_tb.vvp tests/logic/cdc_counter_tb.sv rtl/cdc_counter.sv
	vvp -n build/logic/cdc_counter_tb.vvp
	$(PYTHON) benches/logic.py > build/logic/figures.txt || { cat build/logic/figures.txt; exit 1; }
	cat build/logic/figures.txt
	grep -q "^failures = 0$$" build/logic/figures.txt
	grep -q "^unknown_outputs = 0$$" build/logic/figures.txt

# CONVERSIONS
# one 4 pF conversion at typical on the schematic of the rings and the array, with the
# counter; the simulated time and the gate's phase are printed every 20 s while it runs
convert: setup rtl
	$(PYTHON) benches/follow.py build/convert signoff sim $(CONFIG) convert --corner typ --at csens=4e-12 -j 1 --out build/convert

# a shorted sensor stops its ring, and the counter must end with overflow and done
# after 2047 reference edges, about 7.2 ms at 800 kOhm and two hours of CPU, so it runs
# from its own configuration with a longer time-out
short: setup rtl
	-$(PYTHON) benches/follow.py build/short signoff sim benches/short.toml convert --corner typ --at csens=4e-12 --at rshort=1 --at tstop=8e-3 -j 1 --out build/short
	grep -H "^\(code\|done\|overflow\|t_done\) =" build/short/spec/convert/*/command.log
	grep -q "^overflow = 1" build/short/spec/convert/*/command.log
	grep -q "^done = 1" build/short/spec/convert/*/command.log

# COUNTER LAYOUT
# the counter through the kit's stock OpenROAD flow in $(FLOW_HOME), into build/flow;
# ORFS skips a stage whose result exists, so each run starts from an empty folder
flow:
	rm -rf build/flow
	flow/run.sh build/flow

# one bench at one corner while working: make bench BENCH=frequency CORNER=typ
BENCH ?= frequency
CORNER ?= typ
bench: setup rtl gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)

# SIGN-OFF
signoff: setup rtl gds
	signoff run $(CONFIG)

# everything CI runs: build, unit tests, then sign-off on every configuration
check: setup rtl gds
	$(PYTHON) -m pytest -q tests
	$(PYTHON) layout/wells.py --min 1.8 build/gds/cdc_core.gds cdc_core
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build $(VENV)
