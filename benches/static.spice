* Ducaz loop with the phases held

.include ../spice/ducaz_core.spice
.param phase=1

* supplies and held phases
vvdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vphi1 phi1 0 {phase == 1 ? vdd : 0}
vphi1b phi1b 0 {phase == 1 ? 0 : vdd}
vphi2 phi2 0 {phase == 2 ? vdd : 0}
vphi2b phi2b 0 {phase == 2 ? 0 : vdd}
vrst rst 0 0
vrstb rstb 0 {vdd}

* sense inputs and reference through their source impedances
vsensp sensp_src 0 0.05
vsensn sensn_src 0 0
vref ref_src 0 0.5
rsensp sensp_src sensp 10
rsensn sensn_src sensn 10
rref ref_src ref 100

* blocks, with the loop opened between the output stage and OUT
xbias vdd 0 en enb vbp vcp vcn vbn vaz bias_ok ducaz_bias
xcore vdd 0 inp inn mout vaz vbp vcp vcn vbn phi1 phi1b phi2 phi2b phi1 phi1b phi2 phi2b rst rstb ducaz_core
xout vdd 0 mout stage vbp enb ducaz_output_stage
vbreak out stage dc 0
xnet sensp sensn ref inp inn out 0 ducaz_gain_network
cload out 0 5p

* estimated wire loads, as in the macro
xwmout mout 0 cparasitic C=10f
xwvaz vaz 0 cparasitic C=50f

* Tie the open hold capacitors to VAZ through 1 GOhm, noiseless, so that the
* operating point exists. At 105 C the open switches leak enough to pull a node
* tied through 1 TOhm to near 3 V, so 1 GOhm is used. It holds the node within
* about 10 mV of VAZ and puts the tie's pole at about 26 Hz, below every sweep.
rtiecm1 xcore.cm1 vaz 1e9 noisy=0
rtiecm2 xcore.cm2 vaz 1e9 noisy=0
rtiecn1 xcore.cn1 vaz 1e9 noisy=0
rtiecn2 xcore.cn2 vaz 1e9 noisy=0
