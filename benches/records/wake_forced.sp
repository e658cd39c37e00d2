* Ducaz wake-up with the hold capacitors forced
.include ../fixture.spice
* sequencer on transistors, 10 fF on each logic node against step stalls at the flops' edges
.include ../../build/sequencer/ducaz_sequencer_shunted.spice
.param forced_to_vdd=0

* hold capacitors start at 0 V or at VDD, then power-down and release as usual
.ic v(xdut.xcore.cm1)={forced_to_vdd*vdd} v(xdut.xcore.cm2)={forced_to_vdd*vdd}
.ic v(xdut.xcore.cn1)={forced_to_vdd*vdd} v(xdut.xcore.cn2)={forced_to_vdd*vdd}
* full-scale output, 100 mV at the top common mode
vvdd vdd_src 0 {vdd}
vsensp sensp_src 0 0.4
vsensn sensn_src 0 0.3

.option method=gear reltol=1e-4
.tran 20n 102u 0 50n uic
.control
run
wrdata wake_forced.txt v(out) v(ready)
.endc
.end
