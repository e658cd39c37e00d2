* Ducaz rejection of a 13 kHz supply tone
.include fixture.spice
* sequencer in d_cosim
.include ../spice/ducaz_sequencer_cosim.spice

* 25 mV amplitude from 52 us, fitted over three tone periods
vvdd vdd_src 0 sin({vdd} 25m 13k 52u)
vsensp sensp_src 0 0.05
vsensn sensn_src 0 0

.option method=gear reltol=1e-4
.tran 20n 284u 0 50n
.save v(out)
.control
run
wrdata psrr.txt v(out)
.endc
.end
