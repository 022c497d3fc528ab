v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=BL}
C {ipin.sym} -300 -560 0 0 {name=p2 lab=BLB}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=SAE}
C {ipin.sym} -300 -500 0 0 {name=p101 lab=ISO}
C {opin.sym} -300 -480 0 0 {name=p4 lab=Q}
C {iopin.sym} -300 -460 0 0 {name=p102 lab=VDD}
C {iopin.sym} -300 -440 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -300 -400 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -270 0 0 {name=p7 sig_type=std_logic lab=outl}
C {lab_pin.sym} -20 -300 0 0 {name=p8 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 -330 0 0 {name=p9 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 20 -300 0 0 {name=p10 sig_type=std_logic lab=VDDP}
T {precharge} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M5
l=0.3u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -270 0 0 {name=p11 sig_type=std_logic lab=outl}
C {lab_pin.sym} 480 -300 0 0 {name=p12 sig_type=std_logic lab=outr}
C {lab_pin.sym} 520 -330 0 0 {name=p13 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 520 -300 0 0 {name=p14 sig_type=std_logic lab=VDDP}
T {latch pmos, 1.2 um2 for offset} 590 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M6
l=0.3u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -270 0 0 {name=p15 sig_type=std_logic lab=outr}
C {lab_pin.sym} 980 -300 0 0 {name=p16 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1020 -330 0 0 {name=p17 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1020 -300 0 0 {name=p18 sig_type=std_logic lab=VDDP}
T {as M5} 1090 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M8
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -270 0 0 {name=p19 sig_type=std_logic lab=outr}
C {lab_pin.sym} 1480 -300 0 0 {name=p20 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1520 -330 0 0 {name=p21 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1520 -300 0 0 {name=p22 sig_type=std_logic lab=VDDP}
T {as M7} 1590 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=M3
l=0.4u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -180 0 0 {name=p23 sig_type=std_logic lab=outl}
C {lab_pin.sym} 480 -150 0 0 {name=p24 sig_type=std_logic lab=outr}
C {lab_pin.sym} 520 -120 0 0 {name=p25 sig_type=std_logic lab=x1}
C {lab_pin.sym} 520 -150 0 0 {name=p26 sig_type=std_logic lab=VSS}
T {latch nmos, 3.2 um2: its mismatch
refers to the input at about 2x} 590 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -150 0 0 {name=M4
l=0.4u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -180 0 0 {name=p27 sig_type=std_logic lab=outr}
C {lab_pin.sym} 980 -150 0 0 {name=p28 sig_type=std_logic lab=outl}
C {lab_pin.sym} 1020 -120 0 0 {name=p29 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1020 -150 0 0 {name=p30 sig_type=std_logic lab=VSS}
T {as M3} 1090 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -120 0 0 {name=p31 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 -150 0 0 {name=p32 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 20 -180 0 0 {name=p33 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 20 -150 0 0 {name=p34 sig_type=std_logic lab=VDDP}
T {precharge of x1} 90 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=M10
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -120 0 0 {name=p35 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1480 -150 0 0 {name=p36 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1520 -180 0 0 {name=p37 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1520 -150 0 0 {name=p38 sig_type=std_logic lab=VDDP}
T {as M9} 1590 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M1
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 170 0 0 {name=p39 sig_type=std_logic lab=x1}
C {lab_pin.sym} 480 200 0 0 {name=p40 sig_type=std_logic lab=inl}
C {lab_pin.sym} 520 230 0 0 {name=p41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 200 0 0 {name=p42 sig_type=std_logic lab=VSS}
T {input pair, 1.04 um2 (3.8 mV sigma);
short L keeps VT high for gain at VDD} 590 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M2
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 0 {name=p43 sig_type=std_logic lab=x2}
C {lab_pin.sym} 980 200 0 0 {name=p44 sig_type=std_logic lab=inr}
C {lab_pin.sym} 1020 230 0 0 {name=p45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 200 0 0 {name=p46 sig_type=std_logic lab=VSS}
T {as M1; sleep tunnelling scales with area} 1090 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 450 0 0 {name=M0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 420 0 0 {name=p47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 730 450 0 0 {name=p48 sig_type=std_logic lab=SAE}
C {lab_pin.sym} 770 480 0 0 {name=p49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 450 0 0 {name=p50 sig_type=std_logic lab=VSS}
T {tail switch; a weaker tail keeps the pair in gain longer} 840 430 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2000 -300 0 0 {name=x1 VDD=VDDP VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 -300 0 0 {name=p51 sig_type=std_logic lab=outl}
C {lab_pin.sym} 2040 -300 0 0 {name=p52 sig_type=std_logic lab=sn}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2000 -150 0 0 {name=x2 VDD=VDDP VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 1960 -150 0 0 {name=p53 sig_type=std_logic lab=outr}
C {lab_pin.sym} 2040 -150 0 0 {name=p54 sig_type=std_logic lab=rn}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2300 -300 0 0 {name=x3 VDD=VDDP VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2240 -320 0 0 {name=p55 sig_type=std_logic lab=sn}
C {lab_pin.sym} 2240 -280 0 0 {name=p56 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2360 -300 0 0 {name=p57 sig_type=std_logic lab=qs}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2300 -150 0 0 {name=x4 VDD=VDDP VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2240 -170 0 0 {name=p58 sig_type=std_logic lab=rn}
C {lab_pin.sym} 2240 -130 0 0 {name=p59 sig_type=std_logic lab=qs}
C {lab_pin.sym} 2360 -150 0 0 {name=p60 sig_type=std_logic lab=qn}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2600 -150 0 0 {name=x5 VDD=VDDP VSS=VSS prefix=sg13g2_ }
C {lab_pin.sym} 2560 -150 0 0 {name=p61 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2640 -150 0 0 {name=p62 sig_type=std_logic lab=Q}
T {outl and outr precharge high and the one on the higher bitline's side falls.
BL above BLB pulls outl low, sets qs and gives Q = 1 (bit 1 stored on the BL side).
Buffers give both latch outputs one load whatever state the set-reset latch holds;
a nand input straight on outl or outr made a 40 mV history-dependent offset.} 1900 50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MISL l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=p103 lab=BL}
C {lab_pin.sym} 1980 200 0 0 {name=p104 lab=ISO}
C {lab_pin.sym} 2020 230 0 0 {name=p105 lab=inl}
C {lab_pin.sym} 2020 200 0 0 {name=p106 lab=VDD}
T {input isolation, off while ISO is high, so the input gates stop tunnelling in sleep. 0.3 um keeps its off current near 0.2 nA at ff; 0.6 um keeps the input time constant near 0.15 ns} 2060 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 320 0 0 {name=MISR l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 290 0 0 {name=p107 lab=BLB}
C {lab_pin.sym} 1980 320 0 0 {name=p108 lab=ISO}
C {lab_pin.sym} 2020 350 0 0 {name=p109 lab=inr}
C {lab_pin.sym} 2020 320 0 0 {name=p110 lab=VDD}
T {as MISL} 2060 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -300 0 0 {name=MCLR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 0 {name=p111 lab=qs}
C {lab_pin.sym} 2780 -300 0 0 {name=p112 lab=ISO}
C {lab_pin.sym} 2820 -270 0 0 {name=p113 lab=VSS}
C {lab_pin.sym} 2820 -300 0 0 {name=p114 lab=VSS}
T {clears the latch to Q = 0 while isolated, so Q leaves isolation at 0 and the first read after wake drives every bit.
1 um beats the nand pull-up of 1.12 um at power-down; in sleep its gate tunnels about 0.6 nA into VDDC at ff} 2860 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 450 0 0 {name=MPDL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 420 0 0 {name=p115 lab=inl}
C {lab_pin.sym} 1980 450 0 0 {name=p116 lab=ISO}
C {lab_pin.sym} 2020 480 0 0 {name=p117 lab=VSS}
C {lab_pin.sym} 2020 450 0 0 {name=p118 lab=VSS}
T {holds the isolated input at 0: a floating input stopped ngspice at every ISO edge. Minimum size, it only carries the isolation device's off current} 2060 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 570 0 0 {name=MPDR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 540 0 0 {name=p119 lab=inr}
C {lab_pin.sym} 1980 570 0 0 {name=p120 lab=ISO}
C {lab_pin.sym} 2020 600 0 0 {name=p121 lab=VSS}
C {lab_pin.sym} 2020 570 0 0 {name=p122 lab=VSS}
T {as MPDL} 2060 560 0 0 0.2 0.2 {}
