v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} 0 -500 0 0 0.4 0.4 {}
T {The core runs in weak inversion, so its current is PTAT over the resistor and the gm of every weak-inversion pair it feeds stays nearly constant. VBP is the core PMOS gate itself.} 0 -460 0 0 0.2 0.2 {}
T {SENSE is both the start-up drive and the bias-good comparator. In power-down SENSE is held high, MKICKEN opens the kick path and ENB opens the pull-up, so that no start-up current flows into the clamped nodes.} 0 -400 0 0 0.2 0.2 {}
C {iopin.sym} 40 -330 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -300 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -270 0 0 {name=p3 lab=EN}
C {ipin.sym} 40 -240 0 0 {name=p4 lab=ENB}
C {opin.sym} 40 -210 0 0 {name=p5 lab=VBP}
C {opin.sym} 40 -180 0 0 {name=p6 lab=VCP}
C {opin.sym} 40 -150 0 0 {name=p7 lab=VCN}
C {opin.sym} 40 -120 0 0 {name=p8 lab=VBN}
C {opin.sym} 40 -90 0 0 {name=p9 lab=VAZ}
C {opin.sym} 40 -60 0 0 {name=p10 lab=BIAS_OK}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 60 0 0 {name=MREFPD l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {two bias units, its gate is VBP} 140 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 60 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 120 90 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 120 60 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 60 0 0 {name=MREFPM l=4u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror of MREFPD} 460 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 400 60 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 440 90 0 0 {name=l7 lab=REFN}
C {lab_pin.sym} 440 60 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 60 0 0 {name=MREFND l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak inversion, so the current is set by the resistor; long, so its offset moves the current little} 780 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 30 0 0 {name=l9 lab=REFN}
C {lab_pin.sym} 720 60 0 0 {name=l10 lab=REFN}
C {lab_pin.sym} 760 90 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 760 60 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 60 0 0 {name=MREFNK l=4u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
T {four times MREFND} 1100 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 30 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 1040 60 0 0 {name=l14 lab=REFN}
C {lab_pin.sym} 1080 90 0 0 {name=l15 lab=REFS}
C {lab_pin.sym} 1080 60 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 1380 60 0 0 {name=RREF w=1u l=132u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {34 kOhm, 1.9 uA in the core, centred in its corner spread} 1420 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1380 30 0 0 {name=l17 lab=REFS}
C {lab_pin.sym} 1380 90 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 60 0 0 {name=MVBNFEED l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one bias unit} 1740 0 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1680 60 0 0 {name=l20 lab=VBP}
C {lab_pin.sym} 1720 90 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 1720 60 0 0 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 280 0 0 {name=MVBNDIODE l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {the VBN unit itself} 140 220 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 250 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} 80 280 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} 120 310 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 120 280 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 280 0 0 {name=MSTACKFEED l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {one bias unit} 460 220 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 250 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 400 280 0 0 {name=l28 lab=VBP}
C {lab_pin.sym} 440 310 0 0 {name=l29 lab=VREF}
C {lab_pin.sym} 440 280 0 0 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 280 0 0 {name=MSTACKTOP l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half the width over length of MFOLLOW, so VAZ sits about 0.1 V above VCN} 780 220 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 250 0 0 {name=l31 lab=VREF}
C {lab_pin.sym} 720 280 0 0 {name=l32 lab=VREF}
C {lab_pin.sym} 760 310 0 0 {name=l33 lab=VCN}
C {lab_pin.sym} 760 280 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 280 0 0 {name=MVCNTOP l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {replica of the fold cascodes, 1 uA a square} 1100 220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 250 0 0 {name=l35 lab=VCN}
C {lab_pin.sym} 1040 280 0 0 {name=l36 lab=VCN}
C {lab_pin.sym} 1080 310 0 0 {name=l37 lab=VCNLOW}
C {lab_pin.sym} 1080 280 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 280 0 0 {name=MVCNBOT l=7u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {triode, holds VCNLOW and the fold nodes about 60 mV above the sink saturation} 1420 220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 250 0 0 {name=l39 lab=VCNLOW}
C {lab_pin.sym} 1360 280 0 0 {name=l40 lab=VCN}
C {lab_pin.sym} 1400 310 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1400 280 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 280 0 0 {name=MVCPSINK l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one VBN unit} 1740 220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 250 0 0 {name=l43 lab=VCP}
C {lab_pin.sym} 1680 280 0 0 {name=l44 lab=VBN}
C {lab_pin.sym} 1720 310 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1720 280 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 500 0 0 {name=MVCPDIODE l=6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {about 1.5 V below VDD} 140 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 470 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 80 500 0 0 {name=l48 lab=VCP}
C {lab_pin.sym} 120 530 0 0 {name=l49 lab=VCP}
C {lab_pin.sym} 120 500 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 500 0 0 {name=MFOLLOW l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {source follower, sources the hold capacitor charge} 460 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 470 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 400 500 0 0 {name=l52 lab=VREF}
C {lab_pin.sym} 440 530 0 0 {name=l53 lab=VAZ}
C {lab_pin.sym} 440 500 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 500 0 0 {name=MFOLLOWSINK l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one VBN unit} 780 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 470 0 0 {name=l55 lab=VAZ}
C {lab_pin.sym} 720 500 0 0 {name=l56 lab=VBN}
C {lab_pin.sym} 760 530 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 760 500 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1060 500 0 0 {name=CVAZ model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
T {3 pF bypass} 1100 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 470 0 0 {name=l59 lab=VAZ}
C {lab_pin.sym} 1060 530 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 500 0 0 {name=MSTARTLIM l=60u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long, about 0.5 uA at every corner} 1420 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 470 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1360 500 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1400 530 0 0 {name=l63 lab=STARTSUP}
C {lab_pin.sym} 1400 500 0 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 500 0 0 {name=MSTARTEN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {opens the start-up supply in power-down, on the SENSE side to keep SENSE light} 1740 440 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 470 0 0 {name=l65 lab=STARTSUP}
C {lab_pin.sym} 1680 500 0 0 {name=l66 lab=ENB}
C {lab_pin.sym} 1720 530 0 0 {name=l67 lab=SENSE}
C {lab_pin.sym} 1720 500 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 720 0 0 {name=MSENSE l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one VBN unit against 0.5 uA, trips at half current} 140 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 690 0 0 {name=l69 lab=SENSE}
C {lab_pin.sym} 80 720 0 0 {name=l70 lab=VBN}
C {lab_pin.sym} 120 750 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 120 720 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 720 0 0 {name=MKICK l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {weak, pulls VBP down and REFN up while SENSE is high without a large overshoot} 460 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 690 0 0 {name=l73 lab=VBP}
C {lab_pin.sym} 400 720 0 0 {name=l74 lab=SENSE}
C {lab_pin.sym} 440 750 0 0 {name=l75 lab=KICK}
C {lab_pin.sym} 440 720 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 720 0 0 {name=MKICKEN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {opens the kick in power-down, where SENSE is high} 780 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 690 0 0 {name=l77 lab=KICK}
C {lab_pin.sym} 720 720 0 0 {name=l78 lab=EN}
C {lab_pin.sym} 760 750 0 0 {name=l79 lab=REFN}
C {lab_pin.sym} 760 720 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1060 720 0 0 {name=CSENSE model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {96 fF, lifts SENSE with a supply ramp so BIAS_OK starts low} 1100 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 690 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1060 750 0 0 {name=l82 lab=SENSE}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 720 0 0 {name=MINV1N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small logic} 1420 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 690 0 0 {name=l83 lab=SENSEB}
C {lab_pin.sym} 1360 720 0 0 {name=l84 lab=SENSE}
C {lab_pin.sym} 1400 750 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 1400 720 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 720 0 0 {name=MINV1P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {small logic} 1740 660 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 690 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1680 720 0 0 {name=l88 lab=SENSE}
C {lab_pin.sym} 1720 750 0 0 {name=l89 lab=SENSEB}
C {lab_pin.sym} 1720 720 0 0 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 940 0 0 {name=MINV2N l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small logic} 140 880 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 910 0 0 {name=l91 lab=SENSEBUF}
C {lab_pin.sym} 80 940 0 0 {name=l92 lab=SENSEB}
C {lab_pin.sym} 120 970 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 120 940 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 940 0 0 {name=MINV2P l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {small logic} 460 880 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 910 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 400 940 0 0 {name=l96 lab=SENSEB}
C {lab_pin.sym} 440 970 0 0 {name=l97 lab=SENSEBUF}
C {lab_pin.sym} 440 940 0 0 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 940 0 0 {name=MNORAN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small logic} 780 880 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 910 0 0 {name=l99 lab=BIAS_OK}
C {lab_pin.sym} 720 940 0 0 {name=l100 lab=SENSEBUF}
C {lab_pin.sym} 760 970 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 760 940 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 940 0 0 {name=MNORBN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {small logic} 1100 880 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 910 0 0 {name=l103 lab=BIAS_OK}
C {lab_pin.sym} 1040 940 0 0 {name=l104 lab=ENB}
C {lab_pin.sym} 1080 970 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 1080 940 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 940 0 0 {name=MNORAP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {series pair, twice the width} 1420 880 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 910 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 1360 940 0 0 {name=l108 lab=SENSEBUF}
C {lab_pin.sym} 1400 970 0 0 {name=l109 lab=NORMID}
C {lab_pin.sym} 1400 940 0 0 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 940 0 0 {name=MNORBP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {series pair, twice the width} 1740 880 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 910 0 0 {name=l111 lab=NORMID}
C {lab_pin.sym} 1680 940 0 0 {name=l112 lab=ENB}
C {lab_pin.sym} 1720 970 0 0 {name=l113 lab=BIAS_OK}
C {lab_pin.sym} 1720 940 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1160 0 0 {name=MOFFVBP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down clamp} 140 1100 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1130 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 80 1160 0 0 {name=l116 lab=EN}
C {lab_pin.sym} 120 1190 0 0 {name=l117 lab=VBP}
C {lab_pin.sym} 120 1160 0 0 {name=l118 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1160 0 0 {name=MOFFVCP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down clamp} 460 1100 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1130 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 400 1160 0 0 {name=l120 lab=EN}
C {lab_pin.sym} 440 1190 0 0 {name=l121 lab=VCP}
C {lab_pin.sym} 440 1160 0 0 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 1160 0 0 {name=MOFFSENSE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {power-down clamp} 780 1100 0 0 0.15 0.15 {}
C {lab_pin.sym} 760 1130 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 720 1160 0 0 {name=l124 lab=EN}
C {lab_pin.sym} 760 1190 0 0 {name=l125 lab=SENSE}
C {lab_pin.sym} 760 1160 0 0 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 1160 0 0 {name=MOFFREF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} 1100 1100 0 0 0.15 0.15 {}
C {lab_pin.sym} 1080 1130 0 0 {name=l127 lab=REFN}
C {lab_pin.sym} 1040 1160 0 0 {name=l128 lab=ENB}
C {lab_pin.sym} 1080 1190 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 1080 1160 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1160 0 0 {name=MOFFVBN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} 1420 1100 0 0 0.15 0.15 {}
C {lab_pin.sym} 1400 1130 0 0 {name=l131 lab=VBN}
C {lab_pin.sym} 1360 1160 0 0 {name=l132 lab=ENB}
C {lab_pin.sym} 1400 1190 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} 1400 1160 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1160 0 0 {name=MOFFVCN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} 1740 1100 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 1130 0 0 {name=l135 lab=VCN}
C {lab_pin.sym} 1680 1160 0 0 {name=l136 lab=ENB}
C {lab_pin.sym} 1720 1190 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 1720 1160 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1380 0 0 {name=MOFFVREF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} 140 1320 0 0 0.15 0.15 {}
C {lab_pin.sym} 120 1350 0 0 {name=l139 lab=VREF}
C {lab_pin.sym} 80 1380 0 0 {name=l140 lab=ENB}
C {lab_pin.sym} 120 1410 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 120 1380 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1380 0 0 {name=MOFFVAZ l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {power-down clamp} 460 1320 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1350 0 0 {name=l143 lab=VAZ}
C {lab_pin.sym} 400 1380 0 0 {name=l144 lab=ENB}
C {lab_pin.sym} 440 1410 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 440 1380 0 0 {name=l146 lab=VSS}
