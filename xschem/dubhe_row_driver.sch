v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=PA}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=PB}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=WLEN}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=ISO}
C {opin.sym} -400 -220 0 0 {name=p5 lab=WL}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VDDC}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VSS}
T {VDDC is carried for the always-on domain; the NMOS clamp below needs no supply of its own} -400 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=MNPA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 10 0 0 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 40 0 0 {name=l2 lab=PA}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=WLB}
C {lab_pin.sym} 20 40 0 0 {name=l4 lab=VDDP}
T {NAND3 pull-up} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=MNPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l5 lab=VDDP}
C {lab_pin.sym} -20 140 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=WLB}
C {lab_pin.sym} 20 140 0 0 {name=l8 lab=VDDP}
T {NAND3 pull-up} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MNPE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l9 lab=VDDP}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=WLEN}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=WLB}
C {lab_pin.sym} 20 240 0 0 {name=l12 lab=VDDP}
T {NAND3 pull-up} 60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MNNE l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 0 {name=l13 lab=WLB}
C {lab_pin.sym} -20 340 0 0 {name=l14 lab=WLEN}
C {lab_pin.sym} 20 370 0 0 {name=l15 lab=S1}
C {lab_pin.sym} 20 340 0 0 {name=l16 lab=VSS}
T {WLEN at the output end: it switches last} 60 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MNNB l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l17 lab=S1}
C {lab_pin.sym} -20 440 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 20 470 0 0 {name=l19 lab=S2}
C {lab_pin.sym} 20 440 0 0 {name=l20 lab=VSS}
T {stack of three, tripled width} 60 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MNNA l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l21 lab=S2}
C {lab_pin.sym} -20 540 0 0 {name=l22 lab=PA}
C {lab_pin.sym} 20 570 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 540 0 0 {name=l24 lab=VSS}
T {stack of three, tripled width} 60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MDP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l25 lab=VDDP}
C {lab_pin.sym} -20 640 0 0 {name=l26 lab=WLB}
C {lab_pin.sym} 20 670 0 0 {name=l27 lab=WL}
C {lab_pin.sym} 20 640 0 0 {name=l28 lab=VDDP}
T {wordline rise in about 100 ps into 32 access gates and wire} 60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 740 0 0 {name=MDN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 710 0 0 {name=l29 lab=WL}
C {lab_pin.sym} -20 740 0 0 {name=l30 lab=WLB}
C {lab_pin.sym} 20 770 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 740 0 0 {name=l32 lab=VSS}
T {wordline fall, ends the read on SAE} 60 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=MCL l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l33 lab=WL}
C {lab_pin.sym} -20 840 0 0 {name=l34 lab=ISO}
C {lab_pin.sym} 20 870 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 840 0 0 {name=l36 lab=VSS}
T {always-on clamp: holds WL at VSS while VDDP is off or waking;
thick oxide, so ISO draws no gate current through it in sleep} 60 830 0 0 0.2 0.2 {}
