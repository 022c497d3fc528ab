v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pull-ups: W = 0.15 um, L = 0.5 um. The lv PMOS off current falls with length (2.5 nA/um at 0.13 um,
0.18 nA/um at 0.5 um, ff 1.32 V 70 C), so the off pull-up leaks 67 pA in sleep at ff.
Longer than 0.5 um costs read margin at ff and fs for little saving.} -240 -320 0 0 0.25 0.25 {}
T {pull-downs and access: L = 0.13 um. The lv NMOS shows a reverse short-channel effect,
so its off current per um is lowest at the minimum length (1.1 nA/um, against 7 nA/um at 1 um).
Pull-down W = 0.3 um, access W = 0.15 um: cell ratio 2.} -240 240 0 0 0.25 0.25 {}
C {iopin.sym} -440 -200 0 0 {name=p1 lab=BL}
C {iopin.sym} -440 -170 0 0 {name=p2 lab=BLB}
C {iopin.sym} -440 -140 0 0 {name=p3 lab=WL}
C {iopin.sym} -440 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -440 -80 0 0 {name=p5 lab=VSSA}
C {iopin.sym} -440 -50 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=Mpul
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l2 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mpdl
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=Mpur
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -130 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -70 0 1 {name=l10 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 -100 0 0 {name=l11 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mpdr
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=qb}
C {lab_pin.sym} 320 30 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 280 0 0 0 {name=l15 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 150 0 0 {name=Maxl
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 120 0 1 {name=l17 sig_type=std_logic lab=BL}
C {lab_pin.sym} -180 180 0 1 {name=l18 sig_type=std_logic lab=q}
C {lab_pin.sym} -220 150 0 0 {name=l19 sig_type=std_logic lab=WL}
C {lab_pin.sym} -180 150 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=Maxr
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 120 0 1 {name=l21 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 520 180 0 1 {name=l22 sig_type=std_logic lab=qb}
C {lab_pin.sym} 480 150 0 0 {name=l23 sig_type=std_logic lab=WL}
C {lab_pin.sym} 520 150 0 1 {name=l24 sig_type=std_logic lab=VSS}
