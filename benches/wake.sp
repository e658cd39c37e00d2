* Ducaz wake-up from power-down
.include fixture.spice
* sequencer on transistors
.include ../build/sequencer/ducaz_sequencer.spice

vvdd vdd_src 0 {vdd}
vsensp sensp_src 0 0.05
vsensn sensn_src 0 0

.option method=gear reltol=1e-4
.tran 20n 102u 0 50n
.save v(out) v(ready)
.control
run
wrdata wake.txt v(out) v(ready)
.endc
.end
