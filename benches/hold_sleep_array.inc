* 16 x 16 bitcells in sleep, checkerboard, typed out by benches/hold_sleep_array.py
* cells: BL BLB WL VDD VSSA VSS, wordlines held at VSS
xcell_r0_c0 bl0 blb0 0 vdd_array vssa 0 dubhe_bitcell
xcell_r0_c1 bl1 blb1 0 vdd_array vssa 0 dubhe_bitcell
xcell_r0_c2 bl2 blb2 0 vdd_array vssa 0 dubhe_bitcell
xcell_r0_c3 bl3 blb3 0 vdd_array vssa 0 dubhe_bitcell
xcell_r0_c4 bl4 blb4 0 vdd_array vssa 0 dubhe_bitcell
xcell_r0_c5 bl5 blb5 0 vdd_array vssa 0 dubhe_bitcell
xcell_r0_c6 bl6 blb6 0 vdd_array vssa 0 dubhe_bitcell
xcell_r0_c7 bl7 blb7 0 vdd_array vssa 0 dubhe_bitcell
xcell_r0_c8 bl8 blb8 0 vdd_array vssa 0 dubhe_bitcell
xcell_r0_c9 bl9 blb9 0 vdd_array vssa 0 dubhe_bitcell
xcell_r0_c10 bl10 blb10 0 vdd_array vssa 0 dubhe_bitcell
xcell_r0_c11 bl11 blb11 0 vdd_array vssa 0 dubhe_bitcell
xcell_r0_c12 bl12 blb12 0 vdd_array vssa 0 dubhe_bitcell
xcell_r0_c13 bl13 blb13 0 vdd_array vssa 0 dubhe_bitcell
xcell_r0_c14 bl14 blb14 0 vdd_array vssa 0 dubhe_bitcell
xcell_r0_c15 bl15 blb15 0 vdd_array vssa 0 dubhe_bitcell
xcell_r1_c0 bl0 blb0 0 vdd_array vssa 0 dubhe_bitcell
xcell_r1_c1 bl1 blb1 0 vdd_array vssa 0 dubhe_bitcell
xcell_r1_c2 bl2 blb2 0 vdd_array vssa 0 dubhe_bitcell
xcell_r1_c3 bl3 blb3 0 vdd_array vssa 0 dubhe_bitcell
xcell_r1_c4 bl4 blb4 0 vdd_array vssa 0 dubhe_bitcell
xcell_r1_c5 bl5 blb5 0 vdd_array vssa 0 dubhe_bitcell
xcell_r1_c6 bl6 blb6 0 vdd_array vssa 0 dubhe_bitcell
xcell_r1_c7 bl7 blb7 0 vdd_array vssa 0 dubhe_bitcell
xcell_r1_c8 bl8 blb8 0 vdd_array vssa 0 dubhe_bitcell
xcell_r1_c9 bl9 blb9 0 vdd_array vssa 0 dubhe_bitcell
xcell_r1_c10 bl10 blb10 0 vdd_array vssa 0 dubhe_bitcell
xcell_r1_c11 bl11 blb11 0 vdd_array vssa 0 dubhe_bitcell
xcell_r1_c12 bl12 blb12 0 vdd_array vssa 0 dubhe_bitcell
xcell_r1_c13 bl13 blb13 0 vdd_array vssa 0 dubhe_bitcell
xcell_r1_c14 bl14 blb14 0 vdd_array vssa 0 dubhe_bitcell
xcell_r1_c15 bl15 blb15 0 vdd_array vssa 0 dubhe_bitcell
xcell_r2_c0 bl0 blb0 0 vdd_array vssa 0 dubhe_bitcell
xcell_r2_c1 bl1 blb1 0 vdd_array vssa 0 dubhe_bitcell
xcell_r2_c2 bl2 blb2 0 vdd_array vssa 0 dubhe_bitcell
xcell_r2_c3 bl3 blb3 0 vdd_array vssa 0 dubhe_bitcell
xcell_r2_c4 bl4 blb4 0 vdd_array vssa 0 dubhe_bitcell
xcell_r2_c5 bl5 blb5 0 vdd_array vssa 0 dubhe_bitcell
xcell_r2_c6 bl6 blb6 0 vdd_array vssa 0 dubhe_bitcell
xcell_r2_c7 bl7 blb7 0 vdd_array vssa 0 dubhe_bitcell
xcell_r2_c8 bl8 blb8 0 vdd_array vssa 0 dubhe_bitcell
xcell_r2_c9 bl9 blb9 0 vdd_array vssa 0 dubhe_bitcell
xcell_r2_c10 bl10 blb10 0 vdd_array vssa 0 dubhe_bitcell
xcell_r2_c11 bl11 blb11 0 vdd_array vssa 0 dubhe_bitcell
xcell_r2_c12 bl12 blb12 0 vdd_array vssa 0 dubhe_bitcell
xcell_r2_c13 bl13 blb13 0 vdd_array vssa 0 dubhe_bitcell
xcell_r2_c14 bl14 blb14 0 vdd_array vssa 0 dubhe_bitcell
xcell_r2_c15 bl15 blb15 0 vdd_array vssa 0 dubhe_bitcell
xcell_r3_c0 bl0 blb0 0 vdd_array vssa 0 dubhe_bitcell
xcell_r3_c1 bl1 blb1 0 vdd_array vssa 0 dubhe_bitcell
xcell_r3_c2 bl2 blb2 0 vdd_array vssa 0 dubhe_bitcell
xcell_r3_c3 bl3 blb3 0 vdd_array vssa 0 dubhe_bitcell
xcell_r3_c4 bl4 blb4 0 vdd_array vssa 0 dubhe_bitcell
xcell_r3_c5 bl5 blb5 0 vdd_array vssa 0 dubhe_bitcell
xcell_r3_c6 bl6 blb6 0 vdd_array vssa 0 dubhe_bitcell
xcell_r3_c7 bl7 blb7 0 vdd_array vssa 0 dubhe_bitcell
xcell_r3_c8 bl8 blb8 0 vdd_array vssa 0 dubhe_bitcell
xcell_r3_c9 bl9 blb9 0 vdd_array vssa 0 dubhe_bitcell
xcell_r3_c10 bl10 blb10 0 vdd_array vssa 0 dubhe_bitcell
xcell_r3_c11 bl11 blb11 0 vdd_array vssa 0 dubhe_bitcell
xcell_r3_c12 bl12 blb12 0 vdd_array vssa 0 dubhe_bitcell
xcell_r3_c13 bl13 blb13 0 vdd_array vssa 0 dubhe_bitcell
xcell_r3_c14 bl14 blb14 0 vdd_array vssa 0 dubhe_bitcell
xcell_r3_c15 bl15 blb15 0 vdd_array vssa 0 dubhe_bitcell
xcell_r4_c0 bl0 blb0 0 vdd_array vssa 0 dubhe_bitcell
xcell_r4_c1 bl1 blb1 0 vdd_array vssa 0 dubhe_bitcell
xcell_r4_c2 bl2 blb2 0 vdd_array vssa 0 dubhe_bitcell
xcell_r4_c3 bl3 blb3 0 vdd_array vssa 0 dubhe_bitcell
xcell_r4_c4 bl4 blb4 0 vdd_array vssa 0 dubhe_bitcell
xcell_r4_c5 bl5 blb5 0 vdd_array vssa 0 dubhe_bitcell
xcell_r4_c6 bl6 blb6 0 vdd_array vssa 0 dubhe_bitcell
xcell_r4_c7 bl7 blb7 0 vdd_array vssa 0 dubhe_bitcell
xcell_r4_c8 bl8 blb8 0 vdd_array vssa 0 dubhe_bitcell
xcell_r4_c9 bl9 blb9 0 vdd_array vssa 0 dubhe_bitcell
xcell_r4_c10 bl10 blb10 0 vdd_array vssa 0 dubhe_bitcell
xcell_r4_c11 bl11 blb11 0 vdd_array vssa 0 dubhe_bitcell
xcell_r4_c12 bl12 blb12 0 vdd_array vssa 0 dubhe_bitcell
xcell_r4_c13 bl13 blb13 0 vdd_array vssa 0 dubhe_bitcell
xcell_r4_c14 bl14 blb14 0 vdd_array vssa 0 dubhe_bitcell
xcell_r4_c15 bl15 blb15 0 vdd_array vssa 0 dubhe_bitcell
xcell_r5_c0 bl0 blb0 0 vdd_array vssa 0 dubhe_bitcell
xcell_r5_c1 bl1 blb1 0 vdd_array vssa 0 dubhe_bitcell
xcell_r5_c2 bl2 blb2 0 vdd_array vssa 0 dubhe_bitcell
xcell_r5_c3 bl3 blb3 0 vdd_array vssa 0 dubhe_bitcell
xcell_r5_c4 bl4 blb4 0 vdd_array vssa 0 dubhe_bitcell
xcell_r5_c5 bl5 blb5 0 vdd_array vssa 0 dubhe_bitcell
xcell_r5_c6 bl6 blb6 0 vdd_array vssa 0 dubhe_bitcell
xcell_r5_c7 bl7 blb7 0 vdd_array vssa 0 dubhe_bitcell
xcell_r5_c8 bl8 blb8 0 vdd_array vssa 0 dubhe_bitcell
xcell_r5_c9 bl9 blb9 0 vdd_array vssa 0 dubhe_bitcell
xcell_r5_c10 bl10 blb10 0 vdd_array vssa 0 dubhe_bitcell
xcell_r5_c11 bl11 blb11 0 vdd_array vssa 0 dubhe_bitcell
xcell_r5_c12 bl12 blb12 0 vdd_array vssa 0 dubhe_bitcell
xcell_r5_c13 bl13 blb13 0 vdd_array vssa 0 dubhe_bitcell
xcell_r5_c14 bl14 blb14 0 vdd_array vssa 0 dubhe_bitcell
xcell_r5_c15 bl15 blb15 0 vdd_array vssa 0 dubhe_bitcell
xcell_r6_c0 bl0 blb0 0 vdd_array vssa 0 dubhe_bitcell
xcell_r6_c1 bl1 blb1 0 vdd_array vssa 0 dubhe_bitcell
xcell_r6_c2 bl2 blb2 0 vdd_array vssa 0 dubhe_bitcell
xcell_r6_c3 bl3 blb3 0 vdd_array vssa 0 dubhe_bitcell
xcell_r6_c4 bl4 blb4 0 vdd_array vssa 0 dubhe_bitcell
xcell_r6_c5 bl5 blb5 0 vdd_array vssa 0 dubhe_bitcell
xcell_r6_c6 bl6 blb6 0 vdd_array vssa 0 dubhe_bitcell
xcell_r6_c7 bl7 blb7 0 vdd_array vssa 0 dubhe_bitcell
xcell_r6_c8 bl8 blb8 0 vdd_array vssa 0 dubhe_bitcell
xcell_r6_c9 bl9 blb9 0 vdd_array vssa 0 dubhe_bitcell
xcell_r6_c10 bl10 blb10 0 vdd_array vssa 0 dubhe_bitcell
xcell_r6_c11 bl11 blb11 0 vdd_array vssa 0 dubhe_bitcell
xcell_r6_c12 bl12 blb12 0 vdd_array vssa 0 dubhe_bitcell
xcell_r6_c13 bl13 blb13 0 vdd_array vssa 0 dubhe_bitcell
xcell_r6_c14 bl14 blb14 0 vdd_array vssa 0 dubhe_bitcell
xcell_r6_c15 bl15 blb15 0 vdd_array vssa 0 dubhe_bitcell
xcell_r7_c0 bl0 blb0 0 vdd_array vssa 0 dubhe_bitcell
xcell_r7_c1 bl1 blb1 0 vdd_array vssa 0 dubhe_bitcell
xcell_r7_c2 bl2 blb2 0 vdd_array vssa 0 dubhe_bitcell
xcell_r7_c3 bl3 blb3 0 vdd_array vssa 0 dubhe_bitcell
xcell_r7_c4 bl4 blb4 0 vdd_array vssa 0 dubhe_bitcell
xcell_r7_c5 bl5 blb5 0 vdd_array vssa 0 dubhe_bitcell
xcell_r7_c6 bl6 blb6 0 vdd_array vssa 0 dubhe_bitcell
xcell_r7_c7 bl7 blb7 0 vdd_array vssa 0 dubhe_bitcell
xcell_r7_c8 bl8 blb8 0 vdd_array vssa 0 dubhe_bitcell
xcell_r7_c9 bl9 blb9 0 vdd_array vssa 0 dubhe_bitcell
xcell_r7_c10 bl10 blb10 0 vdd_array vssa 0 dubhe_bitcell
xcell_r7_c11 bl11 blb11 0 vdd_array vssa 0 dubhe_bitcell
xcell_r7_c12 bl12 blb12 0 vdd_array vssa 0 dubhe_bitcell
xcell_r7_c13 bl13 blb13 0 vdd_array vssa 0 dubhe_bitcell
xcell_r7_c14 bl14 blb14 0 vdd_array vssa 0 dubhe_bitcell
xcell_r7_c15 bl15 blb15 0 vdd_array vssa 0 dubhe_bitcell
xcell_r8_c0 bl0 blb0 0 vdd_array vssa 0 dubhe_bitcell
xcell_r8_c1 bl1 blb1 0 vdd_array vssa 0 dubhe_bitcell
xcell_r8_c2 bl2 blb2 0 vdd_array vssa 0 dubhe_bitcell
xcell_r8_c3 bl3 blb3 0 vdd_array vssa 0 dubhe_bitcell
xcell_r8_c4 bl4 blb4 0 vdd_array vssa 0 dubhe_bitcell
xcell_r8_c5 bl5 blb5 0 vdd_array vssa 0 dubhe_bitcell
xcell_r8_c6 bl6 blb6 0 vdd_array vssa 0 dubhe_bitcell
xcell_r8_c7 bl7 blb7 0 vdd_array vssa 0 dubhe_bitcell
xcell_r8_c8 bl8 blb8 0 vdd_array vssa 0 dubhe_bitcell
xcell_r8_c9 bl9 blb9 0 vdd_array vssa 0 dubhe_bitcell
xcell_r8_c10 bl10 blb10 0 vdd_array vssa 0 dubhe_bitcell
xcell_r8_c11 bl11 blb11 0 vdd_array vssa 0 dubhe_bitcell
xcell_r8_c12 bl12 blb12 0 vdd_array vssa 0 dubhe_bitcell
xcell_r8_c13 bl13 blb13 0 vdd_array vssa 0 dubhe_bitcell
xcell_r8_c14 bl14 blb14 0 vdd_array vssa 0 dubhe_bitcell
xcell_r8_c15 bl15 blb15 0 vdd_array vssa 0 dubhe_bitcell
xcell_r9_c0 bl0 blb0 0 vdd_array vssa 0 dubhe_bitcell
xcell_r9_c1 bl1 blb1 0 vdd_array vssa 0 dubhe_bitcell
xcell_r9_c2 bl2 blb2 0 vdd_array vssa 0 dubhe_bitcell
xcell_r9_c3 bl3 blb3 0 vdd_array vssa 0 dubhe_bitcell
xcell_r9_c4 bl4 blb4 0 vdd_array vssa 0 dubhe_bitcell
xcell_r9_c5 bl5 blb5 0 vdd_array vssa 0 dubhe_bitcell
xcell_r9_c6 bl6 blb6 0 vdd_array vssa 0 dubhe_bitcell
xcell_r9_c7 bl7 blb7 0 vdd_array vssa 0 dubhe_bitcell
xcell_r9_c8 bl8 blb8 0 vdd_array vssa 0 dubhe_bitcell
xcell_r9_c9 bl9 blb9 0 vdd_array vssa 0 dubhe_bitcell
xcell_r9_c10 bl10 blb10 0 vdd_array vssa 0 dubhe_bitcell
xcell_r9_c11 bl11 blb11 0 vdd_array vssa 0 dubhe_bitcell
xcell_r9_c12 bl12 blb12 0 vdd_array vssa 0 dubhe_bitcell
xcell_r9_c13 bl13 blb13 0 vdd_array vssa 0 dubhe_bitcell
xcell_r9_c14 bl14 blb14 0 vdd_array vssa 0 dubhe_bitcell
xcell_r9_c15 bl15 blb15 0 vdd_array vssa 0 dubhe_bitcell
xcell_r10_c0 bl0 blb0 0 vdd_array vssa 0 dubhe_bitcell
xcell_r10_c1 bl1 blb1 0 vdd_array vssa 0 dubhe_bitcell
xcell_r10_c2 bl2 blb2 0 vdd_array vssa 0 dubhe_bitcell
xcell_r10_c3 bl3 blb3 0 vdd_array vssa 0 dubhe_bitcell
xcell_r10_c4 bl4 blb4 0 vdd_array vssa 0 dubhe_bitcell
xcell_r10_c5 bl5 blb5 0 vdd_array vssa 0 dubhe_bitcell
xcell_r10_c6 bl6 blb6 0 vdd_array vssa 0 dubhe_bitcell
xcell_r10_c7 bl7 blb7 0 vdd_array vssa 0 dubhe_bitcell
xcell_r10_c8 bl8 blb8 0 vdd_array vssa 0 dubhe_bitcell
xcell_r10_c9 bl9 blb9 0 vdd_array vssa 0 dubhe_bitcell
xcell_r10_c10 bl10 blb10 0 vdd_array vssa 0 dubhe_bitcell
xcell_r10_c11 bl11 blb11 0 vdd_array vssa 0 dubhe_bitcell
xcell_r10_c12 bl12 blb12 0 vdd_array vssa 0 dubhe_bitcell
xcell_r10_c13 bl13 blb13 0 vdd_array vssa 0 dubhe_bitcell
xcell_r10_c14 bl14 blb14 0 vdd_array vssa 0 dubhe_bitcell
xcell_r10_c15 bl15 blb15 0 vdd_array vssa 0 dubhe_bitcell
xcell_r11_c0 bl0 blb0 0 vdd_array vssa 0 dubhe_bitcell
xcell_r11_c1 bl1 blb1 0 vdd_array vssa 0 dubhe_bitcell
xcell_r11_c2 bl2 blb2 0 vdd_array vssa 0 dubhe_bitcell
xcell_r11_c3 bl3 blb3 0 vdd_array vssa 0 dubhe_bitcell
xcell_r11_c4 bl4 blb4 0 vdd_array vssa 0 dubhe_bitcell
xcell_r11_c5 bl5 blb5 0 vdd_array vssa 0 dubhe_bitcell
xcell_r11_c6 bl6 blb6 0 vdd_array vssa 0 dubhe_bitcell
xcell_r11_c7 bl7 blb7 0 vdd_array vssa 0 dubhe_bitcell
xcell_r11_c8 bl8 blb8 0 vdd_array vssa 0 dubhe_bitcell
xcell_r11_c9 bl9 blb9 0 vdd_array vssa 0 dubhe_bitcell
xcell_r11_c10 bl10 blb10 0 vdd_array vssa 0 dubhe_bitcell
xcell_r11_c11 bl11 blb11 0 vdd_array vssa 0 dubhe_bitcell
xcell_r11_c12 bl12 blb12 0 vdd_array vssa 0 dubhe_bitcell
xcell_r11_c13 bl13 blb13 0 vdd_array vssa 0 dubhe_bitcell
xcell_r11_c14 bl14 blb14 0 vdd_array vssa 0 dubhe_bitcell
xcell_r11_c15 bl15 blb15 0 vdd_array vssa 0 dubhe_bitcell
xcell_r12_c0 bl0 blb0 0 vdd_array vssa 0 dubhe_bitcell
xcell_r12_c1 bl1 blb1 0 vdd_array vssa 0 dubhe_bitcell
xcell_r12_c2 bl2 blb2 0 vdd_array vssa 0 dubhe_bitcell
xcell_r12_c3 bl3 blb3 0 vdd_array vssa 0 dubhe_bitcell
xcell_r12_c4 bl4 blb4 0 vdd_array vssa 0 dubhe_bitcell
xcell_r12_c5 bl5 blb5 0 vdd_array vssa 0 dubhe_bitcell
xcell_r12_c6 bl6 blb6 0 vdd_array vssa 0 dubhe_bitcell
xcell_r12_c7 bl7 blb7 0 vdd_array vssa 0 dubhe_bitcell
xcell_r12_c8 bl8 blb8 0 vdd_array vssa 0 dubhe_bitcell
xcell_r12_c9 bl9 blb9 0 vdd_array vssa 0 dubhe_bitcell
xcell_r12_c10 bl10 blb10 0 vdd_array vssa 0 dubhe_bitcell
xcell_r12_c11 bl11 blb11 0 vdd_array vssa 0 dubhe_bitcell
xcell_r12_c12 bl12 blb12 0 vdd_array vssa 0 dubhe_bitcell
xcell_r12_c13 bl13 blb13 0 vdd_array vssa 0 dubhe_bitcell
xcell_r12_c14 bl14 blb14 0 vdd_array vssa 0 dubhe_bitcell
xcell_r12_c15 bl15 blb15 0 vdd_array vssa 0 dubhe_bitcell
xcell_r13_c0 bl0 blb0 0 vdd_array vssa 0 dubhe_bitcell
xcell_r13_c1 bl1 blb1 0 vdd_array vssa 0 dubhe_bitcell
xcell_r13_c2 bl2 blb2 0 vdd_array vssa 0 dubhe_bitcell
xcell_r13_c3 bl3 blb3 0 vdd_array vssa 0 dubhe_bitcell
xcell_r13_c4 bl4 blb4 0 vdd_array vssa 0 dubhe_bitcell
xcell_r13_c5 bl5 blb5 0 vdd_array vssa 0 dubhe_bitcell
xcell_r13_c6 bl6 blb6 0 vdd_array vssa 0 dubhe_bitcell
xcell_r13_c7 bl7 blb7 0 vdd_array vssa 0 dubhe_bitcell
xcell_r13_c8 bl8 blb8 0 vdd_array vssa 0 dubhe_bitcell
xcell_r13_c9 bl9 blb9 0 vdd_array vssa 0 dubhe_bitcell
xcell_r13_c10 bl10 blb10 0 vdd_array vssa 0 dubhe_bitcell
xcell_r13_c11 bl11 blb11 0 vdd_array vssa 0 dubhe_bitcell
xcell_r13_c12 bl12 blb12 0 vdd_array vssa 0 dubhe_bitcell
xcell_r13_c13 bl13 blb13 0 vdd_array vssa 0 dubhe_bitcell
xcell_r13_c14 bl14 blb14 0 vdd_array vssa 0 dubhe_bitcell
xcell_r13_c15 bl15 blb15 0 vdd_array vssa 0 dubhe_bitcell
xcell_r14_c0 bl0 blb0 0 vdd_array vssa 0 dubhe_bitcell
xcell_r14_c1 bl1 blb1 0 vdd_array vssa 0 dubhe_bitcell
xcell_r14_c2 bl2 blb2 0 vdd_array vssa 0 dubhe_bitcell
xcell_r14_c3 bl3 blb3 0 vdd_array vssa 0 dubhe_bitcell
xcell_r14_c4 bl4 blb4 0 vdd_array vssa 0 dubhe_bitcell
xcell_r14_c5 bl5 blb5 0 vdd_array vssa 0 dubhe_bitcell
xcell_r14_c6 bl6 blb6 0 vdd_array vssa 0 dubhe_bitcell
xcell_r14_c7 bl7 blb7 0 vdd_array vssa 0 dubhe_bitcell
xcell_r14_c8 bl8 blb8 0 vdd_array vssa 0 dubhe_bitcell
xcell_r14_c9 bl9 blb9 0 vdd_array vssa 0 dubhe_bitcell
xcell_r14_c10 bl10 blb10 0 vdd_array vssa 0 dubhe_bitcell
xcell_r14_c11 bl11 blb11 0 vdd_array vssa 0 dubhe_bitcell
xcell_r14_c12 bl12 blb12 0 vdd_array vssa 0 dubhe_bitcell
xcell_r14_c13 bl13 blb13 0 vdd_array vssa 0 dubhe_bitcell
xcell_r14_c14 bl14 blb14 0 vdd_array vssa 0 dubhe_bitcell
xcell_r14_c15 bl15 blb15 0 vdd_array vssa 0 dubhe_bitcell
xcell_r15_c0 bl0 blb0 0 vdd_array vssa 0 dubhe_bitcell
xcell_r15_c1 bl1 blb1 0 vdd_array vssa 0 dubhe_bitcell
xcell_r15_c2 bl2 blb2 0 vdd_array vssa 0 dubhe_bitcell
xcell_r15_c3 bl3 blb3 0 vdd_array vssa 0 dubhe_bitcell
xcell_r15_c4 bl4 blb4 0 vdd_array vssa 0 dubhe_bitcell
xcell_r15_c5 bl5 blb5 0 vdd_array vssa 0 dubhe_bitcell
xcell_r15_c6 bl6 blb6 0 vdd_array vssa 0 dubhe_bitcell
xcell_r15_c7 bl7 blb7 0 vdd_array vssa 0 dubhe_bitcell
xcell_r15_c8 bl8 blb8 0 vdd_array vssa 0 dubhe_bitcell
xcell_r15_c9 bl9 blb9 0 vdd_array vssa 0 dubhe_bitcell
xcell_r15_c10 bl10 blb10 0 vdd_array vssa 0 dubhe_bitcell
xcell_r15_c11 bl11 blb11 0 vdd_array vssa 0 dubhe_bitcell
xcell_r15_c12 bl12 blb12 0 vdd_array vssa 0 dubhe_bitcell
xcell_r15_c13 bl13 blb13 0 vdd_array vssa 0 dubhe_bitcell
xcell_r15_c14 bl14 blb14 0 vdd_array vssa 0 dubhe_bitcell
xcell_r15_c15 bl15 blb15 0 vdd_array vssa 0 dubhe_bitcell
* precharge held on (PCH_B at 0), sources on VDD
xpch_bl0 bl0 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_blb0 blb0 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_bl1 bl1 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_blb1 blb1 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_bl2 bl2 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_blb2 blb2 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_bl3 bl3 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_blb3 blb3 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_bl4 bl4 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_blb4 blb4 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_bl5 bl5 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_blb5 blb5 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_bl6 bl6 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_blb6 blb6 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_bl7 bl7 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_blb7 blb7 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_bl8 bl8 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_blb8 blb8 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_bl9 bl9 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_blb9 blb9 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_bl10 bl10 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_blb10 blb10 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_bl11 bl11 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_blb11 blb11 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_bl12 bl12 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_blb12 blb12 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_bl13 bl13 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_blb13 blb13 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_bl14 bl14 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_blb14 blb14 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_bl15 bl15 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpch_blb15 blb15 0 vdd_precharge vdd_precharge sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* checkerboard: q high where row + column is even
.nodeset v(xcell_r0_c0.q)={vdd} v(xcell_r0_c0.qb)=0
.nodeset v(xcell_r0_c1.q)=0 v(xcell_r0_c1.qb)={vdd}
.nodeset v(xcell_r0_c2.q)={vdd} v(xcell_r0_c2.qb)=0
.nodeset v(xcell_r0_c3.q)=0 v(xcell_r0_c3.qb)={vdd}
.nodeset v(xcell_r0_c4.q)={vdd} v(xcell_r0_c4.qb)=0
.nodeset v(xcell_r0_c5.q)=0 v(xcell_r0_c5.qb)={vdd}
.nodeset v(xcell_r0_c6.q)={vdd} v(xcell_r0_c6.qb)=0
.nodeset v(xcell_r0_c7.q)=0 v(xcell_r0_c7.qb)={vdd}
.nodeset v(xcell_r0_c8.q)={vdd} v(xcell_r0_c8.qb)=0
.nodeset v(xcell_r0_c9.q)=0 v(xcell_r0_c9.qb)={vdd}
.nodeset v(xcell_r0_c10.q)={vdd} v(xcell_r0_c10.qb)=0
.nodeset v(xcell_r0_c11.q)=0 v(xcell_r0_c11.qb)={vdd}
.nodeset v(xcell_r0_c12.q)={vdd} v(xcell_r0_c12.qb)=0
.nodeset v(xcell_r0_c13.q)=0 v(xcell_r0_c13.qb)={vdd}
.nodeset v(xcell_r0_c14.q)={vdd} v(xcell_r0_c14.qb)=0
.nodeset v(xcell_r0_c15.q)=0 v(xcell_r0_c15.qb)={vdd}
.nodeset v(xcell_r1_c0.q)=0 v(xcell_r1_c0.qb)={vdd}
.nodeset v(xcell_r1_c1.q)={vdd} v(xcell_r1_c1.qb)=0
.nodeset v(xcell_r1_c2.q)=0 v(xcell_r1_c2.qb)={vdd}
.nodeset v(xcell_r1_c3.q)={vdd} v(xcell_r1_c3.qb)=0
.nodeset v(xcell_r1_c4.q)=0 v(xcell_r1_c4.qb)={vdd}
.nodeset v(xcell_r1_c5.q)={vdd} v(xcell_r1_c5.qb)=0
.nodeset v(xcell_r1_c6.q)=0 v(xcell_r1_c6.qb)={vdd}
.nodeset v(xcell_r1_c7.q)={vdd} v(xcell_r1_c7.qb)=0
.nodeset v(xcell_r1_c8.q)=0 v(xcell_r1_c8.qb)={vdd}
.nodeset v(xcell_r1_c9.q)={vdd} v(xcell_r1_c9.qb)=0
.nodeset v(xcell_r1_c10.q)=0 v(xcell_r1_c10.qb)={vdd}
.nodeset v(xcell_r1_c11.q)={vdd} v(xcell_r1_c11.qb)=0
.nodeset v(xcell_r1_c12.q)=0 v(xcell_r1_c12.qb)={vdd}
.nodeset v(xcell_r1_c13.q)={vdd} v(xcell_r1_c13.qb)=0
.nodeset v(xcell_r1_c14.q)=0 v(xcell_r1_c14.qb)={vdd}
.nodeset v(xcell_r1_c15.q)={vdd} v(xcell_r1_c15.qb)=0
.nodeset v(xcell_r2_c0.q)={vdd} v(xcell_r2_c0.qb)=0
.nodeset v(xcell_r2_c1.q)=0 v(xcell_r2_c1.qb)={vdd}
.nodeset v(xcell_r2_c2.q)={vdd} v(xcell_r2_c2.qb)=0
.nodeset v(xcell_r2_c3.q)=0 v(xcell_r2_c3.qb)={vdd}
.nodeset v(xcell_r2_c4.q)={vdd} v(xcell_r2_c4.qb)=0
.nodeset v(xcell_r2_c5.q)=0 v(xcell_r2_c5.qb)={vdd}
.nodeset v(xcell_r2_c6.q)={vdd} v(xcell_r2_c6.qb)=0
.nodeset v(xcell_r2_c7.q)=0 v(xcell_r2_c7.qb)={vdd}
.nodeset v(xcell_r2_c8.q)={vdd} v(xcell_r2_c8.qb)=0
.nodeset v(xcell_r2_c9.q)=0 v(xcell_r2_c9.qb)={vdd}
.nodeset v(xcell_r2_c10.q)={vdd} v(xcell_r2_c10.qb)=0
.nodeset v(xcell_r2_c11.q)=0 v(xcell_r2_c11.qb)={vdd}
.nodeset v(xcell_r2_c12.q)={vdd} v(xcell_r2_c12.qb)=0
.nodeset v(xcell_r2_c13.q)=0 v(xcell_r2_c13.qb)={vdd}
.nodeset v(xcell_r2_c14.q)={vdd} v(xcell_r2_c14.qb)=0
.nodeset v(xcell_r2_c15.q)=0 v(xcell_r2_c15.qb)={vdd}
.nodeset v(xcell_r3_c0.q)=0 v(xcell_r3_c0.qb)={vdd}
.nodeset v(xcell_r3_c1.q)={vdd} v(xcell_r3_c1.qb)=0
.nodeset v(xcell_r3_c2.q)=0 v(xcell_r3_c2.qb)={vdd}
.nodeset v(xcell_r3_c3.q)={vdd} v(xcell_r3_c3.qb)=0
.nodeset v(xcell_r3_c4.q)=0 v(xcell_r3_c4.qb)={vdd}
.nodeset v(xcell_r3_c5.q)={vdd} v(xcell_r3_c5.qb)=0
.nodeset v(xcell_r3_c6.q)=0 v(xcell_r3_c6.qb)={vdd}
.nodeset v(xcell_r3_c7.q)={vdd} v(xcell_r3_c7.qb)=0
.nodeset v(xcell_r3_c8.q)=0 v(xcell_r3_c8.qb)={vdd}
.nodeset v(xcell_r3_c9.q)={vdd} v(xcell_r3_c9.qb)=0
.nodeset v(xcell_r3_c10.q)=0 v(xcell_r3_c10.qb)={vdd}
.nodeset v(xcell_r3_c11.q)={vdd} v(xcell_r3_c11.qb)=0
.nodeset v(xcell_r3_c12.q)=0 v(xcell_r3_c12.qb)={vdd}
.nodeset v(xcell_r3_c13.q)={vdd} v(xcell_r3_c13.qb)=0
.nodeset v(xcell_r3_c14.q)=0 v(xcell_r3_c14.qb)={vdd}
.nodeset v(xcell_r3_c15.q)={vdd} v(xcell_r3_c15.qb)=0
.nodeset v(xcell_r4_c0.q)={vdd} v(xcell_r4_c0.qb)=0
.nodeset v(xcell_r4_c1.q)=0 v(xcell_r4_c1.qb)={vdd}
.nodeset v(xcell_r4_c2.q)={vdd} v(xcell_r4_c2.qb)=0
.nodeset v(xcell_r4_c3.q)=0 v(xcell_r4_c3.qb)={vdd}
.nodeset v(xcell_r4_c4.q)={vdd} v(xcell_r4_c4.qb)=0
.nodeset v(xcell_r4_c5.q)=0 v(xcell_r4_c5.qb)={vdd}
.nodeset v(xcell_r4_c6.q)={vdd} v(xcell_r4_c6.qb)=0
.nodeset v(xcell_r4_c7.q)=0 v(xcell_r4_c7.qb)={vdd}
.nodeset v(xcell_r4_c8.q)={vdd} v(xcell_r4_c8.qb)=0
.nodeset v(xcell_r4_c9.q)=0 v(xcell_r4_c9.qb)={vdd}
.nodeset v(xcell_r4_c10.q)={vdd} v(xcell_r4_c10.qb)=0
.nodeset v(xcell_r4_c11.q)=0 v(xcell_r4_c11.qb)={vdd}
.nodeset v(xcell_r4_c12.q)={vdd} v(xcell_r4_c12.qb)=0
.nodeset v(xcell_r4_c13.q)=0 v(xcell_r4_c13.qb)={vdd}
.nodeset v(xcell_r4_c14.q)={vdd} v(xcell_r4_c14.qb)=0
.nodeset v(xcell_r4_c15.q)=0 v(xcell_r4_c15.qb)={vdd}
.nodeset v(xcell_r5_c0.q)=0 v(xcell_r5_c0.qb)={vdd}
.nodeset v(xcell_r5_c1.q)={vdd} v(xcell_r5_c1.qb)=0
.nodeset v(xcell_r5_c2.q)=0 v(xcell_r5_c2.qb)={vdd}
.nodeset v(xcell_r5_c3.q)={vdd} v(xcell_r5_c3.qb)=0
.nodeset v(xcell_r5_c4.q)=0 v(xcell_r5_c4.qb)={vdd}
.nodeset v(xcell_r5_c5.q)={vdd} v(xcell_r5_c5.qb)=0
.nodeset v(xcell_r5_c6.q)=0 v(xcell_r5_c6.qb)={vdd}
.nodeset v(xcell_r5_c7.q)={vdd} v(xcell_r5_c7.qb)=0
.nodeset v(xcell_r5_c8.q)=0 v(xcell_r5_c8.qb)={vdd}
.nodeset v(xcell_r5_c9.q)={vdd} v(xcell_r5_c9.qb)=0
.nodeset v(xcell_r5_c10.q)=0 v(xcell_r5_c10.qb)={vdd}
.nodeset v(xcell_r5_c11.q)={vdd} v(xcell_r5_c11.qb)=0
.nodeset v(xcell_r5_c12.q)=0 v(xcell_r5_c12.qb)={vdd}
.nodeset v(xcell_r5_c13.q)={vdd} v(xcell_r5_c13.qb)=0
.nodeset v(xcell_r5_c14.q)=0 v(xcell_r5_c14.qb)={vdd}
.nodeset v(xcell_r5_c15.q)={vdd} v(xcell_r5_c15.qb)=0
.nodeset v(xcell_r6_c0.q)={vdd} v(xcell_r6_c0.qb)=0
.nodeset v(xcell_r6_c1.q)=0 v(xcell_r6_c1.qb)={vdd}
.nodeset v(xcell_r6_c2.q)={vdd} v(xcell_r6_c2.qb)=0
.nodeset v(xcell_r6_c3.q)=0 v(xcell_r6_c3.qb)={vdd}
.nodeset v(xcell_r6_c4.q)={vdd} v(xcell_r6_c4.qb)=0
.nodeset v(xcell_r6_c5.q)=0 v(xcell_r6_c5.qb)={vdd}
.nodeset v(xcell_r6_c6.q)={vdd} v(xcell_r6_c6.qb)=0
.nodeset v(xcell_r6_c7.q)=0 v(xcell_r6_c7.qb)={vdd}
.nodeset v(xcell_r6_c8.q)={vdd} v(xcell_r6_c8.qb)=0
.nodeset v(xcell_r6_c9.q)=0 v(xcell_r6_c9.qb)={vdd}
.nodeset v(xcell_r6_c10.q)={vdd} v(xcell_r6_c10.qb)=0
.nodeset v(xcell_r6_c11.q)=0 v(xcell_r6_c11.qb)={vdd}
.nodeset v(xcell_r6_c12.q)={vdd} v(xcell_r6_c12.qb)=0
.nodeset v(xcell_r6_c13.q)=0 v(xcell_r6_c13.qb)={vdd}
.nodeset v(xcell_r6_c14.q)={vdd} v(xcell_r6_c14.qb)=0
.nodeset v(xcell_r6_c15.q)=0 v(xcell_r6_c15.qb)={vdd}
.nodeset v(xcell_r7_c0.q)=0 v(xcell_r7_c0.qb)={vdd}
.nodeset v(xcell_r7_c1.q)={vdd} v(xcell_r7_c1.qb)=0
.nodeset v(xcell_r7_c2.q)=0 v(xcell_r7_c2.qb)={vdd}
.nodeset v(xcell_r7_c3.q)={vdd} v(xcell_r7_c3.qb)=0
.nodeset v(xcell_r7_c4.q)=0 v(xcell_r7_c4.qb)={vdd}
.nodeset v(xcell_r7_c5.q)={vdd} v(xcell_r7_c5.qb)=0
.nodeset v(xcell_r7_c6.q)=0 v(xcell_r7_c6.qb)={vdd}
.nodeset v(xcell_r7_c7.q)={vdd} v(xcell_r7_c7.qb)=0
.nodeset v(xcell_r7_c8.q)=0 v(xcell_r7_c8.qb)={vdd}
.nodeset v(xcell_r7_c9.q)={vdd} v(xcell_r7_c9.qb)=0
.nodeset v(xcell_r7_c10.q)=0 v(xcell_r7_c10.qb)={vdd}
.nodeset v(xcell_r7_c11.q)={vdd} v(xcell_r7_c11.qb)=0
.nodeset v(xcell_r7_c12.q)=0 v(xcell_r7_c12.qb)={vdd}
.nodeset v(xcell_r7_c13.q)={vdd} v(xcell_r7_c13.qb)=0
.nodeset v(xcell_r7_c14.q)=0 v(xcell_r7_c14.qb)={vdd}
.nodeset v(xcell_r7_c15.q)={vdd} v(xcell_r7_c15.qb)=0
.nodeset v(xcell_r8_c0.q)={vdd} v(xcell_r8_c0.qb)=0
.nodeset v(xcell_r8_c1.q)=0 v(xcell_r8_c1.qb)={vdd}
.nodeset v(xcell_r8_c2.q)={vdd} v(xcell_r8_c2.qb)=0
.nodeset v(xcell_r8_c3.q)=0 v(xcell_r8_c3.qb)={vdd}
.nodeset v(xcell_r8_c4.q)={vdd} v(xcell_r8_c4.qb)=0
.nodeset v(xcell_r8_c5.q)=0 v(xcell_r8_c5.qb)={vdd}
.nodeset v(xcell_r8_c6.q)={vdd} v(xcell_r8_c6.qb)=0
.nodeset v(xcell_r8_c7.q)=0 v(xcell_r8_c7.qb)={vdd}
.nodeset v(xcell_r8_c8.q)={vdd} v(xcell_r8_c8.qb)=0
.nodeset v(xcell_r8_c9.q)=0 v(xcell_r8_c9.qb)={vdd}
.nodeset v(xcell_r8_c10.q)={vdd} v(xcell_r8_c10.qb)=0
.nodeset v(xcell_r8_c11.q)=0 v(xcell_r8_c11.qb)={vdd}
.nodeset v(xcell_r8_c12.q)={vdd} v(xcell_r8_c12.qb)=0
.nodeset v(xcell_r8_c13.q)=0 v(xcell_r8_c13.qb)={vdd}
.nodeset v(xcell_r8_c14.q)={vdd} v(xcell_r8_c14.qb)=0
.nodeset v(xcell_r8_c15.q)=0 v(xcell_r8_c15.qb)={vdd}
.nodeset v(xcell_r9_c0.q)=0 v(xcell_r9_c0.qb)={vdd}
.nodeset v(xcell_r9_c1.q)={vdd} v(xcell_r9_c1.qb)=0
.nodeset v(xcell_r9_c2.q)=0 v(xcell_r9_c2.qb)={vdd}
.nodeset v(xcell_r9_c3.q)={vdd} v(xcell_r9_c3.qb)=0
.nodeset v(xcell_r9_c4.q)=0 v(xcell_r9_c4.qb)={vdd}
.nodeset v(xcell_r9_c5.q)={vdd} v(xcell_r9_c5.qb)=0
.nodeset v(xcell_r9_c6.q)=0 v(xcell_r9_c6.qb)={vdd}
.nodeset v(xcell_r9_c7.q)={vdd} v(xcell_r9_c7.qb)=0
.nodeset v(xcell_r9_c8.q)=0 v(xcell_r9_c8.qb)={vdd}
.nodeset v(xcell_r9_c9.q)={vdd} v(xcell_r9_c9.qb)=0
.nodeset v(xcell_r9_c10.q)=0 v(xcell_r9_c10.qb)={vdd}
.nodeset v(xcell_r9_c11.q)={vdd} v(xcell_r9_c11.qb)=0
.nodeset v(xcell_r9_c12.q)=0 v(xcell_r9_c12.qb)={vdd}
.nodeset v(xcell_r9_c13.q)={vdd} v(xcell_r9_c13.qb)=0
.nodeset v(xcell_r9_c14.q)=0 v(xcell_r9_c14.qb)={vdd}
.nodeset v(xcell_r9_c15.q)={vdd} v(xcell_r9_c15.qb)=0
.nodeset v(xcell_r10_c0.q)={vdd} v(xcell_r10_c0.qb)=0
.nodeset v(xcell_r10_c1.q)=0 v(xcell_r10_c1.qb)={vdd}
.nodeset v(xcell_r10_c2.q)={vdd} v(xcell_r10_c2.qb)=0
.nodeset v(xcell_r10_c3.q)=0 v(xcell_r10_c3.qb)={vdd}
.nodeset v(xcell_r10_c4.q)={vdd} v(xcell_r10_c4.qb)=0
.nodeset v(xcell_r10_c5.q)=0 v(xcell_r10_c5.qb)={vdd}
.nodeset v(xcell_r10_c6.q)={vdd} v(xcell_r10_c6.qb)=0
.nodeset v(xcell_r10_c7.q)=0 v(xcell_r10_c7.qb)={vdd}
.nodeset v(xcell_r10_c8.q)={vdd} v(xcell_r10_c8.qb)=0
.nodeset v(xcell_r10_c9.q)=0 v(xcell_r10_c9.qb)={vdd}
.nodeset v(xcell_r10_c10.q)={vdd} v(xcell_r10_c10.qb)=0
.nodeset v(xcell_r10_c11.q)=0 v(xcell_r10_c11.qb)={vdd}
.nodeset v(xcell_r10_c12.q)={vdd} v(xcell_r10_c12.qb)=0
.nodeset v(xcell_r10_c13.q)=0 v(xcell_r10_c13.qb)={vdd}
.nodeset v(xcell_r10_c14.q)={vdd} v(xcell_r10_c14.qb)=0
.nodeset v(xcell_r10_c15.q)=0 v(xcell_r10_c15.qb)={vdd}
.nodeset v(xcell_r11_c0.q)=0 v(xcell_r11_c0.qb)={vdd}
.nodeset v(xcell_r11_c1.q)={vdd} v(xcell_r11_c1.qb)=0
.nodeset v(xcell_r11_c2.q)=0 v(xcell_r11_c2.qb)={vdd}
.nodeset v(xcell_r11_c3.q)={vdd} v(xcell_r11_c3.qb)=0
.nodeset v(xcell_r11_c4.q)=0 v(xcell_r11_c4.qb)={vdd}
.nodeset v(xcell_r11_c5.q)={vdd} v(xcell_r11_c5.qb)=0
.nodeset v(xcell_r11_c6.q)=0 v(xcell_r11_c6.qb)={vdd}
.nodeset v(xcell_r11_c7.q)={vdd} v(xcell_r11_c7.qb)=0
.nodeset v(xcell_r11_c8.q)=0 v(xcell_r11_c8.qb)={vdd}
.nodeset v(xcell_r11_c9.q)={vdd} v(xcell_r11_c9.qb)=0
.nodeset v(xcell_r11_c10.q)=0 v(xcell_r11_c10.qb)={vdd}
.nodeset v(xcell_r11_c11.q)={vdd} v(xcell_r11_c11.qb)=0
.nodeset v(xcell_r11_c12.q)=0 v(xcell_r11_c12.qb)={vdd}
.nodeset v(xcell_r11_c13.q)={vdd} v(xcell_r11_c13.qb)=0
.nodeset v(xcell_r11_c14.q)=0 v(xcell_r11_c14.qb)={vdd}
.nodeset v(xcell_r11_c15.q)={vdd} v(xcell_r11_c15.qb)=0
.nodeset v(xcell_r12_c0.q)={vdd} v(xcell_r12_c0.qb)=0
.nodeset v(xcell_r12_c1.q)=0 v(xcell_r12_c1.qb)={vdd}
.nodeset v(xcell_r12_c2.q)={vdd} v(xcell_r12_c2.qb)=0
.nodeset v(xcell_r12_c3.q)=0 v(xcell_r12_c3.qb)={vdd}
.nodeset v(xcell_r12_c4.q)={vdd} v(xcell_r12_c4.qb)=0
.nodeset v(xcell_r12_c5.q)=0 v(xcell_r12_c5.qb)={vdd}
.nodeset v(xcell_r12_c6.q)={vdd} v(xcell_r12_c6.qb)=0
.nodeset v(xcell_r12_c7.q)=0 v(xcell_r12_c7.qb)={vdd}
.nodeset v(xcell_r12_c8.q)={vdd} v(xcell_r12_c8.qb)=0
.nodeset v(xcell_r12_c9.q)=0 v(xcell_r12_c9.qb)={vdd}
.nodeset v(xcell_r12_c10.q)={vdd} v(xcell_r12_c10.qb)=0
.nodeset v(xcell_r12_c11.q)=0 v(xcell_r12_c11.qb)={vdd}
.nodeset v(xcell_r12_c12.q)={vdd} v(xcell_r12_c12.qb)=0
.nodeset v(xcell_r12_c13.q)=0 v(xcell_r12_c13.qb)={vdd}
.nodeset v(xcell_r12_c14.q)={vdd} v(xcell_r12_c14.qb)=0
.nodeset v(xcell_r12_c15.q)=0 v(xcell_r12_c15.qb)={vdd}
.nodeset v(xcell_r13_c0.q)=0 v(xcell_r13_c0.qb)={vdd}
.nodeset v(xcell_r13_c1.q)={vdd} v(xcell_r13_c1.qb)=0
.nodeset v(xcell_r13_c2.q)=0 v(xcell_r13_c2.qb)={vdd}
.nodeset v(xcell_r13_c3.q)={vdd} v(xcell_r13_c3.qb)=0
.nodeset v(xcell_r13_c4.q)=0 v(xcell_r13_c4.qb)={vdd}
.nodeset v(xcell_r13_c5.q)={vdd} v(xcell_r13_c5.qb)=0
.nodeset v(xcell_r13_c6.q)=0 v(xcell_r13_c6.qb)={vdd}
.nodeset v(xcell_r13_c7.q)={vdd} v(xcell_r13_c7.qb)=0
.nodeset v(xcell_r13_c8.q)=0 v(xcell_r13_c8.qb)={vdd}
.nodeset v(xcell_r13_c9.q)={vdd} v(xcell_r13_c9.qb)=0
.nodeset v(xcell_r13_c10.q)=0 v(xcell_r13_c10.qb)={vdd}
.nodeset v(xcell_r13_c11.q)={vdd} v(xcell_r13_c11.qb)=0
.nodeset v(xcell_r13_c12.q)=0 v(xcell_r13_c12.qb)={vdd}
.nodeset v(xcell_r13_c13.q)={vdd} v(xcell_r13_c13.qb)=0
.nodeset v(xcell_r13_c14.q)=0 v(xcell_r13_c14.qb)={vdd}
.nodeset v(xcell_r13_c15.q)={vdd} v(xcell_r13_c15.qb)=0
.nodeset v(xcell_r14_c0.q)={vdd} v(xcell_r14_c0.qb)=0
.nodeset v(xcell_r14_c1.q)=0 v(xcell_r14_c1.qb)={vdd}
.nodeset v(xcell_r14_c2.q)={vdd} v(xcell_r14_c2.qb)=0
.nodeset v(xcell_r14_c3.q)=0 v(xcell_r14_c3.qb)={vdd}
.nodeset v(xcell_r14_c4.q)={vdd} v(xcell_r14_c4.qb)=0
.nodeset v(xcell_r14_c5.q)=0 v(xcell_r14_c5.qb)={vdd}
.nodeset v(xcell_r14_c6.q)={vdd} v(xcell_r14_c6.qb)=0
.nodeset v(xcell_r14_c7.q)=0 v(xcell_r14_c7.qb)={vdd}
.nodeset v(xcell_r14_c8.q)={vdd} v(xcell_r14_c8.qb)=0
.nodeset v(xcell_r14_c9.q)=0 v(xcell_r14_c9.qb)={vdd}
.nodeset v(xcell_r14_c10.q)={vdd} v(xcell_r14_c10.qb)=0
.nodeset v(xcell_r14_c11.q)=0 v(xcell_r14_c11.qb)={vdd}
.nodeset v(xcell_r14_c12.q)={vdd} v(xcell_r14_c12.qb)=0
.nodeset v(xcell_r14_c13.q)=0 v(xcell_r14_c13.qb)={vdd}
.nodeset v(xcell_r14_c14.q)={vdd} v(xcell_r14_c14.qb)=0
.nodeset v(xcell_r14_c15.q)=0 v(xcell_r14_c15.qb)={vdd}
.nodeset v(xcell_r15_c0.q)=0 v(xcell_r15_c0.qb)={vdd}
.nodeset v(xcell_r15_c1.q)={vdd} v(xcell_r15_c1.qb)=0
.nodeset v(xcell_r15_c2.q)=0 v(xcell_r15_c2.qb)={vdd}
.nodeset v(xcell_r15_c3.q)={vdd} v(xcell_r15_c3.qb)=0
.nodeset v(xcell_r15_c4.q)=0 v(xcell_r15_c4.qb)={vdd}
.nodeset v(xcell_r15_c5.q)={vdd} v(xcell_r15_c5.qb)=0
.nodeset v(xcell_r15_c6.q)=0 v(xcell_r15_c6.qb)={vdd}
.nodeset v(xcell_r15_c7.q)={vdd} v(xcell_r15_c7.qb)=0
.nodeset v(xcell_r15_c8.q)=0 v(xcell_r15_c8.qb)={vdd}
.nodeset v(xcell_r15_c9.q)={vdd} v(xcell_r15_c9.qb)=0
.nodeset v(xcell_r15_c10.q)=0 v(xcell_r15_c10.qb)={vdd}
.nodeset v(xcell_r15_c11.q)={vdd} v(xcell_r15_c11.qb)=0
.nodeset v(xcell_r15_c12.q)=0 v(xcell_r15_c12.qb)={vdd}
.nodeset v(xcell_r15_c13.q)={vdd} v(xcell_r15_c13.qb)=0
.nodeset v(xcell_r15_c14.q)=0 v(xcell_r15_c14.qb)={vdd}
.nodeset v(xcell_r15_c15.q)={vdd} v(xcell_r15_c15.qb)=0
