SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/ratio_pipe.toml
CORNER ?= typical

.PHONY: all rtl stimulus layout plot convert test check bench crossings clean

all: rtl stimulus layout

rtl: build/ratio_ctrl.vvp

build/ratio_ctrl.vvp: rtl/ratio_ctrl.sv rtl/ratio_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -s ratio_ctrl_cosim -o $@ rtl/ratio_ctrl_cosim.sv rtl/ratio_ctrl.sv

stimulus: benches/settle_stimulus.inc

# drawn every time, since a planted layout fault patches the script and rebuilds with this target
layout:
	$(PYTHON_EXE) layout/ratio_core.py build/gds/ratio_core.gds

plot: layout
	klayout -zz -rd gds=build/gds/ratio_core.gds -rd png=doc/ratio_core.png -r layout/plot.py

benches/settle_stimulus.inc: tools/settle_stimulus.py
	$(PYTHON) tools/settle_stimulus.py $@

# the whole converter at one corner on the sine, with its codes and a plot of the record
convert: all
	signoff sim $(CONFIG) convert --corner $(CORNER)
	$(PYTHON) -m measure.convert --codes --plot build/convert_$(CORNER).png \
		build/signoff/ratio_pipe.sim.convert/spec/convert/$(CORNER)/convert.txt

# one bench at one corner while designing: make bench BENCH=settle CORNER=slow_cold
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: all
	$(PYTHON) -m pytest -q tests

check: test
	signoff run $(CONFIG) | tee build/signoff.log
	@echo "open items (signoff/pending):"
	@grep -Ev '^\s*(#|$$)' signoff/pending | sed 's/^/    /'
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# each block's shortest bench once at the crossings of the ranges, outside CI
crossings: all
	signoff sim sweeps/crossings.toml comparator comparator_offset clock startup stability pd -j 2 | tee build/crossings.log

clean:
	rm -rf build
