# CTIA bias reference

SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/ctia_bias.toml
JOBS ?= $(shell nproc)

.PHONY: all setup gmid rtl layout picture run test unit signoff crossings selftest-crossed montecarlo datasheet clean

all: setup gmid rtl layout

# Python environment
setup: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# gm/ID tables
gmid: build/gmid/summary.txt

build/gmid/summary.txt: tools/gmid.py | setup
	$(PYTHON) tools/gmid.py --out build/gmid --jobs 3

# sequencer: Icarus for its own bench, Verilator for d_cosim
RTL := rtl/selftest_sequencer.sv rtl/selftest_cosim.sv

rtl: build/rtl/selftest_cosim.vvp build/rtl/selftest_cosim.so

build/rtl/selftest_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# vlnggen names its library after the first *.v file, and these are *.sv, so the
# library comes out as .so and is renamed here.
build/rtl/selftest_cosim.so: $(RTL)
	rm -rf build/rtl/verilator
	mkdir -p build/rtl/verilator
	cd build/rtl/verilator && ngspice vlnggen $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	cp build/rtl/verilator/.so $@

# bandgap core layout
layout: build/gds/bandgap_core.gds

build/gds/bandgap_core.gds: layout/bandgap_core.py | setup
	$(PYTHON) layout/bandgap_core.py --out $@

# picture of the core for the docs, drawn from the built GDS
picture: doc/bandgap_core.png

doc/bandgap_core.png: build/gds/bandgap_core.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

# whole circuit at the typical corner
run: all
	signoff sim $(CONFIG) function supply offset --corner tt -j $(JOBS)

# records too long for CI: block benches at every crossing, and the self-test
# mismatch run at the worst crossing
CROSSINGS := ss_hot,ss_cold_hv,ff_cold,ff_hot_lv,fs_cold_lv,fs_cold_hv,fs_hot_lv,fs_hot_hv,sf_cold_lv,sf_cold_hv,sf_hot_lv,sf_hot_hv,ss_cold_lowres,ff_hot_highres,tt_cold_lowres,tt_hot_highres

crossings: all
	mkdir -p build/crossings
	set -o pipefail; signoff sim benches/crossings/survey.toml bandgap_dc bandgap_startup_block startup_ramp buffer_loop trim_mux_dc strongarm_hold \
	  --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/survey | tee build/crossings/survey.txt

selftest-crossed: all
	mkdir -p build/crossings
	set -o pipefail; signoff sim benches/crossings/selftest_mismatch.toml selftest selftest_overload -j $(JOBS) --out build/crossings/selftest \
	  | tee build/crossings/selftest.txt

# model Monte Carlo over 10,000 dies, with each parameter's spread from 30 mismatch samples
MODEL_SPREAD := build/records/model_spread

montecarlo: all
	mkdir -p build/records
	set -o pipefail; signoff sim $(CONFIG) model --corner tt -j 1 --out build/records/model_nominal \
	  | tee build/records/model_nominal.txt
	set -o pipefail; signoff sim benches/records/model_spread.toml model -j $(JOBS) --out $(MODEL_SPREAD) \
	  | tee build/records/model_spread.txt
	$(PYTHON) model/montecarlo.py build/records/model_nominal/spec/model/tt/model.json $(MODEL_SPREAD)/spec/model \
	  --dies 10000 --seed 1 \
	  --markdown doc/montecarlo.md --png doc/montecarlo.png

# datasheet plots, drawn from the benches and the model at three corners
DATASHEET_SIM := build/datasheet/sim
DATASHEET_BENCHES := model psrr startup supply_step offset noise

# A missed row still leaves its data, so the plots are drawn before the simulation's status is passed on.
datasheet: all
	signoff sim $(CONFIG) $(DATASHEET_BENCHES) --corner tt,ss_cold,ff_hot -j $(JOBS) --out $(DATASHEET_SIM); \
	  status=$$?; \
	  $(PYTHON) tools/datasheet_plots.py $(DATASHEET_SIM)/spec --out doc/datasheet && exit $$status

# unit tests of the project's own measurements
unit: setup
	$(PYTHON) -m pytest -q tests

# sign-off of every configuration
signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done

test: unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build $(VENV)
