v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -140 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=PCH_B}
C {iopin.sym} -200 -100 0 0 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MBL l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PCH_B}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=BL}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {restores a full write swing on 0.1 pF within 3 ns at ss} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MBLB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=PCH_B}
C {lab_pin.sym} 20 150 0 0 {name=l7 lab=BLB}
C {lab_pin.sym} 20 120 0 0 {name=l8 lab=VDD}
T {same as BL side so both lines restore alike} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l9 lab=BL}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=PCH_B}
C {lab_pin.sym} 20 270 0 0 {name=l11 lab=BLB}
C {lab_pin.sym} 20 240 0 0 {name=l12 lab=VDD}
T {equaliser, half width: it only removes the residual split} 60 230 0 0 0.2 0.2 {}
