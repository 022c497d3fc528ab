* dubhe-retain: 16 x 16 retention SRAM macro
.include dubhe_wire_load.sp
.include dubhe_column.sp
.include dubhe_array.sp
.include dubhe_decoder.sp
.include dubhe_isolation.sp

.subckt dubhe_retain VDD VDDC VSS CLK RST_N PD CE WE A[3] A[2] A[1] A[0]
+ D[15] D[14] D[13] D[12] D[11] D[10] D[9] D[8] D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0]
+ Q[15] Q[14] Q[13] Q[12] Q[11] Q[10] Q[9] Q[8] Q[7] Q[6] Q[5] Q[4] Q[3] Q[2] Q[1] Q[0]
+ READY

* always on
xsequencer CLK RST_N PD HDR_B FTR ISO READY VDDC VSS dubhe_sequencer
xswitch VDD VDDP VSSA VSS HDR_B FTR dubhe_power_switch
xisolation ISO WLEN PCHR SAE WEN
+ QP15 QP14 QP13 QP12 QP11 QP10 QP9 QP8 QP7 QP6 QP5 QP4 QP3 QP2 QP1 QP0
+ WLEN_I PCH_B SAE_I WEN_I
+ Q[15] Q[14] Q[13] Q[12] Q[11] Q[10] Q[9] Q[8] Q[7] Q[6] Q[5] Q[4] Q[3] Q[2] Q[1] Q[0]
+ VDDC VSS dubhe_isolation

* periphery on VDDP
xclock CLKP CLK VDDP VSS sg13g2_buf_4
xtiming CLKP CE WE A[3] A[2] A[1] A[0] READY ISO AL3 AL2 AL1 AL0 WLEN PCHR SAE WEN VDDP VSS dubhe_timing
xdecoder AL3 AL2 AL1 AL0 WLEN_I ISO
+ WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ VDDP VDDC VSS dubhe_decoder

* array
xarray WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ PCH_B D[15] D[14] D[13] D[12] D[11] D[10] D[9] D[8] D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0]
+ WEN_I CLKP SAE_I ISO QP15 QP14 QP13 QP12 QP11 QP10 QP9 QP8 QP7 QP6 QP5 QP4 QP3 QP2 QP1 QP0
+ VDD VDDP VSSA VSS dubhe_array
.ends dubhe_retain
