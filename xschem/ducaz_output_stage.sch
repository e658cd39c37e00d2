v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Output stage} 0 -680 0 0 0.4 0.4 {}
T {Second stage of the main amplifier: NMOS common source with a 40 uA PMOS load from VBP, Miller compensated from OUT to IN.} 0 -630 0 0 0.2 0.2 {}
T {In power-down VBP is at VDD and ENB pulls IN to VSS, so both devices are off and OUT is high impedance.} 0 -600 0 0 0.2 0.2 {}
T {gain device and load} 700 -520 0 0 0.3 0.3 {}
T {moderate inversion at 40 uA for gm,
1 um long for gain} 900 -20 0 0 0.15 0.15 {}
T {40 bias units of 2u/4u} 900 -380 0 0 0.15 0.15 {}
T {Miller compensation} 170 -320 0 0 0.3 0.3 {}
T {about 1.35 pF, GBW 11 MHz with 100 uS,
so a step has settled before phi2 opens} 180 -80 0 0 0.15 0.15 {}
T {about 10.5 kOhm, puts the zero in the left
half plane near the unity-gain frequency} 180 -220 0 0 0.15 0.15 {}
T {power-down} 250 90 0 0 0.3 0.3 {}
T {holds IN at VSS while the first stage is off} 440 100 0 0 0.15 0.15 {}
N 100 -440 820 -440 {}
N 100 140 820 140 {}
N 820 -390 820 -440 {}
N 820 -360 830 -360 {}
N 830 -360 830 -390 {}
N 830 -390 820 -390 {}
N 100 -360 780 -360 {}
N 820 30 820 140 {}
N 820 0 830 0 {}
N 830 0 830 30 {}
N 830 30 820 30 {}
N 820 -330 820 -30 {}
N 820 -180 1080 -180 {}
N 100 0 420 0 {}
N 420 0 600 0 {}
N 600 0 780 0 {}
N 420 30 420 0 {}
N 420 90 420 140 {}
N 420 60 430 60 {}
N 430 60 430 90 {}
N 430 90 420 90 {}
N 100 60 380 60 {}
N 600 0 600 -60 {}
N 600 -120 600 -190 {}
N 600 -250 600 -280 {}
N 600 -280 820 -280 {}
C {iopin.sym} 100 -440 2 0 {name=p1 lab=VDD}
C {iopin.sym} 100 140 2 0 {name=p2 lab=VSS}
C {ipin.sym} 100 0 0 0 {name=p3 lab=IN}
C {opin.sym} 1080 -180 0 0 {name=p4 lab=OUT}
C {ipin.sym} 100 -360 0 0 {name=p5 lab=VBP}
C {ipin.sym} 100 60 0 0 {name=p6 lab=ENB}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN_gain l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -360 0 0 {name=MP_load l=4u w=80u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 -90 2 1 {name=CC model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 -220 2 0 {name=RZ w=1u l=40u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=MN_off l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
