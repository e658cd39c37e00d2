* Ducaz core residual offset
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/ducaz_bias.spice
.include build/xschem/ducaz_ota_main.spice
.include build/xschem/ducaz_ota_null.spice
.include build/xschem/ducaz_switch.spice
.include build/xschem/ducaz_output_stage.spice
.include build/xschem/ducaz_gain_network.spice
.include ../spice/ducaz_core.spice
.param vdd=3.3 period=4u gap=8n edge=2n release=10u

* Skew the lines as the phase driver does at tt. Each B line leads its phase
* and the R and RB lines lag it, so S4 and S6 open about 1 ns after S3 and S5.
.param lead=0.6n lag=0.6n lagb=1.1n

* supplies
vvdd vdd_src 0 {vdd}

* Ramp the supply from zero over the first microsecond, as the macro fixture does,
* so the operating point is solved at zero and the rppd strings stay in range.
bvdd vdd_ramp 0 v=v(vdd_src)*min(time/1u, 1)
rvdd vdd_ramp vdd 1
cdecvdd vdd 0 100p
ven en 0 {vdd}
venb enb 0 0

* Hold phi1 and RST until release, as the sequencer does, so that every hold node
* has a DC path, then run the phases.
.param open1={period/2 - gap - edge/2} low1={period/2 + gap - edge}
.param close2={period/2 - edge/2} high2={period/2 - gap - edge}
vphi1 phi1_src 0 pulse({vdd} 0 {release + open1} {edge} {edge} {low1} {period})
vphi1b phi1b_src 0 pulse(0 {vdd} {release + open1 - lead} {edge} {edge} {low1} {period})
vphi1r phi1r_src 0 pulse({vdd} 0 {release + open1 + lag} {edge} {edge} {low1} {period})
vphi1rb phi1rb_src 0 pulse(0 {vdd} {release + open1 + lagb} {edge} {edge} {low1} {period})
vphi2 phi2_src 0 pulse(0 {vdd} {release + close2} {edge} {edge} {high2} {period})
vphi2b phi2b_src 0 pulse({vdd} 0 {release + close2 - lead} {edge} {edge} {high2} {period})
vphi2r phi2r_mid 0 pulse(0 {vdd} {release + close2 + lag} {edge} {edge} {high2} {period})
vphi2rb phi2rb_mid 0 pulse({vdd} 0 {release + close2 + lagb} {edge} {edge} {high2} {period})
vrst rst_src 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
vrstb rstb_src 0 pwl(0 0 {release} 0 {release + edge} {vdd})

* hold PHI2R with RST, as the driver does
vphi2r_hold phi2r_src phi2r_mid pwl(0 {vdd} {release + lag} {vdd} {release + lag + edge} 0)
vphi2rb_hold phi2rb_src phi2rb_mid pwl(0 {-vdd} {release + lagb} {-vdd} {release + lagb + edge} 0)

* drive the phase lines through 100 Ohm into their wire load
rphi1 phi1_src phi1 100
rphi1b phi1b_src phi1b 100
rphi1r phi1r_src phi1r 100
rphi1rb phi1rb_src phi1rb 100
rphi2 phi2_src phi2 100
rphi2b phi2b_src phi2b 100
rphi2r phi2r_src phi2r 100
rphi2rb phi2rb_src phi2rb 100
rrst rst_src rst 100
rrstb rstb_src rstb 100
xwphi1 phi1 0 cparasitic C=50f
xwphi1b phi1b 0 cparasitic C=50f
xwphi1r phi1r 0 cparasitic C=50f
xwphi1rb phi1rb 0 cparasitic C=50f
xwphi2 phi2 0 cparasitic C=50f
xwphi2b phi2b 0 cparasitic C=50f
xwphi2r phi2r 0 cparasitic C=50f
xwphi2rb phi2rb 0 cparasitic C=50f
xwrst rst 0 cparasitic C=50f
xwrstb rstb 0 cparasitic C=50f

* input at 0 V differential, common mode moved from 0 to 0.3 V between the windows
vsensp sensp_src 0 pwl(0 0 78u 0 83u 0.3)
vsensn sensn_src 0 pwl(0 0 78u 0 83u 0.3)
vref ref_src 0 0.5
rsensp sensp_src sensp 10
rsensn sensn_src sensn 10
rref ref_src ref 100

* close the loop around the core as the macro does
xbias vdd 0 en enb vbp vcp vcn vbn vaz bias_ok ducaz_bias
xcore vdd 0 inp inn mout vaz vbp vcp vcn vbn phi1 phi1b phi2 phi2b phi1r phi1rb phi2r phi2rb rst rstb ducaz_core
xout vdd 0 mout out vbp enb ducaz_output_stage
xnet sensp sensn ref inp inn out 0 ducaz_gain_network
cload out 0 5p
xwinp inp 0 cparasitic C=20f
xwinn inn 0 cparasitic C=20f
xwmout mout 0 cparasitic C=10f
xwout out 0 cparasitic C=30f
xwvaz vaz 0 cparasitic C=50f

.option method=gear reltol=1e-4 trtol=1
.tran 20n 128.1u 0 20n
.save v(out) v(ref) v(sensp) v(sensn) v(inp) v(inn)
.control
run
wrdata core_offset.txt v(out)-v(ref) v(sensp)-v(sensn) v(inp)-v(inn)
.endc
.end
