# Ducaz build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := ducaz_bias ducaz_ota_main ducaz_ota_null ducaz_output_stage ducaz_switch ducaz_phase_driver ducaz_gain_network
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists test clean
all: netlists sequencer

netlists: $(NETLISTS)

# Netlist leaf cells
# xschem exits 1 without a netlist where HOME has no .xschem, so the folder is made first.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q "^\.subckt $*" $@ && ! grep -q "IS MISSING" $@ || { echo "bad netlist $@"; rm -f $@; exit 1; }

-include rtl/sequencer.mk

clean:
	rm -rf build
