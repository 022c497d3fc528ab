v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=AL0}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=AL1}
C {opin.sym} -400 -260 0 0 {name=p3 lab=P[3:0]}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIAL0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=AL0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=A0B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDP}
T {complement, drives two NAND inputs} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MIAL0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=A0B}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=AL0}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {half the PMOS width for a centred trip point} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MIAL1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=AL1}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=A1B}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VDDP}
T {complement, drives two NAND inputs} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MIAL1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=A1B}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=AL1}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=VSS}
T {half the PMOS width for a centred trip point} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MN0PA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=VDDP}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=A1B}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=N0}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=VDDP}
T {NAND pull-up, one input} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MN0PB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l21 lab=VDDP}
C {lab_pin.sym} -20 500 0 0 {name=l22 lab=A0B}
C {lab_pin.sym} 20 530 0 0 {name=l23 lab=N0}
C {lab_pin.sym} 20 500 0 0 {name=l24 lab=VDDP}
T {NAND pull-up, other input} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN0NA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l25 lab=N0}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=A1B}
C {lab_pin.sym} 20 630 0 0 {name=l27 lab=S0}
C {lab_pin.sym} 20 600 0 0 {name=l28 lab=VSS}
T {stack of two, doubled width} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MN0NB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l29 lab=S0}
C {lab_pin.sym} -20 700 0 0 {name=l30 lab=A0B}
C {lab_pin.sym} 20 730 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 700 0 0 {name=l32 lab=VSS}
T {stack of two, doubled width} 60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MO0P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l33 lab=VDDP}
C {lab_pin.sym} -20 800 0 0 {name=l34 lab=N0}
C {lab_pin.sym} 20 830 0 0 {name=l35 lab=P[0]}
C {lab_pin.sym} 20 800 0 0 {name=l36 lab=VDDP}
T {drives four NAND3 inputs and the line wire} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MO0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l37 lab=P[0]}
C {lab_pin.sym} -20 900 0 0 {name=l38 lab=N0}
C {lab_pin.sym} 20 930 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l40 lab=VSS}
T {half the PMOS width} 60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MN1PA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l41 lab=VDDP}
C {lab_pin.sym} -20 1000 0 0 {name=l42 lab=A1B}
C {lab_pin.sym} 20 1030 0 0 {name=l43 lab=N1}
C {lab_pin.sym} 20 1000 0 0 {name=l44 lab=VDDP}
T {NAND pull-up, one input} 60 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MN1PB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l45 lab=VDDP}
C {lab_pin.sym} -20 1100 0 0 {name=l46 lab=AL0}
C {lab_pin.sym} 20 1130 0 0 {name=l47 lab=N1}
C {lab_pin.sym} 20 1100 0 0 {name=l48 lab=VDDP}
T {NAND pull-up, other input} 60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN1NA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l49 lab=N1}
C {lab_pin.sym} -20 1200 0 0 {name=l50 lab=A1B}
C {lab_pin.sym} 20 1230 0 0 {name=l51 lab=S1}
C {lab_pin.sym} 20 1200 0 0 {name=l52 lab=VSS}
T {stack of two, doubled width} 60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MN1NB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l53 lab=S1}
C {lab_pin.sym} -20 1300 0 0 {name=l54 lab=AL0}
C {lab_pin.sym} 20 1330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 20 1300 0 0 {name=l56 lab=VSS}
T {stack of two, doubled width} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MO1P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l57 lab=VDDP}
C {lab_pin.sym} -20 1400 0 0 {name=l58 lab=N1}
C {lab_pin.sym} 20 1430 0 0 {name=l59 lab=P[1]}
C {lab_pin.sym} 20 1400 0 0 {name=l60 lab=VDDP}
T {drives four NAND3 inputs and the line wire} 60 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MO1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l61 lab=P[1]}
C {lab_pin.sym} -20 1500 0 0 {name=l62 lab=N1}
C {lab_pin.sym} 20 1530 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l64 lab=VSS}
T {half the PMOS width} 60 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MN2PA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l65 lab=VDDP}
C {lab_pin.sym} -20 1600 0 0 {name=l66 lab=AL1}
C {lab_pin.sym} 20 1630 0 0 {name=l67 lab=N2}
C {lab_pin.sym} 20 1600 0 0 {name=l68 lab=VDDP}
T {NAND pull-up, one input} 60 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MN2PB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l69 lab=VDDP}
C {lab_pin.sym} -20 1700 0 0 {name=l70 lab=A0B}
C {lab_pin.sym} 20 1730 0 0 {name=l71 lab=N2}
C {lab_pin.sym} 20 1700 0 0 {name=l72 lab=VDDP}
T {NAND pull-up, other input} 60 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN2NA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l73 lab=N2}
C {lab_pin.sym} -20 1800 0 0 {name=l74 lab=AL1}
C {lab_pin.sym} 20 1830 0 0 {name=l75 lab=S2}
C {lab_pin.sym} 20 1800 0 0 {name=l76 lab=VSS}
T {stack of two, doubled width} 60 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MN2NB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l77 lab=S2}
C {lab_pin.sym} -20 1900 0 0 {name=l78 lab=A0B}
C {lab_pin.sym} 20 1930 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 20 1900 0 0 {name=l80 lab=VSS}
T {stack of two, doubled width} 60 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MO2P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l81 lab=VDDP}
C {lab_pin.sym} -20 2000 0 0 {name=l82 lab=N2}
C {lab_pin.sym} 20 2030 0 0 {name=l83 lab=P[2]}
C {lab_pin.sym} 20 2000 0 0 {name=l84 lab=VDDP}
T {drives four NAND3 inputs and the line wire} 60 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MO2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l85 lab=P[2]}
C {lab_pin.sym} -20 2100 0 0 {name=l86 lab=N2}
C {lab_pin.sym} 20 2130 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 20 2100 0 0 {name=l88 lab=VSS}
T {half the PMOS width} 60 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MN3PA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l89 lab=VDDP}
C {lab_pin.sym} -20 2200 0 0 {name=l90 lab=AL1}
C {lab_pin.sym} 20 2230 0 0 {name=l91 lab=N3}
C {lab_pin.sym} 20 2200 0 0 {name=l92 lab=VDDP}
T {NAND pull-up, one input} 60 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=MN3PB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l93 lab=VDDP}
C {lab_pin.sym} -20 2300 0 0 {name=l94 lab=AL0}
C {lab_pin.sym} 20 2330 0 0 {name=l95 lab=N3}
C {lab_pin.sym} 20 2300 0 0 {name=l96 lab=VDDP}
T {NAND pull-up, other input} 60 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MN3NA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l97 lab=N3}
C {lab_pin.sym} -20 2400 0 0 {name=l98 lab=AL1}
C {lab_pin.sym} 20 2430 0 0 {name=l99 lab=S3}
C {lab_pin.sym} 20 2400 0 0 {name=l100 lab=VSS}
T {stack of two, doubled width} 60 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MN3NB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 0 {name=l101 lab=S3}
C {lab_pin.sym} -20 2500 0 0 {name=l102 lab=AL0}
C {lab_pin.sym} 20 2530 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 20 2500 0 0 {name=l104 lab=VSS}
T {stack of two, doubled width} 60 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MO3P l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l105 lab=VDDP}
C {lab_pin.sym} -20 2600 0 0 {name=l106 lab=N3}
C {lab_pin.sym} 20 2630 0 0 {name=l107 lab=P[3]}
C {lab_pin.sym} 20 2600 0 0 {name=l108 lab=VDDP}
T {drives four NAND3 inputs and the line wire} 60 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MO3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l109 lab=P[3]}
C {lab_pin.sym} -20 2700 0 0 {name=l110 lab=N3}
C {lab_pin.sym} 20 2730 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 20 2700 0 0 {name=l112 lab=VSS}
T {half the PMOS width} 60 2690 0 0 0.2 0.2 {}
