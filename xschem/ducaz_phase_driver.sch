v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Phase driver} 0 -760 0 0 0.4 0.4 {}
T {Level shifters from VDDD to VDD with drivers for both polarities, the phi1/phi2 NOR interlock on the VDD side and feedback to VDDD.} 0 -720 0 0 0.2 0.2 {}
T {VDDD logic uses hv devices, so nothing on VDDD is thin oxide and leakage stays at the hv level.} 0 -690 0 0 0.2 0.2 {}
T {NOVDDD rises when VDDD is absent and forces every shifter to its power-down state (EN, PHI1, PHI2 low and RST high).} 0 -660 0 0 0.2 0.2 {}
T {The detector draws about 14 nA from VDD when VDDD is present (ff, 3.6 V, 105 C). Wire loads are the estimated 50 fF cap_cpara on each VDD line.} 0 -630 0 0 0.2 0.2 {}
C {iopin.sym} 40 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -530 0 0 {name=p2 lab=VDDD}
C {iopin.sym} 40 -500 0 0 {name=p3 lab=VSS}
C {ipin.sym} 40 -470 0 0 {name=p4 lab=PD}
C {ipin.sym} 40 -440 0 0 {name=p5 lab=PHI1_L}
C {ipin.sym} 40 -410 0 0 {name=p6 lab=PHI2_L}
C {ipin.sym} 40 -380 0 0 {name=p7 lab=RST_L}
C {ipin.sym} 40 -350 0 0 {name=p8 lab=BIAS_OK}
C {opin.sym} 40 -320 0 0 {name=p9 lab=PHI1}
C {opin.sym} 40 -290 0 0 {name=p10 lab=PHI1B}
C {opin.sym} 40 -260 0 0 {name=p11 lab=PHI2}
C {opin.sym} 40 -230 0 0 {name=p12 lab=PHI2B}
C {opin.sym} 40 -200 0 0 {name=p13 lab=PHI1R}
C {opin.sym} 40 -170 0 0 {name=p14 lab=PHI1RB}
C {opin.sym} 40 -140 0 0 {name=p15 lab=PHI2R}
C {opin.sym} 40 -110 0 0 {name=p16 lab=PHI2RB}
C {opin.sym} 40 -80 0 0 {name=p17 lab=RST}
C {opin.sym} 40 -50 0 0 {name=p18 lab=RSTB}
C {opin.sym} 40 -20 0 0 {name=p19 lab=EN}
C {opin.sym} 40 10 0 0 {name=p20 lab=ENB}
C {opin.sym} 40 40 0 0 {name=p21 lab=PHI1_FB}
C {opin.sym} 40 70 0 0 {name=p22 lab=PHI2_FB}
C {opin.sym} 40 100 0 0 {name=p23 lab=BIAS_OK_L}
T {VDDD input gating (hv devices on VDDD)} 600 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -20 0 0 {name=MN_pdb l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv on VDDD, low leakage} 640 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -50 0 0 {name=l1 lab=pdb}
C {lab_pin.sym} 580 -20 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 620 10 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 620 -20 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -20 0 0 {name=MP_pdb l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {wider for 1.08 V at -40 C} 940 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -50 0 0 {name=l5 lab=VDDD}
C {lab_pin.sym} 880 -20 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 920 10 0 0 {name=l7 lab=pdb}
C {lab_pin.sym} 920 -20 0 0 {name=l8 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -20 0 0 {name=MN_pdd l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -50 0 0 {name=l9 lab=pdd}
C {lab_pin.sym} 1180 -20 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} 1220 10 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1220 -20 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -20 0 0 {name=MP_pdd l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -50 0 0 {name=l13 lab=VDDD}
C {lab_pin.sym} 1480 -20 0 0 {name=l14 lab=pdb}
C {lab_pin.sym} 1520 10 0 0 {name=l15 lab=pdd}
C {lab_pin.sym} 1520 -20 0 0 {name=l16 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -20 0 0 {name=MNA_p1lb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {series pair, twice width} 1840 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 -50 0 0 {name=l17 lab=p1lb}
C {lab_pin.sym} 1780 -20 0 0 {name=l18 lab=PHI1_L}
C {lab_pin.sym} 1820 10 0 0 {name=l19 lab=p1lb_n}
C {lab_pin.sym} 1820 -20 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -20 0 0 {name=MNB_p1lb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -50 0 0 {name=l21 lab=p1lb_n}
C {lab_pin.sym} 2080 -20 0 0 {name=l22 lab=pdb}
C {lab_pin.sym} 2120 10 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2120 -20 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -20 0 0 {name=MPA_p1lb l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {phase held off in power-down} 2440 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -50 0 0 {name=l25 lab=VDDD}
C {lab_pin.sym} 2380 -20 0 0 {name=l26 lab=PHI1_L}
C {lab_pin.sym} 2420 10 0 0 {name=l27 lab=p1lb}
C {lab_pin.sym} 2420 -20 0 0 {name=l28 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -20 0 0 {name=MPB_p1lb l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -50 0 0 {name=l29 lab=VDDD}
C {lab_pin.sym} 2680 -20 0 0 {name=l30 lab=pdb}
C {lab_pin.sym} 2720 10 0 0 {name=l31 lab=p1lb}
C {lab_pin.sym} 2720 -20 0 0 {name=l32 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -20 0 0 {name=MN_p1l l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -50 0 0 {name=l33 lab=p1l}
C {lab_pin.sym} 2980 -20 0 0 {name=l34 lab=p1lb}
C {lab_pin.sym} 3020 10 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 3020 -20 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -20 0 0 {name=MP_p1l l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -50 0 0 {name=l37 lab=VDDD}
C {lab_pin.sym} 3280 -20 0 0 {name=l38 lab=p1lb}
C {lab_pin.sym} 3320 10 0 0 {name=l39 lab=p1l}
C {lab_pin.sym} 3320 -20 0 0 {name=l40 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -20 0 0 {name=MNA_p2lb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -50 0 0 {name=l41 lab=p2lb}
C {lab_pin.sym} 3580 -20 0 0 {name=l42 lab=PHI2_L}
C {lab_pin.sym} 3620 10 0 0 {name=l43 lab=p2lb_n}
C {lab_pin.sym} 3620 -20 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 -20 0 0 {name=MNB_p2lb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 -50 0 0 {name=l45 lab=p2lb_n}
C {lab_pin.sym} 3880 -20 0 0 {name=l46 lab=pdb}
C {lab_pin.sym} 3920 10 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 3920 -20 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MPA_p2lb l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l49 lab=VDDD}
C {lab_pin.sym} 580 200 0 0 {name=l50 lab=PHI2_L}
C {lab_pin.sym} 620 230 0 0 {name=l51 lab=p2lb}
C {lab_pin.sym} 620 200 0 0 {name=l52 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=MPB_p2lb l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l53 lab=VDDD}
C {lab_pin.sym} 880 200 0 0 {name=l54 lab=pdb}
C {lab_pin.sym} 920 230 0 0 {name=l55 lab=p2lb}
C {lab_pin.sym} 920 200 0 0 {name=l56 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN_p2l l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=p2l}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=p2lb}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=MP_p2l l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l61 lab=VDDD}
C {lab_pin.sym} 1480 200 0 0 {name=l62 lab=p2lb}
C {lab_pin.sym} 1520 230 0 0 {name=l63 lab=p2l}
C {lab_pin.sym} 1520 200 0 0 {name=l64 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 0 0 {name=MNA_rlb l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l65 lab=rlb}
C {lab_pin.sym} 1780 200 0 0 {name=l66 lab=RST_L}
C {lab_pin.sym} 1820 230 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=MNB_rlb l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l69 lab=rlb}
C {lab_pin.sym} 2080 200 0 0 {name=l70 lab=pdd}
C {lab_pin.sym} 2120 230 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2120 200 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 200 0 0 {name=MPA_rlb l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reset forced on in power-down} 2440 150 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 170 0 0 {name=l73 lab=VDDD}
C {lab_pin.sym} 2380 200 0 0 {name=l74 lab=RST_L}
C {lab_pin.sym} 2420 230 0 0 {name=l75 lab=rlb_p}
C {lab_pin.sym} 2420 200 0 0 {name=l76 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 200 0 0 {name=MPB_rlb l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=l77 lab=rlb_p}
C {lab_pin.sym} 2680 200 0 0 {name=l78 lab=pdd}
C {lab_pin.sym} 2720 230 0 0 {name=l79 lab=rlb}
C {lab_pin.sym} 2720 200 0 0 {name=l80 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 200 0 0 {name=MN_rl l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l81 lab=rl}
C {lab_pin.sym} 2980 200 0 0 {name=l82 lab=rlb}
C {lab_pin.sym} 3020 230 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 3020 200 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 200 0 0 {name=MP_rl l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 170 0 0 {name=l85 lab=VDDD}
C {lab_pin.sym} 3280 200 0 0 {name=l86 lab=rlb}
C {lab_pin.sym} 3320 230 0 0 {name=l87 lab=rl}
C {lab_pin.sym} 3320 200 0 0 {name=l88 lab=VDDD}
T {VDDD detector: NOVDDD high while VDDD is absent} 600 360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 480 0 0 {name=MP_det_diode l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode, halves the gate drive of MP_det when VDDD is present} 640 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 450 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 580 480 0 0 {name=l90 lab=det_s}
C {lab_pin.sym} 620 510 0 0 {name=l91 lab=det_s}
C {lab_pin.sym} 620 480 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 480 0 0 {name=MP_det l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long, limits the static current to about 14 nA at ff 105 C} 940 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 450 0 0 {name=l93 lab=det_s}
C {lab_pin.sym} 880 480 0 0 {name=l94 lab=VDDD}
C {lab_pin.sym} 920 510 0 0 {name=l95 lab=novddd}
C {lab_pin.sym} 920 480 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 480 0 0 {name=MN_det l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {holds NOVDDD low from 1.08 V of VDDD} 1240 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 450 0 0 {name=l97 lab=novddd}
C {lab_pin.sym} 1180 480 0 0 {name=l98 lab=VDDD}
C {lab_pin.sym} 1220 510 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1220 480 0 0 {name=l100 lab=VSS}
T {level shifter en: h_en follows pdb} 600 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 760 0 0 {name=MNA_ls_en l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide, gate drive is only VDDD} 640 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 730 0 0 {name=l101 lab=l_en}
C {lab_pin.sym} 580 760 0 0 {name=l102 lab=pdb}
C {lab_pin.sym} 620 790 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 620 760 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 760 0 0 {name=MNB_ls_en l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 730 0 0 {name=l105 lab=h_en}
C {lab_pin.sym} 880 760 0 0 {name=l106 lab=pdd}
C {lab_pin.sym} 920 790 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 920 760 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 760 0 0 {name=MPA_ls_en l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long latch PMOS, so a 1.08 V pull-down flips it} 1240 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 730 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1180 760 0 0 {name=l110 lab=h_en}
C {lab_pin.sym} 1220 790 0 0 {name=l111 lab=l_en}
C {lab_pin.sym} 1220 760 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 760 0 0 {name=MPB_ls_en l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 730 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1480 760 0 0 {name=l114 lab=l_en}
C {lab_pin.sym} 1520 790 0 0 {name=l115 lab=h_en}
C {lab_pin.sym} 1520 760 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 760 0 0 {name=MNF_ls_en l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pulls the shifter off without VDDD} 1840 710 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 730 0 0 {name=l117 lab=h_en}
C {lab_pin.sym} 1780 760 0 0 {name=l118 lab=novddd}
C {lab_pin.sym} 1820 790 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1820 760 0 0 {name=l120 lab=VSS}
T {level shifter p1: h_p1 follows p1l} 600 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1040 0 0 {name=MNA_ls_p1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 0 {name=l121 lab=l_p1}
C {lab_pin.sym} 580 1040 0 0 {name=l122 lab=p1l}
C {lab_pin.sym} 620 1070 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 620 1040 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1040 0 0 {name=MNB_ls_p1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 0 {name=l125 lab=h_p1}
C {lab_pin.sym} 880 1040 0 0 {name=l126 lab=p1lb}
C {lab_pin.sym} 920 1070 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 920 1040 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1040 0 0 {name=MPA_ls_p1 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 1180 1040 0 0 {name=l130 lab=h_p1}
C {lab_pin.sym} 1220 1070 0 0 {name=l131 lab=l_p1}
C {lab_pin.sym} 1220 1040 0 0 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1040 0 0 {name=MPB_ls_p1 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1480 1040 0 0 {name=l134 lab=l_p1}
C {lab_pin.sym} 1520 1070 0 0 {name=l135 lab=h_p1}
C {lab_pin.sym} 1520 1040 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1040 0 0 {name=MNF_ls_p1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 0 {name=l137 lab=h_p1}
C {lab_pin.sym} 1780 1040 0 0 {name=l138 lab=novddd}
C {lab_pin.sym} 1820 1070 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 1820 1040 0 0 {name=l140 lab=VSS}
T {level shifter p2: h_p2 follows p2l} 600 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1320 0 0 {name=MNA_ls_p2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1290 0 0 {name=l141 lab=l_p2}
C {lab_pin.sym} 580 1320 0 0 {name=l142 lab=p2l}
C {lab_pin.sym} 620 1350 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 620 1320 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1320 0 0 {name=MNB_ls_p2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1290 0 0 {name=l145 lab=h_p2}
C {lab_pin.sym} 880 1320 0 0 {name=l146 lab=p2lb}
C {lab_pin.sym} 920 1350 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 920 1320 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1320 0 0 {name=MPA_ls_p2 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1290 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1180 1320 0 0 {name=l150 lab=h_p2}
C {lab_pin.sym} 1220 1350 0 0 {name=l151 lab=l_p2}
C {lab_pin.sym} 1220 1320 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1320 0 0 {name=MPB_ls_p2 l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1480 1320 0 0 {name=l154 lab=l_p2}
C {lab_pin.sym} 1520 1350 0 0 {name=l155 lab=h_p2}
C {lab_pin.sym} 1520 1320 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1320 0 0 {name=MNF_ls_p2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1290 0 0 {name=l157 lab=h_p2}
C {lab_pin.sym} 1780 1320 0 0 {name=l158 lab=novddd}
C {lab_pin.sym} 1820 1350 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1820 1320 0 0 {name=l160 lab=VSS}
T {level shifter rst: h_rst follows rl} 600 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1600 0 0 {name=MNA_ls_rst l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l161 lab=l_rst}
C {lab_pin.sym} 580 1600 0 0 {name=l162 lab=rl}
C {lab_pin.sym} 620 1630 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} 620 1600 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1600 0 0 {name=MNB_ls_rst l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l165 lab=h_rst}
C {lab_pin.sym} 880 1600 0 0 {name=l166 lab=rlb}
C {lab_pin.sym} 920 1630 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 920 1600 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1600 0 0 {name=MPA_ls_rst l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l169 lab=VDD}
C {lab_pin.sym} 1180 1600 0 0 {name=l170 lab=h_rst}
C {lab_pin.sym} 1220 1630 0 0 {name=l171 lab=l_rst}
C {lab_pin.sym} 1220 1600 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1600 0 0 {name=MPB_ls_rst l=3u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 1480 1600 0 0 {name=l174 lab=l_rst}
C {lab_pin.sym} 1520 1630 0 0 {name=l175 lab=h_rst}
C {lab_pin.sym} 1520 1600 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1600 0 0 {name=MNF_ls_rst l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {pulls RST high without VDDD} 1840 1550 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 1570 0 0 {name=l177 lab=l_rst}
C {lab_pin.sym} 1780 1600 0 0 {name=l178 lab=novddd}
C {lab_pin.sym} 1820 1630 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1820 1600 0 0 {name=l180 lab=VSS}
T {enable} 600 1760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1880 0 0 {name=MN_enb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {line driver, edges about 1 ns into 60 fF} 640 1830 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 1850 0 0 {name=l181 lab=ENB}
C {lab_pin.sym} 580 1880 0 0 {name=l182 lab=h_en}
C {lab_pin.sym} 620 1910 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 620 1880 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1880 0 0 {name=MP_enb l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1850 0 0 {name=l185 lab=VDD}
C {lab_pin.sym} 880 1880 0 0 {name=l186 lab=h_en}
C {lab_pin.sym} 920 1910 0 0 {name=l187 lab=ENB}
C {lab_pin.sym} 920 1880 0 0 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1880 0 0 {name=MN_en l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1850 0 0 {name=l189 lab=EN}
C {lab_pin.sym} 1180 1880 0 0 {name=l190 lab=ENB}
C {lab_pin.sym} 1220 1910 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1220 1880 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1880 0 0 {name=MP_en l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1850 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 1480 1880 0 0 {name=l194 lab=ENB}
C {lab_pin.sym} 1520 1910 0 0 {name=l195 lab=EN}
C {lab_pin.sym} 1520 1880 0 0 {name=l196 lab=VDD}
T {phases with NOR interlock on the driven lines} 600 2040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2160 0 0 {name=MN_p1sb l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {buffers the latch node} 640 2110 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2130 0 0 {name=l197 lab=p1sb}
C {lab_pin.sym} 580 2160 0 0 {name=l198 lab=h_p1}
C {lab_pin.sym} 620 2190 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 620 2160 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2160 0 0 {name=MP_p1sb l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2130 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 880 2160 0 0 {name=l202 lab=h_p1}
C {lab_pin.sym} 920 2190 0 0 {name=l203 lab=p1sb}
C {lab_pin.sym} 920 2160 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2160 0 0 {name=MN_d2a l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 0 {name=l205 lab=d2a}
C {lab_pin.sym} 1180 2160 0 0 {name=l206 lab=PHI2}
C {lab_pin.sym} 1220 2190 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 1220 2160 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2160 0 0 {name=MP_d2a l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {slow rise, delays the release by PHI2} 1540 2110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 2130 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 1480 2160 0 0 {name=l210 lab=PHI2}
C {lab_pin.sym} 1520 2190 0 0 {name=l211 lab=d2a}
C {lab_pin.sym} 1520 2160 0 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2160 0 0 {name=MN_d2 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {slow fall, with MP_d2a about 4 ns} 1840 2110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1820 2130 0 0 {name=l213 lab=d2}
C {lab_pin.sym} 1780 2160 0 0 {name=l214 lab=d2a}
C {lab_pin.sym} 1820 2190 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1820 2160 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2160 0 0 {name=MP_d2 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2130 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 2080 2160 0 0 {name=l218 lab=d2a}
C {lab_pin.sym} 2120 2190 0 0 {name=l219 lab=d2}
C {lab_pin.sym} 2120 2160 0 0 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2160 0 0 {name=MNA_i1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {PHI2 blocks at once and releases after the delay} 2440 2110 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 2130 0 0 {name=l221 lab=i1}
C {lab_pin.sym} 2380 2160 0 0 {name=l222 lab=p1sb}
C {lab_pin.sym} 2420 2190 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 2420 2160 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 2160 0 0 {name=MNB_i1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2130 0 0 {name=l225 lab=i1}
C {lab_pin.sym} 2680 2160 0 0 {name=l226 lab=PHI2}
C {lab_pin.sym} 2720 2190 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 2720 2160 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2160 0 0 {name=MNC_i1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2130 0 0 {name=l229 lab=i1}
C {lab_pin.sym} 2980 2160 0 0 {name=l230 lab=d2}
C {lab_pin.sym} 3020 2190 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 3020 2160 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 2160 0 0 {name=MPA_i1 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 2130 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 3280 2160 0 0 {name=l234 lab=p1sb}
C {lab_pin.sym} 3320 2190 0 0 {name=l235 lab=i1_p1}
C {lab_pin.sym} 3320 2160 0 0 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 2160 0 0 {name=MPB_i1 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 2130 0 0 {name=l237 lab=i1_p1}
C {lab_pin.sym} 3580 2160 0 0 {name=l238 lab=PHI2}
C {lab_pin.sym} 3620 2190 0 0 {name=l239 lab=i1_p2}
C {lab_pin.sym} 3620 2160 0 0 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 2160 0 0 {name=MPC_i1 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 2130 0 0 {name=l241 lab=i1_p2}
C {lab_pin.sym} 3880 2160 0 0 {name=l242 lab=d2}
C {lab_pin.sym} 3920 2190 0 0 {name=l243 lab=i1}
C {lab_pin.sym} 3920 2160 0 0 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2380 0 0 {name=MN_phi1b l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {line driver, edges about 1 ns into 60 fF} 640 2330 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 2350 0 0 {name=l245 lab=PHI1B}
C {lab_pin.sym} 580 2380 0 0 {name=l246 lab=i1}
C {lab_pin.sym} 620 2410 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 620 2380 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2380 0 0 {name=MP_phi1b l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2350 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 880 2380 0 0 {name=l250 lab=i1}
C {lab_pin.sym} 920 2410 0 0 {name=l251 lab=PHI1B}
C {lab_pin.sym} 920 2380 0 0 {name=l252 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2380 0 0 {name=MN_phi1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2350 0 0 {name=l253 lab=PHI1}
C {lab_pin.sym} 1180 2380 0 0 {name=l254 lab=PHI1B}
C {lab_pin.sym} 1220 2410 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 1220 2380 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2380 0 0 {name=MP_phi1 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2350 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} 1480 2380 0 0 {name=l258 lab=PHI1B}
C {lab_pin.sym} 1520 2410 0 0 {name=l259 lab=PHI1}
C {lab_pin.sym} 1520 2380 0 0 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2380 0 0 {name=MN_p2sb l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2350 0 0 {name=l261 lab=p2sb}
C {lab_pin.sym} 1780 2380 0 0 {name=l262 lab=h_p2}
C {lab_pin.sym} 1820 2410 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 1820 2380 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2380 0 0 {name=MP_p2sb l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2350 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 2080 2380 0 0 {name=l266 lab=h_p2}
C {lab_pin.sym} 2120 2410 0 0 {name=l267 lab=p2sb}
C {lab_pin.sym} 2120 2380 0 0 {name=l268 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2380 0 0 {name=MN_d1a l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2350 0 0 {name=l269 lab=d1a}
C {lab_pin.sym} 2380 2380 0 0 {name=l270 lab=PHI1}
C {lab_pin.sym} 2420 2410 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 2420 2380 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 2380 0 0 {name=MP_d1a l=6u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2350 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 2680 2380 0 0 {name=l274 lab=PHI1}
C {lab_pin.sym} 2720 2410 0 0 {name=l275 lab=d1a}
C {lab_pin.sym} 2720 2380 0 0 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2380 0 0 {name=MN_d1 l=6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2350 0 0 {name=l277 lab=d1}
C {lab_pin.sym} 2980 2380 0 0 {name=l278 lab=d1a}
C {lab_pin.sym} 3020 2410 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 3020 2380 0 0 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 2380 0 0 {name=MP_d1 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 2350 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} 3280 2380 0 0 {name=l282 lab=d1a}
C {lab_pin.sym} 3320 2410 0 0 {name=l283 lab=d1}
C {lab_pin.sym} 3320 2380 0 0 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 2380 0 0 {name=MNA_i2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {a phi1 request blocks PHI2, so a tie has no race} 3640 2330 0 0 0.15 0.15 {}
C {lab_pin.sym} 3620 2350 0 0 {name=l285 lab=i2}
C {lab_pin.sym} 3580 2380 0 0 {name=l286 lab=p2sb}
C {lab_pin.sym} 3620 2410 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 3620 2380 0 0 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 2380 0 0 {name=MNB_i2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 2350 0 0 {name=l289 lab=i2}
C {lab_pin.sym} 3880 2380 0 0 {name=l290 lab=h_p1}
C {lab_pin.sym} 3920 2410 0 0 {name=l291 lab=VSS}
C {lab_pin.sym} 3920 2380 0 0 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2600 0 0 {name=MNC_i2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 0 {name=l293 lab=i2}
C {lab_pin.sym} 580 2600 0 0 {name=l294 lab=PHI1}
C {lab_pin.sym} 620 2630 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 620 2600 0 0 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2600 0 0 {name=MND_i2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2570 0 0 {name=l297 lab=i2}
C {lab_pin.sym} 880 2600 0 0 {name=l298 lab=d1}
C {lab_pin.sym} 920 2630 0 0 {name=l299 lab=VSS}
C {lab_pin.sym} 920 2600 0 0 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2600 0 0 {name=MPA_i2 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} 1180 2600 0 0 {name=l302 lab=p2sb}
C {lab_pin.sym} 1220 2630 0 0 {name=l303 lab=i2_p1}
C {lab_pin.sym} 1220 2600 0 0 {name=l304 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2600 0 0 {name=MPB_i2 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2570 0 0 {name=l305 lab=i2_p1}
C {lab_pin.sym} 1480 2600 0 0 {name=l306 lab=h_p1}
C {lab_pin.sym} 1520 2630 0 0 {name=l307 lab=i2_p2}
C {lab_pin.sym} 1520 2600 0 0 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2600 0 0 {name=MPC_i2 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2570 0 0 {name=l309 lab=i2_p2}
C {lab_pin.sym} 1780 2600 0 0 {name=l310 lab=PHI1}
C {lab_pin.sym} 1820 2630 0 0 {name=l311 lab=i2_p3}
C {lab_pin.sym} 1820 2600 0 0 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2600 0 0 {name=MPD_i2 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 0 {name=l313 lab=i2_p3}
C {lab_pin.sym} 2080 2600 0 0 {name=l314 lab=d1}
C {lab_pin.sym} 2120 2630 0 0 {name=l315 lab=i2}
C {lab_pin.sym} 2120 2600 0 0 {name=l316 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2600 0 0 {name=MN_phi2b l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2570 0 0 {name=l317 lab=PHI2B}
C {lab_pin.sym} 2380 2600 0 0 {name=l318 lab=i2}
C {lab_pin.sym} 2420 2630 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 2420 2600 0 0 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 2600 0 0 {name=MP_phi2b l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2570 0 0 {name=l321 lab=VDD}
C {lab_pin.sym} 2680 2600 0 0 {name=l322 lab=i2}
C {lab_pin.sym} 2720 2630 0 0 {name=l323 lab=PHI2B}
C {lab_pin.sym} 2720 2600 0 0 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2600 0 0 {name=MN_phi2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2570 0 0 {name=l325 lab=PHI2}
C {lab_pin.sym} 2980 2600 0 0 {name=l326 lab=PHI2B}
C {lab_pin.sym} 3020 2630 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 3020 2600 0 0 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 2600 0 0 {name=MP_phi2 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 2570 0 0 {name=l329 lab=VDD}
C {lab_pin.sym} 3280 2600 0 0 {name=l330 lab=PHI2B}
C {lab_pin.sym} 3320 2630 0 0 {name=l331 lab=PHI2}
C {lab_pin.sym} 3320 2600 0 0 {name=l332 lab=VDD}
T {reset and phase-or-reset} 600 2760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2880 0 0 {name=MN_rstb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2850 0 0 {name=l333 lab=RSTB}
C {lab_pin.sym} 580 2880 0 0 {name=l334 lab=h_rst}
C {lab_pin.sym} 620 2910 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 620 2880 0 0 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2880 0 0 {name=MP_rstb l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2850 0 0 {name=l337 lab=VDD}
C {lab_pin.sym} 880 2880 0 0 {name=l338 lab=h_rst}
C {lab_pin.sym} 920 2910 0 0 {name=l339 lab=RSTB}
C {lab_pin.sym} 920 2880 0 0 {name=l340 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2880 0 0 {name=MN_rst l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2850 0 0 {name=l341 lab=RST}
C {lab_pin.sym} 1180 2880 0 0 {name=l342 lab=RSTB}
C {lab_pin.sym} 1220 2910 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 1220 2880 0 0 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2880 0 0 {name=MP_rst l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2850 0 0 {name=l345 lab=VDD}
C {lab_pin.sym} 1480 2880 0 0 {name=l346 lab=RSTB}
C {lab_pin.sym} 1520 2910 0 0 {name=l347 lab=RST}
C {lab_pin.sym} 1520 2880 0 0 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2880 0 0 {name=MNA_r1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2850 0 0 {name=l349 lab=r1}
C {lab_pin.sym} 1780 2880 0 0 {name=l350 lab=PHI1}
C {lab_pin.sym} 1820 2910 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 1820 2880 0 0 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2880 0 0 {name=MNB_r1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2850 0 0 {name=l353 lab=r1}
C {lab_pin.sym} 2080 2880 0 0 {name=l354 lab=RST}
C {lab_pin.sym} 2120 2910 0 0 {name=l355 lab=VSS}
C {lab_pin.sym} 2120 2880 0 0 {name=l356 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2880 0 0 {name=MPA_r1 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2850 0 0 {name=l357 lab=VDD}
C {lab_pin.sym} 2380 2880 0 0 {name=l358 lab=PHI1}
C {lab_pin.sym} 2420 2910 0 0 {name=l359 lab=r1_p}
C {lab_pin.sym} 2420 2880 0 0 {name=l360 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 2880 0 0 {name=MPB_r1 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2850 0 0 {name=l361 lab=r1_p}
C {lab_pin.sym} 2680 2880 0 0 {name=l362 lab=RST}
C {lab_pin.sym} 2720 2910 0 0 {name=l363 lab=r1}
C {lab_pin.sym} 2720 2880 0 0 {name=l364 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 2880 0 0 {name=MN_phi1r l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2850 0 0 {name=l365 lab=PHI1R}
C {lab_pin.sym} 2980 2880 0 0 {name=l366 lab=r1}
C {lab_pin.sym} 3020 2910 0 0 {name=l367 lab=VSS}
C {lab_pin.sym} 3020 2880 0 0 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 2880 0 0 {name=MP_phi1r l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 2850 0 0 {name=l369 lab=VDD}
C {lab_pin.sym} 3280 2880 0 0 {name=l370 lab=r1}
C {lab_pin.sym} 3320 2910 0 0 {name=l371 lab=PHI1R}
C {lab_pin.sym} 3320 2880 0 0 {name=l372 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 2880 0 0 {name=MN_phi1rb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 2850 0 0 {name=l373 lab=PHI1RB}
C {lab_pin.sym} 3580 2880 0 0 {name=l374 lab=PHI1R}
C {lab_pin.sym} 3620 2910 0 0 {name=l375 lab=VSS}
C {lab_pin.sym} 3620 2880 0 0 {name=l376 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 2880 0 0 {name=MP_phi1rb l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 2850 0 0 {name=l377 lab=VDD}
C {lab_pin.sym} 3880 2880 0 0 {name=l378 lab=PHI1R}
C {lab_pin.sym} 3920 2910 0 0 {name=l379 lab=PHI1RB}
C {lab_pin.sym} 3920 2880 0 0 {name=l380 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3100 0 0 {name=MNA_r2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3070 0 0 {name=l381 lab=r2}
C {lab_pin.sym} 580 3100 0 0 {name=l382 lab=PHI2}
C {lab_pin.sym} 620 3130 0 0 {name=l383 lab=VSS}
C {lab_pin.sym} 620 3100 0 0 {name=l384 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3100 0 0 {name=MNB_r2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3070 0 0 {name=l385 lab=r2}
C {lab_pin.sym} 880 3100 0 0 {name=l386 lab=RST}
C {lab_pin.sym} 920 3130 0 0 {name=l387 lab=VSS}
C {lab_pin.sym} 920 3100 0 0 {name=l388 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3100 0 0 {name=MPA_r2 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3070 0 0 {name=l389 lab=VDD}
C {lab_pin.sym} 1180 3100 0 0 {name=l390 lab=PHI2}
C {lab_pin.sym} 1220 3130 0 0 {name=l391 lab=r2_p}
C {lab_pin.sym} 1220 3100 0 0 {name=l392 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3100 0 0 {name=MPB_r2 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3070 0 0 {name=l393 lab=r2_p}
C {lab_pin.sym} 1480 3100 0 0 {name=l394 lab=RST}
C {lab_pin.sym} 1520 3130 0 0 {name=l395 lab=r2}
C {lab_pin.sym} 1520 3100 0 0 {name=l396 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3100 0 0 {name=MN_phi2r l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3070 0 0 {name=l397 lab=PHI2R}
C {lab_pin.sym} 1780 3100 0 0 {name=l398 lab=r2}
C {lab_pin.sym} 1820 3130 0 0 {name=l399 lab=VSS}
C {lab_pin.sym} 1820 3100 0 0 {name=l400 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3100 0 0 {name=MP_phi2r l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3070 0 0 {name=l401 lab=VDD}
C {lab_pin.sym} 2080 3100 0 0 {name=l402 lab=r2}
C {lab_pin.sym} 2120 3130 0 0 {name=l403 lab=PHI2R}
C {lab_pin.sym} 2120 3100 0 0 {name=l404 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 3100 0 0 {name=MN_phi2rb l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3070 0 0 {name=l405 lab=PHI2RB}
C {lab_pin.sym} 2380 3100 0 0 {name=l406 lab=PHI2R}
C {lab_pin.sym} 2420 3130 0 0 {name=l407 lab=VSS}
C {lab_pin.sym} 2420 3100 0 0 {name=l408 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 3100 0 0 {name=MP_phi2rb l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 3070 0 0 {name=l409 lab=VDD}
C {lab_pin.sym} 2680 3100 0 0 {name=l410 lab=PHI2R}
C {lab_pin.sym} 2720 3130 0 0 {name=l411 lab=PHI2RB}
C {lab_pin.sym} 2720 3100 0 0 {name=l412 lab=VDD}
T {feedback to VDDD: hv inverters on VDDD with VDD-level inputs} 600 3260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3380 0 0 {name=MN_fb1b l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {senses the PHI1 line itself} 640 3330 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 3350 0 0 {name=l413 lab=fb1b}
C {lab_pin.sym} 580 3380 0 0 {name=l414 lab=PHI1}
C {lab_pin.sym} 620 3410 0 0 {name=l415 lab=VSS}
C {lab_pin.sym} 620 3380 0 0 {name=l416 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3380 0 0 {name=MP_fb1b l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3350 0 0 {name=l417 lab=VDD}
C {lab_pin.sym} 880 3380 0 0 {name=l418 lab=PHI1}
C {lab_pin.sym} 920 3410 0 0 {name=l419 lab=fb1b}
C {lab_pin.sym} 920 3380 0 0 {name=l420 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3380 0 0 {name=MN_fb1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate takes VDD, drain only VDDD} 1240 3330 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 3350 0 0 {name=l421 lab=PHI1_FB}
C {lab_pin.sym} 1180 3380 0 0 {name=l422 lab=fb1b}
C {lab_pin.sym} 1220 3410 0 0 {name=l423 lab=VSS}
C {lab_pin.sym} 1220 3380 0 0 {name=l424 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3380 0 0 {name=MP_fb1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {source and well on VDDD} 1540 3330 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 3350 0 0 {name=l425 lab=VDDD}
C {lab_pin.sym} 1480 3380 0 0 {name=l426 lab=fb1b}
C {lab_pin.sym} 1520 3410 0 0 {name=l427 lab=PHI1_FB}
C {lab_pin.sym} 1520 3380 0 0 {name=l428 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3380 0 0 {name=MN_fb2b l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3350 0 0 {name=l429 lab=fb2b}
C {lab_pin.sym} 1780 3380 0 0 {name=l430 lab=PHI2}
C {lab_pin.sym} 1820 3410 0 0 {name=l431 lab=VSS}
C {lab_pin.sym} 1820 3380 0 0 {name=l432 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3380 0 0 {name=MP_fb2b l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3350 0 0 {name=l433 lab=VDD}
C {lab_pin.sym} 2080 3380 0 0 {name=l434 lab=PHI2}
C {lab_pin.sym} 2120 3410 0 0 {name=l435 lab=fb2b}
C {lab_pin.sym} 2120 3380 0 0 {name=l436 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 3380 0 0 {name=MN_fb2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3350 0 0 {name=l437 lab=PHI2_FB}
C {lab_pin.sym} 2380 3380 0 0 {name=l438 lab=fb2b}
C {lab_pin.sym} 2420 3410 0 0 {name=l439 lab=VSS}
C {lab_pin.sym} 2420 3380 0 0 {name=l440 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 3380 0 0 {name=MP_fb2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 3350 0 0 {name=l441 lab=VDDD}
C {lab_pin.sym} 2680 3380 0 0 {name=l442 lab=fb2b}
C {lab_pin.sym} 2720 3410 0 0 {name=l443 lab=PHI2_FB}
C {lab_pin.sym} 2720 3380 0 0 {name=l444 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 3380 0 0 {name=MN_bokb l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 3350 0 0 {name=l445 lab=bokb}
C {lab_pin.sym} 2980 3380 0 0 {name=l446 lab=BIAS_OK}
C {lab_pin.sym} 3020 3410 0 0 {name=l447 lab=VSS}
C {lab_pin.sym} 3020 3380 0 0 {name=l448 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 3380 0 0 {name=MP_bokb l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {on VDDD, so BIAS_OK_L reads low when VDD is lost} 3340 3330 0 0 0.15 0.15 {}
C {lab_pin.sym} 3320 3350 0 0 {name=l449 lab=VDDD}
C {lab_pin.sym} 3280 3380 0 0 {name=l450 lab=BIAS_OK}
C {lab_pin.sym} 3320 3410 0 0 {name=l451 lab=bokb}
C {lab_pin.sym} 3320 3380 0 0 {name=l452 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 3380 0 0 {name=MN_bok l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 3350 0 0 {name=l453 lab=BIAS_OK_L}
C {lab_pin.sym} 3580 3380 0 0 {name=l454 lab=bokb}
C {lab_pin.sym} 3620 3410 0 0 {name=l455 lab=VSS}
C {lab_pin.sym} 3620 3380 0 0 {name=l456 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 3380 0 0 {name=MP_bok l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 3350 0 0 {name=l457 lab=VDDD}
C {lab_pin.sym} 3880 3380 0 0 {name=l458 lab=bokb}
C {lab_pin.sym} 3920 3410 0 0 {name=l459 lab=BIAS_OK_L}
C {lab_pin.sym} 3920 3380 0 0 {name=l460 lab=VDDD}
T {estimated wire loads} 600 3540 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 600 3660 0 0 {name=CW_PHI1 model=cparasitic C=50f spiceprefix=X}
T {route to the switches} 640 3610 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 3630 0 0 {name=l461 lab=PHI1}
C {lab_pin.sym} 600 3690 0 0 {name=l462 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 3660 0 0 {name=CW_PHI1B model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 900 3630 0 0 {name=l463 lab=PHI1B}
C {lab_pin.sym} 900 3690 0 0 {name=l464 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 3660 0 0 {name=CW_PHI2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1200 3630 0 0 {name=l465 lab=PHI2}
C {lab_pin.sym} 1200 3690 0 0 {name=l466 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 3660 0 0 {name=CW_PHI2B model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1500 3630 0 0 {name=l467 lab=PHI2B}
C {lab_pin.sym} 1500 3690 0 0 {name=l468 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 3660 0 0 {name=CW_PHI1R model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1800 3630 0 0 {name=l469 lab=PHI1R}
C {lab_pin.sym} 1800 3690 0 0 {name=l470 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 3660 0 0 {name=CW_PHI1RB model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2100 3630 0 0 {name=l471 lab=PHI1RB}
C {lab_pin.sym} 2100 3690 0 0 {name=l472 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 3660 0 0 {name=CW_PHI2R model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2400 3630 0 0 {name=l473 lab=PHI2R}
C {lab_pin.sym} 2400 3690 0 0 {name=l474 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2700 3660 0 0 {name=CW_PHI2RB model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2700 3630 0 0 {name=l475 lab=PHI2RB}
C {lab_pin.sym} 2700 3690 0 0 {name=l476 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3000 3660 0 0 {name=CW_RST model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3000 3630 0 0 {name=l477 lab=RST}
C {lab_pin.sym} 3000 3690 0 0 {name=l478 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3300 3660 0 0 {name=CW_RSTB model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3300 3630 0 0 {name=l479 lab=RSTB}
C {lab_pin.sym} 3300 3690 0 0 {name=l480 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 3660 0 0 {name=CW_EN model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3600 3630 0 0 {name=l481 lab=EN}
C {lab_pin.sym} 3600 3690 0 0 {name=l482 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3900 3660 0 0 {name=CW_ENB model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3900 3630 0 0 {name=l483 lab=ENB}
C {lab_pin.sym} 3900 3690 0 0 {name=l484 lab=VSS}
