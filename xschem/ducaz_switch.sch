v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Complementary switch} 0 -360 0 0 0.4 0.4 {}
T {B is the capacitor side. The dummies sit there, half size and driven by the opposite phase, so they take back the channel charge that the switch leaves when it opens.} 0 -320 0 0 0.2 0.2 {}
C {iopin.sym} 40 -240 0 0 {name=p1 lab=A}
C {iopin.sym} 40 -210 0 0 {name=p2 lab=B}
C {ipin.sym} 40 -180 0 0 {name=p3 lab=CK}
C {ipin.sym} 40 -150 0 0 {name=p4 lab=CKB}
C {iopin.sym} 40 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} 40 -90 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MN l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {twice minimum width, so the on resistance is far below the 2 us phase with 6 pF} 140 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 150 0 0 {name=MP l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice the NMOS width, for a flat on resistance across the 0 to 1.3 V signal range} 140 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 120 0 0 {name=l5 lab=A}
C {lab_pin.sym} 80 150 0 0 {name=l6 lab=CKB}
C {lab_pin.sym} 120 180 0 0 {name=l7 lab=B}
C {lab_pin.sym} 120 150 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MND l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half of MN, source and drain on B} 440 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=B}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=CKB}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=B}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 150 0 0 {name=MPD l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {half of MP, source and drain on B} 440 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 120 0 0 {name=l13 lab=B}
C {lab_pin.sym} 380 150 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 420 180 0 0 {name=l15 lab=B}
C {lab_pin.sym} 420 150 0 0 {name=l16 lab=VDD}
