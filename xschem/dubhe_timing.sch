v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=CE}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=WE}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=A[3:0]}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=ACCEPT}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=ISO_B}
C {opin.sym} -400 -180 0 0 {name=p7 lab=AL[3:0]}
C {opin.sym} -400 -160 0 0 {name=p8 lab=WLEN}
C {opin.sym} -400 -140 0 0 {name=p9 lab=PCHR}
C {opin.sym} -400 -120 0 0 {name=p10 lab=SAE}
C {opin.sym} -400 -100 0 0 {name=p11 lab=WEN}
C {iopin.sym} -400 -80 0 0 {name=p12 lab=VDDP}
C {iopin.sym} -400 -60 0 0 {name=p13 lab=VSS}
T {ISO_B low clears the latches, so a waking periphery fires nothing; taken from the switch
driver, not inverted here from ISO, whose high level would draw gate current in sleep} 560 -10 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 600 120 0 0 {name=xce VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 120 0 0 {name=l3 lab=CE}
C {lab_pin.sym} 510 100 0 0 {name=l4 lab=CLK}
C {lab_pin.sym} 510 140 0 0 {name=l5 lab=ISO_B}
C {lab_pin.sym} 690 100 0 0 {name=l6 lab=CEL}
T {input latches transparent while CLK is low, closed at the rising edge} 720 110 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 600 240 0 0 {name=xwe VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 240 0 0 {name=l7 lab=WE}
C {lab_pin.sym} 510 220 0 0 {name=l8 lab=CLK}
C {lab_pin.sym} 510 260 0 0 {name=l9 lab=ISO_B}
C {lab_pin.sym} 690 220 0 0 {name=l10 lab=WEL}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 600 360 0 0 {name=xaccept VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 360 0 0 {name=l11 lab=ACCEPT}
C {lab_pin.sym} 510 340 0 0 {name=l12 lab=CLK}
C {lab_pin.sym} 510 380 0 0 {name=l13 lab=ISO_B}
C {lab_pin.sym} 690 340 0 0 {name=l14 lab=ACCL}
T {an access is taken only while READY was high before the edge} 720 350 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 600 480 0 0 {name=xa0 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 480 0 0 {name=l15 lab=A[0]}
C {lab_pin.sym} 510 460 0 0 {name=l16 lab=CLK}
C {lab_pin.sym} 510 500 0 0 {name=l17 lab=ISO_B}
C {lab_pin.sym} 690 460 0 0 {name=l18 lab=AL[0]}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 600 600 0 0 {name=xa1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 600 0 0 {name=l19 lab=A[1]}
C {lab_pin.sym} 510 580 0 0 {name=l20 lab=CLK}
C {lab_pin.sym} 510 620 0 0 {name=l21 lab=ISO_B}
C {lab_pin.sym} 690 580 0 0 {name=l22 lab=AL[1]}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 600 720 0 0 {name=xa2 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 720 0 0 {name=l23 lab=A[2]}
C {lab_pin.sym} 510 700 0 0 {name=l24 lab=CLK}
C {lab_pin.sym} 510 740 0 0 {name=l25 lab=ISO_B}
C {lab_pin.sym} 690 700 0 0 {name=l26 lab=AL[2]}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} 600 840 0 0 {name=xa3 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 840 0 0 {name=l27 lab=A[3]}
C {lab_pin.sym} 510 820 0 0 {name=l28 lab=CLK}
C {lab_pin.sym} 510 860 0 0 {name=l29 lab=ISO_B}
C {lab_pin.sym} 690 820 0 0 {name=l30 lab=AL[3]}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 600 960 0 0 {name=xgo VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 540 920 0 0 {name=l31 lab=CLK}
C {lab_pin.sym} 540 960 0 0 {name=l32 lab=CEL}
C {lab_pin.sym} 540 1000 0 0 {name=l33 lab=ACCL}
C {lab_pin.sym} 660 960 0 0 {name=l34 lab=GO}
T {access pulse: the high phase of an accepted cycle} 720 950 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 600 1080 0 0 {name=xpchr VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 1080 0 0 {name=l35 lab=GO}
C {lab_pin.sym} 640 1080 0 0 {name=l36 lab=PCHR}
T {precharge is released first} 720 1070 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 600 1200 0 0 {name=xgod VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 1200 0 0 {name=l37 lab=GO}
C {lab_pin.sym} 640 1200 0 0 {name=l38 lab=GOD}
T {holds the wordline until precharge is off} 720 1190 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 1320 0 0 {name=xdly0 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 1320 0 0 {name=l39 lab=GOD}
C {lab_pin.sym} 640 1320 0 0 {name=l40 lab=D0}
T {SAE delay chain: bitline split of at least 60 mV at ss} 720 1310 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 600 1440 0 0 {name=xdly1 VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 1440 0 0 {name=l41 lab=D0}
C {lab_pin.sym} 640 1440 0 0 {name=l42 lab=SAED}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 1560 0 0 {name=xrd VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 1560 0 0 {name=l43 lab=WEL}
C {lab_pin.sym} 640 1560 0 0 {name=l44 lab=RD}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 600 1680 0 0 {name=xsae VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 540 1640 0 0 {name=l45 lab=GOD}
C {lab_pin.sym} 540 1680 0 0 {name=l46 lab=SAED}
C {lab_pin.sym} 540 1720 0 0 {name=l47 lab=RD}
C {lab_pin.sym} 660 1680 0 0 {name=l48 lab=SAE}
T {reads only; falls with the access pulse} 720 1670 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 1800 0 0 {name=xwlrst VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 540 1780 0 0 {name=l49 lab=SAED}
C {lab_pin.sym} 540 1820 0 0 {name=l50 lab=RD}
C {lab_pin.sym} 660 1800 0 0 {name=l51 lab=WLKEEP}
T {self-timed reset: a read drops the wordline once SAE fires} 720 1790 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 600 1920 0 0 {name=xwlen VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 540 1900 0 0 {name=l52 lab=GOD}
C {lab_pin.sym} 540 1940 0 0 {name=l53 lab=WLKEEP}
C {lab_pin.sym} 660 1920 0 0 {name=l54 lab=WLEN}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 600 2040 0 0 {name=xwen VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 540 2020 0 0 {name=l55 lab=GOD}
C {lab_pin.sym} 540 2060 0 0 {name=l56 lab=WEL}
C {lab_pin.sym} 660 2040 0 0 {name=l57 lab=WEN}
T {write drivers on for the wordline pulse} 720 2030 0 0 0.2 0.2 {}
