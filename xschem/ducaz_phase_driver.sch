v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Phase driver} 0 -860 0 0 0.4 0.4 {}
T {Level shifters from VDDD to VDD with drivers for both polarities, the phi1/phi2 NOR interlock on the VDD side and feedback to VDDD.} 0 -810 0 0 0.2 0.2 {}
T {VDDD logic uses hv devices, so nothing on VDDD is thin oxide and leakage stays at the hv level.} 0 -780 0 0 0.2 0.2 {}
T {NOVDDD rises when VDDD is absent and forces every shifter to its power-down state (EN, PHI1, PHI2 low and RST high).} 0 -750 0 0 0.2 0.2 {}
T {The detector draws about 14 nA from VDD when VDDD is present (ff, 3.6 V, 105 C). Wire loads are the estimated 50 fF cap_cpara on each VDD line.} 0 -720 0 0 0.2 0.2 {}
T {VDDD input gating (hv devices on VDDD)} 100 -570 0 0 0.3 0.3 {}
T {wider for 1.08 V at -40 C} 276 -434 0 0 0.15 0.15 {}
T {hv on VDDD, low leakage} 276 -72 0 0 0.15 0.15 {}
T {level shifter en: h_en follows pdb} 740 -570 0 0 0.3 0.3 {}
T {long latch PMOS, so a 1.08 V pull-down flips it} 856 -474 0 0 0.15 0.15 {}
T {wide, gate drive is only VDDD} 856 -72 0 0 0.15 0.15 {}
T {pulls the shifter off without VDDD} 1076 -72 0 0 0.15 0.15 {}
T {enable} 1400 -570 0 0 0.3 0.3 {}
T {line driver, edges about
1 ns into 60 fF} 1496 -72 0 0 0.15 0.15 {}
T {estimated wire loads} 1600 -26 0 0 0.15 0.15 {}
T {phase held off in power-down} 276 146 0 0 0.15 0.15 {}
T {series pair,
twice width} 290 430 0 0 0.15 0.15 {}
T {level shifter p1: h_p1 follows p1l} 740 50 0 0 0.3 0.3 {}
T {phases with NOR interlock on the driven lines} 1400 50 0 0 0.3 0.3 {}
T {buffers the latch node} 1496 618 0 0 0.15 0.15 {}
T {PHI2 blocks at once and
releases after the delay} 1756 618 0 0 0.15 0.15 {}
T {line driver, edges about
1 ns into 60 fF} 2356 618 0 0 0.15 0.15 {}
T {route to the switches} 2870 530 0 0 0.15 0.15 {}
T {level shifter p2: h_p2 follows p2l} 740 740 0 0 0.3 0.3 {}
T {a phi1 request blocks PHI2,
so a tie has no race} 1756 1378 0 0 0.15 0.15 {}
T {reset forced on
in power-down} 476 1596 0 0 0.15 0.15 {}
T {level shifter rst: h_rst follows rl} 740 1500 0 0 0.3 0.3 {}
T {pulls RST high without VDDD} 1076 1958 0 0 0.15 0.15 {}
T {reset and phase-or-reset} 1400 1500 0 0 0.3 0.3 {}
T {VDDD detector: NOVDDD high while VDDD is absent} 100 2120 0 0 0.3 0.3 {}
T {diode, halves the gate drive of MP_det when VDDD is present} 350 2266 0 0 0.15 0.15 {}
T {long, limits the static current to about 14 nA at ff 105 C} 350 2366 0 0 0.15 0.15 {}
T {holds NOVDDD low from 1.08 V of VDDD} 350 2566 0 0 0.15 0.15 {}
T {delayed phases for the interlock} 820 2120 0 0 0.3 0.3 {}
T {slow rise, delays the
release by PHI2} 916 2216 0 0 0.15 0.15 {}
T {slow fall, with MP_d2a
about 4 ns} 1116 2618 0 0 0.15 0.15 {}
T {on VDDD, so BIAS_OK_L reads
low when VDD is lost} 276 2836 0 0 0.15 0.15 {}
T {feedback to VDDD: hv inverters on VDDD with VDD-level inputs} 760 2740 0 0 0.3 0.3 {}
T {senses the PHI1
line itself} 916 3238 0 0 0.15 0.15 {}
T {gate takes VDD,
drain only VDDD} 1116 3238 0 0 0.15 0.15 {}
T {source and well
on VDDD} 1116 2836 0 0 0.15 0.15 {}
N 220 -370 180 -370 {}
N 180 -370 180 -110 {}
N 180 -110 220 -110 {}
N 260 -340 260 -140 {}
N 260 -400 260 -440 {}
N 260 -80 260 -40 {}
N 260 -370 270 -370 {}
N 270 -370 270 -400 {}
N 270 -400 260 -400 {}
N 260 -110 270 -110 {}
N 270 -110 270 -80 {}
N 270 -80 260 -80 {}
N 0 -240 180 -240 {}
N 260 -240 320 -240 {}
N 320 -240 380 -240 {}
N 420 -370 380 -370 {}
N 380 -370 380 -110 {}
N 380 -110 420 -110 {}
N 460 -340 460 -140 {}
N 460 -400 460 -440 {}
N 460 -80 460 -40 {}
N 460 -370 470 -370 {}
N 470 -370 470 -400 {}
N 470 -400 460 -400 {}
N 460 -110 470 -110 {}
N 470 -110 470 -80 {}
N 470 -80 460 -80 {}
N 460 -240 540 -240 {}
N 840 -400 840 -480 {}
N 840 -370 830 -370 {}
N 830 -370 830 -400 {}
N 830 -400 840 -400 {}
N 1260 -400 1260 -480 {}
N 1260 -370 1270 -370 {}
N 1270 -370 1270 -400 {}
N 1270 -400 1260 -400 {}
N 840 -80 840 -40 {}
N 840 -110 850 -110 {}
N 850 -110 850 -80 {}
N 850 -80 840 -80 {}
N 1260 -80 1260 -40 {}
N 1260 -110 1250 -110 {}
N 1250 -110 1250 -80 {}
N 1250 -80 1260 -80 {}
N 1060 -80 1060 -40 {}
N 1060 -110 1070 -110 {}
N 1070 -110 1070 -80 {}
N 1070 -80 1060 -80 {}
N 840 -340 840 -140 {}
N 1260 -340 1260 -140 {}
N 880 -370 880 -320 {}
N 880 -320 1260 -320 {}
N 1220 -370 1220 -290 {}
N 1220 -290 960 -290 {}
N 960 -290 840 -290 {}
N 1060 -140 1060 -170 {}
N 1060 -170 1260 -170 {}
N 1260 -250 1340 -250 {}
N 1340 -250 1400 -250 {}
N 1440 -370 1400 -370 {}
N 1400 -370 1400 -110 {}
N 1400 -110 1440 -110 {}
N 1480 -340 1480 -140 {}
N 1480 -400 1480 -480 {}
N 1480 -80 1480 -40 {}
N 1480 -370 1490 -370 {}
N 1490 -370 1490 -400 {}
N 1490 -400 1480 -400 {}
N 1480 -110 1490 -110 {}
N 1490 -110 1490 -80 {}
N 1490 -80 1480 -80 {}
N 1480 -250 1600 -250 {}
N 1600 -250 1740 -250 {}
N 1600 -250 1600 -140 {}
N 1600 -80 1600 -40 {}
N 1780 -370 1740 -370 {}
N 1740 -370 1740 -110 {}
N 1740 -110 1780 -110 {}
N 1820 -340 1820 -140 {}
N 1820 -400 1820 -480 {}
N 1820 -80 1820 -40 {}
N 1820 -370 1830 -370 {}
N 1830 -370 1830 -400 {}
N 1830 -400 1820 -400 {}
N 1820 -110 1830 -110 {}
N 1830 -110 1830 -80 {}
N 1830 -80 1820 -80 {}
N 1820 -250 1940 -250 {}
N 1940 -250 3100 -250 {}
N 1940 -250 1940 -140 {}
N 1940 -80 1940 -40 {}
N 260 180 260 140 {}
N 260 210 270 210 {}
N 270 210 270 180 {}
N 270 180 260 180 {}
N 460 180 460 140 {}
N 460 210 470 210 {}
N 470 210 470 180 {}
N 470 180 460 180 {}
N 260 240 260 280 {}
N 260 280 460 280 {}
N 460 240 460 450 {}
N 460 510 460 550 {}
N 460 610 460 650 {}
N 470 480 470 650 {}
N 460 480 470 480 {}
N 460 580 470 580 {}
N 0 210 160 210 {}
N 160 210 220 210 {}
N 160 210 160 480 {}
N 160 480 420 480 {}
N 620 210 580 210 {}
N 580 210 580 580 {}
N 580 580 620 580 {}
N 660 240 660 550 {}
N 660 180 660 140 {}
N 660 610 660 650 {}
N 660 210 670 210 {}
N 670 210 670 180 {}
N 670 180 660 180 {}
N 660 580 670 580 {}
N 670 580 670 610 {}
N 670 610 660 610 {}
N 460 320 520 320 {}
N 520 320 580 320 {}
N 840 180 840 140 {}
N 840 210 830 210 {}
N 830 210 830 180 {}
N 830 180 840 180 {}
N 1260 180 1260 140 {}
N 1260 210 1270 210 {}
N 1270 210 1270 180 {}
N 1270 180 1260 180 {}
N 840 610 840 650 {}
N 840 580 850 580 {}
N 850 580 850 610 {}
N 850 610 840 610 {}
N 1260 610 1260 650 {}
N 1260 580 1250 580 {}
N 1250 580 1250 610 {}
N 1250 610 1260 610 {}
N 1060 610 1060 650 {}
N 1060 580 1070 580 {}
N 1070 580 1070 610 {}
N 1070 610 1060 610 {}
N 840 240 840 550 {}
N 1260 240 1260 550 {}
N 880 210 880 260 {}
N 880 260 1260 260 {}
N 1220 210 1220 290 {}
N 1220 290 960 290 {}
N 960 290 840 290 {}
N 1060 550 1060 520 {}
N 1060 520 1260 520 {}
N 660 520 760 520 {}
N 760 520 760 580 {}
N 760 580 800 580 {}
N 1440 210 1400 210 {}
N 1400 210 1400 580 {}
N 1400 580 1440 580 {}
N 1480 240 1480 550 {}
N 1480 180 1480 140 {}
N 1480 610 1480 650 {}
N 1480 210 1490 210 {}
N 1490 210 1490 180 {}
N 1490 180 1480 180 {}
N 1480 580 1490 580 {}
N 1490 580 1490 610 {}
N 1490 610 1480 610 {}
N 1260 330 1340 330 {}
N 1340 330 1400 330 {}
N 2100 180 2100 140 {}
N 2100 240 2100 280 {}
N 2100 340 2100 380 {}
N 2110 410 2110 140 {}
N 2100 210 2110 210 {}
N 2100 310 2110 310 {}
N 2100 410 2110 410 {}
N 1740 610 1740 650 {}
N 1740 580 1750 580 {}
N 1750 580 1750 610 {}
N 1750 610 1740 610 {}
N 1920 610 1920 650 {}
N 1920 580 1930 580 {}
N 1930 580 1930 610 {}
N 1930 610 1920 610 {}
N 2100 610 2100 650 {}
N 2100 580 2110 580 {}
N 2110 580 2110 610 {}
N 2110 610 2100 610 {}
N 2100 440 2100 550 {}
N 1740 550 1740 520 {}
N 1920 550 1920 520 {}
N 1740 520 2100 520 {}
N 1480 330 1640 330 {}
N 1640 210 1640 580 {}
N 1640 210 2060 210 {}
N 1640 580 1700 580 {}
N 2100 490 2260 490 {}
N 2300 210 2260 210 {}
N 2260 210 2260 580 {}
N 2260 580 2300 580 {}
N 2340 240 2340 550 {}
N 2340 180 2340 140 {}
N 2340 610 2340 650 {}
N 2340 210 2350 210 {}
N 2350 210 2350 180 {}
N 2350 180 2340 180 {}
N 2340 580 2350 580 {}
N 2350 580 2350 610 {}
N 2350 610 2340 610 {}
N 2340 490 2460 490 {}
N 2460 490 2600 490 {}
N 2460 490 2460 550 {}
N 2460 610 2460 650 {}
N 2640 210 2600 210 {}
N 2600 210 2600 580 {}
N 2600 580 2640 580 {}
N 2680 240 2680 550 {}
N 2680 180 2680 140 {}
N 2680 610 2680 650 {}
N 2680 210 2690 210 {}
N 2690 210 2690 180 {}
N 2690 180 2680 180 {}
N 2680 580 2690 580 {}
N 2690 580 2690 610 {}
N 2690 610 2680 610 {}
N 2680 490 2800 490 {}
N 2800 490 3100 490 {}
N 2800 490 2800 550 {}
N 2800 610 2800 650 {}
N 260 870 260 830 {}
N 260 900 270 900 {}
N 270 900 270 870 {}
N 270 870 260 870 {}
N 460 870 460 830 {}
N 460 900 470 900 {}
N 470 900 470 870 {}
N 470 870 460 870 {}
N 260 930 260 970 {}
N 260 970 460 970 {}
N 460 930 460 1210 {}
N 460 1270 460 1310 {}
N 460 1370 460 1410 {}
N 470 1240 470 1410 {}
N 460 1240 470 1240 {}
N 460 1340 470 1340 {}
N 0 900 160 900 {}
N 160 900 220 900 {}
N 160 900 160 1240 {}
N 160 1240 420 1240 {}
N 620 900 580 900 {}
N 580 900 580 1340 {}
N 580 1340 620 1340 {}
N 660 930 660 1310 {}
N 660 870 660 830 {}
N 660 1370 660 1410 {}
N 660 900 670 900 {}
N 670 900 670 870 {}
N 670 870 660 870 {}
N 660 1340 670 1340 {}
N 670 1340 670 1370 {}
N 670 1370 660 1370 {}
N 460 1010 520 1010 {}
N 520 1010 580 1010 {}
N 840 870 840 830 {}
N 840 900 830 900 {}
N 830 900 830 870 {}
N 830 870 840 870 {}
N 1260 870 1260 830 {}
N 1260 900 1270 900 {}
N 1270 900 1270 870 {}
N 1270 870 1260 870 {}
N 840 1370 840 1410 {}
N 840 1340 850 1340 {}
N 850 1340 850 1370 {}
N 850 1370 840 1370 {}
N 1260 1370 1260 1410 {}
N 1260 1340 1250 1340 {}
N 1250 1340 1250 1370 {}
N 1250 1370 1260 1370 {}
N 1060 1370 1060 1410 {}
N 1060 1340 1070 1340 {}
N 1070 1340 1070 1370 {}
N 1070 1370 1060 1370 {}
N 840 930 840 1310 {}
N 1260 930 1260 1310 {}
N 880 900 880 950 {}
N 880 950 1260 950 {}
N 1220 900 1220 980 {}
N 1220 980 960 980 {}
N 960 980 840 980 {}
N 1060 1310 1060 1280 {}
N 1060 1280 1260 1280 {}
N 660 1280 760 1280 {}
N 760 1280 760 1340 {}
N 760 1340 800 1340 {}
N 1440 900 1400 900 {}
N 1400 900 1400 1340 {}
N 1400 1340 1440 1340 {}
N 1480 930 1480 1310 {}
N 1480 870 1480 830 {}
N 1480 1370 1480 1410 {}
N 1480 900 1490 900 {}
N 1490 900 1490 870 {}
N 1490 870 1480 870 {}
N 1480 1340 1490 1340 {}
N 1490 1340 1490 1370 {}
N 1490 1370 1480 1370 {}
N 1260 1020 1340 1020 {}
N 1340 1020 1400 1020 {}
N 2280 870 2280 830 {}
N 2280 930 2280 970 {}
N 2280 1030 2280 1070 {}
N 2280 1130 2280 1170 {}
N 2290 1200 2290 830 {}
N 2280 900 2290 900 {}
N 2280 1000 2290 1000 {}
N 2280 1100 2290 1100 {}
N 2280 1200 2290 1200 {}
N 1740 1370 1740 1410 {}
N 1740 1340 1750 1340 {}
N 1750 1340 1750 1370 {}
N 1750 1370 1740 1370 {}
N 1920 1370 1920 1410 {}
N 1920 1340 1930 1340 {}
N 1930 1340 1930 1370 {}
N 1930 1370 1920 1370 {}
N 2100 1370 2100 1410 {}
N 2100 1340 2110 1340 {}
N 2110 1340 2110 1370 {}
N 2110 1370 2100 1370 {}
N 2280 1370 2280 1410 {}
N 2280 1340 2290 1340 {}
N 2290 1340 2290 1370 {}
N 2290 1370 2280 1370 {}
N 2280 1230 2280 1310 {}
N 1740 1310 1740 1280 {}
N 1920 1310 1920 1280 {}
N 2100 1310 2100 1280 {}
N 1740 1280 2280 1280 {}
N 1480 1020 1640 1020 {}
N 1640 900 1640 1340 {}
N 1640 900 2240 900 {}
N 1640 1340 1700 1340 {}
N 2280 1250 2420 1250 {}
N 2460 900 2420 900 {}
N 2420 900 2420 1340 {}
N 2420 1340 2460 1340 {}
N 2500 930 2500 1310 {}
N 2500 870 2500 830 {}
N 2500 1370 2500 1410 {}
N 2500 900 2510 900 {}
N 2510 900 2510 870 {}
N 2510 870 2500 870 {}
N 2500 1340 2510 1340 {}
N 2510 1340 2510 1370 {}
N 2510 1370 2500 1370 {}
N 2500 1250 2620 1250 {}
N 2620 1250 2760 1250 {}
N 2620 1250 2620 1310 {}
N 2620 1370 2620 1410 {}
N 2800 900 2760 900 {}
N 2760 900 2760 1340 {}
N 2760 1340 2800 1340 {}
N 2840 930 2840 1310 {}
N 2840 870 2840 830 {}
N 2840 1370 2840 1410 {}
N 2840 900 2850 900 {}
N 2850 900 2850 870 {}
N 2850 870 2840 870 {}
N 2840 1340 2850 1340 {}
N 2850 1340 2850 1370 {}
N 2850 1370 2840 1370 {}
N 2840 1250 2960 1250 {}
N 2960 1250 3100 1250 {}
N 2960 1250 2960 1310 {}
N 2960 1370 2960 1410 {}
N 460 1630 460 1590 {}
N 460 1690 460 1730 {}
N 470 1760 470 1590 {}
N 460 1660 470 1660 {}
N 460 1760 470 1760 {}
N 460 1790 460 1890 {}
N 260 1950 260 1990 {}
N 260 1920 270 1920 {}
N 270 1920 270 1950 {}
N 270 1950 260 1950 {}
N 460 1950 460 1990 {}
N 460 1920 470 1920 {}
N 470 1920 470 1950 {}
N 470 1950 460 1950 {}
N 260 1890 260 1860 {}
N 260 1860 460 1860 {}
N 0 1660 160 1660 {}
N 160 1660 420 1660 {}
N 160 1660 160 1920 {}
N 160 1920 220 1920 {}
N 620 1660 580 1660 {}
N 580 1660 580 1920 {}
N 580 1920 620 1920 {}
N 660 1690 660 1890 {}
N 660 1630 660 1590 {}
N 660 1950 660 1990 {}
N 660 1660 670 1660 {}
N 670 1660 670 1630 {}
N 670 1630 660 1630 {}
N 660 1920 670 1920 {}
N 670 1920 670 1950 {}
N 670 1950 660 1950 {}
N 460 1830 520 1830 {}
N 520 1830 580 1830 {}
N 840 1630 840 1590 {}
N 840 1660 830 1660 {}
N 830 1660 830 1630 {}
N 830 1630 840 1630 {}
N 1260 1630 1260 1590 {}
N 1260 1660 1270 1660 {}
N 1270 1660 1270 1630 {}
N 1270 1630 1260 1630 {}
N 840 1950 840 1990 {}
N 840 1920 850 1920 {}
N 850 1920 850 1950 {}
N 850 1950 840 1950 {}
N 1260 1950 1260 1990 {}
N 1260 1920 1250 1920 {}
N 1250 1920 1250 1950 {}
N 1250 1950 1260 1950 {}
N 1060 1950 1060 1990 {}
N 1060 1920 1070 1920 {}
N 1070 1920 1070 1950 {}
N 1070 1950 1060 1950 {}
N 840 1690 840 1890 {}
N 1260 1690 1260 1890 {}
N 880 1660 880 1710 {}
N 880 1710 1260 1710 {}
N 1220 1660 1220 1740 {}
N 1220 1740 960 1740 {}
N 960 1740 840 1740 {}
N 1060 1890 1060 1860 {}
N 1060 1860 840 1860 {}
N 660 1830 760 1830 {}
N 760 1830 760 1920 {}
N 760 1920 800 1920 {}
N 1260 1780 1340 1780 {}
N 1340 1780 1400 1780 {}
N 1440 1660 1400 1660 {}
N 1400 1660 1400 1920 {}
N 1400 1920 1440 1920 {}
N 1480 1690 1480 1890 {}
N 1480 1630 1480 1590 {}
N 1480 1950 1480 1990 {}
N 1480 1660 1490 1660 {}
N 1490 1660 1490 1630 {}
N 1490 1630 1480 1630 {}
N 1480 1920 1490 1920 {}
N 1490 1920 1490 1950 {}
N 1490 1950 1480 1950 {}
N 1480 1780 1600 1780 {}
N 1600 1780 1740 1780 {}
N 1600 1780 1600 1890 {}
N 1600 1950 1600 1990 {}
N 1780 1660 1740 1660 {}
N 1740 1660 1740 1920 {}
N 1740 1920 1780 1920 {}
N 1820 1690 1820 1890 {}
N 1820 1630 1820 1590 {}
N 1820 1950 1820 1990 {}
N 1820 1660 1830 1660 {}
N 1830 1660 1830 1630 {}
N 1830 1630 1820 1630 {}
N 1820 1920 1830 1920 {}
N 1830 1920 1830 1950 {}
N 1830 1950 1820 1950 {}
N 1820 1780 1940 1780 {}
N 1940 1780 2040 1780 {}
N 2040 1780 3100 1780 {}
N 1940 1780 1940 1890 {}
N 1940 1950 1940 1990 {}
N 260 2250 260 2210 {}
N 260 2310 260 2350 {}
N 220 2280 220 2330 {}
N 220 2330 260 2330 {}
N 270 2380 270 2210 {}
N 260 2280 270 2280 {}
N 260 2380 270 2380 {}
N 260 2410 260 2550 {}
N 260 2610 260 2650 {}
N 260 2580 270 2580 {}
N 270 2580 270 2610 {}
N 270 2610 260 2610 {}
N 220 2380 180 2380 {}
N 180 2380 180 2580 {}
N 180 2580 220 2580 {}
N 120 2480 180 2480 {}
N 260 2480 360 2480 {}
N 860 2280 820 2280 {}
N 820 2280 820 2580 {}
N 820 2580 860 2580 {}
N 900 2310 900 2550 {}
N 900 2250 900 2210 {}
N 900 2610 900 2650 {}
N 900 2280 910 2280 {}
N 910 2280 910 2250 {}
N 910 2250 900 2250 {}
N 900 2580 910 2580 {}
N 910 2580 910 2610 {}
N 910 2610 900 2610 {}
N 1060 2280 1020 2280 {}
N 1020 2280 1020 2580 {}
N 1020 2580 1060 2580 {}
N 1100 2310 1100 2550 {}
N 1100 2250 1100 2210 {}
N 1100 2610 1100 2650 {}
N 1100 2280 1110 2280 {}
N 1110 2280 1110 2250 {}
N 1110 2250 1100 2250 {}
N 1100 2580 1110 2580 {}
N 1110 2580 1110 2610 {}
N 1110 2610 1100 2610 {}
N 780 2480 820 2480 {}
N 900 2480 1020 2480 {}
N 1100 2480 1160 2480 {}
N 1380 2280 1340 2280 {}
N 1340 2280 1340 2580 {}
N 1340 2580 1380 2580 {}
N 1420 2310 1420 2550 {}
N 1420 2250 1420 2210 {}
N 1420 2610 1420 2650 {}
N 1420 2280 1430 2280 {}
N 1430 2280 1430 2250 {}
N 1430 2250 1420 2250 {}
N 1420 2580 1430 2580 {}
N 1430 2580 1430 2610 {}
N 1430 2610 1420 2610 {}
N 1580 2280 1540 2280 {}
N 1540 2280 1540 2580 {}
N 1540 2580 1580 2580 {}
N 1620 2310 1620 2550 {}
N 1620 2250 1620 2210 {}
N 1620 2610 1620 2650 {}
N 1620 2280 1630 2280 {}
N 1630 2280 1630 2250 {}
N 1630 2250 1620 2250 {}
N 1620 2580 1630 2580 {}
N 1630 2580 1630 2610 {}
N 1630 2610 1620 2610 {}
N 1300 2480 1340 2480 {}
N 1420 2480 1540 2480 {}
N 1620 2480 1680 2480 {}
N 2120 2250 2120 2210 {}
N 2120 2310 2120 2350 {}
N 2130 2380 2130 2210 {}
N 2120 2280 2130 2280 {}
N 2120 2380 2130 2380 {}
N 2120 2410 2120 2550 {}
N 1940 2610 1940 2650 {}
N 1940 2580 1950 2580 {}
N 1950 2580 1950 2610 {}
N 1950 2610 1940 2610 {}
N 2120 2610 2120 2650 {}
N 2120 2580 2130 2580 {}
N 2130 2580 2130 2610 {}
N 2130 2610 2120 2610 {}
N 1940 2550 1940 2520 {}
N 1940 2520 2120 2520 {}
N 1820 2280 1860 2280 {}
N 1860 2280 2080 2280 {}
N 1860 2280 1860 2580 {}
N 1860 2580 1900 2580 {}
N 2120 2490 2260 2490 {}
N 2300 2280 2260 2280 {}
N 2260 2280 2260 2580 {}
N 2260 2580 2300 2580 {}
N 2340 2310 2340 2550 {}
N 2340 2250 2340 2210 {}
N 2340 2610 2340 2650 {}
N 2340 2280 2350 2280 {}
N 2350 2280 2350 2250 {}
N 2350 2250 2340 2250 {}
N 2340 2580 2350 2580 {}
N 2350 2580 2350 2610 {}
N 2350 2610 2340 2610 {}
N 2340 2490 2460 2490 {}
N 2460 2490 2600 2490 {}
N 2460 2490 2460 2550 {}
N 2460 2610 2460 2650 {}
N 2640 2280 2600 2280 {}
N 2600 2280 2600 2580 {}
N 2600 2580 2640 2580 {}
N 2680 2310 2680 2550 {}
N 2680 2250 2680 2210 {}
N 2680 2610 2680 2650 {}
N 2680 2280 2690 2280 {}
N 2690 2280 2690 2250 {}
N 2690 2250 2680 2250 {}
N 2680 2580 2690 2580 {}
N 2690 2580 2690 2610 {}
N 2690 2610 2680 2610 {}
N 2680 2490 2800 2490 {}
N 2800 2490 3100 2490 {}
N 2800 2490 2800 2550 {}
N 2800 2610 2800 2650 {}
N 220 2900 180 2900 {}
N 180 2900 180 3200 {}
N 180 3200 220 3200 {}
N 260 2930 260 3170 {}
N 260 2870 260 2830 {}
N 260 3230 260 3270 {}
N 260 2900 270 2900 {}
N 270 2900 270 2870 {}
N 270 2870 260 2870 {}
N 260 3200 270 3200 {}
N 270 3200 270 3230 {}
N 270 3230 260 3230 {}
N 0 3050 180 3050 {}
N 260 3050 380 3050 {}
N 420 2900 380 2900 {}
N 380 2900 380 3200 {}
N 380 3200 420 3200 {}
N 460 2930 460 3170 {}
N 460 2870 460 2830 {}
N 460 3230 460 3270 {}
N 460 2900 470 2900 {}
N 470 2900 470 2870 {}
N 470 2870 460 2870 {}
N 460 3200 470 3200 {}
N 470 3200 470 3230 {}
N 470 3230 460 3230 {}
N 460 3050 520 3050 {}
N 860 2900 820 2900 {}
N 820 2900 820 3200 {}
N 820 3200 860 3200 {}
N 900 2930 900 3170 {}
N 900 2870 900 2830 {}
N 900 3230 900 3270 {}
N 900 2900 910 2900 {}
N 910 2900 910 2870 {}
N 910 2870 900 2870 {}
N 900 3200 910 3200 {}
N 910 3200 910 3230 {}
N 910 3230 900 3230 {}
N 1060 2900 1020 2900 {}
N 1020 2900 1020 3200 {}
N 1020 3200 1060 3200 {}
N 1100 2930 1100 3170 {}
N 1100 2870 1100 2830 {}
N 1100 3230 1100 3270 {}
N 1100 2900 1110 2900 {}
N 1110 2900 1110 2870 {}
N 1110 2870 1100 2870 {}
N 1100 3200 1110 3200 {}
N 1110 3200 1110 3230 {}
N 1110 3230 1100 3230 {}
N 780 3050 820 3050 {}
N 900 3050 1020 3050 {}
N 1100 3050 1160 3050 {}
N 1380 2900 1340 2900 {}
N 1340 2900 1340 3200 {}
N 1340 3200 1380 3200 {}
N 1420 2930 1420 3170 {}
N 1420 2870 1420 2830 {}
N 1420 3230 1420 3270 {}
N 1420 2900 1430 2900 {}
N 1430 2900 1430 2870 {}
N 1430 2870 1420 2870 {}
N 1420 3200 1430 3200 {}
N 1430 3200 1430 3230 {}
N 1430 3230 1420 3230 {}
N 1580 2900 1540 2900 {}
N 1540 2900 1540 3200 {}
N 1540 3200 1580 3200 {}
N 1620 2930 1620 3170 {}
N 1620 2870 1620 2830 {}
N 1620 3230 1620 3270 {}
N 1620 2900 1630 2900 {}
N 1630 2900 1630 2870 {}
N 1630 2870 1620 2870 {}
N 1620 3200 1630 3200 {}
N 1630 3200 1630 3230 {}
N 1630 3230 1620 3230 {}
N 1300 3050 1340 3050 {}
N 1420 3050 1540 3050 {}
N 1620 3050 1680 3050 {}
N 2120 2870 2120 2830 {}
N 2120 2930 2120 2970 {}
N 2130 3000 2130 2830 {}
N 2120 2900 2130 2900 {}
N 2120 3000 2130 3000 {}
N 2120 3030 2120 3170 {}
N 1940 3230 1940 3270 {}
N 1940 3200 1950 3200 {}
N 1950 3200 1950 3230 {}
N 1950 3230 1940 3230 {}
N 2120 3230 2120 3270 {}
N 2120 3200 2130 3200 {}
N 2130 3200 2130 3230 {}
N 2130 3230 2120 3230 {}
N 1940 3170 1940 3140 {}
N 1940 3140 2120 3140 {}
N 1820 2900 1860 2900 {}
N 1860 2900 2080 2900 {}
N 1860 2900 1860 3200 {}
N 1860 3200 1900 3200 {}
N 2120 3110 2260 3110 {}
N 2300 2900 2260 2900 {}
N 2260 2900 2260 3200 {}
N 2260 3200 2300 3200 {}
N 2340 2930 2340 3170 {}
N 2340 2870 2340 2830 {}
N 2340 3230 2340 3270 {}
N 2340 2900 2350 2900 {}
N 2350 2900 2350 2870 {}
N 2350 2870 2340 2870 {}
N 2340 3200 2350 3200 {}
N 2350 3200 2350 3230 {}
N 2350 3230 2340 3230 {}
N 2340 3110 2460 3110 {}
N 2460 3110 2600 3110 {}
N 2460 3110 2460 3170 {}
N 2460 3230 2460 3270 {}
N 2640 2900 2600 2900 {}
N 2600 2900 2600 3200 {}
N 2600 3200 2640 3200 {}
N 2680 2930 2680 3170 {}
N 2680 2870 2680 2830 {}
N 2680 3230 2680 3270 {}
N 2680 2900 2690 2900 {}
N 2690 2900 2690 2870 {}
N 2690 2870 2680 2870 {}
N 2680 3200 2690 3200 {}
N 2690 3200 2690 3230 {}
N 2690 3230 2680 3230 {}
N 2680 3110 2800 3110 {}
N 2800 3110 3100 3110 {}
N 2800 3110 2800 3170 {}
N 2800 3230 2800 3270 {}
N 0 -480 1820 -480 {}
N 0 -440 460 -440 {}
N 0 -40 1940 -40 {}
N 0 140 660 140 {}
N 720 140 2680 140 {}
N 0 650 2800 650 {}
N 0 830 660 830 {}
N 720 830 2840 830 {}
N 0 1410 2960 1410 {}
N 0 1590 660 1590 {}
N 720 1590 1820 1590 {}
N 0 1990 1940 1990 {}
N 0 2210 2680 2210 {}
N 0 2650 2800 2650 {}
N 0 2830 460 2830 {}
N 0 3270 2800 3270 {}
N 740 2830 900 2830 {}
N 990 2830 1100 2830 {}
N 1260 2830 1420 2830 {}
N 1510 2830 1620 2830 {}
N 1800 2830 2680 2830 {}
C {iopin.sym} 0 -480 2 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -440 2 0 {name=p2 lab=VDDD}
C {iopin.sym} 0 -40 2 0 {name=p3 lab=VSS}
C {ipin.sym} 0 -240 0 0 {name=p4 lab=PD}
C {ipin.sym} 0 210 0 0 {name=p5 lab=PHI1_L}
C {ipin.sym} 0 900 0 0 {name=p6 lab=PHI2_L}
C {ipin.sym} 0 1660 0 0 {name=p7 lab=RST_L}
C {ipin.sym} 0 3050 0 0 {name=p8 lab=BIAS_OK}
C {opin.sym} 3100 490 0 0 {name=p9 lab=PHI1}
C {opin.sym} 3100 530 0 0 {name=p10 lab=PHI1B}
C {opin.sym} 3100 1250 0 0 {name=p11 lab=PHI2}
C {opin.sym} 3100 1290 0 0 {name=p12 lab=PHI2B}
C {opin.sym} 3100 2530 0 0 {name=p13 lab=PHI1R}
C {opin.sym} 3100 2490 0 0 {name=p14 lab=PHI1RB}
C {opin.sym} 3100 3150 0 0 {name=p15 lab=PHI2R}
C {opin.sym} 3100 3110 0 0 {name=p16 lab=PHI2RB}
C {opin.sym} 3100 1780 0 0 {name=p17 lab=RST}
C {opin.sym} 3100 1820 0 0 {name=p18 lab=RSTB}
C {opin.sym} 3100 -250 0 0 {name=p19 lab=EN}
C {opin.sym} 3100 -210 0 0 {name=p20 lab=ENB}
C {opin.sym} 3100 3190 0 0 {name=p21 lab=PHI1_FB}
C {opin.sym} 3100 3230 0 0 {name=p22 lab=PHI2_FB}
C {opin.sym} 3100 3270 0 0 {name=p23 lab=BIAS_OK_L}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -110 0 0 {name=MN_pdb l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -370 0 0 {name=MP_pdb l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -110 0 0 {name=MN_pdd l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -370 0 0 {name=MP_pdd l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 480 0 0 {name=MNA_p1lb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 580 0 0 {name=MNB_p1lb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 210 0 0 {name=MPA_p1lb l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 210 0 0 {name=MPB_p1lb l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 580 0 0 {name=MN_p1l l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 210 0 0 {name=MP_p1l l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1240 0 0 {name=MNA_p2lb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1340 0 0 {name=MNB_p2lb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 900 0 0 {name=MPA_p2lb l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 900 0 0 {name=MPB_p2lb l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1340 0 0 {name=MN_p2l l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 900 0 0 {name=MP_p2l l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 1920 0 0 {name=MNA_rlb l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 1920 0 0 {name=MNB_rlb l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1660 0 0 {name=MPA_rlb l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 1760 0 0 {name=MPB_rlb l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1920 0 0 {name=MN_rl l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 1660 0 0 {name=MP_rl l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2280 0 0 {name=MP_det_diode l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2380 0 0 {name=MP_det l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 2580 0 0 {name=MN_det l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -110 0 0 {name=MNA_ls_en l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -110 0 1 {name=MNB_ls_en l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -370 0 1 {name=MPA_ls_en l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -370 0 0 {name=MPB_ls_en l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -110 0 0 {name=MNF_ls_en l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 580 0 0 {name=MNA_ls_p1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 580 0 1 {name=MNB_ls_p1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 210 0 1 {name=MPA_ls_p1 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 210 0 0 {name=MPB_ls_p1 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 580 0 0 {name=MNF_ls_p1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 1340 0 0 {name=MNA_ls_p2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1340 0 1 {name=MNB_ls_p2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 900 0 1 {name=MPA_ls_p2 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 900 0 0 {name=MPB_ls_p2 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1340 0 0 {name=MNF_ls_p2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 1920 0 0 {name=MNA_ls_rst l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 1920 0 1 {name=MNB_ls_rst l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 1660 0 1 {name=MPA_ls_rst l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 1660 0 0 {name=MPB_ls_rst l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1920 0 0 {name=MNF_ls_rst l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 -110 0 0 {name=MN_enb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -370 0 0 {name=MP_enb l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -110 0 0 {name=MN_en l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -370 0 0 {name=MP_en l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 580 0 0 {name=MN_p1sb l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 210 0 0 {name=MP_p1sb l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 2580 0 0 {name=MN_d2a l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 2280 0 0 {name=MP_d2a l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2580 0 0 {name=MN_d2 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2280 0 0 {name=MP_d2 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 580 0 0 {name=MNA_i1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 580 0 0 {name=MNB_i1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 580 0 0 {name=MNC_i1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 210 0 0 {name=MPA_i1 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 310 0 0 {name=MPB_i1 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 410 0 0 {name=MPC_i1 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 580 0 0 {name=MN_phi1b l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 210 0 0 {name=MP_phi1b l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 580 0 0 {name=MN_phi1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 210 0 0 {name=MP_phi1 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1340 0 0 {name=MN_p2sb l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 900 0 0 {name=MP_p2sb l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2580 0 0 {name=MN_d1a l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2280 0 0 {name=MP_d1a l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2580 0 0 {name=MN_d1 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2280 0 0 {name=MP_d1 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 1340 0 0 {name=MNA_i2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1340 0 0 {name=MNB_i2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1340 0 0 {name=MNC_i2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 1340 0 0 {name=MND_i2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 900 0 0 {name=MPA_i2 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 1000 0 0 {name=MPB_i2 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 1100 0 0 {name=MPC_i2 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 1200 0 0 {name=MPD_i2 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 1340 0 0 {name=MN_phi2b l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 900 0 0 {name=MP_phi2b l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2820 1340 0 0 {name=MN_phi2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 900 0 0 {name=MP_phi2 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1920 0 0 {name=MN_rstb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1660 0 0 {name=MP_rstb l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1920 0 0 {name=MN_rst l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1660 0 0 {name=MP_rst l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2580 0 0 {name=MNA_r1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2580 0 0 {name=MNB_r1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2280 0 0 {name=MPA_r1 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2380 0 0 {name=MPB_r1 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 2580 0 0 {name=MN_phi1r l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 2280 0 0 {name=MP_phi1r l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 2580 0 0 {name=MN_phi1rb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 2280 0 0 {name=MP_phi1rb l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 3200 0 0 {name=MNA_r2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3200 0 0 {name=MNB_r2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2900 0 0 {name=MPA_r2 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3000 0 0 {name=MPB_r2 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 3200 0 0 {name=MN_phi2r l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 2900 0 0 {name=MP_phi2r l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 3200 0 0 {name=MN_phi2rb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 2900 0 0 {name=MP_phi2rb l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 3200 0 0 {name=MN_fb1b l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 2900 0 0 {name=MP_fb1b l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 3200 0 0 {name=MN_fb1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2900 0 0 {name=MP_fb1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3200 0 0 {name=MN_fb2b l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2900 0 0 {name=MP_fb2b l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3200 0 0 {name=MN_fb2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2900 0 0 {name=MP_fb2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 3200 0 0 {name=MN_bokb l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2900 0 0 {name=MP_bokb l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 3200 0 0 {name=MN_bok l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 2900 0 0 {name=MP_bok l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2800 580 0 0 {name=CW_PHI1 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2460 580 0 0 {name=CW_PHI1B model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2960 1340 0 0 {name=CW_PHI2 model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2620 1340 0 0 {name=CW_PHI2B model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2460 2580 0 0 {name=CW_PHI1R model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2800 2580 0 0 {name=CW_PHI1RB model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2460 3200 0 0 {name=CW_PHI2R model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2800 3200 0 0 {name=CW_PHI2RB model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1940 1920 0 0 {name=CW_RST model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1600 1920 0 0 {name=CW_RSTB model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1940 -110 0 0 {name=CW_EN model=cparasitic C=50f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1600 -110 0 0 {name=CW_ENB model=cparasitic C=50f spiceprefix=X}
C {lab_wire.sym} 320 -240 0 0 {name=l1 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 540 -240 0 1 {name=l2 sig_type=std_logic lab=pdd}
C {lab_wire.sym} 960 -290 0 0 {name=l3 sig_type=std_logic lab=l_en}
C {lab_pin.sym} 1020 -110 0 0 {name=l4 sig_type=std_logic lab=novddd}
C {lab_pin.sym} 1300 -110 0 1 {name=l5 sig_type=std_logic lab=pdd}
C {lab_pin.sym} 800 -110 0 0 {name=l6 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 1340 -250 0 0 {name=l7 sig_type=std_logic lab=h_en}
C {lab_wire.sym} 1600 -250 0 0 {name=l8 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 210 0 0 {name=l9 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 420 580 0 0 {name=l10 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 520 320 0 0 {name=l11 sig_type=std_logic lab=p1lb}
C {lab_wire.sym} 960 290 0 0 {name=l12 sig_type=std_logic lab=l_p1}
C {lab_pin.sym} 1020 580 0 0 {name=l13 sig_type=std_logic lab=novddd}
C {lab_pin.sym} 1300 580 0 1 {name=l14 sig_type=std_logic lab=p1lb}
C {lab_wire.sym} 1340 330 0 0 {name=l15 sig_type=std_logic lab=h_p1}
C {lab_pin.sym} 2060 310 0 0 {name=l16 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1880 580 0 0 {name=l17 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 2060 410 0 0 {name=l18 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2060 580 0 0 {name=l19 sig_type=std_logic lab=d2}
C {lab_wire.sym} 2460 490 0 0 {name=l20 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 420 900 0 0 {name=l21 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 420 1340 0 0 {name=l22 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 520 1010 0 0 {name=l23 sig_type=std_logic lab=p2lb}
C {lab_wire.sym} 960 980 0 0 {name=l24 sig_type=std_logic lab=l_p2}
C {lab_pin.sym} 1020 1340 0 0 {name=l25 sig_type=std_logic lab=novddd}
C {lab_pin.sym} 1300 1340 0 1 {name=l26 sig_type=std_logic lab=p2lb}
C {lab_wire.sym} 1340 1020 0 0 {name=l27 sig_type=std_logic lab=h_p2}
C {lab_pin.sym} 2240 1000 0 0 {name=l28 sig_type=std_logic lab=h_p1}
C {lab_pin.sym} 1880 1340 0 0 {name=l29 sig_type=std_logic lab=h_p1}
C {lab_pin.sym} 2240 1100 0 0 {name=l30 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2060 1340 0 0 {name=l31 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2240 1200 0 0 {name=l32 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2240 1340 0 0 {name=l33 sig_type=std_logic lab=d1}
C {lab_wire.sym} 2620 1250 0 0 {name=l34 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 420 1760 0 0 {name=l35 sig_type=std_logic lab=pdd}
C {lab_pin.sym} 420 1920 0 0 {name=l36 sig_type=std_logic lab=pdd}
C {lab_wire.sym} 520 1830 0 0 {name=l37 sig_type=std_logic lab=rlb}
C {lab_wire.sym} 960 1740 0 0 {name=l38 sig_type=std_logic lab=l_rst}
C {lab_pin.sym} 1020 1920 0 0 {name=l39 sig_type=std_logic lab=novddd}
C {lab_pin.sym} 1300 1920 0 1 {name=l40 sig_type=std_logic lab=rlb}
C {lab_wire.sym} 1340 1780 0 0 {name=l41 sig_type=std_logic lab=h_rst}
C {lab_wire.sym} 1600 1780 0 0 {name=l42 sig_type=std_logic lab=RSTB}
C {lab_wire.sym} 2040 1780 0 0 {name=l43 sig_type=std_logic lab=RST}
C {lab_pin.sym} 120 2480 0 0 {name=l44 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 360 2480 0 1 {name=l45 sig_type=std_logic lab=novddd}
C {lab_pin.sym} 780 2480 0 0 {name=l46 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1160 2480 0 1 {name=l47 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1300 2480 0 0 {name=l48 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1680 2480 0 1 {name=l49 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1820 2280 0 0 {name=l50 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 2080 2380 0 0 {name=l51 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2080 2580 0 0 {name=l52 sig_type=std_logic lab=RST}
C {lab_wire.sym} 2460 2490 0 0 {name=l53 sig_type=std_logic lab=PHI1R}
C {lab_pin.sym} 520 3050 0 1 {name=l54 sig_type=std_logic lab=BIAS_OK_L}
C {lab_pin.sym} 780 3050 0 0 {name=l55 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 1160 3050 0 1 {name=l56 sig_type=std_logic lab=PHI1_FB}
C {lab_pin.sym} 1300 3050 0 0 {name=l57 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 1680 3050 0 1 {name=l58 sig_type=std_logic lab=PHI2_FB}
C {lab_pin.sym} 1820 2900 0 0 {name=l59 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 2080 3000 0 0 {name=l60 sig_type=std_logic lab=RST}
C {lab_pin.sym} 2080 3200 0 0 {name=l61 sig_type=std_logic lab=RST}
C {lab_wire.sym} 2460 3110 0 0 {name=l62 sig_type=std_logic lab=PHI2R}
C {lab_pin.sym} 0 140 0 0 {name=l63 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 720 140 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 650 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 830 0 0 {name=l66 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 720 830 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1410 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 1590 0 0 {name=l69 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 720 1590 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1990 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 2210 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 2650 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 2830 0 0 {name=l74 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 0 3270 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 2830 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 990 2830 0 0 {name=l77 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1260 2830 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1510 2830 0 0 {name=l79 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1800 2830 0 0 {name=l80 sig_type=std_logic lab=VDD}
