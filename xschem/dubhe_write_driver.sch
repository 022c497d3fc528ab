v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=D}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=WEN}
C {ipin.sym} -400 -120 0 0 {name=p5 lab=CLK}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -400 -80 0 0 {name=p7 lab=VSSA}
C {iopin.sym} -400 -60 0 0 {name=p8 lab=VSS}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=ISO_B}
C {sg13g2_stdcells/sg13g2_dllrq_1.sym} -200 40 0 0 {name=xlatch VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -290 40 0 0 {name=l1 lab=D}
C {lab_pin.sym} -290 20 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} -290 60 0 0 {name=l3 lab=ISO_B}
C {lab_pin.sym} -110 20 0 0 {name=l4 lab=DL}
T {data latch, transparent while CLK is low, closed at the rising edge; reset while ISO_B is low,
so it wakes with VDDP at 0 rather than from its balance point} -300 80 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 160 0 0 {name=xinv VDD=VDDP VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -240 160 0 0 {name=l5 lab=DL}
C {lab_pin.sym} -160 160 0 0 {name=l6 lab=DLB}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MENBL l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l7 lab=BL}
C {lab_pin.sym} 80 0 0 0 {name=l8 lab=WEN}
C {lab_pin.sym} 120 30 0 0 {name=l9 lab=NBL}
C {lab_pin.sym} 120 0 0 0 {name=l10 lab=VSS}
T {1 um stack pulls a 0.1 pF bitline below the trip point in about 1 ns at ss} 160 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MDBL l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l11 lab=NBL}
C {lab_pin.sym} 80 100 0 0 {name=l12 lab=DLB}
C {lab_pin.sym} 120 130 0 0 {name=l13 lab=VSSA}
C {lab_pin.sym} 120 100 0 0 {name=l14 lab=VSS}
T {data device on VSSA, so in sleep its gate sits below its source} 160 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MENBLB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 190 0 0 {name=l15 lab=BLB}
C {lab_pin.sym} 80 220 0 0 {name=l16 lab=WEN}
C {lab_pin.sym} 120 250 0 0 {name=l17 lab=NBLB}
C {lab_pin.sym} 120 220 0 0 {name=l18 lab=VSS}
T {mirror of the BL stack} 160 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 320 0 0 {name=MDBLB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 0 {name=l19 lab=NBLB}
C {lab_pin.sym} 80 320 0 0 {name=l20 lab=DL}
C {lab_pin.sym} 120 350 0 0 {name=l21 lab=VSSA}
C {lab_pin.sym} 120 320 0 0 {name=l22 lab=VSS}
T {mirror of the BL stack} 160 310 0 0 0.2 0.2 {}
