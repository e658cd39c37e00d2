# Ducaz build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON ?= python3
PYTHON_EXE ?= python3

CELLS := ducaz_bias ducaz_ota_main ducaz_ota_null ducaz_output_stage ducaz_switch ducaz_phase_driver ducaz_gain_network
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all views netlists layout network-layout png schematics transfer test records crossings redraw-check datasheet clean
all: views transfer

views: netlists sequencer layout network-layout

netlists: $(NETLISTS)

# Netlist leaf cells
# xschem exits 1 without a netlist where HOME has no .xschem, so the folder is made first.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q "^\.subckt $*" $@ && ! grep -q "IS MISSING" $@ || { echo "bad netlist $@"; rm -f $@; exit 1; }

# Check the redrawn leaves once
# Each leaf's netlist is compared with the one that its schematic wrote at
# REDRAW_BASE, the last commit before the redraw. Nets may be renamed one for one.
# The gain network has been resized since, so it differs there by design.
REDRAW_BASE ?= dc35080
REDRAW_DIR := build/redraw

redraw-check: netlists
	@mkdir -p $(REDRAW_DIR)/old $(HOME)/.xschem
	@failed=""; \
	for cell in $(CELLS); do \
	  git show $(REDRAW_BASE):xschem/$$cell.sch > $(REDRAW_DIR)/old/$$cell.sch || exit 1; \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(REDRAW_DIR)/old -N $$cell.spice $(REDRAW_DIR)/old/$$cell.sch > /dev/null 2>&1 || exit 1; \
	  $(PYTHON) xschem/compare_netlists.py $(REDRAW_DIR)/old/$$cell.spice build/xschem/$$cell.spice || failed="$$failed $$cell"; \
	done; \
	if [ -n "$$failed" ]; then echo "redraw-check: differs at$$failed"; exit 1; fi

-include rtl/sequencer.mk
include flow/flow.mk

# Draw the core
# Magic exits 0 even when the script stops on an error, so the old GDS is
# removed first and its absence fails the target.
layout: build/layout/ducaz_core.gds

build/layout/ducaz_core.gds: layout/ducaz_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/ducaz_core.log 2>&1
	@grep "^ducaz_core:" $(@D)/ducaz_core.log || true
	@test -f $@ || { echo "no layout written; see $(@D)/ducaz_core.log"; exit 1; }

# Draw the gain network
# Magic leaves EXTBlock off its rppd units, so a KLayout step adds it to the
# GDS that is signed off. Both outputs are removed first, as for the core.
network-layout: build/layout/ducaz_gain_network.gds

build/layout/ducaz_gain_network.gds: layout/ducaz_gain_network.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@ $(@D)/ducaz_gain_network_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/ducaz_gain_network.log 2>&1
	@grep "^ducaz_gain_network: .* tracks" $(@D)/ducaz_gain_network.log || true
	@test -f $(@D)/ducaz_gain_network_magic.gds || { echo "no layout written; see $(@D)/ducaz_gain_network.log"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(@D)/ducaz_gain_network_magic.gds $@
	@test -f $@ || { echo "no layout written for the gain network"; exit 1; }

# Pictures of the core and the network for the documents
png: doc/ducaz_core_layout.png doc/ducaz_gain_network_layout.png

doc/ducaz_core_layout.png: build/layout/ducaz_core.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@

doc/ducaz_gain_network_layout.png: build/layout/ducaz_gain_network.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@ 900

# Draw the leaf schematics for the datasheet
# xschem writes a PNG only through an X display, so it runs under xvfb-run and
# is stopped by timeout if a Tcl error leaves it waiting. The picture is cut to
# the drawing at one scale for every cell, and its colours are reduced afterwards
# to keep the file small. The metadata is stripped so that a rebuild gives the
# same file.
SCHEMATIC_SCALE := 1.2
SCHEMATIC_DIR := build/schematics

schematics: $(CELLS:%=doc/schematic_%.png)

doc/schematic_%.png: xschem/%.sch
	@mkdir -p $(SCHEMATIC_DIR) $(HOME)/.xschem
	@rm -f $(SCHEMATIC_DIR)/$*.png
	timeout 120 xvfb-run -a xschem -r --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' \
	  --command 'xschem select_all; lassign [xschem get bbox_selected] x1 y1 x2 y2; xschem unselect_all; \
	    set x1 [expr {$$x1 - 20}]; set y1 [expr {$$y1 - 20}]; set x2 [expr {$$x2 + 20}]; set y2 [expr {$$y2 + 20}]; \
	    set width [expr {int(($$x2 - $$x1) * $(SCHEMATIC_SCALE))}]; set height [expr {int(($$y2 - $$y1) * $(SCHEMATIC_SCALE))}]; \
	    xschem print png $(SCHEMATIC_DIR)/$*.png $$width $$height $$x1 $$y1 $$x2 $$y2; xschem exit closewindow force' \
	  $< < /dev/null > $(SCHEMATIC_DIR)/$*.log 2>&1
	@test -s $(SCHEMATIC_DIR)/$*.png || { echo "no picture written for $*; see $(SCHEMATIC_DIR)/$*.log"; exit 1; }
	convert $(SCHEMATIC_DIR)/$*.png -strip -colors 32 PNG8:$@

# Typical transfer of the whole macro
transfer: views
	signoff sim signoff/ducaz.toml transfer --corner tt

clean:
	rm -rf build

# Tests and sign-off
# Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN exits 0 while
# every failure is listed in signoff/pending.
test: views
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ducaz.toml
	signoff run signoff/ducaz_core.toml
	signoff run signoff/ducaz_gain_network.toml

# Recorded runs outside CI
records: views
	signoff sim signoff/ducaz.toml wake_forced --corner slow --samples 10 --at forced_to_vdd=0,1 --out build/records/wake_forced
	signoff sim signoff/ducaz.toml late_vdd vdd_dropout --corner slow,fast --out build/records/supply_sequencing
	signoff sim signoff/ducaz.toml phase_driver_novddd --corner slow,fast --out build/records/novddd
	signoff sim signoff/ducaz.toml mismatch_cosim mismatch_gates --corner tt --schematic --samples 2 --out build/records/mismatch
	signoff sim signoff/ducaz.toml offset --corner tt --samples 0 --at plant=0,50e-6 --out build/records/readback

# Datasheet curves
# The curves come from the last sign-off run in build/signoff/ducaz (make test)
# and from a short held-phase supply sweep made here. The script needs matplotlib.
datasheet: views
	signoff sim signoff/ducaz.toml psrr_ac --corner tt --out build/datasheet
	$(PYTHON) doc/plots.py --signoff build/signoff/ducaz --records build/datasheet --out doc

# Range crossings outside CI
# Each corner runs alone, because sequencer_gates has no VDD and signoff refuses a
# deck that ignores a supply which differs between the corners of one run. Each
# run leaves its figures in spec/table.md and spec/values.csv under its folder.
CROSSING_BENCHES := startup bias_op phase_driver ota_main ota_null output_stage switch sequencer_gates stability transfer_static
CROSSING_REFERENCES := tt slow fast
CROSSING_CORNERS := ss_cold_high ss_hot ff_hot_low ss_passives_bcs ff_passives_wcs
CROSSING_DIR := build/records/crossings

crossings: views
	@mkdir -p $(CROSSING_DIR)
	@failed=""; \
	for corner in $(CROSSING_REFERENCES) $(CROSSING_CORNERS); do \
	  case " $(CROSSING_REFERENCES) " in *" $$corner "*) config=signoff/ducaz.toml ;; *) config=benches/records/crossings.toml ;; esac; \
	  echo "crossings: $$corner from $$config"; \
	  signoff sim $$config $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 2 --out $(CROSSING_DIR)/$$corner \
	    > $(CROSSING_DIR)/$$corner.log 2>&1 || failed="$$failed $$corner"; \
	  tail -n 1 $(CROSSING_DIR)/$$corner.log; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: failed at$$failed"; exit 1; fi
