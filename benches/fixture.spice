* Ducaz bench fixture

.include ../spice/ducaz.spice
.param release=2u plant=0

* source impedances
rvdd vdd_src vdd 1
rvddd vddd_src vddd 1

* supply decoupling of the chip's grid
cdecvdd vdd 0 100p
cdecvddd vddd 0 100p

rsensp sensp_src sensp 10
rsensn sensn_src sensn 10
rref ref_src ref 100
rclk clk_src clk 100
rpd pd_src pd 100

* Plant a known input offset between the SENSP pin and R3 (readback check, 0 V otherwise).
* The bench reads SENSP on the pin side, so the planted source counts as macro error.
vplant sensp sensp_dut dc {plant}

* Start the power-down operating point with OUT at ground, where the network
* holds it while the output stage is off. From the default guess Newton drives
* the rppd string far outside its model's range and the operating point fails.
.nodeset v(out)=0

* macro and its loads
xdut vdd vddd 0 sensp_dut sensn ref clk pd out ready ducaz
cload out 0 5p
cready ready 0 5f

* digital rail, reference, clock and power-down release
vvddd vddd_src 0 {vddd}
vref ref_src 0 0.5
vclk clk_src 0 pulse(0 {vddd} 0 2n 2n 1.998u 4u)
vpd pd_src 0 pwl(0 {vddd} {release} {vddd} {release + 2n} 0)
