* Bias operating point, power-down current and wake-up
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/ducaz_bias.spice
.include build/xschem/ducaz_ota_main.spice
.include build/xschem/ducaz_ota_null.spice
.param vdd=3.3

* supplies: the bias alone on vbias, loads and test units on vload
vbias vdd 0 {vdd}
vload vddl 0 {vdd}

* enabled until 30 us, power-down until 55 us, then enabled again
ven en 0 pwl(0 {vdd} 30u {vdd} 30.01u 0 55u 0 55.01u {vdd})
venb enb 0 pwl(0 0 30u 0 30.01u {vdd} 55u {vdd} 55.01u 0)
xbias vdd 0 en enb vbp vcp vcn vbn vaz bias_ok ducaz_bias

* amplifiers and output stage as gate loads
vcm cm 0 0.2
xmain vddl 0 cm cm vaz vaz mout vbp vcp vcn vbn ducaz_ota_main
vmout mout 0 0.75
xnull vddl 0 cm cm vaz vaz nout vbp vcp vcn vbn ducaz_ota_null
vnout nout 0 1.1
xvbpload vbp vddl cparasitic C=1.06p

* test units, drains held at 1 V
vtestp testp 0 1
xtestp testp vbp vddl vddl sg13_hv_pmos w=2u l=4u ng=1 m=1
vtestn vddl testn 2.3
xtestn testn vbn 0 0 sg13_hv_nmos w=1u l=4u ng=1 m=1

.option method=gear reltol=1e-4
.save i(vtestp) i(vtestn) i(vbias) v(vdd) v(vbp) v(vcp) v(vcn) v(vbn) v(vaz) v(bias_ok)
.control
tran 20n 75u uic

* running
meas tran unit_p find i(vtestp) at=25u
meas tran unit_n find i(vtestn) at=25u
meas tran supply find v(vdd) at=25u
meas tran vcp_v find v(vcp) at=25u
meas tran vcn_v find v(vcn) at=25u
meas tran vaz_v find v(vaz) at=25u
meas tran bias_ok_v find v(bias_ok) at=25u
meas tran bias_i avg i(vbias) from=20u to=25u
let vbp_unit_ua = unit_p*1e6
let vbn_unit_ua = unit_n*1e6
let vdd_minus_vcp_v = supply - vcp_v
let bias_ua = -bias_i*1e6
echo "vbp_unit_ua = $&vbp_unit_ua"
echo "vbn_unit_ua = $&vbn_unit_ua"
echo "vdd_minus_vcp_v = $&vdd_minus_vcp_v"
echo "bias_ua = $&bias_ua"

* power-down, taken from the transient
meas tran pd_i avg i(vbias) from=45u to=50u
meas tran vbp_pd find v(vbp) at=50u
meas tran vcp_pd find v(vcp) at=50u
meas tran vbn_pd find v(vbn) at=50u
meas tran vcn_pd find v(vcn) at=50u
meas tran vaz_pd find v(vaz) at=50u
meas tran bias_ok_high max v(bias_ok) from=30.1u to=55.01u
let pd_na = -pd_i*1e9
let vdd_minus_vbp_pd_mv = (supply - vbp_pd)*1e3
let vdd_minus_vcp_pd_mv = (supply - vcp_pd)*1e3
let vbn_pd_mv = vbn_pd*1e3
let vcn_pd_mv = vcn_pd*1e3
let vaz_pd_mv = vaz_pd*1e3
let bias_ok_pd_mv = bias_ok_high*1e3
echo "pd_na = $&pd_na"
echo "vdd_minus_vbp_pd_mv = $&vdd_minus_vbp_pd_mv"
echo "vdd_minus_vcp_pd_mv = $&vdd_minus_vcp_pd_mv"
echo "vbn_pd_mv = $&vbn_pd_mv"
echo "vcn_pd_mv = $&vcn_pd_mv"
echo "vaz_pd_mv = $&vaz_pd_mv"
echo "bias_ok_pd_mv = $&bias_ok_pd_mv"

* wake from power-down
meas tran unit_wake find i(vtestp) at=75u
let threshold = 0.9*unit_wake
meas tran t_wake when i(vtestp)=$&threshold rise=1 from=55u
let half = supply/2
meas tran t_ok_wake when v(bias_ok)=$&half rise=1 from=55u
let wake_us = (t_wake - 55u)*1e6
let bias_ok_wake_us = (t_ok_wake - 55u)*1e6
echo "wake_us = $&wake_us"
echo "bias_ok_wake_us = $&bias_ok_wake_us"
meas tran vaz_wake find v(vaz) at=75u
let threshold = 0.9*vaz_wake
meas tran t_vaz when v(vaz)=$&threshold rise=1 from=55u
let vaz_wake_us = (t_vaz - 55u)*1e6
echo "vaz_wake_us = $&vaz_wake_us"
.endc
.end
