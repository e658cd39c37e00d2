v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Complementary switch} 0 -360 0 0 0.4 0.4 {}
T {B is the capacitor side. The dummies sit there, half size and driven by the opposite phase,
so they take back the channel charge that the switch leaves when it opens.} 0 -320 0 0 0.2 0.2 {}
N 40 -240 750 -240 {lab=VDD}
N 40 260 750 260 {lab=VSS}
N 40 -100 480 -100 {lab=A}
N 240 -30 240 -100 {lab=A}
N 480 -30 480 -100 {lab=A}
N 40 -140 320 -140 {lab=CK}
N 320 -140 320 0 {lab=CK}
N 320 0 280 0 {lab=CK}
N 40 -180 400 -180 {lab=CKB}
N 400 -180 400 0 {lab=CKB}
N 400 0 440 0 {lab=CKB}
N 240 100 920 100 {lab=B}
N 240 30 240 100 {lab=B}
N 480 30 480 100 {lab=B}
N 240 0 230 0 {lab=VSS}
N 230 0 230 260 {lab=VSS}
N 480 0 490 0 {lab=VDD}
N 490 0 490 -240 {lab=VDD}
N 740 -10 740 100 {lab=B}
N 740 -70 740 -110 {lab=B}
N 740 -110 620 -110 {lab=B}
N 620 -110 620 100 {lab=B}
N 740 -40 750 -40 {lab=VDD}
N 750 -40 750 -240 {lab=VDD}
N 740 150 740 100 {lab=B}
N 740 210 740 230 {lab=B}
N 740 230 620 230 {lab=B}
N 620 230 620 100 {lab=B}
N 740 180 750 180 {lab=VSS}
N 750 180 750 260 {lab=VSS}
C {iopin.sym} 40 -100 0 1 {name=p1 lab=A}
C {iopin.sym} 920 100 0 0 {name=p2 lab=B}
C {ipin.sym} 40 -140 0 0 {name=p3 lab=CK}
C {ipin.sym} 40 -180 0 0 {name=p4 lab=CKB}
C {iopin.sym} 40 -240 0 1 {name=p5 lab=VDD}
C {iopin.sym} 40 260 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 1 {name=MN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {twice minimum width, so the
on resistance is far below the
2 us phase with 6 pF} 100 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=MP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice the NMOS width, for a flat
on resistance across the 0 to 1.3 V
signal range} 500 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 180 2 1 {name=MND l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half of MN, source and drain on B} 850 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -40 0 0 {name=MPD l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half of MP, source and drain on B} 850 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 180 0 0 {name=l1 lab=CKB}
C {lab_pin.sym} 700 -40 0 0 {name=l2 lab=CK}
