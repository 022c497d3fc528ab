* isolation by clamps: every periphery signal into the array and every Q pin is
* driven by a gate on VDDP that ISO_B forces to 0, and held at 0 by an always-on
* clamp whose gate is ISO. While VDDP is up and ISO is high the gate and the clamp
* agree; once VDDP collapses the clamp alone holds the net, and VDDC feeds nothing
* here but the clamps' gates (design review C1)
.subckt dubhe_isolation ISO ISO_B WLEN PCHR SAE WEN
+ QP[15] QP[14] QP[13] QP[12] QP[11] QP[10] QP[9] QP[8] QP[7] QP[6] QP[5] QP[4] QP[3] QP[2] QP[1] QP[0]
+ WLEN_I PCH_B SAE_I WEN_I
+ Q[15] Q[14] Q[13] Q[12] Q[11] Q[10] Q[9] Q[8] Q[7] Q[6] Q[5] Q[4] Q[3] Q[2] Q[1] Q[0]
+ VDDP VSS

* clamps: thick oxide, so ISO draws no gate current while it holds them on.
* While VDDP ramps up with ISO high, a buffer's output stage turns on before its
* input stage has settled and pulls on its net for a few nanoseconds: 1 um holds
* the buffered controls within tens of millivolts (0.3 um let SAE_I reach 80 mV
* at ss). The Q pins' gates have one stage and take the minimum

* array controls
xwlen WLEN_I WLEN ISO_B VDDP VSS sg13g2_and2_2
XMclamp_wlen WLEN_I ISO VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xwen WEN_G WEN ISO_B VDDP VSS sg13g2_and2_1
xwenbuf WEN_I WEN_G VDDP VSS sg13g2_buf_4
XMclamp_wen WEN_I ISO VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xsae SAE_G SAE ISO_B VDDP VSS sg13g2_and2_1
xsaebuf SAE_I SAE_G VDDP VSS sg13g2_buf_4
XMclamp_sae SAE_I ISO VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* PCH_B low turns precharge on, so sleep holds every bitline at VDD
xpch PCH_G PCHR ISO_B VDDP VSS sg13g2_and2_1
xpchbuf PCH_B PCH_G VDDP VSS sg13g2_buf_8
XMclamp_pch PCH_B ISO VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* outputs forced to 0 in sleep
xq0 Q[0] QP[0] ISO_B VDDP VSS sg13g2_and2_1
XMclamp_q0 Q[0] ISO VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xq1 Q[1] QP[1] ISO_B VDDP VSS sg13g2_and2_1
XMclamp_q1 Q[1] ISO VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xq2 Q[2] QP[2] ISO_B VDDP VSS sg13g2_and2_1
XMclamp_q2 Q[2] ISO VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xq3 Q[3] QP[3] ISO_B VDDP VSS sg13g2_and2_1
XMclamp_q3 Q[3] ISO VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xq4 Q[4] QP[4] ISO_B VDDP VSS sg13g2_and2_1
XMclamp_q4 Q[4] ISO VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xq5 Q[5] QP[5] ISO_B VDDP VSS sg13g2_and2_1
XMclamp_q5 Q[5] ISO VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xq6 Q[6] QP[6] ISO_B VDDP VSS sg13g2_and2_1
XMclamp_q6 Q[6] ISO VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xq7 Q[7] QP[7] ISO_B VDDP VSS sg13g2_and2_1
XMclamp_q7 Q[7] ISO VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xq8 Q[8] QP[8] ISO_B VDDP VSS sg13g2_and2_1
XMclamp_q8 Q[8] ISO VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xq9 Q[9] QP[9] ISO_B VDDP VSS sg13g2_and2_1
XMclamp_q9 Q[9] ISO VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xq10 Q[10] QP[10] ISO_B VDDP VSS sg13g2_and2_1
XMclamp_q10 Q[10] ISO VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xq11 Q[11] QP[11] ISO_B VDDP VSS sg13g2_and2_1
XMclamp_q11 Q[11] ISO VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xq12 Q[12] QP[12] ISO_B VDDP VSS sg13g2_and2_1
XMclamp_q12 Q[12] ISO VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xq13 Q[13] QP[13] ISO_B VDDP VSS sg13g2_and2_1
XMclamp_q13 Q[13] ISO VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xq14 Q[14] QP[14] ISO_B VDDP VSS sg13g2_and2_1
XMclamp_q14 Q[14] ISO VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
xq15 Q[15] QP[15] ISO_B VDDP VSS sg13g2_and2_1
XMclamp_q15 Q[15] ISO VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends dubhe_isolation
