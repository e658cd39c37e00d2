v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} -40 -680 0 0 0.4 0.4 {}
T {The core runs in weak inversion, so its current is PTAT over the resistor and the gm of every weak-inversion pair it feeds stays nearly constant.
VBP is the core PMOS gate itself.} -40 -630 0 0 0.2 0.2 {}
T {SENSE is both the start-up drive and the bias-good comparator. In power-down SENSE is held high, MKICKEN opens the kick path and ENB opens
the pull-up, so that no start-up current flows into the clamped nodes.} -40 -570 0 0 0.2 0.2 {}
N -40 -440 2810 -440 {lab=VDD}
N -40 360 3010 360 {lab=VSS}
N 420 -310 420 -440 {lab=VDD}
N 420 -250 420 -160 {lab=VBP}
N 420 -280 430 -280 {lab=VDD}
N 430 -280 430 -440 {lab=VDD}
N 740 -160 340 -160 {lab=VBP}
N 740 -350 740 -440 {lab=VDD}
N 740 -320 730 -320 {lab=VDD}
N 730 -320 730 -440 {lab=VDD}
N 740 -290 740 90 {lab=VBP}
N 740 -200 820 -200 {lab=VBP}
N 820 -200 820 -320 {lab=VBP}
N 780 -320 980 -320 {lab=VBP}
N 740 120 730 120 {lab=VSS}
N 730 120 730 360 {lab=VSS}
N 740 150 740 210 {}
N 740 270 740 360 {lab=VSS}
N 780 120 980 120 {}
N 1020 -350 1020 -440 {lab=VDD}
N 1020 -320 1030 -320 {lab=VDD}
N 1030 -320 1030 -440 {lab=VDD}
N 1020 -290 1020 90 {}
N 1020 -40 940 -40 {}
N 940 -40 940 120 {}
N 1020 150 1020 360 {lab=VSS}
N 1020 120 1030 120 {lab=VSS}
N 1030 120 1030 360 {lab=VSS}
N 1020 -200 1400 -200 {}
N 1160 -110 1160 -200 {}
N 1160 -50 1160 360 {lab=VSS}
N 1160 -80 1170 -80 {lab=VSS}
N 1170 -80 1170 360 {lab=VSS}
N 1400 -200 1400 -170 {}
N 1400 -110 1400 10 {}
N 1400 -140 1390 -140 {lab=VSS}
N 1390 -140 1390 360 {lab=VSS}
N 1400 40 1390 40 {lab=VSS}
N 1400 70 1400 100 {lab=VBP}
N 1640 -370 1640 -440 {lab=VDD}
N 1640 -340 1650 -340 {lab=VDD}
N 1640 -310 1640 -210 {}
N 1640 -180 1650 -180 {lab=VDD}
N 1650 -180 1650 -440 {lab=VDD}
N 1640 -150 1640 110 {lab=SENSE}
N 1640 170 1640 360 {lab=VSS}
N 1640 140 1650 140 {lab=VSS}
N 1650 140 1650 360 {lab=VSS}
N 1640 0 1480 0 {lab=SENSE}
N 1480 0 1480 40 {lab=SENSE}
N 1480 40 1440 40 {lab=SENSE}
N 1640 -40 2280 -40 {lab=SENSE}
N 1980 -140 1980 -440 {lab=VDD}
N 1980 -80 1980 -40 {lab=SENSE}
N 2160 -140 2160 -440 {lab=VDD}
N 2160 -80 2160 -40 {lab=SENSE}
N 2160 -110 2170 -110 {lab=VDD}
N 2170 -110 2170 -440 {lab=VDD}
N 2360 -290 2360 -440 {lab=VDD}
N 2360 -260 2370 -260 {lab=VDD}
N 2370 -260 2370 -440 {lab=VDD}
N 2360 110 2360 360 {lab=VSS}
N 2360 80 2370 80 {lab=VSS}
N 2370 80 2370 360 {lab=VSS}
N 2360 -230 2360 50 {}
N 2320 -260 2280 -260 {lab=SENSE}
N 2280 -260 2280 80 {lab=SENSE}
N 2280 80 2320 80 {lab=SENSE}
N 2560 -290 2560 -440 {lab=VDD}
N 2560 -260 2570 -260 {lab=VDD}
N 2570 -260 2570 -440 {lab=VDD}
N 2560 110 2560 360 {lab=VSS}
N 2560 80 2570 80 {lab=VSS}
N 2570 80 2570 360 {lab=VSS}
N 2560 -230 2560 50 {}
N 2520 -260 2480 -260 {}
N 2480 -260 2480 80 {}
N 2480 80 2520 80 {}
N 2360 -40 2480 -40 {}
N 2800 -350 2800 -440 {lab=VDD}
N 2800 -320 2810 -320 {lab=VDD}
N 2800 -180 2810 -180 {lab=VDD}
N 2810 -180 2810 -440 {lab=VDD}
N 2800 -290 2800 -210 {}
N 2800 -150 2800 50 {lab=BIAS_OK}
N 2800 110 2800 360 {lab=VSS}
N 2800 80 2810 80 {lab=VSS}
N 2810 80 2810 360 {lab=VSS}
N 3000 110 3000 360 {lab=VSS}
N 3000 80 3010 80 {lab=VSS}
N 3010 80 3010 360 {lab=VSS}
N 2800 -40 3160 -40 {lab=BIAS_OK}
N 3000 -40 3000 50 {lab=BIAS_OK}
N 2560 -40 2680 -40 {}
N 2680 -320 2680 80 {}
N 2680 -320 2760 -320 {}
N 2680 80 2760 80 {}
N -40 520 1800 520 {lab=VDD}
N -40 1240 2200 1240 {lab=VSS}
N 220 590 220 520 {lab=VDD}
N 220 620 230 620 {lab=VDD}
N 230 620 230 520 {lab=VDD}
N 220 650 220 970 {lab=VBN}
N 220 900 140 900 {lab=VBN}
N 140 900 140 1000 {lab=VBN}
N 140 1000 180 1000 {lab=VBN}
N 220 1030 220 1240 {lab=VSS}
N 220 1000 230 1000 {lab=VSS}
N 230 1000 230 1240 {lab=VSS}
N 220 800 460 800 {lab=VBN}
N 400 870 400 800 {lab=VBN}
N 400 930 400 1240 {lab=VSS}
N 400 900 410 900 {lab=VSS}
N 410 900 410 1240 {lab=VSS}
N 660 590 660 520 {lab=VDD}
N 660 620 670 620 {lab=VDD}
N 670 620 670 520 {lab=VDD}
N 660 650 660 970 {lab=VCP}
N 660 720 580 720 {lab=VCP}
N 580 720 580 620 {lab=VCP}
N 580 620 620 620 {lab=VCP}
N 660 1030 660 1240 {lab=VSS}
N 660 1000 670 1000 {lab=VSS}
N 670 1000 670 1240 {lab=VSS}
N 660 800 900 800 {lab=VCP}
N 840 670 840 520 {lab=VDD}
N 840 730 840 800 {lab=VCP}
N 840 700 850 700 {lab=VDD}
N 850 700 850 520 {lab=VDD}
N 1260 860 960 860 {lab=VCN}
N 1080 950 1080 860 {lab=VCN}
N 1080 1010 1080 1240 {lab=VSS}
N 1080 980 1090 980 {lab=VSS}
N 1090 980 1090 1240 {lab=VSS}
N 1260 590 1260 520 {lab=VDD}
N 1260 620 1270 620 {lab=VDD}
N 1270 620 1270 520 {lab=VDD}
N 1260 650 1260 750 {}
N 1260 810 1260 910 {lab=VCN}
N 1260 970 1260 1070 {}
N 1260 1130 1260 1240 {lab=VSS}
N 1260 780 1270 780 {lab=VSS}
N 1270 780 1270 1240 {lab=VSS}
N 1260 940 1270 940 {lab=VSS}
N 1260 1100 1270 1100 {lab=VSS}
N 1260 720 1180 720 {}
N 1180 720 1180 780 {}
N 1180 780 1220 780 {}
N 1200 860 1200 1100 {lab=VCN}
N 1200 940 1220 940 {lab=VCN}
N 1200 1100 1220 1100 {lab=VCN}
N 1260 680 1700 680 {}
N 1700 680 1700 600 {}
N 1700 600 1880 600 {}
N 1880 600 1880 700 {}
N 1880 700 1840 700 {}
N 1560 970 1560 680 {}
N 1560 1030 1560 1240 {lab=VSS}
N 1560 1000 1570 1000 {lab=VSS}
N 1570 1000 1570 1240 {lab=VSS}
N 1800 670 1800 520 {lab=VDD}
N 1800 700 1790 700 {lab=VSS}
N 1790 700 1790 1240 {lab=VSS}
N 1800 900 1790 900 {lab=VSS}
N 1800 930 1800 1240 {lab=VSS}
N 1800 730 1800 870 {lab=VAZ}
N 1800 800 2260 800 {lab=VAZ}
N 2000 870 2000 800 {lab=VAZ}
N 2000 930 2000 1240 {lab=VSS}
N 2000 900 2010 900 {lab=VSS}
N 2010 900 2010 1240 {lab=VSS}
N 2200 870 2200 800 {lab=VAZ}
N 2200 930 2200 1240 {lab=VSS}
C {iopin.sym} -40 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} -40 360 0 1 {name=p2 lab=VSS}
C {ipin.sym} -40 -300 0 0 {name=p3 lab=EN}
C {ipin.sym} -40 -260 0 0 {name=p4 lab=ENB}
C {opin.sym} 3160 40 0 0 {name=p5 lab=VBP}
C {opin.sym} 3160 80 0 0 {name=p6 lab=VCP}
C {opin.sym} 3160 120 0 0 {name=p7 lab=VCN}
C {opin.sym} 3160 160 0 0 {name=p8 lab=VBN}
C {opin.sym} 3160 200 0 0 {name=p9 lab=VAZ}
C {opin.sym} 3160 -40 0 0 {name=p10 lab=BIAS_OK}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -320 0 1 {name=MREFPD l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {two bias units, its gate is VBP} 600 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -320 0 0 {name=MREFPM l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror of MREFPD} 1040 -420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 120 0 0 {name=MREFND l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak inversion, so the
resistor sets the current,
and long, so its offset
moves the current little} 1045 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 120 0 1 {name=MREFNK l=4u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
T {four times MREFND} 640 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 740 240 0 1 {name=RREF w=1u l=132u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {34 kOhm, 1.9 uA in the core,
centred in its corner spread} 420 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 620 0 0 {name=MVBNFEED l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one bias unit} 240 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MVBNDIODE l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {the VBN unit itself} 240 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 620 0 0 {name=MSTACKFEED l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one bias unit} 1280 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 780 0 0 {name=MSTACKTOP l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half the width over length of MFOLLOW,
so VAZ sits about 0.1 V above VCN} 1360 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 940 0 0 {name=MVCNTOP l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {replica of the fold
cascodes, 1 uA a square} 1360 925 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 1100 0 0 {name=MVCNBOT l=7u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {triode, holds its drain
and the fold nodes about
60 mV above the sink
saturation} 1360 1075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1000 0 0 {name=MVCPSINK l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one VBN unit} 680 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 620 0 0 {name=MVCPDIODE l=6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {about 1.5 V below VDD} 680 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 700 0 1 {name=MFOLLOW l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {source follower, sources
the hold capacitor charge} 1900 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 900 0 1 {name=MFOLLOWSINK l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one VBN unit} 1850 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2200 900 0 1 {name=CVAZ model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
T {3 pF bypass} 2220 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -340 0 0 {name=MSTARTLIM l=60u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long, about 0.5 uA at every corner} 1660 -425 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -180 0 0 {name=MSTARTEN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {opens the start-up supply in power-down,
on the SENSE side to keep SENSE light} 1740 -200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 140 0 0 {name=MSENSE l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one VBN unit against 0.5 uA,
trips at half current} 1740 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 40 2 0 {name=MKICK l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak, pulls VBP down and REFN
up while SENSE is high without
a large overshoot} 1180 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -140 2 0 {name=MKICKEN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens the kick in power-down,
where SENSE is high} 1200 -250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1980 -110 0 0 {name=CSENSE model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {96 fF, lifts SENSE with a supply ramp
so BIAS_OK starts low} 1990 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 80 0 0 {name=MINV1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small logic} 2380 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 -260 0 0 {name=MINV1P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 80 0 0 {name=MINV2N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small logic} 2580 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -260 0 0 {name=MINV2P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 80 0 0 {name=MNORAN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small logic} 2820 130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 80 0 0 {name=MNORBN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 -320 0 0 {name=MNORAP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {series pair,
twice the width} 2900 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 -180 0 0 {name=MNORBP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -280 0 0 {name=MOFFVBP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down clamp} 440 -240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 700 0 0 {name=MOFFVCP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down clamp} 860 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -110 0 0 {name=MOFFSENSE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down clamp} 2180 -70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -80 0 0 {name=MOFFREF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} 1180 -35 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 900 0 0 {name=MOFFVBN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} 420 945 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 980 0 0 {name=MOFFVCN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} 1100 1025 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 1000 0 0 {name=MOFFVREF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} 1580 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 900 0 0 {name=MOFFVAZ l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} 2020 945 0 0 0.15 0.15 {}
C {lab_pin.sym} -40 520 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -40 1240 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 340 -160 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 380 -280 0 0 {name=l4 lab=EN}
C {lab_pin.sym} 1120 -80 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 1440 -140 0 1 {name=l6 lab=EN}
C {lab_pin.sym} 1400 100 0 1 {name=l7 lab=VBP}
C {lab_pin.sym} 1600 -340 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 1600 -180 0 0 {name=l9 lab=ENB}
C {lab_pin.sym} 1600 140 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 2120 -110 0 0 {name=l11 lab=EN}
C {lab_pin.sym} 2760 -180 0 0 {name=l12 lab=ENB}
C {lab_pin.sym} 2960 80 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 180 620 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 460 800 0 1 {name=l15 lab=VBN}
C {lab_pin.sym} 360 900 0 0 {name=l16 lab=ENB}
C {lab_pin.sym} 620 1000 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 900 800 0 1 {name=l18 lab=VCP}
C {lab_pin.sym} 800 700 0 0 {name=l19 lab=EN}
C {lab_pin.sym} 960 860 0 0 {name=l20 lab=VCN}
C {lab_pin.sym} 1040 980 0 0 {name=l21 lab=ENB}
C {lab_pin.sym} 1220 620 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 1520 1000 0 0 {name=l23 lab=ENB}
C {lab_pin.sym} 1840 900 0 1 {name=l24 lab=VBN}
C {lab_pin.sym} 1960 900 0 0 {name=l25 lab=ENB}
C {lab_pin.sym} 2260 800 0 1 {name=l26 lab=VAZ}
