# Duiren build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON_EXE ?= python3
JOBS ?= 2
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := $(CURDIR)/xschem/xschemrc
VENV ?= build/venv
export PDK_ROOT PDK

CELLS := duiren_inductor
BENCHES := inductor_ac operating_point

.PHONY: all size schematics refresh-schematics netlist benches layout characterise refresh-char char-plots test venv derivation signoff sim op-report clean

all: size schematics netlist benches layout characterise

# Size the design
size: build/sizing/design.tcl

build/sizing/design.tcl: targets/bandpass_5mhz.tcl sizing/size.tcl sizing/engine.tcl sizing/kit.tcl sizing/equations.tcl sizing/tables.tcl char/corners.tcl $(wildcard tests/cases/char/*.tsv)
	tclsh sizing/size.tcl targets/bandpass_5mhz.tcl tests/cases/char build/sizing

# Emit the schematics
# The netlists are made from the committed copies in xschem/, which sign-off
# holds equal to this emission. Refresh them after a change of the design.
schematics: build/sizing/design.tcl
	rm -rf build/xschem
	tclsh sizing/emit_schematics.tcl build/sizing/design.tcl build/xschem

refresh-schematics: schematics
	cp build/xschem/*.sch build/xschem/*.sym xschem/

# Netlist the cells
netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch xschem/*.sch xschem/*.sym xschem/netlist.tcl xschem/xschemrc
	mkdir -p $(@D)
	tclsh xschem/netlist.tcl cell $< $@

# Netlist the testbenches
benches: $(BENCHES:%=build/benches/%.spice)

build/benches/%.spice: xschem/tb/%.sch xschem/*.sch xschem/*.sym xschem/netlist.tcl xschem/xschemrc
	mkdir -p $(@D)
	tclsh xschem/netlist.tcl bench $< $@

# Draw the layout
layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/*.tcl build/sizing/design.tcl
	mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null

# Characterise the 5 V devices
# The tables in tests/cases/char are committed, and sign-off holds them equal
# to this rebuild. Refresh them after a change of the sweep.
characterise: build/char/done

build/char/done: char/characterise.tcl char/corners.tcl
	PDK_ROOT=$(PDK_ROOT) tclsh char/characterise.tcl --out build/char --kit $(PDK) --jobs $(JOBS)
	touch $@

refresh-char: characterise
	rm -f tests/cases/char/*.tsv
	cp build/char/*.tsv tests/cases/char/

# Plot the committed tables at tt
# The plots in doc/char are committed, and the tests hold them equal to this
# rebuild. Plot again after a refresh of the tables.
char-plots:
	tclsh char/plot.tcl --tables tests/cases/char --out doc/char --corner tt

# Run the project's own tests (they need the netlists and decks, not the layout)
test: size schematics netlist benches venv
	tclsh tests/all.tcl
	$(MAKE) --no-print-directory derivation

# Make the venv of the derivation tests
# Debian's python3 is named by its path, because CI runs with an empty HOME
# and a Python found in a home folder on the PATH would not run there.
venv: $(VENV)/installed

$(VENV)/installed: tests/derivation/requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r $<
	touch $@

# Derive the equations again with sympy
# A missing venv or package fails the run, because a derivation that did not
# run must never read as passed.
derivation:
	@test -x $(VENV)/bin/python || { echo "derivation: no Python in $(VENV), make it with make venv" >&2; exit 1; }
	$(VENV)/bin/python tests/derivation/check_packages.py tests/derivation/requirements.txt
	$(VENV)/bin/python -m pytest -v -rfEx tests/derivation

# Run every bench at tt with plain ngspice
sim: benches
	tclsh xschem/tb/run_bench.tcl $(BENCHES:%=build/benches/%.spice)

# Report the operating point at every corner
op-report: build/sizing/design.tcl build/netlist/duiren_inductor.spice build/benches/operating_point.spice
	tclsh xschem/tb/op_report.tcl signoff/duiren.toml signoff/duiren.limits.toml build/sizing/design.tcl doc/reports/operating_point.md

# Sign off
# The fault q_uses_gm2_derivation runs the derivation tests in a copy, so the
# venv is made first.
signoff: all venv
	signoff run signoff/duiren.toml

clean:
	rm -rf build
