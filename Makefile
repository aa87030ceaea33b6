SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/ratio_pipe.toml
CORNER ?= typical

.PHONY: all deps rtl stimulus layout plot flow flow-plot convert test check bench crossings rate20 ramp kickback linearity plots clean

all: rtl stimulus layout

# packages that the commands use, on a fresh machine too: system tools from apt where missing (as root), then the
# Python packages; pip's cache is off so that an empty or unwritable HOME does no harm
APT_TOOLS := make patch
deps:
	@missing=""; \
	for tool in $(APT_TOOLS); do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	$(PYTHON) -m pip --version >/dev/null 2>&1 || missing="$$missing python3-pip"; \
	if [ -n "$$missing" ]; then \
		echo "installing$$missing"; \
		export DEBIAN_FRONTEND=noninteractive; \
		apt-get update -qq && apt-get install -y -qq --no-install-recommends $$missing >/dev/null; \
	fi
	PIP_BREAK_SYSTEM_PACKAGES=1 $(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check \
		--root-user-action=ignore -r requirements.txt

rtl: build/ratio_ctrl.vvp

build/ratio_ctrl.vvp: rtl/ratio_ctrl.sv rtl/ratio_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -s ratio_ctrl_cosim -o $@ rtl/ratio_ctrl_cosim.sv rtl/ratio_ctrl.sv

stimulus: benches/settle_stimulus.inc

# drawn every time, since a planted layout fault patches the script and rebuilds with this target
layout:
	$(PYTHON_EXE) layout/ratio_core.py build/gds/ratio_core.gds
	$(PYTHON_EXE) layout/ratio_comparator.py build/gds/ratio_comparator.gds
	$(PYTHON_EXE) layout/ratio_flash.py build/gds/ratio_flash.gds
	$(PYTHON_EXE) layout/ratio_stage.py build/gds/ratio_stage.gds

plot: layout
	klayout -zz -rd gds=build/gds/ratio_core.gds -rd png=doc/ratio_core.png -r layout/plot.py
	klayout -zz -rd gds=build/gds/ratio_comparator.gds -rd png=doc/ratio_comparator.png -rd width=500 -rd height=780 \
		-r layout/plot.py
	klayout -zz -rd gds=build/gds/ratio_flash.gds -rd png=doc/ratio_flash.png -rd width=700 -rd height=620 \
		-r layout/plot.py
	klayout -zz -rd gds=build/gds/ratio_stage.gds -rd png=doc/ratio_stage.png -rd width=900 -rd height=1100 -r layout/plot.py

# ratio_ctrl through the kit's OpenROAD flow into build/flow, as the flow bench runs it; make flow-plot redraws
# doc/ratio_ctrl_layout.png from that run
flow:
	sh flow/run.sh

flow-plot:
	klayout -zz -rd gds=build/flow/results/sky130hd/ratio_ctrl/base/6_final.gds -rd png=doc/ratio_ctrl_layout.png \
		-rd width=900 -rd height=900 -r layout/plot.py

benches/settle_stimulus.inc: tools/settle_stimulus.py
	$(PYTHON) tools/settle_stimulus.py $@

# the whole converter at one corner on the sine, with its codes and a plot of the record
convert: deps all
	signoff sim $(CONFIG) convert --corner $(CORNER)
	$(PYTHON) -m measure.convert --codes --plot build/convert_$(CORNER).png \
		build/signoff/ratio_pipe.sim.convert/spec/convert/$(CORNER)/convert.txt

# one bench at one corner while designing: make bench BENCH=settle CORNER=slow_cold
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: deps all
	$(PYTHON) -m pytest -q tests

# every configuration runs whole before any verdict is judged: the drawn blocks' own, then the converter's
DRAWN := ratio_core ratio_comparator ratio_flash ratio_stage
check: test
	@for block in $(DRAWN); do \
		(signoff run signoff/$$block.toml || true) | tee build/signoff_$$block.log; \
	done
	(signoff run $(CONFIG) || true) | tee build/signoff.log
	@echo "open items (signoff/pending):"
	@grep -Ev '^\s*(#|$$)' signoff/pending | sed 's/^/    /' || echo "    none"
	@for log in $(foreach block,$(DRAWN),build/signoff_$(block).log) build/signoff.log; do \
		tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$log: $$(tail -n 1 $$log)"; exit 1; }; \
	done

# each block's shortest bench once at the crossings of the ranges, outside CI
crossings: all layout
	signoff sim sweeps/crossings.toml comparator comparator_offset clock startup stability pd -j 2 | tee build/crossings.log

# the dc bench at 20 MS/s with wake_cycles = 6, at the three corners, outside CI (doc/rate20.rst)
rate20: all layout
	signoff sim sweeps/rate20.toml dc --samples 0 -j 3 | tee build/rate20.log

# stage 2's summing node at its top plate's opening, with the strobes running and held, at the three corners,
# outside CI (doc/comparator.rst)
kickback: all layout
	signoff sim sweeps/kickback.toml kickback --samples 0 -j 3 | tee build/kickback.log

# a slow ramp through the whole converter at typical, in eight segments side by side, outside CI; its DNL, INL and
# missing codes go into doc/linearity_ramp.inc beside the model's (RAMP_TITLE names the section)
RAMP_RUNS := build/signoff/ramp.sim.ramp/spec/ramp
RAMP_TITLE ?= Transistors at typical
ramp: all layout
	signoff sim sweeps/ramp.toml ramp --samples 0 -j 8 | tee build/ramp.log || true
	$(PYTHON) -m measure.ramp --doc doc/linearity_ramp.inc --plot doc/linearity_ramp.png --title "$(RAMP_TITLE)" \
		--source "One run of make ramp on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- circuits benches layout || \
			echo ' with changes not yet committed'), with ratio_core, the stages, the flash and the comparators extracted and the other blocks from their schematics." \
		$(RAMP_RUNS)/typical_segment*/ramp.txt

# the model on a ramp histogram at each corner, from the model bench's parameter files, into doc/linearity_model.inc;
# LINEARITY_PARAMS=DIR takes DIR/params_CORNER.txt instead of running the block simulations
LINEARITY_CORNERS := typical slow_cold fast_hot
LINEARITY_PARAMS ?=
MODEL_RUNS := build/signoff/ratio_pipe.sim.model/spec/model

linearity: all
	@if [ -n "$(LINEARITY_PARAMS)" ]; then \
		source="The parameters are those of $(LINEARITY_PARAMS)/params_CORNER.txt, not of block simulations."; \
		pairs="$(foreach corner,$(LINEARITY_CORNERS),$(corner)=$(LINEARITY_PARAMS)/params_$(corner).txt)"; \
	else \
		signoff sim $(CONFIG) model --samples 0 || true; \
		source="The parameters come from the block simulations of the model bench at each corner, on the extracted \
			ratio_core, made by make linearity on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc/linearity*' || \
			echo ' with changes not yet committed')."; \
		pairs="$(foreach corner,$(LINEARITY_CORNERS),$(corner)=$(MODEL_RUNS)/$(corner)/model_params.txt)"; \
	fi; \
	$(PYTHON) -m measure.linearity --doc doc/linearity_model.inc --plot doc/linearity.png --source "$$source" $$pairs

# the datasheet's plots: the model's spectrum from the parameter files of the last model bench runs (make
# linearity leaves them), and the first wake-up of a dc bench record (WAKEUP, by default the last dc run at typical)
WAKEUP ?= build/signoff/ratio_pipe.sim.dc/spec/dc/typical/dc.txt
plots:
	$(PYTHON) -m tools.plot_spectrum doc/model_spectrum.png \
		$(foreach corner,$(LINEARITY_CORNERS),$(corner)=$(MODEL_RUNS)/$(corner)/model_params.txt)
	$(PYTHON) -m tools.plot_wakeup $(WAKEUP) doc/wakeup.png

clean:
	rm -rf build
