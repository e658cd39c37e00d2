* Ducaz mismatch draw with the sequencer in d_cosim
.include ../fixture.spice
* sequencer in d_cosim
.include ../../spice/ducaz_sequencer_cosim.spice

vvdd vdd_src 0 {vdd}
vsensp sensp_src 0 0.05
vsensn sensn_src 0 0

* Print the draws of one main input device, which the transistor netlist must match.
.control
op
let minpa_delvto_uv = @n.xdut.xcore.xmain.xminpa.nsg13_hv_pmos[delvto]*1e6
let minpa_factuo = @n.xdut.xcore.xmain.xminpa.nsg13_hv_pmos[factuo]
let minpa_vth_mv = @n.xdut.xcore.xmain.xminpa.nsg13_hv_pmos[vth]*1e3
print minpa_delvto_uv minpa_factuo minpa_vth_mv
.endc
.end
