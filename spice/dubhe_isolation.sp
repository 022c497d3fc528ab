* always-on isolation on VDDC: every periphery signal into the array and every
* Q pin is ANDed with ISO_B, so a collapsed or waking VDDP can neither fire a
* wordline, pull a bitline nor drive a pin
.subckt dubhe_isolation ISO WLEN PCHR SAE WEN
+ QP[15] QP[14] QP[13] QP[12] QP[11] QP[10] QP[9] QP[8] QP[7] QP[6] QP[5] QP[4] QP[3] QP[2] QP[1] QP[0]
+ WLEN_I PCH_B SAE_I WEN_I
+ Q[15] Q[14] Q[13] Q[12] Q[11] Q[10] Q[9] Q[8] Q[7] Q[6] Q[5] Q[4] Q[3] Q[2] Q[1] Q[0]
+ VDDC VSS

xisob ISO_B ISO VDDC VSS sg13g2_inv_2

* array controls
xwlen WLEN_I WLEN ISO_B VDDC VSS sg13g2_and2_2
xwen WEN_G WEN ISO_B VDDC VSS sg13g2_and2_1
xwenbuf WEN_I WEN_G VDDC VSS sg13g2_buf_4
xsae SAE_G SAE ISO_B VDDC VSS sg13g2_and2_1
xsaebuf SAE_I SAE_G VDDC VSS sg13g2_buf_4

* PCH_B low turns precharge on, so sleep holds every bitline at VDD
xpch PCH_G PCHR ISO_B VDDC VSS sg13g2_and2_1
xpchbuf PCH_B PCH_G VDDC VSS sg13g2_buf_8

* outputs forced to 0 in sleep
xq0 Q[0] QP[0] ISO_B VDDC VSS sg13g2_and2_1
xq1 Q[1] QP[1] ISO_B VDDC VSS sg13g2_and2_1
xq2 Q[2] QP[2] ISO_B VDDC VSS sg13g2_and2_1
xq3 Q[3] QP[3] ISO_B VDDC VSS sg13g2_and2_1
xq4 Q[4] QP[4] ISO_B VDDC VSS sg13g2_and2_1
xq5 Q[5] QP[5] ISO_B VDDC VSS sg13g2_and2_1
xq6 Q[6] QP[6] ISO_B VDDC VSS sg13g2_and2_1
xq7 Q[7] QP[7] ISO_B VDDC VSS sg13g2_and2_1
xq8 Q[8] QP[8] ISO_B VDDC VSS sg13g2_and2_1
xq9 Q[9] QP[9] ISO_B VDDC VSS sg13g2_and2_1
xq10 Q[10] QP[10] ISO_B VDDC VSS sg13g2_and2_1
xq11 Q[11] QP[11] ISO_B VDDC VSS sg13g2_and2_1
xq12 Q[12] QP[12] ISO_B VDDC VSS sg13g2_and2_1
xq13 Q[13] QP[13] ISO_B VDDC VSS sg13g2_and2_1
xq14 Q[14] QP[14] ISO_B VDDC VSS sg13g2_and2_1
xq15 Q[15] QP[15] ISO_B VDDC VSS sg13g2_and2_1
.ends dubhe_isolation
