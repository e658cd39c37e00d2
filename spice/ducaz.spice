* Ducaz macro

.include ducaz_core.spice

.subckt ducaz VDD VDDD VSS SENSP SENSN REF CLK PD OUT READY

* bias and phases
xbias VDD VSS EN ENB VBP VCP VCN VBN VAZ BIAS_OK ducaz_bias
xdrv VDD VDDD VSS PD PHI1_L PHI2_L RST_L BIAS_OK PHI1 PHI1B PHI2 PHI2B PHI1R PHI1RB PHI2R PHI2RB
+ RST RSTB EN ENB PHI1_FB PHI2_FB BIAS_OK_L ducaz_phase_driver

* amplifier
xcore VDD VSS INP INN MOUT VAZ VBP VCP VCN VBN
+ PHI1 PHI1B PHI2 PHI2B PHI1R PHI1RB PHI2R PHI2RB RST RSTB ducaz_core
xout VDD VSS MOUT OUT VBP ENB ducaz_output_stage
xnet SENSP SENSN REF INP INN OUT VSS ducaz_gain_network

* estimated wire loads
* The drawn gain network carries its own on INP, INN and OUT.
xwmout MOUT VSS cparasitic C=10f
xwvaz VAZ VSS cparasitic C=50f

* sequencer
* The deck includes one of its two netlists, transistors or d_cosim. The instance is
* placed after every analog block to give the analog devices the same mismatch draws
* with either netlist, because ngspice draws mismatch in netlist order.
xseq CLK PD BIAS_OK_L PHI1_FB PHI2_FB PHI1_L PHI2_L RST_L READY VDDD VSS ducaz_sequencer
.ends ducaz
