* Output stage operating point, swing and loop
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/ducaz_output_stage.spice
.param vdd=3.3 vddd=1.2 gm1=100u r1=5meg c1=0.1p

* DC transfer at the corner supply, IN swept directly
* A twin 0.5 mV higher at IN gives the incremental gain.
vdc vdc 0 {vdd}
ibias_dc vbp_dc 0 1u
xunit_dc vbp_dc vbp_dc vdc vdc sg13_hv_pmos w=2u l=4u ng=1 m=1
vin in_dc 0 0.8
xdc vdc 0 in_dc out_dc vbp_dc 0 ducaz_output_stage
rload_dc out_dc ref_dc 210k
vref_dc ref_dc 0 0.15
vdt vdt 0 {vdd}
ibias_dt vbp_dt 0 1u
xunit_dt vbp_dt vbp_dt vdt vdt sg13_hv_pmos w=2u l=4u ng=1 m=1
vstep in_dt in_dc 0.5m
xdt vdt 0 in_dt out_dt vbp_dt 0 ducaz_output_stage
rload_dt out_dt ref_dc 210k

* DC transfer at 3.0 V with 12 uA into the load at 2.5 V
vdds vdds 0 3.0
ibias_s vbp_s 0 1u
xunit_s vbp_s vbp_s vdds vdds sg13_hv_pmos w=2u l=4u ng=1 m=1
xsw vdds 0 in_dc out_sw vbp_s 0 ducaz_output_stage
rload_sw out_sw ref_sw 196k
vref_sw ref_sw 0 0.15
vdst vdst 0 3.0
ibias_st vbp_st 0 1u
xunit_st vbp_st vbp_st vdst vdst sg13_hv_pmos w=2u l=4u ng=1 m=1
xst vdst 0 in_dt out_st vbp_st 0 ducaz_output_stage
rload_st out_st ref_st 196k
vref_st ref_st 0 0.15

* loops closed at DC through lbrk and opened for AC at cbrk
* The first stage is an ideal transconductor with its output resistance and capacitance.
.subckt loop vdd fb out out_set=0.5
ibias vbp 0 1u
xunit vbp vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
gfirst 0 in minus plus {gm1}
rfirst in 0 {r1}
cfirst in 0 {c1}
vset plus 0 {out_set}
lbrk fb minus 1g
cbrk ac minus 1
vac ac 0 dc 0 ac 1
xstage vdd 0 in out vbp 0 ducaz_output_stage
.ends loop

* unity feedback, OUT held at 0.5 V and 2.5 V
vdda vdda 0 {vdd}
xl05 vdda out_l05 out_l05 loop out_set=0.5
rl05 out_l05 ref_l05 210k
cl05 out_l05 0 5p
vref_l05 ref_l05 0 0.15
xl25 vdda out_l25 out_l25 loop out_set=2.5
rl25 out_l25 ref_l25 210k
cl25 out_l25 0 5p
vref_l25 ref_l25 0 0.15

* noise gain 21 through the 200k and 10k network, OUT at 0.5 V
xg21 vdda fb_g21 out_g21 loop out_set={0.15+0.35/21}
r2_g21 out_g21 fb_g21 200k
r1_g21 fb_g21 ref_g21 10k
cg21 out_g21 0 5p
vref_g21 ref_g21 0 0.15

* power-down with OUT forced low and high
vddp vddp 0 {vdd}
xpd_lo vddp 0 in_pd_lo out_pd_lo vddp vddp ducaz_output_stage
rin_pd_lo in_pd_lo 0 {r1}
vout_pd_lo out_pd_lo 0 0.3
xpd_hi vddp 0 in_pd_hi out_pd_hi vddp vddp ducaz_output_stage
rin_pd_hi in_pd_hi 0 {r1}
vout_pd_hi out_pd_hi 0 {vdd-0.3}

* loop operating points, to help the solver
.nodeset v(out_l05)=0.5 v(out_l25)=2.5 v(out_g21)=0.5 v(xl05.in)=0.8 v(xl25.in)=0.76 v(xg21.in)=0.8

.option method=gear reltol=1e-5
.save v(in_dc) v(out_dc) v(out_dt) v(out_sw) v(out_st) i(vdc) i(vref_sw) i(vout_pd_lo) i(vout_pd_hi)
+ v(out_l05) v(out_l25) v(fb_g21)

* ngspice keeps the measures of one analysis only, so both run from here
.control
dc vin 0.3 1.6 1m

* operating point along the transfer
meas dc in_05_v when v(out_dc)=0.5
meas dc in_15_v when v(out_dc)=1.5
meas dc in_25_v when v(out_dc)=2.5
meas dc i_q find i(vdc) when v(out_dc)=0.5
meas dc out_t05 find v(out_dt) when v(out_dc)=0.5
meas dc out_t15 find v(out_dt) when v(out_dc)=1.5
meas dc out_t25 find v(out_dt) when v(out_dc)=2.5
let iq_ua = -i_q*1e6
let gain_05_db = 20*log10(abs(out_t05-0.5)/0.5m)
let gain_15_db = 20*log10(abs(out_t15-1.5)/0.5m)
let gain_25_db = 20*log10(abs(out_t25-2.5)/0.5m)
echo "iq_ua = $&iq_ua"
echo "gain_05_db = $&gain_05_db"
echo "gain_15_db = $&gain_15_db"
echo "gain_25_db = $&gain_25_db"

* swing at 3.0 V, judged by the stage gain at both ends
meas dc out_s03 find v(out_st) when v(out_sw)=0.3
meas dc out_s25 find v(out_st) when v(out_sw)=2.5
meas dc isw_25 find i(vref_sw) when v(out_sw)=2.5
let swing_lo_db = 20*log10(abs(out_s03-0.3)/0.5m)
let swing_hi_db = 20*log10(abs(out_s25-2.5)/0.5m)
let swing_load_ua = isw_25*1e6
let swing_ok = (swing_lo_db gt 20) * (swing_hi_db gt 20)
echo "swing_lo_db = $&swing_lo_db"
echo "swing_hi_db = $&swing_hi_db"
echo "swing_load_ua = $&swing_load_ua"
echo "swing_ok = $&swing_ok"

* power-down leakage at OUT
meas dc ipd_lo find i(vout_pd_lo) at=0.8
meas dc ipd_hi find i(vout_pd_hi) at=0.8
let pd_leak_na = abs(ipd_lo)*1e9
if abs(ipd_hi) gt abs(ipd_lo)
  let pd_leak_na = abs(ipd_hi)*1e9
end
echo "pd_leak_na = $&pd_leak_na"

* two-stage loop in unity gain and at noise gain 21
ac dec 40 1k 1g
meas ac a_100k find vm(out_l05) at=100k
meas ac ugf_05 when vdb(out_l05)=0 fall=1
meas ac ph_05 find vp(out_l05) when vdb(out_l05)=0 fall=1
meas ac ugf_25 when vdb(out_l25)=0 fall=1
meas ac ph_25 find vp(out_l25) when vdb(out_l25)=0 fall=1
meas ac ugf_g21 when vdb(fb_g21)=0 fall=1
meas ac ph_g21 find vp(fb_g21) when vdb(fb_g21)=0 fall=1
let gbw_mhz = a_100k*0.1
let ugf_mhz = ugf_05*1e-6
let pm_deg = ph_05*180/pi
if ph_25 lt ph_05
  let pm_deg = ph_25*180/pi
end
let ugf_g21_khz = ugf_g21*1e-3
let pm_g21_deg = ph_g21*180/pi
echo "gbw_mhz = $&gbw_mhz"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "ugf_g21_khz = $&ugf_g21_khz"
echo "pm_g21_deg = $&pm_g21_deg"
.endc
.end
