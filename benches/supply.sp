* Ducaz supply current
.include fixture.spice
* sequencer on transistors, 10 fF on each logic node against step stalls at the flops' edges
.include ../build/sequencer/ducaz_sequencer_shunted.spice
.param release=20u

vvdd vdd_src 0 {vdd}
vsensp sensp_src 0 0.05
vsensn sensn_src 0 0

* The clock runs through power-down, so its switching current is counted.
.option method=gear reltol=1e-4
.tran 20n 52.1u 0 50n
.save i(vvdd) i(vvddd)
.meas tran ipd_vdd avg i(vvdd) from=8u to=16u
.meas tran ipd_vddd avg i(vvddd) from=8u to=16u
.meas tran ion_vdd avg i(vvdd) from=44u to=52u
.meas tran ion_vddd avg i(vvddd) from=44u to=52u
.meas tran powerdown_na param='-(ipd_vdd + ipd_vddd)*1e9'
.meas tran active_ua param='-(ion_vdd + ion_vddd)*1e6'
.end
