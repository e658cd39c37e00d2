* Ducaz with VDD arriving 100 us after VDDD
.include ../fixture.spice
* sequencer on transistors, 10 fF on each logic node against step stalls at the flops' edges
.include ../../build/sequencer/ducaz_sequencer_shunted.spice
.param release=1u

* VDDD, CLK and PD low from the start, VDD ramped from 100 us
vvdd vdd_src 0 pwl(0 0 100u 0 105u {vdd})
vsensp sensp_src 0 0.05
vsensn sensn_src 0 0

.option method=gear reltol=1e-4

* Limit the step to 10 ns. At 50 ns the slow run stalled 19 us into the VDD ramp,
* as a level shifter of the phase driver regenerated after a long accepted step.
.tran 20n 205u 0 10n
.control
run
wrdata late_vdd.txt v(out) v(ready)
.endc
.end
