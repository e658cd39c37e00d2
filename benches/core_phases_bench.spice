* Bench phases for the Ducaz core loop

* Skew the lines as the phase driver does at tt. Each B line leads its phase
* and the R and RB lines lag it, so S4 and S6 open about 1 ns after S3 and S5.
.param lead=0.6n lag=0.6n lagb=1.1n

* bias enable
ven en 0 {vdd}
venb enb 0 0

* Hold RST until release and start the phases at start, so that every hold node
* has a DC path until then. The decks set both times.
.param open1={period/2 - gap - edge/2} low1={period/2 + gap - edge}
.param close2={period/2 - edge/2} high2={period/2 - gap - edge}
vphi1 phi1_src 0 pulse({vdd} 0 {start + open1} {edge} {edge} {low1} {period})
vphi1b phi1b_src 0 pulse(0 {vdd} {start + open1 - lead} {edge} {edge} {low1} {period})
vphi1r phi1r_src 0 pulse({vdd} 0 {start + open1 + lag} {edge} {edge} {low1} {period})
vphi1rb phi1rb_src 0 pulse(0 {vdd} {start + open1 + lagb} {edge} {edge} {low1} {period})
vphi2 phi2_src 0 pulse(0 {vdd} {start + close2} {edge} {edge} {high2} {period})
vphi2b phi2b_src 0 pulse({vdd} 0 {start + close2 - lead} {edge} {edge} {high2} {period})
vphi2r phi2r_mid 0 pulse(0 {vdd} {start + close2 + lag} {edge} {edge} {high2} {period})
vphi2rb phi2rb_mid 0 pulse({vdd} 0 {start + close2 + lagb} {edge} {edge} {high2} {period})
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
