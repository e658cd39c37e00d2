* Phase driver delays and supply current
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include build/xschem/ducaz_phase_driver.spice
.param vdd=3.3 vddd=1.2

* supplies
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vloads vdds 0 {vdd}
vsig sig 0 0.5

* sequencer outputs through 100 Ohm
vpd pd_src 0 pwl(0 {vddd} 6u {vddd} 6.002u 0 30u 0 30.002u {vddd})
rpd pd_src pd 100
vphi1 phi1_src 0 pulse(0 {vddd} 10u 2n 2n 1.998u 4u)
rphi1 phi1_src phi1_l 100
vphi2 phi2_src 0 pulse(0 {vddd} 12u 2n 2n 1.998u 4u)
rphi2 phi2_src phi2_l 100

* reset held until the phases start, then toggled again in power-down
vrst_hold rst_mid 0 pwl(0 {vddd} 9.5u {vddd} 9.502u 0)
vrst_toggle rst_src rst_mid pulse(0 {vddd} 32u 2n 2n 2u 4u)
rrst rst_src rst_l 100

* bias ready from the bias block
vbok bias_ok 0 pwl(0 0 7u 0 7.01u {vdd} 31u {vdd} 31.01u 0)

xdrv vdd vddd 0 pd phi1_l phi2_l rst_l bias_ok phi1 phi1b phi2 phi2b phi1r phi1rb phi2r phi2rb
+ rst rstb en enb phi1_fb phi2_fb bias_ok_l ducaz_phase_driver

* gates of four switches on every line pair, with the dummies
xg_phi1_n sig phi1 sig 0 sg13_hv_nmos w=2.4u l=0.45u ng=4 m=1
xg_phi1_pd sig phi1 sig vdds sg13_hv_pmos w=2.4u l=0.4u ng=4 m=1
xg_phi1b_p sig phi1b sig vdds sg13_hv_pmos w=4.8u l=0.4u ng=4 m=1
xg_phi1b_nd sig phi1b sig 0 sg13_hv_nmos w=1.2u l=0.45u ng=4 m=1
xg_phi2_n sig phi2 sig 0 sg13_hv_nmos w=2.4u l=0.45u ng=4 m=1
xg_phi2_pd sig phi2 sig vdds sg13_hv_pmos w=2.4u l=0.4u ng=4 m=1
xg_phi2b_p sig phi2b sig vdds sg13_hv_pmos w=4.8u l=0.4u ng=4 m=1
xg_phi2b_nd sig phi2b sig 0 sg13_hv_nmos w=1.2u l=0.45u ng=4 m=1
xg_phi1r_n sig phi1r sig 0 sg13_hv_nmos w=2.4u l=0.45u ng=4 m=1
xg_phi1r_pd sig phi1r sig vdds sg13_hv_pmos w=2.4u l=0.4u ng=4 m=1
xg_phi1rb_p sig phi1rb sig vdds sg13_hv_pmos w=4.8u l=0.4u ng=4 m=1
xg_phi1rb_nd sig phi1rb sig 0 sg13_hv_nmos w=1.2u l=0.45u ng=4 m=1
xg_phi2r_n sig phi2r sig 0 sg13_hv_nmos w=2.4u l=0.45u ng=4 m=1
xg_phi2r_pd sig phi2r sig vdds sg13_hv_pmos w=2.4u l=0.4u ng=4 m=1
xg_phi2rb_p sig phi2rb sig vdds sg13_hv_pmos w=4.8u l=0.4u ng=4 m=1
xg_phi2rb_nd sig phi2rb sig 0 sg13_hv_nmos w=1.2u l=0.45u ng=4 m=1
xg_rst_n sig rst sig 0 sg13_hv_nmos w=2.4u l=0.45u ng=4 m=1
xg_rst_pd sig rst sig vdds sg13_hv_pmos w=2.4u l=0.4u ng=4 m=1
xg_rstb_p sig rstb sig vdds sg13_hv_pmos w=4.8u l=0.4u ng=4 m=1
xg_rstb_nd sig rstb sig 0 sg13_hv_nmos w=1.2u l=0.45u ng=4 m=1
xg_en_n sig en sig 0 sg13_hv_nmos w=2.4u l=0.45u ng=4 m=1
xg_en_pd sig en sig vdds sg13_hv_pmos w=2.4u l=0.4u ng=4 m=1
xg_enb_p sig enb sig vdds sg13_hv_pmos w=4.8u l=0.4u ng=4 m=1
xg_enb_nd sig enb sig 0 sg13_hv_nmos w=1.2u l=0.45u ng=4 m=1

* sequencer inputs on the feedback lines
cfb1 phi1_fb 0 5f
cfb2 phi2_fb 0 5f
cbok bias_ok_l 0 5f

* power-down state of the latches for the operating point
.nodeset v(xdrv.h_en)=0 v(xdrv.l_en)={vdd} v(xdrv.h_p1)=0 v(xdrv.l_p1)={vdd}
+ v(xdrv.h_p2)=0 v(xdrv.l_p2)={vdd} v(xdrv.h_rst)={vdd} v(xdrv.l_rst)=0 v(xdrv.novddd)=0

* overlap of the two phases
bov overlap 0 v=min(v(phi1),v(phi2))

.option method=gear reltol=1e-4
.save v(pd) v(phi1_l) v(phi2_l) v(rst_l) v(bias_ok) v(overlap) i(vvdd) i(vvddd)
+ v(phi1) v(phi1b) v(phi2) v(phi2b) v(phi1r) v(phi1rb) v(phi2r) v(phi2rb)
+ v(rst) v(rstb) v(en) v(enb) v(phi1_fb) v(phi2_fb) v(bias_ok_l)
.tran 10n 42u

* line delays from the VDDD inputs
.meas tran t_phi1_rise trig v(phi1_l) val={vddd/2} rise=1 td=17u targ v(phi1) val={vdd/2} rise=1 td=17u
.meas tran phi1_rise_ns param='t_phi1_rise*1e9'
.meas tran t_phi1_fall trig v(phi1_l) val={vddd/2} fall=1 td=17u targ v(phi1) val={vdd/2} fall=1 td=17u
.meas tran phi1_fall_ns param='t_phi1_fall*1e9'
.meas tran t_phi1b_rise trig v(phi1_l) val={vddd/2} fall=1 td=17u targ v(phi1b) val={vdd/2} rise=1 td=17u
.meas tran phi1b_rise_ns param='t_phi1b_rise*1e9'
.meas tran t_phi1b_fall trig v(phi1_l) val={vddd/2} rise=1 td=17u targ v(phi1b) val={vdd/2} fall=1 td=17u
.meas tran phi1b_fall_ns param='t_phi1b_fall*1e9'
.meas tran t_phi1r_rise trig v(phi1_l) val={vddd/2} rise=1 td=17u targ v(phi1r) val={vdd/2} rise=1 td=17u
.meas tran phi1r_rise_ns param='t_phi1r_rise*1e9'
.meas tran t_phi1r_fall trig v(phi1_l) val={vddd/2} fall=1 td=17u targ v(phi1r) val={vdd/2} fall=1 td=17u
.meas tran phi1r_fall_ns param='t_phi1r_fall*1e9'
.meas tran t_phi1rb_rise trig v(phi1_l) val={vddd/2} fall=1 td=17u targ v(phi1rb) val={vdd/2} rise=1 td=17u
.meas tran phi1rb_rise_ns param='t_phi1rb_rise*1e9'
.meas tran t_phi1rb_fall trig v(phi1_l) val={vddd/2} rise=1 td=17u targ v(phi1rb) val={vdd/2} fall=1 td=17u
.meas tran phi1rb_fall_ns param='t_phi1rb_fall*1e9'
.meas tran t_phi2_rise trig v(phi2_l) val={vddd/2} rise=1 td=19u targ v(phi2) val={vdd/2} rise=1 td=19u
.meas tran phi2_rise_ns param='t_phi2_rise*1e9'
.meas tran t_phi2_fall trig v(phi2_l) val={vddd/2} fall=1 td=19u targ v(phi2) val={vdd/2} fall=1 td=19u
.meas tran phi2_fall_ns param='t_phi2_fall*1e9'
.meas tran t_phi2b_rise trig v(phi2_l) val={vddd/2} fall=1 td=19u targ v(phi2b) val={vdd/2} rise=1 td=19u
.meas tran phi2b_rise_ns param='t_phi2b_rise*1e9'
.meas tran t_phi2b_fall trig v(phi2_l) val={vddd/2} rise=1 td=19u targ v(phi2b) val={vdd/2} fall=1 td=19u
.meas tran phi2b_fall_ns param='t_phi2b_fall*1e9'
.meas tran t_phi2r_rise trig v(phi2_l) val={vddd/2} rise=1 td=19u targ v(phi2r) val={vdd/2} rise=1 td=19u
.meas tran phi2r_rise_ns param='t_phi2r_rise*1e9'
.meas tran t_phi2r_fall trig v(phi2_l) val={vddd/2} fall=1 td=19u targ v(phi2r) val={vdd/2} fall=1 td=19u
.meas tran phi2r_fall_ns param='t_phi2r_fall*1e9'
.meas tran t_phi2rb_rise trig v(phi2_l) val={vddd/2} fall=1 td=19u targ v(phi2rb) val={vdd/2} rise=1 td=19u
.meas tran phi2rb_rise_ns param='t_phi2rb_rise*1e9'
.meas tran t_phi2rb_fall trig v(phi2_l) val={vddd/2} rise=1 td=19u targ v(phi2rb) val={vdd/2} fall=1 td=19u
.meas tran phi2rb_fall_ns param='t_phi2rb_fall*1e9'
.meas tran t_rst_fall trig v(rst_l) val={vddd/2} fall=1 td=9u targ v(rst) val={vdd/2} fall=1 td=9u
.meas tran rst_fall_ns param='t_rst_fall*1e9'
.meas tran t_rstb_rise trig v(rst_l) val={vddd/2} fall=1 td=9u targ v(rstb) val={vdd/2} rise=1 td=9u
.meas tran rstb_rise_ns param='t_rstb_rise*1e9'
.meas tran t_rst_rise trig v(pd) val={vddd/2} rise=1 td=29u targ v(rst) val={vdd/2} rise=1 td=29u
.meas tran rst_rise_ns param='t_rst_rise*1e9'
.meas tran t_rstb_fall trig v(pd) val={vddd/2} rise=1 td=29u targ v(rstb) val={vdd/2} fall=1 td=29u
.meas tran rstb_fall_ns param='t_rstb_fall*1e9'
.meas tran t_en_rise trig v(pd) val={vddd/2} fall=1 td=5u targ v(en) val={vdd/2} rise=1 td=5u
.meas tran en_rise_ns param='t_en_rise*1e9'
.meas tran t_enb_fall trig v(pd) val={vddd/2} fall=1 td=5u targ v(enb) val={vdd/2} fall=1 td=5u
.meas tran enb_fall_ns param='t_enb_fall*1e9'
.meas tran t_en_fall trig v(pd) val={vddd/2} rise=1 td=29u targ v(en) val={vdd/2} fall=1 td=29u
.meas tran en_fall_ns param='t_en_fall*1e9'
.meas tran t_enb_rise trig v(pd) val={vddd/2} rise=1 td=29u targ v(enb) val={vdd/2} rise=1 td=29u
.meas tran enb_rise_ns param='t_enb_rise*1e9'
.meas tran delay_max_ns param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(phi1_rise_ns,phi1_fall_ns),phi1b_rise_ns),phi1b_fall_ns),phi1r_rise_ns),phi1r_fall_ns),phi1rb_rise_ns),phi1rb_fall_ns),phi2_rise_ns),phi2_fall_ns),phi2b_rise_ns),phi2b_fall_ns),phi2r_rise_ns),phi2r_fall_ns),phi2rb_rise_ns),phi2rb_fall_ns),rst_fall_ns),rstb_rise_ns),rst_rise_ns),rstb_fall_ns),en_rise_ns),enb_fall_ns),en_fall_ns),enb_rise_ns)'

* feedback delays from the VDD side
.meas tran t_phi1_fb_rise trig v(phi1) val={vdd/2} rise=1 td=17u targ v(phi1_fb) val={vddd/2} rise=1 td=17u
.meas tran phi1_fb_rise_ns param='t_phi1_fb_rise*1e9'
.meas tran t_phi1_fb_fall trig v(phi1) val={vdd/2} fall=1 td=17u targ v(phi1_fb) val={vddd/2} fall=1 td=17u
.meas tran phi1_fb_fall_ns param='t_phi1_fb_fall*1e9'
.meas tran t_phi2_fb_rise trig v(phi2) val={vdd/2} rise=1 td=19u targ v(phi2_fb) val={vddd/2} rise=1 td=19u
.meas tran phi2_fb_rise_ns param='t_phi2_fb_rise*1e9'
.meas tran t_phi2_fb_fall trig v(phi2) val={vdd/2} fall=1 td=19u targ v(phi2_fb) val={vddd/2} fall=1 td=19u
.meas tran phi2_fb_fall_ns param='t_phi2_fb_fall*1e9'
.meas tran t_bias_ok_l_rise trig v(bias_ok) val={vdd/2} rise=1 td=6.5u targ v(bias_ok_l) val={vddd/2} rise=1 td=6.5u
.meas tran bias_ok_l_rise_ns param='t_bias_ok_l_rise*1e9'
.meas tran t_bias_ok_l_fall trig v(bias_ok) val={vdd/2} fall=1 td=30.5u targ v(bias_ok_l) val={vddd/2} fall=1 td=30.5u
.meas tran bias_ok_l_fall_ns param='t_bias_ok_l_fall*1e9'
.meas tran feedback_max_ns param='max(max(max(max(max(phi1_fb_rise_ns,phi1_fb_fall_ns),phi2_fb_rise_ns),phi2_fb_fall_ns),bias_ok_l_rise_ns),bias_ok_l_fall_ns)'

* non-overlap, from one phase below 10% to the other above 10%
.meas tran t_gap12 trig v(phi1) val={0.1*vdd} fall=1 td=17u targ v(phi2) val={0.1*vdd} rise=1 td=17u
.meas tran t_gap21 trig v(phi2) val={0.1*vdd} fall=1 td=19u targ v(phi1) val={0.1*vdd} rise=1 td=19u
.meas tran t_gap12b trig v(phi1b) val={0.9*vdd} rise=1 td=17u targ v(phi2b) val={0.9*vdd} fall=1 td=17u
.meas tran t_gap21b trig v(phi2b) val={0.9*vdd} rise=1 td=19u targ v(phi1b) val={0.9*vdd} fall=1 td=19u
.meas tran t_gap12x trig v(phi1) val={0.1*vdd} fall=1 td=17u targ v(phi2b) val={0.9*vdd} fall=1 td=17u
.meas tran t_gap12y trig v(phi1b) val={0.9*vdd} rise=1 td=17u targ v(phi2) val={0.1*vdd} rise=1 td=17u
.meas tran nonoverlap_ns param='min(min(min(t_gap12,t_gap21),min(t_gap12b,t_gap21b)),min(t_gap12x,t_gap12y))*1e9'
.meas tran overlap_v max v(overlap) from=1u to=42u

* edges of the phase lines
.meas tran t_phi1_tr trig v(phi1) val={0.1*vdd} rise=1 td=17u targ v(phi1) val={0.9*vdd} rise=1 td=17u
.meas tran t_phi1_tf trig v(phi1) val={0.9*vdd} fall=1 td=17u targ v(phi1) val={0.1*vdd} fall=1 td=17u
.meas tran phi1_edge_ns param='max(t_phi1_tr,t_phi1_tf)*1e9'

* supply current, active over three clock periods and in power-down static and toggled
.meas tran i_vdd_act avg i(vvdd) from=14u to=26u
.meas tran i_vddd_act avg i(vvddd) from=14u to=26u
.meas tran active_ua param='-(i_vdd_act+i_vddd_act)*1e6'
.meas tran i_vdd_pd avg i(vvdd) from=2u to=6u
.meas tran i_vddd_pd avg i(vvddd) from=2u to=6u
.meas tran i_vdd_pdt avg i(vvdd) from=34u to=42u
.meas tran i_vddd_pdt avg i(vvddd) from=34u to=42u
.meas tran pd_static_na param='-(i_vdd_pd+i_vddd_pd)*1e9'
.meas tran pd_toggled_na param='-(i_vdd_pdt+i_vddd_pdt)*1e9'
.meas tran pd_na param='max(pd_static_na,pd_toggled_na)'

* power-down state while the inputs toggle
.meas tran en_pd max v(en) from=31u to=42u
.meas tran phi1_pd max v(phi1) from=31u to=42u
.meas tran phi2_pd max v(phi2) from=31u to=42u
.meas tran rst_pd min v(rst) from=31u to=42u
.meas tran pd_state_ok param='(en_pd<0.1*vdd)*(phi1_pd<0.1*vdd)*(phi2_pd<0.1*vdd)*(rst_pd>0.9*vdd)'
.end
