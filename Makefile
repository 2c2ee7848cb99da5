PYTHON := build/venv/bin/python
CONFIG := signoff/witness-pulse.toml
BENCHES := ac noise compression power startup stability testmode pulse model

.PHONY: all build venv rtl results unit signoff test clean

all: results

build: venv rtl

venv: build/venv/.installed

build/venv/.installed: pyproject.toml
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --upgrade pip
	build/venv/bin/pip install --quiet -e ".[test]"
	touch $@

rtl: build/mode_ctrl_cosim.vvp

build/mode_ctrl_cosim.vvp: rtl/mode_ctrl.sv benches/mode_ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -o $@ benches/mode_ctrl_cosim.sv rtl/mode_ctrl.sv

# typical-corner table, one bench at a time
results: build
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done | tee build/results_tt.txt

unit: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

test: unit signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec

# gain and noise curves at tt for the README, from the schematic
plots: build
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) noise --corner tt
	$(PYTHON) doc/plots/curves.py build/signoff doc/plots/curves_tt.png
