* Ducaz wake-up from power-down
.include fixture.spice
* sequencer on transistors, 10 fF on each logic node against step stalls at the flops' edges
.include ../build/sequencer/ducaz_sequencer_shunted.spice

vvdd vdd_src 0 {vdd}
vsensp sensp_src 0 0.05
vsensn sensn_src 0 0

.option method=gear reltol=1e-4
.tran 20n 80u 0 50n
.save v(out) v(ready) v(xdut.xcore.nout) v(xdut.vaz)
.control
run
wrdata wake.txt v(out) v(ready)

* null output against VAZ through reset and the first phases
let nout_offset = abs(v(xdut.xcore.nout) - v(xdut.vaz))
meas tran nout_excursion max nout_offset from=4u to=26u
let nout_excursion_mv = nout_excursion * 1e3
print nout_excursion_mv
.endc
.end
