v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=HDR_S}
C {ipin.sym} -600 -580 0 0 {name=p2 lab=FTR_S}
C {ipin.sym} -600 -560 0 0 {name=p3 lab=ISO_S}
C {opin.sym} -600 -540 0 0 {name=p4 lab=HDR_B}
C {opin.sym} -600 -520 0 0 {name=p5 lab=FTR}
C {opin.sym} -600 -500 0 0 {name=p6 lab=ISO}
C {opin.sym} -600 -480 0 0 {name=p7 lab=ISO_B}
C {iopin.sym} -600 -460 0 0 {name=p8 lab=VDDC}
C {iopin.sym} -600 -440 0 0 {name=p9 lab=VSS}
T {Sleep: HDR_S, ISO_S high and FTR_S low. Every device that is off in sleep with VDDC across it is thick oxide,
and so is every NMOS held on with its gate high; thin oxide only for PMOS held on with the gate low.
Sized at ss, 1.08 V, 0 C for edges near 2 ns into ISO 0.4 pF, ISO_B 0.3 pF, HDR_B 0.25 pF, FTR 0.5 pF,
each input about 6 fF. About 0.76 nA in sleep at ff, 1.32 V, 70 C.} -600 -800 0 0 0.25 0.25 {}
T {header switch: two stages} -100 -680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=Mheader_in_p
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=HDR_S}
C {lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=header_inverted}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VDDC}
T {off in sleep: thick oxide, 13 pA} 160 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -480 0 0 {name=Mheader_in_n
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -510 0 1 {name=l5 sig_type=std_logic lab=header_inverted}
C {lab_pin.sym} -20 -480 0 0 {name=l6 sig_type=std_logic lab=HDR_S}
C {lab_pin.sym} 20 -450 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -480 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {on in sleep, gate high: thick oxide} 160 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=Mheader_out_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -630 0 1 {name=l9 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 880 -600 0 0 {name=l10 sig_type=std_logic lab=header_inverted}
C {lab_pin.sym} 920 -570 0 1 {name=l11 sig_type=std_logic lab=HDR_B}
C {lab_pin.sym} 920 -600 0 1 {name=l12 sig_type=std_logic lab=VDDC}
T {on in sleep, gate low: thin oxide, 89 pA of gate current;
header off in 2.5 ns at ss} 1060 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -480 0 0 {name=Mheader_out_n
l=0.45u
w=5u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -510 0 1 {name=l13 sig_type=std_logic lab=HDR_B}
C {lab_pin.sym} 880 -480 0 0 {name=l14 sig_type=std_logic lab=header_inverted}
C {lab_pin.sym} 920 -450 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -480 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {off in sleep: thick oxide, 23 pA;
header on in 1.9 ns at ss} 1060 -500 0 0 0.2 0.2 {}
T {footer switch: two stages} -100 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mfooter_in_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l17 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} -20 -300 0 0 {name=l18 sig_type=std_logic lab=FTR_S}
C {lab_pin.sym} 20 -270 0 1 {name=l19 sig_type=std_logic lab=footer_inverted}
C {lab_pin.sym} 20 -300 0 1 {name=l20 sig_type=std_logic lab=VDDC}
T {on in sleep, gate low: thin oxide,
50 pA of gate current into FTR_S} 160 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -180 0 0 {name=Mfooter_in_n
l=0.45u
w=2.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -210 0 1 {name=l21 sig_type=std_logic lab=footer_inverted}
C {lab_pin.sym} -20 -180 0 0 {name=l22 sig_type=std_logic lab=FTR_S}
C {lab_pin.sym} 20 -150 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -180 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {off in sleep: thick oxide, 12 pA;
60 fF of output gates in under 1 ns} 160 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=Mfooter_out_p
l=0.4u
w=36u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -330 0 1 {name=l25 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 880 -300 0 0 {name=l26 sig_type=std_logic lab=footer_inverted}
C {lab_pin.sym} 920 -270 0 1 {name=l27 sig_type=std_logic lab=FTR}
C {lab_pin.sym} 920 -300 0 1 {name=l28 sig_type=std_logic lab=VDDC}
T {off in sleep: thick oxide, 0.21 nA; 7 uA/um at ss,
so 36 um to turn the footer on in 2.1 ns} 1060 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -180 0 0 {name=Mfooter_out_n
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -210 0 1 {name=l29 sig_type=std_logic lab=FTR}
C {lab_pin.sym} 880 -180 0 0 {name=l30 sig_type=std_logic lab=footer_inverted}
C {lab_pin.sym} 920 -150 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -180 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {on in sleep, gate high: thick oxide;
footer off in 2.5 ns at ss} 1060 -200 0 0 0.2 0.2 {}
T {isolation: two stages to ISO, a third from ISO to ISO_B} -100 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Miso_in_p
l=0.4u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l33 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} -20 0 0 0 {name=l34 sig_type=std_logic lab=ISO_S}
C {lab_pin.sym} 20 30 0 1 {name=l35 sig_type=std_logic lab=iso_inverted}
C {lab_pin.sym} 20 0 0 1 {name=l36 sig_type=std_logic lab=VDDC}
T {off in sleep: thick oxide, 18 pA;
3 um keeps ISO_S near 6 fF} 160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=Miso_in_n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 90 0 1 {name=l37 sig_type=std_logic lab=iso_inverted}
C {lab_pin.sym} -20 120 0 0 {name=l38 sig_type=std_logic lab=ISO_S}
C {lab_pin.sym} 20 150 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {on in sleep, gate high: thick oxide} 160 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Miso_out_p
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l41 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 880 0 0 0 {name=l42 sig_type=std_logic lab=iso_inverted}
C {lab_pin.sym} 920 30 0 1 {name=l43 sig_type=std_logic lab=ISO}
C {lab_pin.sym} 920 0 0 1 {name=l44 sig_type=std_logic lab=VDDC}
T {on in sleep, gate low: thin oxide, 0.17 nA of
gate current; 10x the drive of thick oxide per um, ISO up in 2.2 ns at ss} 1060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 120 0 0 {name=Miso_out_n
l=0.45u
w=10u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 90 0 1 {name=l45 sig_type=std_logic lab=ISO}
C {lab_pin.sym} 880 120 0 0 {name=l46 sig_type=std_logic lab=iso_inverted}
C {lab_pin.sym} 920 150 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 120 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {off in sleep: thick oxide, 47 pA;
ISO down in 1.7 ns at ss} 1060 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=Miso_b_p
l=0.4u
w=20u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 1 {name=l49 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1780 0 0 0 {name=l50 sig_type=std_logic lab=ISO}
C {lab_pin.sym} 1820 30 0 1 {name=l51 sig_type=std_logic lab=ISO_B}
C {lab_pin.sym} 1820 0 0 1 {name=l52 sig_type=std_logic lab=VDDC}
T {off in sleep: thick oxide, 0.12 nA, where two thin PMOS
in series leak 0.7 nA/um; ISO_B up in 2.2 ns at ss} 1960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 120 0 0 {name=Miso_b_n
l=0.45u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 90 0 1 {name=l53 sig_type=std_logic lab=ISO_B}
C {lab_pin.sym} 1780 120 0 0 {name=l54 sig_type=std_logic lab=ISO}
C {lab_pin.sym} 1820 150 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 120 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {on in sleep, gate high: thick oxide;
ISO_B down in 2.1 ns at ss} 1960 100 0 0 0.2 0.2 {}
