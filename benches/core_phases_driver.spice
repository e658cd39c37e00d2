* The phase driver for the Ducaz core loop

* Drive the phase driver's VDDD side as the sequencer does. RST_L and PHI1_L are
* held until release and start, then PHI1_L falls with the clock and PHI2_L rises
* seqgap later. The sequencer waits for the other phase's feedback, which follows
* the clock by the driver's fall (2.7 ns at tt) and its feedback (0.2 ns) and a gate.
* The decks set release, start and vddd.
.param seqgap=4n
.param low1={period/2 + seqgap - edge} high2={period/2 - seqgap - edge}
vphi1_l phi1_l_src 0 pulse({vddd} 0 {start + period/2} {edge} {edge} {low1} {period})
vphi2_l phi2_l_src 0 pulse(0 {vddd} {start + period/2 + seqgap} {edge} {edge} {high2} {period})
vrst_l rst_l_src 0 pwl(0 {vddd} {release} {vddd} {release + edge} 0)
vpd pd_src 0 0
rphi1_l phi1_l_src phi1_l 100
rphi2_l phi2_l_src phi2_l 100
rrst_l rst_l_src rst_l 100
rpd pd_src pd 100

* sequencer inputs on the feedback lines
cphi1_fb phi1_fb 0 5f
cphi2_fb phi2_fb 0 5f
cbias_ok_l bias_ok_l 0 5f

* Place the driver after the other blocks, so that it takes the last mismatch
* draws and the core's samples stay those of the bench with ideal phases.
xdrv vdd vddd 0 pd phi1_l phi2_l rst_l bias_ok phi1 phi1b phi2 phi2b phi1r phi1rb phi2r phi2rb
+ rst rstb en enb phi1_fb phi2_fb bias_ok_l ducaz_phase_driver
