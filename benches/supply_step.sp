* Ducaz offset shift after a supply step
.include fixture.spice
* sequencer in d_cosim
.include ../spice/ducaz_sequencer_cosim.spice

* step by 100 mV toward the middle of the 3.0 to 3.6 V range
.param step={vdd < 3.45 ? 0.1 : -0.1}
vvdd vdd_src 0 pwl(0 {vdd} 74u {vdd} 75u {vdd + step})
vsensp sensp_src 0 0
vsensn sensn_src 0 0

.option method=gear reltol=1e-4
.tran 20n 124.1u 0 20n
.save v(out) v(ref) v(sensp) v(sensn) v(xdut.inp) v(xdut.inn)
.control
run
wrdata supply_step.txt v(out)-v(ref) v(sensp)-v(sensn) v(xdut.inp)-v(xdut.inn)
.endc
.end
