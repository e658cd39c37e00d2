* Sequencer gate netlist on transistors
.lib cornerMOSlv.lib mos_tt
.include build/sequencer/ducaz_sequencer_shunted.spice
.param vddd=1.2
.param period=4u n_ready=8

* supply and inputs through their source impedance
vsupply supply 0 {vddd}
rsupply supply vddd 1
cdecvddd vddd 0 100p
vclk clk_src 0 pulse(0 {vddd} 0 2n 2n {period/2-2n} {period})
rclk clk_src clk 100
vpd pd_src 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
rpd pd_src pd 100
vbias bias_src 0 pwl(0 0 5u 0 5.002u {vddd})
rbias bias_src bias_ok 100

xseq clk pd bias_ok phi1_fb phi2_fb phi1 phi2 rst ready vddd 0 ducaz_sequencer

* stand-in for the phase driver and its feedback
rfb1 phi1 phi1_fb 100k
cfb1 phi1_fb 0 300f
rfb2 phi2 phi2_fb 100k
cfb2 phi2_fb 0 300f
cphi1 phi1 0 20f
cphi2 phi2 0 20f
crst rst 0 20f
cready ready 0 20f

* lower of the two phases, a probe for the overlap check
bboth both 0 v=min(v(phi1), v(phi2))

* Keep reltol at 1e-4 or tighter, because at 1e-3 the flops can lose their state on a clock edge.
* The netlist carries 10 fF on every logic node, inside the cells too. With less, the step
* collapses at clock edges at every corner.
.option method=gear reltol=1e-4
.save v(clk) v(phi1) v(phi2) v(rst) v(ready) v(both) i(vsupply)
.tran 10n 56u 0 50n

* reset release and READY
.meas tran rst_fall when v(rst)='vddd/2' fall=1
.meas tran ready_rise when v(ready)='vddd/2' rise=1
.meas tran ready_us param='ready_rise*1e6'
.meas tran rst_release_us param='rst_fall*1e6'
.meas tran ready_cycles param='(ready_rise - rst_fall)/period'

* phase gaps in the second cycle
.meas tran gap_phi1_phi2 trig v(phi1) val='vddd/2' fall=2 targ v(phi2) val='vddd/2' rise=2
.meas tran gap_phi2_phi1 trig v(phi2) val='vddd/2' fall=2 targ v(phi1) val='vddd/2' rise=3
.meas tran nonoverlap_phi1_phi2_ns param='gap_phi1_phi2*1e9'
.meas tran nonoverlap_phi2_phi1_ns param='gap_phi2_phi1*1e9'
.meas tran nonoverlap_ns param='min(gap_phi1_phi2, gap_phi2_phi1)*1e9'

* overlap over the whole run
.meas tran both_max max v(both) from=0 to=56u
.meas tran overlap_mv param='both_max*1e3'
.meas tran phases_overlap param='both_max > vddd/2 ? 1 : 0'

* supply current over one clock period while cleared, and after READY
.meas tran supply_cleared avg i(vsupply) from=0 to=4u
.meas tran supply_cleared_na param='-supply_cleared*1e9'
.meas tran supply_ready avg i(vsupply) from=52u to=56u
.meas tran supply_ready_ua param='-supply_ready*1e6'

.end
