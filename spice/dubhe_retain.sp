* dubhe-retain: 16 x 16 retention SRAM macro
.include dubhe_column.sp
.include dubhe_array.sp
.include dubhe_decoder.sp
.include dubhe_isolation.sp

.subckt dubhe_retain VDD VDDC VSS CLK RST_N PD CE WE A[3] A[2] A[1] A[0]
+ D[15] D[14] D[13] D[12] D[11] D[10] D[9] D[8] D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0]
+ Q[15] Q[14] Q[13] Q[12] Q[11] Q[10] Q[9] Q[8] Q[7] Q[6] Q[5] Q[4] Q[3] Q[2] Q[1] Q[0]
+ READY

* always on
xsequencer CLK RST_N PD HDR_S FTR_S ISO_S READY VDDC VSS dubhe_sequencer

* switch driver: ISO, ISO_B, HDR_B and FTR from devices chosen for their off
* current in sleep (design review C1 and C2)
xdriver HDR_S FTR_S ISO_S HDR_B FTR ISO ISO_B VDDC VSS dubhe_switch_driver
xswitch VDD VDDP VSSA VSS HDR_B FTR dubhe_power_switch
xisolation ISO ISO_B WLEN PCHR SAE WEN
+ QP15 QP14 QP13 QP12 QP11 QP10 QP9 QP8 QP7 QP6 QP5 QP4 QP3 QP2 QP1 QP0
+ WLEN_I PCH_B SAE_I WEN_I
+ Q[15] Q[14] Q[13] Q[12] Q[11] Q[10] Q[9] Q[8] Q[7] Q[6] Q[5] Q[4] Q[3] Q[2] Q[1] Q[0]
+ VDDP VSS dubhe_isolation

* periphery on VDDP
xclock CLKP CLK VDDP VSS sg13g2_buf_4
* write-data latches open only once WEN_I has fallen, so new data cannot reach a
* wordline that is still high at the end of a write. The gate takes CLK from the pin,
* not from xclock, and each D passes a delay cell, so that the latches still close
* before the next cycle's D arrives 0.3 ns after the edge
xwrite_clock WCLK CLK WEN_I VDDP VSS sg13g2_or2_2
xtiming CLKP CE WE A[3] A[2] A[1] A[0] READY ISO_B AL3 AL2 AL1 AL0 WLEN PCHR SAE WEN VDDP VSS dubhe_timing
xdecoder AL3 AL2 AL1 AL0 WLEN_I ISO
+ WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ VDDP VDDC VSS dubhe_decoder

* write data, delayed for the write-data latches' hold
xdata_delay15 DD15 D[15] VDDP VSS sg13g2_dlygate4sd1_1
xdata_delay14 DD14 D[14] VDDP VSS sg13g2_dlygate4sd1_1
xdata_delay13 DD13 D[13] VDDP VSS sg13g2_dlygate4sd1_1
xdata_delay12 DD12 D[12] VDDP VSS sg13g2_dlygate4sd1_1
xdata_delay11 DD11 D[11] VDDP VSS sg13g2_dlygate4sd1_1
xdata_delay10 DD10 D[10] VDDP VSS sg13g2_dlygate4sd1_1
xdata_delay9 DD9 D[9] VDDP VSS sg13g2_dlygate4sd1_1
xdata_delay8 DD8 D[8] VDDP VSS sg13g2_dlygate4sd1_1
xdata_delay7 DD7 D[7] VDDP VSS sg13g2_dlygate4sd1_1
xdata_delay6 DD6 D[6] VDDP VSS sg13g2_dlygate4sd1_1
xdata_delay5 DD5 D[5] VDDP VSS sg13g2_dlygate4sd1_1
xdata_delay4 DD4 D[4] VDDP VSS sg13g2_dlygate4sd1_1
xdata_delay3 DD3 D[3] VDDP VSS sg13g2_dlygate4sd1_1
xdata_delay2 DD2 D[2] VDDP VSS sg13g2_dlygate4sd1_1
xdata_delay1 DD1 D[1] VDDP VSS sg13g2_dlygate4sd1_1
xdata_delay0 DD0 D[0] VDDP VSS sg13g2_dlygate4sd1_1

* array
xarray WL15 WL14 WL13 WL12 WL11 WL10 WL9 WL8 WL7 WL6 WL5 WL4 WL3 WL2 WL1 WL0
+ PCH_B DD15 DD14 DD13 DD12 DD11 DD10 DD9 DD8 DD7 DD6 DD5 DD4 DD3 DD2 DD1 DD0
+ WEN_I WCLK SAE_I ISO ISO_B QP15 QP14 QP13 QP12 QP11 QP10 QP9 QP8 QP7 QP6 QP5 QP4 QP3 QP2 QP1 QP0
+ VDD VDDP VSSA VSS dubhe_array
.ends dubhe_retain
