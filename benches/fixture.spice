* Ducaz bench fixture

.include ../spice/ducaz.spice
.param release=2u plant=0

* source impedances
rvdd vdd_src vdd 1
rvddd vddd_src vddd 1

* Decouple both supply pins as the chip's supply grid does, put 10 fF on
* every node and 1 TOhm from every node to ground. Without them, ngspice's
* step collapses at clock edges and at the sequencer's reset release, where
* the kit flops regenerate, and the operating point in power-down fails on
* some mismatch samples.
cdecvdd vdd 0 100p
cdecvddd vddd 0 100p
.option cshunt=10f rshunt=1e12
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
