v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Gain network} 0 -500 0 0 0.4 0.4 {}
T {Every resistor is built from one 10 kOhm rppd unit (w 4 um, l 154 um), so the 1:20 ratios rest on unit matching.
R1 and R3 are five strings of five units in parallel, which gives them the area of R2 and R4 and an equal share of the ratio error.
The end dummies stand at the row ends of the drawn array, whose dummy rows are drawn in the layout only.} 0 -440 0 0 0.2 0.2 {}
C {iopin.sym} 0 500 2 0 {name=p_SENSP lab=SENSP}
C {iopin.sym} 0 0 2 0 {name=p_SENSN lab=SENSN}
C {iopin.sym} 2950 500 0 0 {name=p_REF lab=REF}
C {iopin.sym} 780 900 1 0 {name=p_INP lab=INP}
C {iopin.sym} 780 -200 3 0 {name=p_INN lab=INN}
C {iopin.sym} 2950 0 0 0 {name=p_OUT lab=OUT}
C {iopin.sym} 0 1080 2 0 {name=p_VSS lab=VSS}
N 0 0 100 0 {}
N 100 0 100 60 {}
N 700 0 700 60 {}
N 100 0 170 0 {}
N 230 0 270 0 {}
N 330 0 370 0 {}
N 430 0 470 0 {}
N 530 0 570 0 {}
N 630 0 700 0 {}
N 100 60 100 120 {}
N 700 60 700 120 {}
N 100 60 170 60 {}
N 230 60 270 60 {}
N 330 60 370 60 {}
N 430 60 470 60 {}
N 530 60 570 60 {}
N 630 60 700 60 {}
N 100 120 100 180 {}
N 700 120 700 180 {}
N 100 120 170 120 {}
N 230 120 270 120 {}
N 330 120 370 120 {}
N 430 120 470 120 {}
N 530 120 570 120 {}
N 630 120 700 120 {}
N 100 180 100 240 {}
N 700 180 700 240 {}
N 100 180 170 180 {}
N 230 180 270 180 {}
N 330 180 370 180 {}
N 430 180 470 180 {}
N 530 180 570 180 {}
N 630 180 700 180 {}
N 100 240 170 240 {}
N 230 240 270 240 {}
N 330 240 370 240 {}
N 430 240 470 240 {}
N 530 240 570 240 {}
N 630 240 700 240 {}
T {R1, five strings of five units} 200 270 0 0 0.2 0.2 {}
N 700 0 780 0 {}
N 780 0 870 0 {}
N 780 0 780 -200 {}
N 930 0 970 0 {}
N 1030 0 1070 0 {}
N 1130 0 1170 0 {}
N 1230 0 1270 0 {}
N 1330 0 1370 0 {}
N 1430 0 1470 0 {}
N 1530 0 1570 0 {}
N 1630 0 1670 0 {}
N 1730 0 1770 0 {}
N 1830 0 1870 0 {}
N 1930 0 1970 0 {}
N 2030 0 2070 0 {}
N 2130 0 2170 0 {}
N 2230 0 2270 0 {}
N 2330 0 2370 0 {}
N 2430 0 2470 0 {}
N 2530 0 2570 0 {}
N 2630 0 2670 0 {}
N 2730 0 2770 0 {}
N 2830 0 2950 0 {}
T {R2, INN to OUT, 20 units in series} 900 -50 0 0 0.2 0.2 {}
N 0 500 100 500 {}
N 100 500 100 560 {}
N 700 500 700 560 {}
N 100 500 170 500 {}
N 230 500 270 500 {}
N 330 500 370 500 {}
N 430 500 470 500 {}
N 530 500 570 500 {}
N 630 500 700 500 {}
N 100 560 100 620 {}
N 700 560 700 620 {}
N 100 560 170 560 {}
N 230 560 270 560 {}
N 330 560 370 560 {}
N 430 560 470 560 {}
N 530 560 570 560 {}
N 630 560 700 560 {}
N 100 620 100 680 {}
N 700 620 700 680 {}
N 100 620 170 620 {}
N 230 620 270 620 {}
N 330 620 370 620 {}
N 430 620 470 620 {}
N 530 620 570 620 {}
N 630 620 700 620 {}
N 100 680 100 740 {}
N 700 680 700 740 {}
N 100 680 170 680 {}
N 230 680 270 680 {}
N 330 680 370 680 {}
N 430 680 470 680 {}
N 530 680 570 680 {}
N 630 680 700 680 {}
N 100 740 170 740 {}
N 230 740 270 740 {}
N 330 740 370 740 {}
N 430 740 470 740 {}
N 530 740 570 740 {}
N 630 740 700 740 {}
T {R3, five strings of five units} 200 770 0 0 0.2 0.2 {}
N 700 500 780 500 {}
N 780 500 870 500 {}
N 780 500 780 900 {}
N 930 500 970 500 {}
N 1030 500 1070 500 {}
N 1130 500 1170 500 {}
N 1230 500 1270 500 {}
N 1330 500 1370 500 {}
N 1430 500 1470 500 {}
N 1530 500 1570 500 {}
N 1630 500 1670 500 {}
N 1730 500 1770 500 {}
N 1830 500 1870 500 {}
N 1930 500 1970 500 {}
N 2030 500 2070 500 {}
N 2130 500 2170 500 {}
N 2230 500 2270 500 {}
N 2330 500 2370 500 {}
N 2430 500 2470 500 {}
N 2530 500 2570 500 {}
N 2630 500 2670 500 {}
N 2730 500 2770 500 {}
N 2830 500 2950 500 {}
T {R4, INP to REF, 20 units in series} 900 450 0 0 0.2 0.2 {}
N 170 1000 170 1080 {}
N 230 1000 230 1080 {}
N 270 1000 270 1080 {}
N 330 1000 330 1080 {}
N 2670 1000 2670 1080 {}
N 2730 1000 2730 1080 {}
N 2770 1000 2770 1080 {}
N 2830 1000 2830 1080 {}
N 0 1080 330 1080 {}
N 2670 1080 2830 1080 {}
C {lab_pin.sym} 2670 1080 0 0 {name=l1 sig_type=std_logic lab=VSS}
T {end dummies} 170 1100 0 0 0.2 0.2 {}
T {end dummies} 2670 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 3 0 {name=R1_1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 0 3 0 {name=R1_2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 0 3 0 {name=R1_3 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 0 3 0 {name=R1_4 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 0 3 0 {name=R1_5 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 60 3 0 {name=R1_6 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 60 3 0 {name=R1_7 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 60 3 0 {name=R1_8 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 60 3 0 {name=R1_9 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 60 3 0 {name=R1_10 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 120 3 0 {name=R1_11 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 120 3 0 {name=R1_12 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 120 3 0 {name=R1_13 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 120 3 0 {name=R1_14 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 120 3 0 {name=R1_15 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 180 3 0 {name=R1_16 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 180 3 0 {name=R1_17 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 180 3 0 {name=R1_18 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 180 3 0 {name=R1_19 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 180 3 0 {name=R1_20 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 240 3 0 {name=R1_21 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 240 3 0 {name=R1_22 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 240 3 0 {name=R1_23 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 240 3 0 {name=R1_24 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 240 3 0 {name=R1_25 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 0 3 0 {name=R2_1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 0 3 0 {name=R2_2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1100 0 3 0 {name=R2_3 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 0 3 0 {name=R2_4 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1300 0 3 0 {name=R2_5 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 0 3 0 {name=R2_6 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1500 0 3 0 {name=R2_7 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 0 3 0 {name=R2_8 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 0 3 0 {name=R2_9 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 0 3 0 {name=R2_10 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1900 0 3 0 {name=R2_11 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 0 3 0 {name=R2_12 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2100 0 3 0 {name=R2_13 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 0 3 0 {name=R2_14 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2300 0 3 0 {name=R2_15 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 0 3 0 {name=R2_16 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2500 0 3 0 {name=R2_17 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 0 3 0 {name=R2_18 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2700 0 3 0 {name=R2_19 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 0 3 0 {name=R2_20 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 500 3 0 {name=R3_1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 500 3 0 {name=R3_2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 500 3 0 {name=R3_3 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 500 3 0 {name=R3_4 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 500 3 0 {name=R3_5 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 560 3 0 {name=R3_6 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 560 3 0 {name=R3_7 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 560 3 0 {name=R3_8 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 560 3 0 {name=R3_9 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 560 3 0 {name=R3_10 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 620 3 0 {name=R3_11 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 620 3 0 {name=R3_12 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 620 3 0 {name=R3_13 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 620 3 0 {name=R3_14 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 620 3 0 {name=R3_15 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 680 3 0 {name=R3_16 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 680 3 0 {name=R3_17 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 680 3 0 {name=R3_18 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 680 3 0 {name=R3_19 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 680 3 0 {name=R3_20 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 740 3 0 {name=R3_21 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 740 3 0 {name=R3_22 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 740 3 0 {name=R3_23 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 740 3 0 {name=R3_24 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 740 3 0 {name=R3_25 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 500 3 0 {name=R4_1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 500 3 0 {name=R4_2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1100 500 3 0 {name=R4_3 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 500 3 0 {name=R4_4 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1300 500 3 0 {name=R4_5 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 500 3 0 {name=R4_6 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1500 500 3 0 {name=R4_7 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 500 3 0 {name=R4_8 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 500 3 0 {name=R4_9 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 500 3 0 {name=R4_10 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1900 500 3 0 {name=R4_11 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 500 3 0 {name=R4_12 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2100 500 3 0 {name=R4_13 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 500 3 0 {name=R4_14 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2300 500 3 0 {name=R4_15 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 500 3 0 {name=R4_16 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2500 500 3 0 {name=R4_17 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 500 3 0 {name=R4_18 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2700 500 3 0 {name=R4_19 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 500 3 0 {name=R4_20 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 1000 3 0 {name=RD1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 1000 3 0 {name=RD2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2700 1000 3 0 {name=RD3 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 1000 3 0 {name=RD4 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
