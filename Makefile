# NAHLA build, tests and sign-off

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
PDK ?= sky130A
export PDK

BUILD    := build
VENV     := $(BUILD)/venv
PYTHON   := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG   := signoff/nahla.toml

LEAVES   := lna_stage1 lna_stage2 lna_bias rf_detector atest_mux rail_clamp
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
CORE     := lna_stage1 lna_stage2 lna_bias rf_detector atest_mux
LVS_NETLISTS := $(CORE:%=$(BUILD)/lvs/%.spice)
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT   := $(BUILD)/layout/nahla_core.gds
EXTRACTED := $(BUILD)/layout/nahla_core.spice

.PHONY: all netlists layout picture rtl venv test test-rf test-ctl test-flow test-model flow bench signoff crossings mismatch plots nf-sweep det-sweep clean

all: netlists layout rtl

# Leaf schematics
netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder, and runs started together can drop a
# netlist unless undo is kept in memory. top_is_subckt keeps the .subckt
# line, so plain ngspice can include the netlist too.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

# The leaves inside the core once more, for LVS: the wire-load estimates
# (ideal capacitors named CW_ or Cw) are left out, because the extraction
# replaces them and LVS refuses ideal elements
$(BUILD)/lvs/%.spice: $(BUILD)/xschem/%.spice
	@mkdir -p $(@D)
	sed '/^C[Ww]/d' $< > $@

# The drawn core. Magic may leave cells of its own in its working folder,
# so it runs in build/layout, and a script error leaves no GDS behind.
layout: $(LAYOUT) $(EXTRACTED) $(LVS_NETLISTS)

$(LAYOUT): layout/nahla_core.tcl layout/stage1.tcl layout/stage2.tcl layout/bias.tcl layout/decap.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/nahla_core.tcl \
	    < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s $@ || { cat $(@D)/magic.log; echo "error: Magic wrote no $@" >&2; exit 1; }

$(EXTRACTED): $(LAYOUT) layout/extract.tcl
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl \
	    < /dev/null > extract.log 2>&1 || { cat extract.log; exit 1; }
	@grep -q '^.subckt nahla_core ' $@ || { cat $(@D)/extract.log; echo "error: Magic wrote no $@" >&2; exit 1; }

# The controller through the OpenROAD flow, as the flow bench runs it
flow:
	sh flow/run.sh

# Picture of the drawn core for the documents (not part of CI)
picture: $(LAYOUT)
	$(PYTHON_EXE) layout/picture.py $(LAYOUT) doc/layout.png

# Controller for d_cosim, through Verilator
# vlnggen names the library after the first .v file and exits 0 even when
# Verilator fails, so the old library goes first and the new one must exist.
# Compiler flags from outside are dropped and -march=native is refused,
# because gcc 12 miscompiles under it on some hosts.
CTL_COSIM := $(BUILD)/ctl/nahla_ctl_cosim.so

rtl: $(CTL_COSIM)

$(CTL_COSIM): rtl/nahla_ctl_cosim.v rtl/nahla_ctl.sv
	@mkdir -p $(@D)
	rm -rf $@ $(@D)/nahla_ctl_cosim_obj_dir
	cd $(@D) && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u MAKEFLAGS -u MFLAGS \
	    ngspice -b -q vlnggen $(CURDIR)/rtl/nahla_ctl_cosim.v $(CURDIR)/rtl/nahla_ctl.sv \
	    > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@if grep -q -e '-march=native' $(@D)/vlnggen.log; then echo "error: vlnggen compiled with -march=native" >&2; exit 1; fi
	@test -s $@ || { cat $(@D)/vlnggen.log; echo "error: vlnggen made no $@" >&2; exit 1; }

# Python environment for rf/
venv: $(VENV)/.done

$(VENV)/.done: rf/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r rf/requirements.txt
	touch $@

# Tests
test: test-rf test-ctl test-flow test-model

test-rf: venv
	$(PYTHON) -m pytest -q rf/tests

test-flow: venv
	$(PYTHON) -m pytest -q flow/tests

test-ctl:
	sh tb/run_ctl.sh

# The chain model and the fits that feed it, in Icarus and pytest
test-model: venv
	$(PYTHON) -m pytest -q model/tests

# One bench at one corner: make bench BENCH=sp CORNER=tt
BENCH  ?= sp
CORNER ?= tt
bench: all venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The whole sign-off
signoff: all venv
	signoff run $(CONFIG)
	signoff run signoff/nahla_core.toml

# Sweeps outside CI, each leaving its table and run logs under build/.
# Their results are recorded in doc/corners.rst.

# The crossings of the specification's ranges (signoff/crossings.toml)
JOBS ?= 8
crossings: all venv
	signoff run -j $(JOBS) signoff/crossings.toml > $(BUILD)/crossings.log 2>&1; \
	    status=$$?; cat $(BUILD)/crossings.log; exit $$status

# The detector's mismatch run at the two hot corners
mismatch: all venv
	@mkdir -p $(BUILD)/mismatch
	signoff sim -j $(JOBS) $(CONFIG) det --corner ss_hot,ff_hot --samples 10 \
	    --out $(BUILD)/mismatch > $(BUILD)/mismatch.log 2>&1; \
	    status=$$?; cat $(BUILD)/mismatch.log; exit $$status

# Datasheet plots from the last sign-off run (not part of CI). Each plot's
# title names the commit that its run was made on, marked when files other
# than the plots themselves differ from it.
COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null || echo unknown)$(shell \
    git diff --quiet HEAD -- . ':(exclude)doc/*.png' 2>/dev/null || echo -modified)

plots: venv
	$(VENV)/bin/pip install -q -r doc/requirements.txt
	$(PYTHON) doc/plots.py --run "sign-off run of $(COMMIT)"

# Datasheet curves (not part of CI), run through signoff/curves.toml: each
# leaves its run folder and its table under build/curves and its plot in
# doc/. Their results are recorded in doc/curves.rst.
CURVES_DIR    := $(BUILD)/curves
CURVE_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
DET_LEVELS    := -40,-38,-36,-34,-32,-30,-28,-26,-24,-22,-20,-18,-16,-14,-12,-10
comma := ,
space := $(empty) $(empty)

# Noise figure from 2.0 to 2.9 GHz at the five corners
nf-sweep: all venv
	@mkdir -p $(CURVES_DIR)
	signoff sim -j $(JOBS) signoff/curves.toml nf_sweep --corner $(subst $(space),$(comma),$(CURVE_CORNERS)) \
	    --out $(CURVES_DIR)/nf > $(CURVES_DIR)/nf.log 2>&1; \
	    status=$$?; cat $(CURVES_DIR)/nf.log; exit $$status
	$(PYTHON) benches/curves.py nf $(CURVES_DIR)/nf $(CURVES_DIR)/nf_sweep.csv --corners $(CURVE_CORNERS)
	$(VENV)/bin/pip install -q -r doc/requirements.txt
	$(PYTHON) doc/plots.py --run "make nf-sweep on $(COMMIT)" --nf $(CURVES_DIR)/nf_sweep.csv

# ATEST in detector mode against RF input power at 2.44 GHz, one run a level
det-sweep: all venv
	@mkdir -p $(CURVES_DIR)
	signoff sim -j $(JOBS) signoff/curves.toml det_sweep --corner tt --at pin_dbm=$(DET_LEVELS) \
	    --out $(CURVES_DIR)/det > $(CURVES_DIR)/det.log 2>&1; \
	    status=$$?; cat $(CURVES_DIR)/det.log; exit $$status
	$(PYTHON) benches/curves.py det $(CURVES_DIR)/det $(CURVES_DIR)/det_sweep.csv
	$(VENV)/bin/pip install -q -r doc/requirements.txt
	$(PYTHON) doc/plots.py --run "make det-sweep on $(COMMIT)" --det $(CURVES_DIR)/det_sweep.csv

clean:
	rm -rf $(BUILD)

# Package sweep (not part of CI): the sp and noise benches and the two-tone
# run of the 2.440 and 2.445 GHz pair alone, at every corner, over the
# package window an integrator can hold. Each parameter is swept alone with
# the others at their defaults (lvdd 1 nH, lvss 0.3 nH, lvssin 0.5 nH, kbond
# 0.3, lpaddle 0.05 nH), then every bond at 1.5 times its default with kbond
# 0.5 and lpaddle 0.2 nH, as the sp_heavy bench has it. Each setting gets
# its own run folder, and its corners run in parallel.
PACKAGE_CONFIG   := signoff/package.toml
PACKAGE_BENCHES  := sp noise twotone_centre
PACKAGE_LVDD     := 0n 0.25n 0.5n 1n 1.5n 2n
PACKAGE_LVSS     := 0.2n 0.3n 0.4n 0.5n 0.6n
PACKAGE_LVSSIN   := 0.35n 0.45n 0.5n 0.55n 0.65n
PACKAGE_KBOND    := 0 0.1 0.2 0.3 0.4 0.5
PACKAGE_LPADDLE  := 0n 0.05n 0.1n 0.15n 0.2n
PACKAGE_HEAVY    := lvdd=1.5n,lvss=0.45n,lvssin=0.75n,kbond=0.5,lpaddle=0.2n
PACKAGE_SETTINGS := $(PACKAGE_LVDD:%=lvdd=%) $(PACKAGE_LVSS:%=lvss=%) $(PACKAGE_LVSSIN:%=lvssin=%) \
                    $(PACKAGE_KBOND:%=kbond=%) $(PACKAGE_LPADDLE:%=lpaddle=%) $(PACKAGE_HEAVY)
PACKAGE_CORNERS  := tt ss_hot ss_cold ff_cold ff_hot
PACKAGE_DIR      := $(BUILD)/package_sweep

# signoff sim exits 1 when a row misses, which a sweep expects, so only a
# higher status stops it; benches/package_sweep.py then fails on any run
# that left a figure out. Each run keeps signoff's flat copy of the core
# (35 MB), which the table does not need, so it is deleted.
.PHONY: package-sweep
package-sweep: JOBS = 6
package-sweep: all venv
	rm -rf $(PACKAGE_DIR)
	mkdir -p $(PACKAGE_DIR)
	for setting in $(PACKAGE_SETTINGS); do \
	  run=$$(echo $$setting | tr '=,' '__'); \
	  signoff sim -j $(JOBS) $(PACKAGE_CONFIG) $(PACKAGE_BENCHES) --corner $(subst $(space),$(comma),$(PACKAGE_CORNERS)) \
	    $$(echo $$setting | sed 's/^/--at /; s/,/ --at /g') \
	    --out $(PACKAGE_DIR)/$$run > $(PACKAGE_DIR)/$$run.log 2>&1; \
	  [ $$? -le 1 ] || { cat $(PACKAGE_DIR)/$$run.log; exit 1; }; \
	  rm -f $(PACKAGE_DIR)/$$run/cells/*/flat.gds; \
	done
	$(PYTHON) benches/package_sweep.py $(PACKAGE_DIR) --corners $(PACKAGE_CORNERS) --settings $(PACKAGE_SETTINGS) \
	  --csv $(PACKAGE_DIR)/figures.csv > $(PACKAGE_DIR)/table.rst; status=$$?; cat $(PACKAGE_DIR)/table.rst; exit $$status
