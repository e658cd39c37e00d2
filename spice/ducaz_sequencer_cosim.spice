* Ducaz sequencer in d_cosim

* Thresholds and output levels follow the parameter vddd, and VDD is left open, so this
* netlist suits only decks that hold VDDD at vddd. It draws no supply current.
.subckt ducaz_sequencer CLK PD BIAS_OK PHI1_FB PHI2_FB PHI1 PHI2 RST READY VDD VSS

* Threshold the inputs
aread [CLK PD BIAS_OK PHI1_FB PHI2_FB] [clk_d pd_d bias_ok_d phi1_fb_d phi2_fb_d] sequencer_threshold
.model sequencer_threshold adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p)

* Run the gate netlist in Icarus
* The compiled design is named from $ROOT, which signoff links into each run folder,
* because ngspice lowers the case of sim_args. Keep the whole model on one line, so
* that the link is made. The delay is the kit flop's clock-to-Q at typical corner
* (sg13g2_dfrbpq_1, 156 ps), since Icarus runs the kit models without their timing.
asequencer [clk_d pd_d bias_ok_d phi1_fb_d phi2_fb_d] [phi1_d phi2_d rst_d ready_d] sequencer_gates
.model sequencer_gates d_cosim(simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"] delay=150p)

* Drive the output levels
adrive [phi1_d phi2_d rst_d ready_d] [phi1_out phi2_out rst_out ready_out] sequencer_level
.model sequencer_level dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=50p t_fall=50p)

* Add the output cells' drive
* Each resistor is the mean of the rise and fall delay slopes over ln 2, at the
* lightest loads of the typical Liberty (sg13g2_stdcell_typ_1p20V_25C), for the
* cell that drives the pin: sg13g2_nor3_1 (12.8 and 3.3 kOhm) on PHI1 and PHI2,
* sg13g2_nand2_1 (4.1 and 6.1 kOhm) on RST, sg13g2_and2_1 (4.4 and 3.6 kOhm) on READY.
* The capacitors stand for each cell's own output diffusion.
rphi1 phi1_out PHI1 8k
rphi2 phi2_out PHI2 8k
rrst rst_out RST 5k
rready ready_out READY 4k
cphi1 PHI1 VSS 2f
cphi2 PHI2 VSS 2f
crst RST VSS 2f
cready READY VSS 2f
.ends ducaz_sequencer
