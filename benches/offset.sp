* Ducaz residual offset
.include fixture.spice
* sequencer in d_cosim
.include ../spice/ducaz_sequencer_cosim.spice

* input at 0 V differential, common mode moved from 0 to 0.3 V between the windows
* The move takes 1 us, and the second window starts 25 us after it, where the
* slow samples have settled within 0.3 uV.
vvdd vdd_src 0 {vdd}
vsensp sensp_src 0 pwl(0 0 72u 0 73u 0.3)
vsensn sensn_src 0 pwl(0 0 72u 0 73u 0.3)

.option method=gear reltol=1e-4
.tran 20n 118.1u 0 20n
.save v(out) v(ref) v(sensp) v(sensn) v(xdut.inp) v(xdut.inn)
.control
run
wrdata offset.txt v(out)-v(ref) v(sensp)-v(sensn) v(xdut.inp)-v(xdut.inn)
.endc
.end
