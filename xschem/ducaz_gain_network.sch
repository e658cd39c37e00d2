v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Gain network} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} 40 -280 0 0 {name=p1 lab=SENSP}
C {iopin.sym} 40 -255 0 0 {name=p2 lab=SENSN}
C {iopin.sym} 40 -230 0 0 {name=p3 lab=REF}
C {iopin.sym} 40 -205 0 0 {name=p4 lab=INP}
C {iopin.sym} 40 -180 0 0 {name=p5 lab=INN}
C {iopin.sym} 40 -155 0 0 {name=p6 lab=OUT}
C {iopin.sym} 40 -130 0 0 {name=p7 lab=VSS}
T {Every resistor is built from one 10 kOhm rppd unit (w 4 um, l 154 um, four times the area of the first cut) so the 1:20 ratios rest on unit matching. R1 and R3 are two series pairs in parallel, which halves their mismatch, since the single input units set most of the macro's offset. The units are listed in placement order with two dummies at each end.} 0 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 0 0 0 {name=RD1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {end dummy} 70 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/rppd.sym} 190 0 0 0 {name=RD2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {end dummy} 160 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 190 -30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 190 30 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/rppd.sym} 280 0 0 0 {name=R2_1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 1 of 20} 250 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=r2_1}
C {sg13g2_pr/rppd.sym} 370 0 0 0 {name=R4_1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 1 of 20} 340 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 370 -30 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 370 30 0 0 {name=l8 lab=r4_1}
C {sg13g2_pr/rppd.sym} 460 0 0 0 {name=R4_2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 2 of 20} 430 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 460 -30 0 0 {name=l9 lab=r4_1}
C {lab_pin.sym} 460 30 0 0 {name=l10 lab=r4_2}
C {sg13g2_pr/rppd.sym} 550 0 0 0 {name=R2_2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 2 of 20} 520 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 550 -30 0 0 {name=l11 lab=r2_1}
C {lab_pin.sym} 550 30 0 0 {name=l12 lab=r2_2}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R2_3 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 3 of 20} 610 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 640 -30 0 0 {name=l13 lab=r2_2}
C {lab_pin.sym} 640 30 0 0 {name=l14 lab=r2_3}
C {sg13g2_pr/rppd.sym} 730 0 0 0 {name=R4_3 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 3 of 20} 700 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 730 -30 0 0 {name=l15 lab=r4_2}
C {lab_pin.sym} 730 30 0 0 {name=l16 lab=r4_3}
C {sg13g2_pr/rppd.sym} 820 0 0 0 {name=R4_4 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 4 of 20} 790 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=r4_3}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=r4_4}
C {sg13g2_pr/rppd.sym} 910 0 0 0 {name=R2_4 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 4 of 20} 880 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 910 -30 0 0 {name=l19 lab=r2_3}
C {lab_pin.sym} 910 30 0 0 {name=l20 lab=r2_4}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2_5 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 5 of 20} 970 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 lab=r2_4}
C {lab_pin.sym} 1000 30 0 0 {name=l22 lab=r2_5}
C {sg13g2_pr/rppd.sym} 1090 0 0 0 {name=R4_5 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 5 of 20} 1060 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 1090 -30 0 0 {name=l23 lab=r4_4}
C {lab_pin.sym} 1090 30 0 0 {name=l24 lab=r4_5}
C {sg13g2_pr/rppd.sym} 1180 0 0 0 {name=R4_6 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 6 of 20} 1150 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 1180 -30 0 0 {name=l25 lab=r4_5}
C {lab_pin.sym} 1180 30 0 0 {name=l26 lab=r4_6}
C {sg13g2_pr/rppd.sym} 1270 0 0 0 {name=R2_6 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 6 of 20} 1240 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 1270 -30 0 0 {name=l27 lab=r2_5}
C {lab_pin.sym} 1270 30 0 0 {name=l28 lab=r2_6}
C {sg13g2_pr/rppd.sym} 1360 0 0 0 {name=R2_7 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 7 of 20} 1330 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 1360 -30 0 0 {name=l29 lab=r2_6}
C {lab_pin.sym} 1360 30 0 0 {name=l30 lab=r2_7}
C {sg13g2_pr/rppd.sym} 1450 0 0 0 {name=R4_7 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 7 of 20} 1420 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 1450 -30 0 0 {name=l31 lab=r4_6}
C {lab_pin.sym} 1450 30 0 0 {name=l32 lab=r4_7}
C {sg13g2_pr/rppd.sym} 1540 0 0 0 {name=R4_8 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 8 of 20} 1510 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 1540 -30 0 0 {name=l33 lab=r4_7}
C {lab_pin.sym} 1540 30 0 0 {name=l34 lab=r4_8}
C {sg13g2_pr/rppd.sym} 1630 0 0 0 {name=R2_8 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 8 of 20} 1600 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 1630 -30 0 0 {name=l35 lab=r2_7}
C {lab_pin.sym} 1630 30 0 0 {name=l36 lab=r2_8}
C {sg13g2_pr/rppd.sym} 1720 0 0 0 {name=R2_9 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 9 of 20} 1690 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 1720 -30 0 0 {name=l37 lab=r2_8}
C {lab_pin.sym} 1720 30 0 0 {name=l38 lab=r2_9}
C {sg13g2_pr/rppd.sym} 1810 0 0 0 {name=R4_9 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 9 of 20} 1780 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 1810 -30 0 0 {name=l39 lab=r4_8}
C {lab_pin.sym} 1810 30 0 0 {name=l40 lab=r4_9}
C {sg13g2_pr/rppd.sym} 1900 0 0 0 {name=R4_10 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 10 of 20} 1870 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 1900 -30 0 0 {name=l41 lab=r4_9}
C {lab_pin.sym} 1900 30 0 0 {name=l42 lab=r4_10}
C {sg13g2_pr/rppd.sym} 1990 0 0 0 {name=R2_10 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 10 of 20} 1960 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 1990 -30 0 0 {name=l43 lab=r2_9}
C {lab_pin.sym} 1990 30 0 0 {name=l44 lab=r2_10}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=R1_1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 1 of 4} 2050 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 2080 -30 0 0 {name=l45 lab=SENSN}
C {lab_pin.sym} 2080 30 0 0 {name=l46 lab=r1_a}
C {sg13g2_pr/rppd.sym} 2170 0 0 0 {name=R3_1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 1 of 4} 2140 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 2170 -30 0 0 {name=l47 lab=SENSP}
C {lab_pin.sym} 2170 30 0 0 {name=l48 lab=r3_a}
C {sg13g2_pr/rppd.sym} 2260 0 0 0 {name=R1_2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 2 of 4} 2230 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 2260 -30 0 0 {name=l49 lab=r1_a}
C {lab_pin.sym} 2260 30 0 0 {name=l50 lab=INN}
C {sg13g2_pr/rppd.sym} 2350 0 0 0 {name=R3_2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 2 of 4} 2320 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 2350 -30 0 0 {name=l51 lab=r3_a}
C {lab_pin.sym} 2350 30 0 0 {name=l52 lab=INP}
C {sg13g2_pr/rppd.sym} 2440 0 0 0 {name=R3_3 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 3 of 4} 2410 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 2440 -30 0 0 {name=l53 lab=SENSP}
C {lab_pin.sym} 2440 30 0 0 {name=l54 lab=r3_b}
C {sg13g2_pr/rppd.sym} 2530 0 0 0 {name=R1_3 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 3 of 4} 2500 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 2530 -30 0 0 {name=l55 lab=SENSN}
C {lab_pin.sym} 2530 30 0 0 {name=l56 lab=r1_b}
C {sg13g2_pr/rppd.sym} 2620 0 0 0 {name=R3_4 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 4 of 4} 2590 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 2620 -30 0 0 {name=l57 lab=r3_b}
C {lab_pin.sym} 2620 30 0 0 {name=l58 lab=INP}
C {sg13g2_pr/rppd.sym} 2710 0 0 0 {name=R1_4 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 4 of 4} 2680 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 2710 -30 0 0 {name=l59 lab=r1_b}
C {lab_pin.sym} 2710 30 0 0 {name=l60 lab=INN}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=R4_11 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 11 of 20} 2770 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 2800 -30 0 0 {name=l61 lab=r4_10}
C {lab_pin.sym} 2800 30 0 0 {name=l62 lab=r4_11}
C {sg13g2_pr/rppd.sym} 2890 0 0 0 {name=R2_11 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 11 of 20} 2860 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 2890 -30 0 0 {name=l63 lab=r2_10}
C {lab_pin.sym} 2890 30 0 0 {name=l64 lab=r2_11}
C {sg13g2_pr/rppd.sym} 2980 0 0 0 {name=R2_12 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 12 of 20} 2950 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 2980 -30 0 0 {name=l65 lab=r2_11}
C {lab_pin.sym} 2980 30 0 0 {name=l66 lab=r2_12}
C {sg13g2_pr/rppd.sym} 3070 0 0 0 {name=R4_12 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 12 of 20} 3040 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 3070 -30 0 0 {name=l67 lab=r4_11}
C {lab_pin.sym} 3070 30 0 0 {name=l68 lab=r4_12}
C {sg13g2_pr/rppd.sym} 3160 0 0 0 {name=R4_13 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 13 of 20} 3130 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 3160 -30 0 0 {name=l69 lab=r4_12}
C {lab_pin.sym} 3160 30 0 0 {name=l70 lab=r4_13}
C {sg13g2_pr/rppd.sym} 3250 0 0 0 {name=R2_13 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 13 of 20} 3220 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 3250 -30 0 0 {name=l71 lab=r2_12}
C {lab_pin.sym} 3250 30 0 0 {name=l72 lab=r2_13}
C {sg13g2_pr/rppd.sym} 3340 0 0 0 {name=R2_14 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 14 of 20} 3310 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 3340 -30 0 0 {name=l73 lab=r2_13}
C {lab_pin.sym} 3340 30 0 0 {name=l74 lab=r2_14}
C {sg13g2_pr/rppd.sym} 3430 0 0 0 {name=R4_14 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 14 of 20} 3400 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 3430 -30 0 0 {name=l75 lab=r4_13}
C {lab_pin.sym} 3430 30 0 0 {name=l76 lab=r4_14}
C {sg13g2_pr/rppd.sym} 3520 0 0 0 {name=R4_15 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 15 of 20} 3490 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 3520 -30 0 0 {name=l77 lab=r4_14}
C {lab_pin.sym} 3520 30 0 0 {name=l78 lab=r4_15}
C {sg13g2_pr/rppd.sym} 3610 0 0 0 {name=R2_15 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 15 of 20} 3580 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 3610 -30 0 0 {name=l79 lab=r2_14}
C {lab_pin.sym} 3610 30 0 0 {name=l80 lab=r2_15}
C {sg13g2_pr/rppd.sym} 3700 0 0 0 {name=R2_16 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 16 of 20} 3670 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 3700 -30 0 0 {name=l81 lab=r2_15}
C {lab_pin.sym} 3700 30 0 0 {name=l82 lab=r2_16}
C {sg13g2_pr/rppd.sym} 3790 0 0 0 {name=R4_16 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 16 of 20} 3760 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 3790 -30 0 0 {name=l83 lab=r4_15}
C {lab_pin.sym} 3790 30 0 0 {name=l84 lab=r4_16}
C {sg13g2_pr/rppd.sym} 3880 0 0 0 {name=R4_17 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 17 of 20} 3850 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 3880 -30 0 0 {name=l85 lab=r4_16}
C {lab_pin.sym} 3880 30 0 0 {name=l86 lab=r4_17}
C {sg13g2_pr/rppd.sym} 3970 0 0 0 {name=R2_17 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 17 of 20} 3940 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 3970 -30 0 0 {name=l87 lab=r2_16}
C {lab_pin.sym} 3970 30 0 0 {name=l88 lab=r2_17}
C {sg13g2_pr/rppd.sym} 4060 0 0 0 {name=R2_18 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 18 of 20} 4030 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 4060 -30 0 0 {name=l89 lab=r2_17}
C {lab_pin.sym} 4060 30 0 0 {name=l90 lab=r2_18}
C {sg13g2_pr/rppd.sym} 4150 0 0 0 {name=R4_18 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 18 of 20} 4120 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 4150 -30 0 0 {name=l91 lab=r4_17}
C {lab_pin.sym} 4150 30 0 0 {name=l92 lab=r4_18}
C {sg13g2_pr/rppd.sym} 4240 0 0 0 {name=R4_19 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 19 of 20} 4210 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 4240 -30 0 0 {name=l93 lab=r4_18}
C {lab_pin.sym} 4240 30 0 0 {name=l94 lab=r4_19}
C {sg13g2_pr/rppd.sym} 4330 0 0 0 {name=R2_19 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 19 of 20} 4300 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 4330 -30 0 0 {name=l95 lab=r2_18}
C {lab_pin.sym} 4330 30 0 0 {name=l96 lab=r2_19}
C {sg13g2_pr/rppd.sym} 4420 0 0 0 {name=R2_20 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 20 of 20} 4390 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 4420 -30 0 0 {name=l97 lab=r2_19}
C {lab_pin.sym} 4420 30 0 0 {name=l98 lab=OUT}
C {sg13g2_pr/rppd.sym} 4510 0 0 0 {name=R4_20 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {unit 20 of 20} 4480 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 4510 -30 0 0 {name=l99 lab=r4_19}
C {lab_pin.sym} 4510 30 0 0 {name=l100 lab=REF}
C {sg13g2_pr/rppd.sym} 4600 0 0 0 {name=RD3 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {end dummy} 4570 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 4600 -30 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 4600 30 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/rppd.sym} 4690 0 0 0 {name=RD4 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {end dummy} 4660 45 0 0 0.12 0.12 {}
C {lab_pin.sym} 4690 -30 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 4690 30 0 0 {name=l104 lab=VSS}
