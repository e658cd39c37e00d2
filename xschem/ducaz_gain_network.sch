v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Gain network} 0 -940 0 0 0.4 0.4 {}
T {Every resistor is built from one 10 kOhm rppd unit (w 4 um, l 154 um, four times the area of the first cut) so the 1:20 ratios rest on unit matching. R1 and R3 are two series pairs in parallel, which halves their mismatch, since the single input units set most of the macro's offset. The units are listed in placement order with two dummies at each end.} 0 -880 0 0 0.2 0.2 {}
T {end dummy} 123 1736 0 0 0.12 0.12 {}
T {end dummy} 273 1736 0 0 0.12 0.12 {}
T {end dummy} 2773 1736 0 0 0.12 0.12 {}
T {end dummy} 2923 1736 0 0 0.12 0.12 {}
T {unit 1 of 4} 176 34 0 0 0.12 0.12 {}
T {unit 2 of 4} 276 34 0 0 0.12 0.12 {}
T {unit 3 of 4} 176 88 0 0 0.12 0.12 {}
T {unit 4 of 4} 276 88 0 0 0.12 0.12 {}
T {unit 1 of 20} 576 34 0 0 0.12 0.12 {}
T {unit 2 of 20} 676 34 0 0 0.12 0.12 {}
T {unit 3 of 20} 776 34 0 0 0.12 0.12 {}
T {unit 4 of 20} 876 34 0 0 0.12 0.12 {}
T {unit 5 of 20} 976 34 0 0 0.12 0.12 {}
T {unit 6 of 20} 1076 34 0 0 0.12 0.12 {}
T {unit 7 of 20} 1176 34 0 0 0.12 0.12 {}
T {unit 8 of 20} 1276 34 0 0 0.12 0.12 {}
T {unit 9 of 20} 1376 34 0 0 0.12 0.12 {}
T {unit 10 of 20} 1476 34 0 0 0.12 0.12 {}
T {unit 11 of 20} 1576 34 0 0 0.12 0.12 {}
T {unit 12 of 20} 1676 34 0 0 0.12 0.12 {}
T {unit 13 of 20} 1776 34 0 0 0.12 0.12 {}
T {unit 14 of 20} 1876 34 0 0 0.12 0.12 {}
T {unit 15 of 20} 1976 34 0 0 0.12 0.12 {}
T {unit 16 of 20} 2076 34 0 0 0.12 0.12 {}
T {unit 17 of 20} 2176 34 0 0 0.12 0.12 {}
T {unit 18 of 20} 2276 34 0 0 0.12 0.12 {}
T {unit 19 of 20} 2376 34 0 0 0.12 0.12 {}
T {unit 20 of 20} 2476 34 0 0 0.12 0.12 {}
T {unit 1 of 4} 576 934 0 0 0.12 0.12 {}
T {unit 2 of 4} 676 934 0 0 0.12 0.12 {}
T {unit 3 of 4} 576 988 0 0 0.12 0.12 {}
T {unit 4 of 4} 676 988 0 0 0.12 0.12 {}
T {unit 1 of 20} 976 934 0 0 0.12 0.12 {}
T {unit 2 of 20} 1076 934 0 0 0.12 0.12 {}
T {unit 3 of 20} 1176 934 0 0 0.12 0.12 {}
T {unit 4 of 20} 1276 934 0 0 0.12 0.12 {}
T {unit 5 of 20} 1376 934 0 0 0.12 0.12 {}
T {unit 6 of 20} 1476 934 0 0 0.12 0.12 {}
T {unit 7 of 20} 1576 934 0 0 0.12 0.12 {}
T {unit 8 of 20} 1676 934 0 0 0.12 0.12 {}
T {unit 9 of 20} 1776 934 0 0 0.12 0.12 {}
T {unit 10 of 20} 1876 934 0 0 0.12 0.12 {}
T {unit 11 of 20} 1976 934 0 0 0.12 0.12 {}
T {unit 12 of 20} 2076 934 0 0 0.12 0.12 {}
T {unit 13 of 20} 2176 934 0 0 0.12 0.12 {}
T {unit 14 of 20} 2276 934 0 0 0.12 0.12 {}
T {unit 15 of 20} 2376 934 0 0 0.12 0.12 {}
T {unit 16 of 20} 2476 934 0 0 0.12 0.12 {}
T {unit 17 of 20} 2576 934 0 0 0.12 0.12 {}
T {unit 18 of 20} 2676 934 0 0 0.12 0.12 {}
T {unit 19 of 20} 2776 934 0 0 0.12 0.12 {}
T {unit 20 of 20} 2876 934 0 0 0.12 0.12 {}
T {R1} 20 50 0 0 0.3 0.3 {}
T {R3} 420 950 0 0 0.3 0.3 {}
T {R2, INN to OUT, 20 units in series} 570 50 0 0 0.3 0.3 {}
T {R4, INP to REF, 20 units in series} 970 950 0 0 0.3 0.3 {}
N 0 0 100 0 {}
N 230 0 270 0 {}
N 230 140 270 140 {}
N 100 0 170 0 {}
N 100 0 100 140 {}
N 100 140 170 140 {}
N 330 0 430 0 {}
N 330 140 430 140 {}
N 430 140 430 0 {}
N 630 0 670 0 {}
N 730 0 770 0 {}
N 830 0 870 0 {}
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
N 430 0 500 0 {}
N 500 0 570 0 {}
N 500 0 500 -780 {}
N 2530 0 3100 0 {}
N 0 900 500 900 {}
N 630 900 670 900 {}
N 630 1040 670 1040 {}
N 500 900 570 900 {}
N 500 900 500 1040 {}
N 500 1040 570 1040 {}
N 730 900 830 900 {}
N 730 1040 830 1040 {}
N 830 1040 830 900 {}
N 1030 900 1070 900 {}
N 1130 900 1170 900 {}
N 1230 900 1270 900 {}
N 1330 900 1370 900 {}
N 1430 900 1470 900 {}
N 1530 900 1570 900 {}
N 1630 900 1670 900 {}
N 1730 900 1770 900 {}
N 1830 900 1870 900 {}
N 1930 900 1970 900 {}
N 2030 900 2070 900 {}
N 2130 900 2170 900 {}
N 2230 900 2270 900 {}
N 2330 900 2370 900 {}
N 2430 900 2470 900 {}
N 2530 900 2570 900 {}
N 2630 900 2670 900 {}
N 2730 900 2770 900 {}
N 2830 900 2870 900 {}
N 830 900 900 900 {}
N 900 900 970 900 {}
N 900 900 900 1840 {}
N 2930 900 3100 900 {}
N 120 1700 120 1780 {}
N 180 1700 180 1780 {}
N 270 1700 270 1780 {}
N 330 1700 330 1780 {}
N 0 1780 330 1780 {}
N 2770 1700 2770 1780 {}
N 2830 1700 2830 1780 {}
N 2920 1700 2920 1780 {}
N 2980 1700 2980 1780 {}
N 2770 1780 2980 1780 {}
C {iopin.sym} 0 900 2 0 {name=p1 lab=SENSP}
C {iopin.sym} 0 0 2 0 {name=p2 lab=SENSN}
C {iopin.sym} 3100 900 0 0 {name=p3 lab=REF}
C {iopin.sym} 900 1840 1 0 {name=p4 lab=INP}
C {iopin.sym} 500 -780 3 0 {name=p5 lab=INN}
C {iopin.sym} 3100 0 0 0 {name=p6 lab=OUT}
C {iopin.sym} 0 1780 2 0 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} 150 1700 3 0 {name=RD1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 1700 3 0 {name=RD2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 0 3 0 {name=R2_1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 900 3 0 {name=R4_1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1100 900 3 0 {name=R4_2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 0 3 0 {name=R2_2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 800 0 3 0 {name=R2_3 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 900 3 0 {name=R4_3 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1300 900 3 0 {name=R4_4 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 900 0 3 0 {name=R2_4 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1000 0 3 0 {name=R2_5 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 900 3 0 {name=R4_5 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1500 900 3 0 {name=R4_6 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1100 0 3 0 {name=R2_6 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1200 0 3 0 {name=R2_7 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 900 3 0 {name=R4_7 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 900 3 0 {name=R4_8 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1300 0 3 0 {name=R2_8 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 0 3 0 {name=R2_9 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 900 3 0 {name=R4_9 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1900 900 3 0 {name=R4_10 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1500 0 3 0 {name=R2_10 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 0 3 0 {name=R1_1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 900 3 0 {name=R3_1 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 0 3 0 {name=R1_2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 900 3 0 {name=R3_2 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 1040 3 1 {name=R3_3 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 140 3 1 {name=R1_3 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 1040 3 1 {name=R3_4 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 140 3 1 {name=R1_4 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 900 3 0 {name=R4_11 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 0 3 0 {name=R2_11 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 0 3 0 {name=R2_12 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2100 900 3 0 {name=R4_12 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 900 3 0 {name=R4_13 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 0 3 0 {name=R2_13 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1900 0 3 0 {name=R2_14 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2300 900 3 0 {name=R4_14 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 900 3 0 {name=R4_15 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2000 0 3 0 {name=R2_15 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2100 0 3 0 {name=R2_16 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2500 900 3 0 {name=R4_16 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2600 900 3 0 {name=R4_17 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2200 0 3 0 {name=R2_17 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2300 0 3 0 {name=R2_18 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2700 900 3 0 {name=R4_18 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 900 3 0 {name=R4_19 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2400 0 3 0 {name=R2_19 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2500 0 3 0 {name=R2_20 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2900 900 3 0 {name=R4_20 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2800 1700 3 0 {name=RD3 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2950 1700 3 0 {name=RD4 w=4e-6 l=154e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2770 1780 0 0 {name=l1 sig_type=std_logic lab=VSS}
