v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Main OTA} 0 -530 0 0 0.4 0.4 {}
T {PMOS-input folded cascode with primary and auxiliary pairs summed at FOLDL and FOLDR. The pair wells sit on VDD, which lifts the pair sources and keeps them saturated with their gates at ground.} 0 -490 0 0 0.2 0.2 {}
T {VBN is not used. The fold sinks take a low-density bias of their own, so that the output stays saturated down to 0.5 V.} 0 -430 0 0 0.2 0.2 {}
C {iopin.sym} 40 -360 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -330 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -300 0 0 {name=p3 lab=INP}
C {ipin.sym} 40 -270 0 0 {name=p4 lab=INN}
C {ipin.sym} 40 -240 0 0 {name=p5 lab=AUXP}
C {ipin.sym} 40 -210 0 0 {name=p6 lab=AUXN}
C {opin.sym} 40 -180 0 0 {name=p7 lab=OUT}
C {ipin.sym} 40 -150 0 0 {name=p8 lab=VBP}
C {ipin.sym} 40 -120 0 0 {name=p9 lab=VCP}
C {ipin.sym} 40 -90 0 0 {name=p10 lab=VCN}
C {ipin.sym} 40 -60 0 0 {name=p11 lab=VBN}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 60 0 0 {name=MTAIL l=4u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 bias units, 5 uA a side} 140 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 60 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 120 90 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 120 60 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 60 0 0 {name=MINPA l=1u w=25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {four units of 25 um2 a side for a common centroid, weak inversion for gm} 460 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 400 60 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 440 90 0 0 {name=l7 lab=FOLDL}
C {lab_pin.sym} 440 60 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 60 0 0 {name=MINPB l=1u w=25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {four units of 25 um2 a side for a common centroid, weak inversion for gm} 780 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 30 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 720 60 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 760 90 0 0 {name=l11 lab=FOLDL}
C {lab_pin.sym} 760 60 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 60 0 0 {name=MINPC l=1u w=25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {four units of 25 um2 a side for a common centroid, weak inversion for gm} 1100 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 30 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 1040 60 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 1080 90 0 0 {name=l15 lab=FOLDL}
C {lab_pin.sym} 1080 60 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 60 0 0 {name=MINPD l=1u w=25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {four units of 25 um2 a side for a common centroid, weak inversion for gm} 1420 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 30 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 1360 60 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 1400 90 0 0 {name=l19 lab=FOLDL}
C {lab_pin.sym} 1400 60 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 60 0 0 {name=MINNA l=1u w=25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {four units of 25 um2 a side for a common centroid, weak inversion for gm} 1740 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 30 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 1680 60 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 1720 90 0 0 {name=l23 lab=FOLDR}
C {lab_pin.sym} 1720 60 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 280 0 0 {name=MINNB l=1u w=25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {four units of 25 um2 a side for a common centroid, weak inversion for gm} 140 220 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 250 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 80 280 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 120 310 0 0 {name=l27 lab=FOLDR}
C {lab_pin.sym} 120 280 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 280 0 0 {name=MINNC l=1u w=25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {four units of 25 um2 a side for a common centroid, weak inversion for gm} 460 220 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 250 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 400 280 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 440 310 0 0 {name=l31 lab=FOLDR}
C {lab_pin.sym} 440 280 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 280 0 0 {name=MINND l=1u w=25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {four units of 25 um2 a side for a common centroid, weak inversion for gm} 780 220 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 250 0 0 {name=l33 lab=TAIL}
C {lab_pin.sym} 720 280 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 760 310 0 0 {name=l35 lab=FOLDR}
C {lab_pin.sym} 760 280 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 280 0 0 {name=MAUXTAIL l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {two bias units} 1100 220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 250 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1040 280 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 1080 310 0 0 {name=l39 lab=AUXTAIL}
C {lab_pin.sym} 1080 280 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 280 0 0 {name=MAUXP l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {a fifth of the primary width at a fifth of its current, so alpha tracks} 1420 220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 250 0 0 {name=l41 lab=AUXTAIL}
C {lab_pin.sym} 1360 280 0 0 {name=l42 lab=AUXP}
C {lab_pin.sym} 1400 310 0 0 {name=l43 lab=FOLDL}
C {lab_pin.sym} 1400 280 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 280 0 0 {name=MAUXN l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {a fifth of the primary width at a fifth of its current, so alpha tracks} 1740 220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 250 0 0 {name=l45 lab=AUXTAIL}
C {lab_pin.sym} 1680 280 0 0 {name=l46 lab=AUXN}
C {lab_pin.sym} 1720 310 0 0 {name=l47 lab=FOLDR}
C {lab_pin.sym} 1720 280 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 500 0 0 {name=MSINKFEED l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one bias unit, 1 uA} 140 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 470 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 80 500 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 120 530 0 0 {name=l51 lab=SINKBIAS}
C {lab_pin.sym} 120 500 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 500 0 0 {name=MSINKDIODE l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {a quarter of the density of a VBN unit, so the sinks saturate at lower drain voltage} 460 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 470 0 0 {name=l53 lab=SINKBIAS}
C {lab_pin.sym} 400 500 0 0 {name=l54 lab=SINKBIAS}
C {lab_pin.sym} 440 530 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 440 500 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 500 0 0 {name=MSINKL l=6u w=72u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {12 diodes, long for matching} 780 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 470 0 0 {name=l57 lab=FOLDL}
C {lab_pin.sym} 720 500 0 0 {name=l58 lab=SINKBIAS}
C {lab_pin.sym} 760 530 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 760 500 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 500 0 0 {name=MSINKR l=6u w=72u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {12 diodes, long for matching} 1100 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 470 0 0 {name=l61 lab=FOLDR}
C {lab_pin.sym} 1040 500 0 0 {name=l62 lab=SINKBIAS}
C {lab_pin.sym} 1080 530 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1080 500 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 500 0 0 {name=MCASNL l=2u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {same density as the VCN replica in the bias, about 1 uA a square} 1420 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 470 0 0 {name=l65 lab=MIRROR}
C {lab_pin.sym} 1360 500 0 0 {name=l66 lab=VCN}
C {lab_pin.sym} 1400 530 0 0 {name=l67 lab=FOLDL}
C {lab_pin.sym} 1400 500 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 500 0 0 {name=MCASNR l=2u w=14u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {same density as the VCN replica in the bias, about 1 uA a square} 1740 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 470 0 0 {name=l69 lab=OUT}
C {lab_pin.sym} 1680 500 0 0 {name=l70 lab=VCN}
C {lab_pin.sym} 1720 530 0 0 {name=l71 lab=FOLDR}
C {lab_pin.sym} 1720 500 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 720 0 0 {name=MCASPL l=1u w=6.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {about 1 uA a square} 140 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 690 0 0 {name=l73 lab=LOADL}
C {lab_pin.sym} 80 720 0 0 {name=l74 lab=VCP}
C {lab_pin.sym} 120 750 0 0 {name=l75 lab=MIRROR}
C {lab_pin.sym} 120 720 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 720 0 0 {name=MCASPR l=1u w=6.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {about 1 uA a square} 460 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 690 0 0 {name=l77 lab=LOADR}
C {lab_pin.sym} 400 720 0 0 {name=l78 lab=VCP}
C {lab_pin.sym} 440 750 0 0 {name=l79 lab=OUT}
C {lab_pin.sym} 440 720 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 720 0 0 {name=MLOADL l=4u w=13u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit density, short enough to keep the mirror pole near 10 MHz} 780 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 690 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 720 720 0 0 {name=l82 lab=MIRROR}
C {lab_pin.sym} 760 750 0 0 {name=l83 lab=LOADL}
C {lab_pin.sym} 760 720 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 720 0 0 {name=MLOADR l=4u w=13u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {unit density, short enough to keep the mirror pole near 10 MHz} 1100 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 690 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1040 720 0 0 {name=l86 lab=MIRROR}
C {lab_pin.sym} 1080 750 0 0 {name=l87 lab=LOADR}
C {lab_pin.sym} 1080 720 0 0 {name=l88 lab=VDD}
