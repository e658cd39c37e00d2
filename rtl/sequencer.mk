# Sequencer synthesis and benches

SEQUENCER_N_READY ?= 8
SEQUENCER_DIR := build/sequencer
SEQUENCER_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQUENCER_LIBERTY := $(SEQUENCER_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQUENCER_CELL_SPICE := $(SEQUENCER_CELLS)/spice/sg13g2_stdcell.spice
SEQUENCER_CELL_MODELS := $(SEQUENCER_CELLS)/verilog/sg13g2_stdcell.v $(SEQUENCER_CELLS)/verilog/sg13g2_udp.v
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: sequencer sim-sequencer sim-sequencer-reset FORCE

sequencer: $(SEQUENCER_DIR)/ducaz_sequencer.v $(SEQUENCER_DIR)/ducaz_sequencer.spice $(SEQUENCER_DIR)/sequencer_cosim.vvp $(SEQUENCER_DIR)/ducaz_sequencer_shunted.spice

# Rebuild when N_READY changes
$(SEQUENCER_DIR)/n_ready: FORCE
	@mkdir -p $(@D)
	@echo $(SEQUENCER_N_READY) | cmp -s - $@ || echo $(SEQUENCER_N_READY) > $@

# Synthesis script
# read_slang reorders the module's ports, so the Verilog front end is used instead.
SEQUENCER_SYNTH = \
  read_verilog -sv rtl/ducaz_sequencer.sv; \
  chparam -set N_READY $(SEQUENCER_N_READY) ducaz_sequencer; \
  read_liberty -lib $(SEQUENCER_LIBERTY); \
  synth -top ducaz_sequencer -flatten; \
  dfflibmap -liberty $(SEQUENCER_LIBERTY); \
  opt -purge; \
  abc -liberty $(SEQUENCER_LIBERTY); \
  opt_merge; \
  opt_clean -purge; \
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
  insbuf -buf sg13g2_buf_1 A X; \
  splitnets -ports; \
  opt_clean -purge; \
  check -assert -noinit; \
  tee -o $(SEQUENCER_DIR)/cells.txt stat -liberty $(SEQUENCER_LIBERTY); \
  write_verilog -noattr -noexpr $(SEQUENCER_DIR)/ducaz_sequencer.v

# Synthesise to kit cells
$(SEQUENCER_DIR)/ducaz_sequencer.v: rtl/ducaz_sequencer.sv rtl/sequencer.mk $(SEQUENCER_DIR)/n_ready
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(SEQUENCER_DIR)/synth.log -p '$(SEQUENCER_SYNTH)'
	@! grep -q -i 'latch\|\$$_\|sg13g2_dl[hl]' $(SEQUENCER_DIR)/cells.txt || { echo "unmapped cell or latch in $@"; rm -f $@; exit 1; }

# Write the transistor-level netlist
# Yosys orders a cell's pins as its liberty does, so every instance is written here
# in the kit's SPICE pin order instead, with VDD and VSS as the supply pins.
$(SEQUENCER_DIR)/ducaz_sequencer.spice: $(SEQUENCER_DIR)/ducaz_sequencer.v
	awk ' \
	  FNR == NR { if (tolower($$1) == ".subckt") { pins[$$2] = ""; for (i = 3; i <= NF; i++) pins[$$2] = pins[$$2] " " $$i } next } \
	  function net(text) { gsub(/[\\ ]/, "", text); gsub(/[][]/, "_", text); return text } \
	  /^ *assign / { print "unexpected assign: " $$0 > "/dev/stderr"; failed = 1 } \
	  /^module / { line = $$0; sub(/^module [^(]*\(/, "", line); sub(/\);.*/, "", line); gsub(/, */, " ", line); \
	    print "* ducaz_sequencer gate netlist, kit cells in SPICE pin order"; \
	    print ".subckt ducaz_sequencer " line " VDD VSS"; next } \
	  /^  sg13g2_[a-z0-9_]+ .* \($$/ { type = $$1; name = net($$2); delete conn; next } \
	  /^    \./ { line = $$0; sub(/^ *\./, "", line); pin = line; sub(/\(.*/, "", pin); sub(/^[^(]*\(/, "", line); sub(/\),?$$/, "", line); \
	    conn[pin] = net(line); if (conn[pin] ~ /^[0-9]/) { print "constant on " name > "/dev/stderr"; failed = 1 } next } \
	  /^  \);/ { if (!(type in pins)) { print "no SPICE cell " type > "/dev/stderr"; failed = 1 } \
	    count = split(pins[type], order, " "); out = "X" name; \
	    for (i = 1; i <= count; i++) { p = order[i]; \
	      if (p == "VDD" || p == "VSS") out = out " " p; \
	      else if (p in conn) out = out " " conn[p]; \
	      else out = out " " name "_" p "_open" } \
	    for (p in conn) if (!index(pins[type] " ", " " p " ")) { print "pin " p " not on " type > "/dev/stderr"; failed = 1 } \
	    print out " " type; cells++; next } \
	  END { print ".ends ducaz_sequencer"; if (failed || !cells) exit 1 } \
	  ' $(SEQUENCER_CELL_SPICE) $< > $@.tmp
	@grep -q "^\.subckt ducaz_sequencer CLK PD BIAS_OK PHI1_FB PHI2_FB PHI1 PHI2 RST READY VDD VSS$$" $@.tmp || { echo "bad port order in $@"; exit 1; }
	@mv $@.tmp $@
	@echo "sequencer: $$(grep -c '^X' $@) cells in $@"

# Compile the gate netlist for d_cosim
# The ngspice shim maps d_cosim's pins onto the top module's ports by direction and
# order, so the top must keep one input and one output vector. The kit models' note on
# ifnone paths is dropped, as in the reset test.
$(SEQUENCER_DIR)/sequencer_cosim.vvp: tb/sequencer_cosim.v $(SEQUENCER_DIR)/ducaz_sequencer.v
	@{ $(IVERILOG) -g2012 -Wno-timescale -o $@.tmp -s sequencer_cosim $^ $(SEQUENCER_CELL_MODELS) 2>&1; \
	  echo $$? > $@.rc; } | grep -v 'sorry: ifnone with an edge-sensitive path' || true
	@rc=$$(cat $@.rc); rm -f $@.rc; exit $$rc
	@grep -q '^ *\.port_info 0 /INPUT 5 "inputs";$$' $@.tmp && grep -q '^ *\.port_info 1 /OUTPUT 4 "outputs";$$' $@.tmp \
	  || { echo "sequencer_cosim needs one 5-bit input and one 4-bit output"; exit 1; }
	@mv $@.tmp $@
	@echo "sequencer: d_cosim design in $@"

# Load every logic node for the macro benches that keep the sequencer on transistors
# With only their own capacitance, the kit flops stall ngspice's step at clock edges
# and at the clear's release. 10 fF on every node of the logic alone cures it, where
# the kit cells' extracted capacitance does not.
$(SEQUENCER_DIR)/ducaz_sequencer_shunted.spice: $(SEQUENCER_DIR)/ducaz_sequencer.spice rtl/logic_shunt.py
	$(PYTHON) rtl/logic_shunt.py $(SEQUENCER_CELL_SPICE) $< 10f > $@.tmp
	@mv $@.tmp $@

# Run the behavioural bench
sim-sequencer:
	@mkdir -p $(SEQUENCER_DIR)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(SEQUENCER_DIR)/sequencer_tb.vvp -s sequencer_tb \
	  tb/sequencer_tb.sv tb/sequencer_lane.sv rtl/ducaz_sequencer.sv
	@{ $(VVP) -n $(SEQUENCER_DIR)/sequencer_tb.vvp; echo $$? > $(SEQUENCER_DIR)/sequencer_tb.rc; } | tee $(SEQUENCER_DIR)/sequencer_tb.log
	@exit $$(cat $(SEQUENCER_DIR)/sequencer_tb.rc)
	@grep -q '^failures = [0-9]*$$' $(SEQUENCER_DIR)/sequencer_tb.log || { echo "bench ended without a result"; exit 1; }

# Run the reset test on the RTL and on the gate netlist
# The gate netlist is renamed so that both run side by side in one simulation. Icarus
# ignores the kit models' timing and says so for every ifnone path, so that note is dropped.
sim-sequencer-reset: $(SEQUENCER_DIR)/ducaz_sequencer.v
	@mkdir -p $(SEQUENCER_DIR)
	sed 's/^module ducaz_sequencer(/module ducaz_sequencer_gates(/' $< > $(SEQUENCER_DIR)/ducaz_sequencer_gates.v
	@{ $(IVERILOG) -g2012 -Wno-timescale -o $(SEQUENCER_DIR)/sequencer_reset_tb.vvp -s sequencer_reset_tb \
	  -P sequencer_reset_tb.N_READY=$(SEQUENCER_N_READY) \
	  tb/sequencer_reset_tb.sv rtl/ducaz_sequencer.sv $(SEQUENCER_DIR)/ducaz_sequencer_gates.v $(SEQUENCER_CELL_MODELS) 2>&1; \
	  echo $$? > $(SEQUENCER_DIR)/sequencer_reset_tb.rc; } | grep -v 'sorry: ifnone with an edge-sensitive path' || true
	@exit $$(cat $(SEQUENCER_DIR)/sequencer_reset_tb.rc)
	@{ $(VVP) -n $(SEQUENCER_DIR)/sequencer_reset_tb.vvp; echo $$? > $(SEQUENCER_DIR)/sequencer_reset_tb.rc; } | tee $(SEQUENCER_DIR)/sequencer_reset_tb.log
	@exit $$(cat $(SEQUENCER_DIR)/sequencer_reset_tb.rc)
	@grep -q '^unknown_outputs = [0-9]*$$' $(SEQUENCER_DIR)/sequencer_reset_tb.log || { echo "bench ended without a result"; exit 1; }
