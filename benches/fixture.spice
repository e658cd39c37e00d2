* Ducaz bench fixture

.include ../spice/ducaz.spice
.param release=2u plant=0

* Ramp both supplies from zero over the first microsecond, so the operating point
* is solved with every supply at zero, where it always converges. From the
* power-down state the weakly held OUT, INN and INP drove the rppd strings out of
* their model's range, and Newton failed with NaN on some mismatch samples.
bvdd vdd_ramp 0 v=v(vdd_src)*min(time/1u, 1)
bvddd vddd_ramp 0 v=v(vddd_src)*min(time/1u, 1)

* source impedances
rvdd vdd_ramp vdd 1
rvddd vddd_ramp vddd 1

* supply decoupling of the chip's grid
cdecvdd vdd 0 100p
cdecvddd vddd 0 100p

* Tighten the truncation error control from ngspice's default of 7 to 1, the value
* ngspice itself takes once an XSPICE device is present. Looser control accepts long
* steps up to a regenerative edge (the BIAS_OK comparator, the level shifters, the
* kit flops, the phase driver's gate stacks), and Newton then fails from that point.
.option trtol=1

* Factor with KLU. The drawn network's extraction couples some 280 floating
* resistor-body nets to one another and to the network's nodes, which Sparse 1.3
* factors about three times slower.
.option klu

rsensp sensp_src sensp 10
rsensn sensn_src sensn 10
rref ref_src ref 100
rclk clk_src clk 100
rpd pd_src pd 100

* Plant a known input offset between the SENSP pin and R3 (readback check, 0 V otherwise).
* The bench reads SENSP on the pin side, so the planted source counts as macro error.
vplant sensp sensp_dut dc {plant}

* macro and its loads
xdut vdd vddd 0 sensp_dut sensn ref clk pd out ready ducaz
cload out 0 5p
cready ready 0 5f

* digital rail, reference, clock and power-down release
vvddd vddd_src 0 {vddd}
vref ref_src 0 0.5
vclk clk_src 0 pulse(0 {vddd} 0 2n 2n 1.998u 4u)
vpd pd_src 0 pwl(0 {vddd} {release} {vddd} {release + 2n} 0)
