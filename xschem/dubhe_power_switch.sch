v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {header: thick oxide, W = 120 um in 40 fingers, L = 0.4 um. Off current about 8 pA/um at ff, 1.32 V, 70 C,
so about 1 nA with VDDP held at 0, where 18 um of lv device leaked 11.7 nA. Its drive is about 7 times less
per um than lv, so it is as wide as the droop row needs with the decoupling below (design review C3).} -260 -330 0 0 0.25 0.25 {}
T {footer: thick oxide, W = 246 um in 41 fingers, L = 0.45 um, sized for a read of 16 cells
(16 x 75 uA at ff) to raise VSSA by about 20 mV. Its off current at VSSA is under 1 nA at ff, where
40 um of lv device leaked 22.6 nA, 70 percent of what left VSSA: the clamp, not the footer, now sets VSSA
(design note Footer sizing).} -260 190 0 0 0.25 0.25 {}
T {clamp: two diode-connected devices of W = 0.3 um in series hold VSSA near 0.42 V at ff, 1.32 V, 70 C.
0.3 um carries less than 0.15 um at this bias (narrow-width effect).} 200 -60 0 0 0.25 0.25 {}
C {iopin.sym} -440 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -440 -170 0 0 {name=p2 lab=VDDP}
C {iopin.sym} -440 -140 0 0 {name=p3 lab=VSSA}
C {iopin.sym} -440 -110 0 0 {name=p4 lab=VSS}
C {iopin.sym} -440 -80 0 0 {name=p5 lab=HDR_B}
C {iopin.sym} -440 -50 0 0 {name=p6 lab=FTR}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=Mheader
l=0.4u
w=120u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -170 0 1 {name=l2 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=HDR_B}
C {lab_pin.sym} 20 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=Mfooter
l=0.45u
w=246u
ng=41
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 130 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l7 sig_type=std_logic lab=FTR}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=Mclamp_top
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 10 0 1 {name=l9 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 320 70 0 1 {name=l10 sig_type=std_logic lab=clamp_mid}
C {lab_pin.sym} 280 40 0 0 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 320 40 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 140 0 0 {name=Mclamp_bottom
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 110 0 1 {name=l13 sig_type=std_logic lab=clamp_mid}
C {lab_pin.sym} 320 170 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 140 0 0 {name=l15 sig_type=std_logic lab=clamp_mid}
C {lab_pin.sym} 320 140 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {discharge: always on, gate HDR_B, so VDDP is held at 0 whenever the header is off. Without it the
decoupling keeps VDDP up for tens of ms at ss. Minimum width keeps its crowbar small while HDR_B falls.
Thin oxide: its gate current in sleep is 0.17 nA, and a thick-oxide device let VDDP decay for microseconds
through the periphery's high-gain region, where wake at ss stopped (design note Wake at ss with the thick-oxide
power switch).} 560 -330 0 0 0.25 0.25 {}
T {decoupling: 1600 um2 of lv NMOS gate on VDDP, about 24 pF, supplies the charge of a read, which
grew by the isolation gates that moved onto VDDP (design review C4); no leakage in sleep, where VDDP is at 0.} 560 190 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=Mdischarge
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l17 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 620 -170 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -200 0 0 {name=l19 sig_type=std_logic lab=HDR_B}
C {lab_pin.sym} 620 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=Mdecap
l=1u
w=1600u
ng=160
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 130 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 100 0 0 {name=l23 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 620 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
