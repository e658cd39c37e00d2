* Ducaz through a 20 us VDD dropout
.include ../fixture.spice
* sequencer on transistors, 10 fF on each logic node against step stalls at the flops' edges
.include ../../build/sequencer/ducaz_sequencer_shunted.spice

* awake from release at 2 us, VDD lost from 60 us to 80 us
vvdd vdd_src 0 pwl(0 {vdd} 60u {vdd} 61u 0 80u 0 81u {vdd})
vsensp sensp_src 0 0.05
vsensn sensn_src 0 0

.option method=gear reltol=1e-4
.tran 20n 181u 0 50n
.control
run
meas tran ready_in_dropout_v max v(ready) from=62u to=80u
wrdata vdd_dropout.txt v(out) v(ready)
.endc
.end
