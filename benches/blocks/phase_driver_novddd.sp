* Phase driver with VDDD absent
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include build/xschem/ducaz_phase_driver.spice
.param vdd=3.3 vddd=1.2

* VDDD and its logic are dead, so every VDDD input sits at 0 V
vvddd vddd 0 0
vlow low 0 0

* power-up from 0 V with the latches free
vdd_up vdd_up 0 pwl(0 0 10u {vdd})
xup vdd_up vddd 0 low low low low low up_phi1 up_phi1b up_phi2 up_phi2b up_phi1r up_phi1rb
+ up_phi2r up_phi2rb up_rst up_rstb up_en up_enb up_phi1_fb up_phi2_fb up_bias_ok_l ducaz_phase_driver

* ramp from half supply with every latch forced to its active state
vdd_on vdd_on 0 pwl(0 {vdd/2} 10u {vdd})
xon vdd_on vddd 0 low low low low low on_phi1 on_phi1b on_phi2 on_phi2b on_phi1r on_phi1rb
+ on_phi2r on_phi2rb on_rst on_rstb on_en on_enb on_phi1_fb on_phi2_fb on_bias_ok_l ducaz_phase_driver
.ic v(xon.h_en)={vdd/2} v(xon.l_en)=0 v(xon.h_p1)={vdd/2} v(xon.l_p1)=0
+ v(xon.h_p2)={vdd/2} v(xon.l_p2)=0 v(xon.h_rst)=0 v(xon.l_rst)={vdd/2}

* same ramp with every latch forced to its power-down state
vdd_off vdd_off 0 pwl(0 {vdd/2} 10u {vdd})
xoff vdd_off vddd 0 low low low low low off_phi1 off_phi1b off_phi2 off_phi2b off_phi1r off_phi1rb
+ off_phi2r off_phi2rb off_rst off_rstb off_en off_enb off_phi1_fb off_phi2_fb off_bias_ok_l ducaz_phase_driver
.ic v(xoff.h_en)=0 v(xoff.l_en)={vdd/2} v(xoff.h_p1)=0 v(xoff.l_p1)={vdd/2}
+ v(xoff.h_p2)=0 v(xoff.l_p2)={vdd/2} v(xoff.h_rst)={vdd/2} v(xoff.l_rst)=0

* VDD already up and the latches active, as after VDDD drops out
vdd_drop vdd_drop 0 {vdd}
xdrop vdd_drop vddd 0 low low low low low drop_phi1 drop_phi1b drop_phi2 drop_phi2b drop_phi1r drop_phi1rb
+ drop_phi2r drop_phi2rb drop_rst drop_rstb drop_en drop_enb drop_phi1_fb drop_phi2_fb drop_bias_ok_l ducaz_phase_driver
.ic v(xdrop.h_en)={vdd} v(xdrop.l_en)=0 v(xdrop.h_p1)={vdd} v(xdrop.l_p1)=0
+ v(xdrop.h_p2)={vdd} v(xdrop.l_p2)=0 v(xdrop.h_rst)=0 v(xdrop.l_rst)={vdd}

* overlap of the two phases in each case
bov_up ov_up 0 v=min(v(up_phi1),v(up_phi2))
bov_on ov_on 0 v=min(v(on_phi1),v(on_phi2))
bov_off ov_off 0 v=min(v(off_phi1),v(off_phi2))
bov_drop ov_drop 0 v=min(v(drop_phi1),v(drop_phi2))

.option method=gear reltol=1e-4

* Start from the forced latch states with no operating point. At slow the operating
* point with the latches forced did not converge, and its fallback lost the states.
.tran 10n 40u uic

* static current once settled
.meas tran i_up avg i(vdd_up) from=30u to=40u
.meas tran i_on avg i(vdd_on) from=30u to=40u
.meas tran i_off avg i(vdd_off) from=30u to=40u
.meas tran i_drop avg i(vdd_drop) from=30u to=40u
.meas tran idd_worst_na param='-min(min(i_up,i_on),min(i_off,i_drop))*1e9'

* phases never both high
.meas tran ov_up_max max v(ov_up) from=0 to=40u
.meas tran ov_on_max max v(ov_on) from=0 to=40u
.meas tran ov_off_max max v(ov_off) from=0 to=40u
.meas tran ov_drop_max max v(ov_drop) from=0 to=40u
.meas tran overlap_v param='max(max(ov_up_max,ov_on_max),max(ov_off_max,ov_drop_max))'
.meas tran both_high param='overlap_v>vdd/2'

* power-down state at the end: EN, PHI1, PHI2 low and RST high
.meas tran up_en find v(up_en) at=40u
.meas tran up_p1 find v(up_phi1) at=40u
.meas tran up_p2 find v(up_phi2) at=40u
.meas tran up_rst find v(up_rst) at=40u
.meas tran on_en find v(on_en) at=40u
.meas tran on_p1 find v(on_phi1) at=40u
.meas tran on_p2 find v(on_phi2) at=40u
.meas tran on_rst find v(on_rst) at=40u
.meas tran off_en find v(off_en) at=40u
.meas tran off_p1 find v(off_phi1) at=40u
.meas tran off_p2 find v(off_phi2) at=40u
.meas tran off_rst find v(off_rst) at=40u
.meas tran drop_en find v(drop_en) at=40u
.meas tran drop_p1 find v(drop_phi1) at=40u
.meas tran drop_p2 find v(drop_phi2) at=40u
.meas tran drop_rst find v(drop_rst) at=40u
.meas tran settled_up param='(up_en<0.1*vdd)*(up_p1<0.1*vdd)*(up_p2<0.1*vdd)*(up_rst>0.9*vdd)'
.meas tran settled_on param='(on_en<0.1*vdd)*(on_p1<0.1*vdd)*(on_p2<0.1*vdd)*(on_rst>0.9*vdd)'
.meas tran settled_off param='(off_en<0.1*vdd)*(off_p1<0.1*vdd)*(off_p2<0.1*vdd)*(off_rst>0.9*vdd)'
.meas tran settled_drop param='(drop_en<0.1*vdd)*(drop_p1<0.1*vdd)*(drop_p2<0.1*vdd)*(drop_rst>0.9*vdd)'
.meas tran settled param='settled_up*settled_on*settled_off*settled_drop'

* time for the forced enable to fall
.meas tran t_on_en when v(on_en)={0.1*vdd} fall=1
.meas tran t_drop_en when v(drop_en)={0.1*vdd} fall=1
.meas tran en_off_us param='max(t_on_en,t_drop_en)*1e6'
.end
