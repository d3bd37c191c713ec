# CTIA bias reference

SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/ctia_bias.toml
JOBS ?= $(shell nproc)

.PHONY: all setup gmid rtl layout picture run test unit signoff clean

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
