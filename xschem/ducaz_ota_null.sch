v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Null OTA} -80 -800 0 0 0.4 0.4 {}
T {Same topology as the main OTA at a quarter of its current. OUT carries only the small output cascodes,
because its capacitance moves charge between the hold capacitors every phase.} -80 -760 0 0 0.2 0.2 {}
T {VBN is not used. The fold sinks take a low-density bias of their own.} -80 -710 0 0 0.2 0.2 {}
N -80 -640 2230 -640 {lab=VDD}
N -80 220 2230 220 {lab=VSS}
N 320 -540 2180 -540 {}
N 1200 -640 1200 -500 {lab=VDD}
N 520 -500 1350 -500 {lab=VDD}
N 280 -570 280 -640 {lab=VDD}
N 280 -540 270 -540 {lab=VDD}
N 270 -400 270 -640 {lab=VDD}
N 280 -510 280 -430 {}
N 280 -400 270 -400 {lab=VDD}
N 280 -370 280 -250 {}
N 280 -300 400 -300 {}
N 400 -300 400 -540 {}
N 280 -220 270 -220 {lab=VSS}
N 270 -220 270 220 {lab=VSS}
N 280 -190 280 70 {}
N 280 100 270 100 {lab=VSS}
N 280 130 280 220 {lab=VSS}
N 320 100 480 100 {}
N 520 -470 520 -500 {lab=VDD}
N 520 -440 530 -440 {lab=VDD}
N 530 -440 530 -500 {lab=VDD}
N 520 -410 520 70 {}
N 520 40 440 40 {}
N 440 40 440 100 {}
N 520 100 530 100 {lab=VSS}
N 530 100 530 220 {lab=VSS}
N 520 130 520 220 {lab=VSS}
N 520 0 2140 0 {}
N 2140 0 2140 100 {}
N 2140 100 2180 100 {}
N 1020 -470 1020 -500 {lab=VDD}
N 1020 -440 1030 -440 {lab=VDD}
N 1030 -440 1030 -500 {lab=VDD}
N 1020 -410 1020 -360 {}
N 1340 -470 1340 -500 {lab=VDD}
N 1340 -440 1350 -440 {lab=VDD}
N 1350 -440 1350 -500 {lab=VDD}
N 1340 -410 1340 -320 {}
N 680 -360 2000 -360 {}
N 820 -320 1860 -320 {}
N 280 -120 1240 -120 {}
N 1440 -120 2220 -120 {}
N 680 -270 680 -360 {}
N 680 -210 680 -120 {}
N 680 -240 690 -240 {lab=VDD}
N 690 -240 690 -290 {lab=VDD}
N 820 -270 820 -320 {}
N 820 -210 820 -120 {}
N 820 -240 830 -240 {lab=VDD}
N 830 -240 830 -290 {lab=VDD}
N 960 -270 960 -320 {}
N 960 -210 960 -120 {}
N 960 -240 970 -240 {lab=VDD}
N 970 -240 970 -290 {lab=VDD}
N 1100 -270 1100 -320 {}
N 1100 -210 1100 -120 {}
N 1100 -240 1110 -240 {lab=VDD}
N 1110 -240 1110 -290 {lab=VDD}
N 1240 -270 1240 -320 {}
N 1240 -210 1240 -120 {}
N 1240 -240 1250 -240 {lab=VDD}
N 1250 -240 1250 -290 {lab=VDD}
N 1440 -270 1440 -320 {}
N 1440 -210 1440 -120 {}
N 1440 -240 1430 -240 {lab=VDD}
N 1430 -240 1430 -290 {lab=VDD}
N 1580 -270 1580 -320 {}
N 1580 -210 1580 -120 {}
N 1580 -240 1570 -240 {lab=VDD}
N 1570 -240 1570 -290 {lab=VDD}
N 1720 -270 1720 -320 {}
N 1720 -210 1720 -120 {}
N 1720 -240 1710 -240 {lab=VDD}
N 1710 -240 1710 -290 {lab=VDD}
N 1860 -270 1860 -320 {}
N 1860 -210 1860 -120 {}
N 1860 -240 1850 -240 {lab=VDD}
N 1850 -240 1850 -290 {lab=VDD}
N 2000 -270 2000 -360 {}
N 2000 -210 2000 -120 {}
N 2000 -240 1990 -240 {lab=VDD}
N 1990 -240 1990 -290 {lab=VDD}
N 2220 -570 2220 -640 {lab=VDD}
N 2220 -540 2230 -540 {lab=VDD}
N 2230 -400 2230 -640 {lab=VDD}
N 2220 -510 2220 -430 {}
N 2220 -400 2230 -400 {lab=VDD}
N 2220 -370 2220 -250 {lab=OUT}
N 2220 -300 2500 -300 {lab=OUT}
N 2220 -220 2230 -220 {lab=VSS}
N 2230 -220 2230 220 {lab=VSS}
N 2220 -190 2220 70 {}
N 2220 100 2230 100 {lab=VSS}
N 2220 130 2220 220 {lab=VSS}
C {iopin.sym} -80 -640 0 1 {name=p1 lab=VDD}
C {iopin.sym} -80 220 0 1 {name=p2 lab=VSS}
C {ipin.sym} -80 -560 0 0 {name=p3 lab=INP}
C {ipin.sym} -80 -520 0 0 {name=p4 lab=INN}
C {ipin.sym} -80 -480 0 0 {name=p5 lab=AUXP}
C {ipin.sym} -80 -440 0 0 {name=p6 lab=AUXN}
C {opin.sym} 2500 -300 0 0 {name=p7 lab=OUT}
C {ipin.sym} -80 -400 0 0 {name=p8 lab=VBP}
C {ipin.sym} -80 -360 0 0 {name=p9 lab=VCP}
C {ipin.sym} -80 -320 0 0 {name=p10 lab=VCN}
C {ipin.sym} -80 -280 0 0 {name=p11 lab=VBN}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -440 0 0 {name=MTAIL l=4u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
T {3 bias units, gm about 30 uS} 1440 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -240 0 0 {name=MINPA l=1.25u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MINPA to MINND are four units of 25 um2 a side for a common centroid} 720 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -240 0 0 {name=MINPB l=1.25u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -240 0 0 {name=MINPC l=1.25u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1220 -240 0 0 {name=MINPD l=1.25u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -240 0 1 {name=MINNA l=1.25u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -240 0 1 {name=MINNB l=1.25u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 -240 0 1 {name=MINNC l=1.25u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -240 0 1 {name=MINND l=1.25u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -440 0 0 {name=MAUXTAIL l=12.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {a tenth of the primary tail, 0.3 uA} 1120 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -240 0 0 {name=MAUXP l=1.25u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MAUXP and MAUXN take about a tenth of the primary width at a tenth of its current,
two fingers each, so the layout can place them as two units a side in common centroid} 1480 -100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 -240 0 1 {name=MAUXN l=1.25u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -440 0 0 {name=MSINKFEED l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one bias unit, 1 uA} 620 -470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=MSINKDIODE l=12u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {a quarter of the density of a VBN unit,
so the sinks saturate at lower drain voltage} 620 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 1 {name=MSINKL l=12u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {four diodes, long for matching
and output resistance} 60 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 100 0 0 {name=MSINKR l=12u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {four diodes, long for matching
and output resistance} 2350 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -220 0 1 {name=MCASNL l=2u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small, the output node
must stay under 10 fF} 60 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -220 0 0 {name=MCASNR l=2u w=5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small, the output node
must stay under 10 fF} 2350 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 1 {name=MCASPL l=1u w=2.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {small, the output node
must stay under 10 fF} 60 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -400 0 0 {name=MCASPR l=1u w=2.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {small, the output node
must stay under 10 fF} 2350 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -540 0 1 {name=MLOADL l=8u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long for matching,
about 2.4 uA} 60 -570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -540 0 0 {name=MLOADR l=8u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long for matching,
about 2.4 uA} 2350 -570 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -400 0 1 {name=l1 lab=VCP}
C {lab_pin.sym} 2180 -400 0 0 {name=l2 lab=VCP}
C {lab_pin.sym} 320 -220 0 1 {name=l3 lab=VCN}
C {lab_pin.sym} 2180 -220 0 0 {name=l4 lab=VCN}
C {lab_pin.sym} 480 -440 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 980 -440 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 1300 -440 0 0 {name=l7 lab=VBP}
C {lab_pin.sym} 640 -240 0 0 {name=l8 lab=AUXP}
C {lab_pin.sym} 780 -240 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 920 -240 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 1060 -240 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 1200 -240 0 0 {name=l12 lab=INP}
C {lab_pin.sym} 1480 -240 0 1 {name=l13 lab=INN}
C {lab_pin.sym} 1620 -240 0 1 {name=l14 lab=INN}
C {lab_pin.sym} 1760 -240 0 1 {name=l15 lab=INN}
C {lab_pin.sym} 1900 -240 0 1 {name=l16 lab=INN}
C {lab_pin.sym} 2040 -240 0 1 {name=l17 lab=AUXN}
C {lab_pin.sym} 690 -290 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 830 -290 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 970 -290 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1110 -290 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1250 -290 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1430 -290 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1570 -290 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 1710 -290 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1850 -290 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1990 -290 0 0 {name=l27 lab=VDD}
