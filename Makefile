PYTHON := build/venv/bin/python
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python)
CONFIG := signoff/witness-pulse.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise compression power startup stability supply testmode pulse model

.PHONY: all build netlist venv rtl gds merged results unit signoff supply test clean plots crossings rc datasheet tester-constants duty-sweep

all: results

build: netlist venv rtl gds merged

# The top level's netlist, from its schematic. xschem looks symbols up from the
# folder it starts in, and a missing symbol costs only a comment line in the
# netlist and exit status 0, so the recipe checks the result.
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

netlist: build/netlist/witness_pulse.spice

build/netlist/witness_pulse.spice: circuits/witness_pulse_netlist.sch circuits/witness_pulse.sch $(wildcard circuits/*.sym)
	mkdir -p $(@D) $(HOME)/.xschem
	cd circuits && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o ../$(@D) -N $(@F) witness_pulse_netlist.sch
	grep -q '^\.subckt witness_pulse ' $@ && ! grep -q 'IS MISSING' $@ || { rm -f $@; exit 1; }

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

gds: build/gds/lna_core.gds

build/gds/lna_core.gds: layout/lna_core.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/lna_core.py $@

# Magic's extraction with the parallel fingers merged, which the amplifier's
# benches simulate; signoff holds it to the schematic and to Magic's capacitance.
merged: build/merged/lna_core.spice

build/merged/lna_core.spice: build/gds/lna_core.gds circuits/lna_core.spice layout/merge_fingers.py
	signoff extract signoff/lna_core.toml lna_core -D merged=
	python3 layout/merge_fingers.py build/extracted/lna_core.spice $@

# typical-corner table, one bench at a time
results: build
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done | tee build/results_tt.txt

unit: build
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when one fails, so the log shows them all.
signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The supply bench has no row, and signoff run leaves out a bench that no row
# uses, so make test prints its figures at the four corners with signoff sim.
supply: build
	signoff sim $(CONFIG) supply --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 4 --out build/signoff/witness-pulse-supply

test: unit signoff supply
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec

# gain and noise curves at tt and the drawn core for the README
plots: build
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) noise --corner tt
	$(PYTHON) doc/plots/curves.py build/signoff doc/plots/curves_tt.png
	$(KLAYOUT_PYTHON) doc/plots/layout.py build/gds/lna_core.gds doc/plots/lna_core_layout.png

# short benches at the crossings, outside CI; the table is written even when a row fails
crossings: build
	status=0; for config in sweeps/crossings.toml sweeps/crossings-margins.toml; do \
	    signoff run $$config || status=1; done; \
	$(PYTHON) sweeps/crossings_table.py || exit 1; \
	[ $$status -eq 0 ] || echo "crossings: a signoff run failed, see doc/crossings.rst" >&2; \
	exit $$status

# noise and ac on the core extracted with wiring resistance, beside the capacitance-only core, outside CI
rc: build
	status=0; signoff run sweeps/rc.toml -j 2 || status=1; \
	signoff sim $(CONFIG) noise ac --corner tt,ss_hot,ff_cold -j 2 --out build/signoff/rc-caponly || status=1; \
	$(PYTHON) doc/rc.py build/signoff/rc build/signoff/rc-caponly doc/rc.rst || exit 1; \
	exit $$status

# average power against the slot's duty cycle at tt, for the datasheet
duty-sweep: build
	signoff sim $(CONFIG) duty_power --corner tt --samples 0 --at slot_width=10n,20n,50n,100n -j 4 --out build/signoff/witness-pulse-duty

# datasheet and its curves, from the runs that make signoff leaves in build/signoff
datasheet:
	$(PYTHON) doc/datasheet.py build/signoff doc/datasheet.rst

# The tester's constants from the design at tt, outside CI. Run it after every
# design change; the row test_error_tt fails while they are stale.
tester-constants: build
	rm -rf build/signoff/tester-constants
	signoff sim sweeps/tester-constants.toml constants --corner tt --samples 0 --out build/signoff/tester-constants
	cp build/signoff/tester-constants/spec/constants/tt/tester_constants.txt witness_pulse/tester_constants.txt
