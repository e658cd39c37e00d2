* Ducaz core in its gain-20 loop

* The deck includes its phases after this file, benches/core_phases_bench.spice
* or benches/core_phases_driver.spice, and sets release, start and vdd (and vddd
* with the driver).

* reference and sense inputs through their source impedances
vref ref_src 0 0.5
rsensp sensp_src sensp 10
rsensn sensn_src sensn 10
rref ref_src ref 100

* Sense the core's input currents with 0 V sources. Over a clock period they
* carry only the charge that S1 and S2 move between INN and INP.
vsense_inp inp inp_core 0
vsense_inn inn inn_core 0

* close the loop around the core as the macro does
xbias vdd 0 en enb vbp vcp vcn vbn vaz bias_ok ducaz_bias
xcore vdd 0 inp_core inn_core mout vaz vbp vcp vcn vbn phi1 phi1b phi2 phi2b phi1r phi1rb phi2r phi2rb rst rstb ducaz_core
xout vdd 0 mout out vbp enb ducaz_output_stage
xnet sensp sensn ref inp inn out 0 ducaz_gain_network
cload out 0 5p
xwinp inp 0 cparasitic C=20f
xwinn inn 0 cparasitic C=20f
xwmout mout 0 cparasitic C=10f
xwout out 0 cparasitic C=30f
xwvaz vaz 0 cparasitic C=50f
