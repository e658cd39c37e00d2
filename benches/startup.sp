* Bias start-up from zero
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/ducaz_bias.spice
.include build/xschem/ducaz_ota_main.spice
.include build/xschem/ducaz_ota_null.spice
.param vdd=3.3

* supply ramp from zero, enable tied to it
vsupply vsrc 0 pwl(0 0 1u 0 2u {vdd})
rsupply vsrc vdd 1
venb enb 0 0
xbias vdd 0 vdd enb vbp vcp vcn vbn vaz bias_ok ducaz_bias

* both amplifiers as gate loads, outputs held near their working levels
vcm cm 0 0.2
xmain vdd 0 cm cm vaz vaz mout vbp vcp vcn vbn ducaz_ota_main
vmout mout 0 0.75
xnull vdd 0 cm cm vaz vaz nout vbp vcp vcn vbn ducaz_ota_null
vnout nout 0 1.1

* output stage load, 40 units of gate on VBP
xvbpload vbp vdd cparasitic C=1.06p

* sense unit into an ammeter
vsense sense 0 0
xsense sense vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1

.option method=gear reltol=1e-4
.save i(vsense) v(bias_ok) v(vdd)
.control
tran 10n 25u uic
meas tran unit_final avg i(vsense) from=22u to=25u
meas tran vdd_final find v(vdd) at=25u
let unit_ua = unit_final*1e6
echo "unit_final_ua = $&unit_ua"
* Print the start-up time only when the final current is within 40% of 1 uA, so a wrong state gives no figure.
* Both times count from the start of the supply ramp at 1 us.
if (unit_ua > 0.6) and (unit_ua < 1.4)
  let threshold = 0.9*unit_final
  meas tran t_start when i(vsense)=$&threshold rise=1
  let bias_start_us = (t_start - 1u)*1e6
  echo "bias_start_us = $&bias_start_us"
  meas tran bias_ok_early max v(bias_ok) from=0 to=$&t_start
  echo "bias_ok_early_v = $&bias_ok_early"
end
let half = vdd_final/2
meas tran t_ok when v(bias_ok)=$&half rise=1
let bias_ok_us = (t_ok - 1u)*1e6
echo "bias_ok_us = $&bias_ok_us"
.endc
.end
