v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Output stage} 0 -760 0 0 0.4 0.4 {}
T {Second stage of the main amplifier: NMOS common source with a 40 uA PMOS load from VBP, Miller compensated from OUT to IN.} 0 -720 0 0 0.2 0.2 {}
T {In power-down VBP is at VDD and ENB pulls IN to VSS, so both devices are off and OUT is high impedance.} 0 -690 0 0 0.2 0.2 {}
C {iopin.sym} 40 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -500 0 0 {name=p3 lab=IN}
C {opin.sym} 40 -470 0 0 {name=p4 lab=OUT}
C {ipin.sym} 40 -440 0 0 {name=p5 lab=VBP}
C {ipin.sym} 40 -410 0 0 {name=p6 lab=ENB}
T {gain device and load} 600 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -150 0 0 {name=MN_gain l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {moderate inversion at 40 uA for gm, 1 um long for gain} 640 -200 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -180 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} 580 -150 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 620 -120 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 620 -150 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -150 0 0 {name=MP_load l=4u w=80u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
T {40 bias units of 2u/4u} 940 -200 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -180 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 880 -150 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 920 -120 0 0 {name=l7 lab=OUT}
C {lab_pin.sym} 920 -150 0 0 {name=l8 lab=VDD}
T {Miller compensation} 600 50 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CC model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
T {about 1.35 pF, GBW 11 MHz with 100 uS, so a step has settled before phi2 opens} 640 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 170 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 600 230 0 0 {name=l10 lab=cc_mid}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=RZ w=1u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 10.5 kOhm, puts the zero in the left half plane near the unity-gain frequency} 940 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 170 0 0 {name=l11 lab=cc_mid}
C {lab_pin.sym} 900 230 0 0 {name=l12 lab=OUT}
T {power-down} 600 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 550 0 0 {name=MN_off l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds IN at VSS while the first stage is off} 640 500 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 520 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 580 550 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 620 580 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 550 0 0 {name=l16 lab=VSS}
