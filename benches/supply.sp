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
.save i(bvdd) i(bvddd) i(vref) i(vsensp) i(vsensn) v(out)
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

* Take the pin currents into the macro in both states, for the pin table. REF
* feeds R4 and R3 into SENSP in power-down too, because the network stays connected.
foreach pin ref sensp sensn
  let pin_powerdown = 1
  let pin_active = 1
  meas tran pin_powerdown avg i(v{$pin}) from=8u to=16u
  meas tran pin_active avg i(v{$pin}) from=44u to=52u
  if (abs(pin_powerdown) ge 1) or (abs(pin_active) ge 1)
    echo "Error: current of pin {$pin} not read"
    quit 1
  end
  let pin_powerdown_na = -pin_powerdown*1e9
  let pin_active_na = -pin_active*1e9
  echo "{$pin}_powerdown_na = $&pin_powerdown_na"
  echo "{$pin}_active_na = $&pin_active_na"
end

* measure the output ripple over two clock periods
let out_high = -1
let out_low = -1
meas tran out_high max v(out) from=44u to=52u
meas tran out_low min v(out) from=44u to=52u
if (out_high le 0) or (out_low le 0)
  echo "Error: output ripple not read"
  quit 1
end
let ripple_uvpp = (out_high - out_low)*1e6
echo "out_ripple_uvpp = $&ripple_uvpp"

* Refuse a figure when no current was read, because a zero would pass both rows.
if (powerdown_na le 0) or (active_ua le 1)
  echo "Error: supply currents not read (powerdown_na $&powerdown_na, active_ua $&active_ua)"
  quit 1
end
echo "powerdown_na = $&powerdown_na"
echo "active_ua = $&active_ua"
.endc
.end
