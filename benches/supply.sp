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
.save i(bvdd) i(bvddd)
.control
run

* Take the currents from the fixture's ramped sources, which carry the whole
* supply current, over two whole clock periods in each state.
let ipd_vdd = -1
let ipd_vddd = -1
let ion_vdd = -1
let ion_vddd = -1
meas tran ipd_vdd avg i(bvdd) from=8u to=16u
meas tran ipd_vddd avg i(bvddd) from=8u to=16u
meas tran ion_vdd avg i(bvdd) from=44u to=52u
meas tran ion_vddd avg i(bvddd) from=44u to=52u
let powerdown_na = -(ipd_vdd + ipd_vddd)*1e9
let active_ua = -(ion_vdd + ion_vddd)*1e6

* Refuse a figure when no current was read, because a zero would pass both rows.
if (powerdown_na le 0) or (active_ua le 1)
  echo "Error: supply currents not read (powerdown_na $&powerdown_na, active_ua $&active_ua)"
  quit 1
end
echo "powerdown_na = $&powerdown_na"
echo "active_ua = $&active_ua"
.endc
.end
