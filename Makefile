# Duiren build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON_EXE ?= python3
JOBS ?= 2
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
VENV ?= build/venv
CACE_VENV ?= build/cace-venv
export PDK_ROOT PDK

CELLS := duiren_inductor
BENCHES := inductor_ac inductor_code operating_point
BANDPASS_BENCHES := bandpass_ac supply bandpass_thd bandpass_dr
DATASHEET_BENCHES := bandpass_response inductor_frequency bandpass_thd_amplitude bandpass_noise_density
SIZING := sizing/size.tcl sizing/engine.tcl sizing/kit.tcl sizing/equations.tcl sizing/tables.tcl

# Choose the target and its build folder
# The committed target builds into build/ and netlists the committed copies
# of its schematics in xschem/. Any other target builds into
# build/targets/NAME, netlists its own emitted schematics there and signs
# off with a configuration written there, so that no committed file changes.
COMMITTED_TARGET := targets/bandpass_5mhz.tcl
TARGET ?= $(COMMITTED_TARGET)
TARGET_NAME := $(basename $(notdir $(TARGET)))
ifeq ($(abspath $(TARGET)),$(abspath $(COMMITTED_TARGET)))
OWN_TARGET :=
BUILD := build
SCHEMATICS := xschem
SCHEMATIC_INPUTS := $(wildcard xschem/*.sch xschem/*.sym)
CONFIG := signoff/duiren.toml
BANDPASS := yes
else
OWN_TARGET := yes
BUILD := build/targets/$(TARGET_NAME)
SCHEMATICS := $(BUILD)/xschem
SCHEMATIC_INPUTS := $(BUILD)/xschem/emitted
CONFIG := $(BUILD)/duiren.toml
# Find a band-pass target
# A target with the filter key f0_mhz sizes a band-pass, and an inductor
# target has none to draw, netlist or simulate.
BANDPASS := $(shell grep -qE '^[[:space:]]*f0_mhz[[:space:]]' $(TARGET) 2>/dev/null && echo yes)
endif
ifeq ($(BANDPASS),yes)
CELLS += duiren_bandpass
BENCHES += $(BANDPASS_BENCHES)
endif
WIRING := $(wildcard $(BUILD)/wiring.tcl)
BENCH ?= inductor_ac
CORNER ?= tt

.PHONY: all size schematics refresh-schematics netlist benches layout models model-compare model-judge guard-ring characterise refresh-char char-plots test venv derivation signoff sim lvs signoff-sim wiring config op-report mc mc-report datasheet datasheet-runs cace cace-tools cace-venv cace-symbol clean

all: size schematics netlist benches layout models characterise

# Size the design
# A wiring file from make wiring takes the place of the target's wiring_ff.
size: $(BUILD)/sizing/design.tcl

$(BUILD)/sizing/design.tcl: $(TARGET) $(SIZING) char/corners.tcl $(wildcard tests/cases/char/*.tsv) $(WIRING)
	tclsh sizing/size.tcl $(if $(WIRING),--wiring $(WIRING)) $(TARGET) tests/cases/char $(BUILD)/sizing

# Emit the schematics
# The committed target's netlists are made from the committed copies in
# xschem/, which sign-off holds equal to this emission. Refresh them after a
# change of the design.
schematics: $(BUILD)/xschem/emitted

$(BUILD)/xschem/emitted: $(BUILD)/sizing/design.tcl sizing/emit_schematics.tcl
	rm -rf $(BUILD)/xschem
	tclsh sizing/emit_schematics.tcl $(BUILD)/sizing/design.tcl $(BUILD)/xschem
	touch $@

refresh-schematics: schematics
	@test -z "$(OWN_TARGET)" || { echo "make: refresh-schematics copies the committed target's schematics only" >&2; exit 1; }
	cp build/xschem/*.sch build/xschem/*.sym xschem/

# Netlist the cells
netlist: $(CELLS:%=$(BUILD)/netlist/%.spice)

$(BUILD)/netlist/%.spice: $(SCHEMATIC_INPUTS) xschem/netlist.tcl xschem/xschemrc
	mkdir -p $(@D)
	tclsh xschem/netlist.tcl cell $(SCHEMATICS)/$*.sch $@

# Netlist the testbenches
# The decks include sizing.spice and c1_probe.spice from their own folder,
# which give the frequency and the C1 probes of the sized design.
benches: $(BUILD)/benches/sizing.spice $(BENCHES:%=$(BUILD)/benches/%.spice)

$(BUILD)/benches/%.spice: xschem/tb/%.sch $(SCHEMATIC_INPUTS) xschem/netlist.tcl xschem/xschemrc
	mkdir -p $(@D)
	DUIREN_SCHEMATICS=$(if $(OWN_TARGET),$(SCHEMATICS)) tclsh xschem/netlist.tcl bench $< $@

$(BUILD)/benches/sizing.spice: $(BUILD)/sizing/design.tcl
	mkdir -p $(@D)
	cp $(BUILD)/sizing/bench.spice $@
	cp $(BUILD)/sizing/c1_probe.spice $(@D)/c1_probe.spice

# Draw the layout
layout: $(CELLS:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.tcl layout/*.tcl $(BUILD)/sizing/design.tcl
	mkdir -p $(BUILD)/layout $(BUILD)/gds
	cd $(BUILD)/layout && DUIREN_BUILD=$(BUILD) magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null

# Compile the Verilog-A model
# A missing openvaf or a failed compile stops the build, and a failed compile
# leaves no .osdi behind. The tests give other folders to compile a broken
# source.
MODEL_SOURCES ?= models
MODEL_BUILD ?= build/models
models: $(MODEL_BUILD)/lossy_inductor.osdi

$(MODEL_BUILD)/%.osdi: $(MODEL_SOURCES)/%.va
	@command -v openvaf >/dev/null 2>&1 || { echo "models: openvaf is not on the PATH, so $< cannot be compiled" >&2; exit 1; }
	mkdir -p $(@D)
	openvaf $< -o $@ || { rm -f $@; echo "models: openvaf failed on $<" >&2; exit 1; }

# Place the inductor's own layout in the band-pass cell
$(BUILD)/gds/duiren_bandpass.gds: $(BUILD)/gds/duiren_inductor.gds

# Write the sign-off configuration of a user's target
config: $(CONFIG)

$(BUILD)/duiren.toml: signoff/target.toml.in signoff/target_bandpass.toml.in
	mkdir -p $(@D)
	cat $< $(if $(BANDPASS),signoff/target_bandpass.toml.in) | sed -e 's|@BUILD@|$(BUILD)|g' -e 's|@NAME@|$(TARGET_NAME)|g' > $@

# Check the guard rings of every cell
# The rule reads each GDS flat, so the band-pass band counts as closed
# together with the inductor's own ring.
guard-ring: layout
	$(PYTHON_EXE) layout/check_guard_ring.py $(CELLS:%=$(BUILD)/gds/%.gds)

# Check the layout in DRC and LVS and extract it
lvs: layout netlist benches $(CONFIG)
	signoff run $(CONFIG) --only drc,lvs,pex

# Run one bench on the extracted netlist
signoff-sim: layout netlist benches $(CONFIG)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Extract the wiring capacitance for the next sizing
wiring: layout netlist $(CONFIG)
	signoff extract $(CONFIG) duiren_inductor
	tclsh sizing/wiring.tcl build/extracted/duiren_inductor.spice $(BUILD)/wiring.tcl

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

# Run the project's own tests
# They read the committed target's netlists and decks, and only the
# guard-ring rule and the model comparison read its layout. The CACE tests
# run the datasheet wrapper with the venv of CACE.
test: venv cace-venv
	$(MAKE) --no-print-directory TARGET=$(COMMITTED_TARGET) size schematics netlist benches models
	tclsh tests/all.tcl
	$(MAKE) --no-print-directory derivation
	$(MAKE) --no-print-directory TARGET=$(COMMITTED_TARGET) guard-ring
	$(MAKE) --no-print-directory TARGET=$(COMMITTED_TARGET) model-compare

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
	SIM_DIR=$(BUILD)/sim tclsh xschem/tb/run_bench.tcl $(BENCHES:%=$(BUILD)/benches/%.spice)

# Make the venv of CACE
# Debian's python3 needs python3-tk, because CACE draws its plots through
# Tk's backend of matplotlib.
cace-venv: $(CACE_VENV)/installed

$(CACE_VENV)/installed: cace/requirements.txt
	/usr/bin/python3 -c "import tkinter" || { echo "cace-venv: Debian's python3-tk is missing" >&2; exit 1; }
	/usr/bin/python3 -m venv $(CACE_VENV)
	$(CACE_VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r $<
	$(CACE_VENV)/bin/python tests/derivation/check_packages.py $<
	touch $@

# Check the tools of CACE
cace-tools:
	/usr/bin/python3 cace/run_cace.py --check-tools

# Copy the inductor's symbol as a primitive for the CACE templates
cace-symbol:
	tclsh cace/primitive_symbol.tcl xschem/duiren_inductor.sym cace/templates/duiren_inductor.sym

# Write the CACE datasheet
# The tools are checked before CACE starts, because CACE waits forever for a
# missing ngspice. The extracted layout is handed to CACE as its pex netlist,
# written after the GDS from signoff's own extraction, so that CACE finds it
# up to date and extracts nothing itself. The dynamic range reads copies of
# both netlists with every xhigh_po bar a plain resistor, because ngspice
# gives the bar's body no noise.
CACE_PARAMETERS := centre_frequency bandpass_response supply_current thd dynamic_range tuning_ratio prediction inductor_impedance
CACE_SCHEMATIC_PARAMETERS ?= $(CACE_PARAMETERS)
CACE_LAYOUT_PARAMETERS ?= $(CACE_PARAMETERS)
CACE_JOBS ?= 2
cace: cace-tools cace-venv layout netlist benches
	@test -z "$(OWN_TARGET)" || { echo "make: cace runs on the committed target" >&2; exit 1; }
	$(CACE_VENV)/bin/python cace/run_cace.py --check-only
	tclsh cace/corners.tcl signoff/duiren.limits.toml build/cace/corners.lib
	tclsh cace/prediction.tcl build/sizing/prediction.tsv build/cace/prediction.spice
	signoff extract signoff/duiren.toml duiren_bandpass duiren_inductor -j $(CACE_JOBS) --out build/cace/extract --to build/cace/extracted
	tclsh cace/pex_netlist.tcl $(BUILD)/netlist/duiren_bandpass.spice build/cace/extracted build/cace/netlist/pex/duiren_bandpass.spice
	tclsh cace/plain_bars.tcl $(BUILD)/netlist/duiren_bandpass.spice build/cace/corners.lib build/cace/plain/schematic
	tclsh cace/plain_bars.tcl build/cace/netlist/pex/duiren_bandpass.spice build/cace/corners.lib build/cace/plain/pex
	$(CACE_VENV)/bin/python cace/run_cace.py --jobs $(CACE_JOBS) --schematic-parameters "$(CACE_SCHEMATIC_PARAMETERS)" --layout-parameters "$(CACE_LAYOUT_PARAMETERS)"

# Compare the model with the extracted cells
# The benches of signoff/model.toml run at tt and at the two corners where L
# lies furthest apart, and the judge holds the errors to their tolerances.
# The run's command, commit, time and exit status go into
# build/model_run.txt, and a run that did not exit 0 fails after the judge.
MODEL_OUT := build/model
MODEL_CORNERS := tt,ss_hot,ff_cold
MODEL_COMMAND = signoff sim signoff/model.toml model_inductor model_bandpass --corner $(MODEL_CORNERS) -j $(JOBS) --out $(MODEL_OUT)
model-compare: models layout netlist benches
	@test -z "$(OWN_TARGET)" || { echo "make: model-compare runs on the committed target" >&2; exit 1; }
	@mkdir -p build
	@start=$$(date +%s); \
	{ echo "command = $(MODEL_COMMAND)"; \
	  echo "commit = $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain --untracked-files=no)" || echo ' with uncommitted changes')"; \
	  echo "started = $$(date -u '+%Y-%m-%d %H:%M UTC')"; } > build/model_run.txt; \
	echo "model-compare: $(MODEL_COMMAND)"; \
	{ $(MODEL_COMMAND); echo "status = $$?" >> build/model_run.txt; } 2>&1 | tee build/model_sim.txt; \
	echo "seconds = $$(( $$(date +%s) - start ))" >> build/model_run.txt
	$(MAKE) --no-print-directory model-judge
	@grep -qx 'status = 0' build/model_run.txt || { echo "model-compare: signoff sim did not exit 0, see build/model_sim.txt" >&2; exit 1; }

# Judge the last model comparison
model-judge:
	tclsh xschem/tb/model_judge.tcl --runs $(MODEL_OUT)/spec --corners $(MODEL_CORNERS)

# Run the Monte Carlo at tt
# Both benches run on the extracted cells with signoff's fixed draw SEED.
# It is outside CI, because 200 samples of both benches take far longer than
# CI allows. The run's command, commit, time and exit status go into
# build/mc_run.txt, so that make mc-report can write the report again.
SAMPLES ?= 200
SEED ?= 0
MC_JOBS ?= 3
MC_OUT := build/mc
MC_COMMAND = signoff sim signoff/duiren.toml bandpass_ac inductor_ac --corner tt --samples $(SAMPLES) --seed $(SEED) -j $(MC_JOBS) --out $(MC_OUT)
mc: layout netlist benches
	@test -z "$(OWN_TARGET)" || { echo "make: mc runs on the committed target" >&2; exit 1; }
	@mkdir -p build
	@start=$$(date +%s); \
	{ echo "command = $(MC_COMMAND)"; \
	  echo "commit = $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain --untracked-files=no)" || echo ' with uncommitted changes')"; \
	  echo "started = $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  echo "samples = $(SAMPLES)"; \
	  echo "seed = $(SEED)"; } > build/mc_run.txt; \
	echo "mc: $(MC_COMMAND)"; \
	{ $(MC_COMMAND); echo "status = $$?" >> build/mc_run.txt; } 2>&1 | tee build/mc_sim.txt; \
	echo "seconds = $$(( $$(date +%s) - start ))" >> build/mc_run.txt
	$(MAKE) --no-print-directory mc-report
	@grep -qx 'status = 0' build/mc_run.txt || { echo "mc: signoff sim did not exit 0, see build/mc_sim.txt" >&2; exit 1; }

# Write the Monte Carlo report from the last run
mc-report:
	tclsh xschem/tb/mc_report.tcl --run build/mc_run.txt --output build/mc_sim.txt --runs $(MC_OUT) --report doc/reports/monte_carlo.md --histogram doc/reports/monte_carlo_f0.svg

# Run what the datasheet reads
# The record names each run's command, commit, start and exit status,
# because signoff's report.json holds none of them. The curve benches run
# through signoff/datasheet.toml, which adds them to the sign-off
# configuration, so that CI's sign-off leaves them out. Each run takes
# DATASHEET_JOBS cores.
DATASHEET_OUT := build/datasheet
DATASHEET_CORNERS := $(shell awk '/^\[\[/ { corner = ($$0 == "[[corner]]") } corner && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' signoff/duiren.limits.toml | paste -sd,)
DATASHEET_JOBS ?= 2
SPEC_COMMAND = signoff run signoff/duiren.toml --only spec -j $(DATASHEET_JOBS)
CORNERS_COMMAND = signoff sim signoff/duiren.toml bandpass_ac --corner $(DATASHEET_CORNERS) --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET_OUT)/corners
CURVES_COMMAND = signoff sim signoff/datasheet.toml $(DATASHEET_BENCHES) --corner tt --samples 0 -j $(DATASHEET_JOBS) --out $(DATASHEET_OUT)/curves
datasheet-runs: layout netlist benches $(DATASHEET_BENCHES:%=$(BUILD)/benches/%.spice)
	@test -z "$(OWN_TARGET)" || { echo "make: the datasheet is of the committed target" >&2; exit 1; }
	@mkdir -p $(DATASHEET_OUT)
	@commit="$$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain --untracked-files=no)" || echo ' with uncommitted changes')"; \
	{ echo "spec_command = $(SPEC_COMMAND)"; echo "spec_commit = $$commit"; echo "spec_started = $$(date -u '+%Y-%m-%d %H:%M UTC')"; } > $(DATASHEET_OUT)/run.txt; \
	echo "datasheet-runs: $(SPEC_COMMAND)"; \
	$(SPEC_COMMAND); echo "spec_status = $$?" >> $(DATASHEET_OUT)/run.txt; \
	{ echo "corners_command = $(CORNERS_COMMAND)"; echo "corners_commit = $$commit"; echo "corners_started = $$(date -u '+%Y-%m-%d %H:%M UTC')"; } >> $(DATASHEET_OUT)/run.txt; \
	echo "datasheet-runs: $(CORNERS_COMMAND)"; \
	$(CORNERS_COMMAND); echo "corners_status = $$?" >> $(DATASHEET_OUT)/run.txt; \
	{ echo "curves_command = $(CURVES_COMMAND)"; echo "curves_commit = $$commit"; echo "curves_started = $$(date -u '+%Y-%m-%d %H:%M UTC')"; } >> $(DATASHEET_OUT)/run.txt; \
	echo "datasheet-runs: $(CURVES_COMMAND)"; \
	$(CURVES_COMMAND); echo "curves_status = $$?" >> $(DATASHEET_OUT)/run.txt

# Write the datasheet from the last runs
datasheet:
	tclsh doc/datasheet.tcl --spec build/signoff/duiren/spec --report build/signoff/duiren/report.json --run $(DATASHEET_OUT)/run.txt --corners $(DATASHEET_OUT)/corners --curves $(DATASHEET_OUT)/curves --output doc/datasheet.md --plots doc/datasheet

# Report the operating point at every corner
op-report: build/sizing/design.tcl build/netlist/duiren_inductor.spice build/benches/operating_point.spice
	tclsh xschem/tb/op_report.tcl signoff/duiren.toml signoff/duiren.limits.toml build/sizing/design.tcl doc/reports/operating_point.md

# Sign off the committed target
# The fault q_uses_gm2_derivation runs the derivation tests in a copy, so the
# venv is made first.
signoff: all venv
	@test -z "$(OWN_TARGET)" || { echo "make: signoff runs on the committed target; use make TARGET=$(TARGET) lvs or signoff-sim" >&2; exit 1; }
	signoff run signoff/duiren.toml

clean:
	rm -rf build
