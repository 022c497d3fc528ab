* 16 columns; each drawn column carries its own bitline and wordline wire

.subckt dubhe_array WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8]
+ WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0]
+ PCH_B D[15] D[14] D[13] D[12] D[11] D[10] D[9] D[8] D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0]
+ WEN CLK SAE ISO ISO_B Q[15] Q[14] Q[13] Q[12] Q[11] Q[10] Q[9] Q[8] Q[7] Q[6] Q[5] Q[4] Q[3] Q[2] Q[1] Q[0]
+ VDD VDDP VSSA VSS

xcol0 BL0 BLB0 WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8] WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0] PCH_B D[0] WEN CLK SAE ISO ISO_B Q[0] VDD VDDP VSSA VSS dubhe_column
xcol1 BL1 BLB1 WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8] WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0] PCH_B D[1] WEN CLK SAE ISO ISO_B Q[1] VDD VDDP VSSA VSS dubhe_column
xcol2 BL2 BLB2 WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8] WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0] PCH_B D[2] WEN CLK SAE ISO ISO_B Q[2] VDD VDDP VSSA VSS dubhe_column
xcol3 BL3 BLB3 WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8] WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0] PCH_B D[3] WEN CLK SAE ISO ISO_B Q[3] VDD VDDP VSSA VSS dubhe_column
xcol4 BL4 BLB4 WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8] WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0] PCH_B D[4] WEN CLK SAE ISO ISO_B Q[4] VDD VDDP VSSA VSS dubhe_column
xcol5 BL5 BLB5 WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8] WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0] PCH_B D[5] WEN CLK SAE ISO ISO_B Q[5] VDD VDDP VSSA VSS dubhe_column
xcol6 BL6 BLB6 WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8] WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0] PCH_B D[6] WEN CLK SAE ISO ISO_B Q[6] VDD VDDP VSSA VSS dubhe_column
xcol7 BL7 BLB7 WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8] WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0] PCH_B D[7] WEN CLK SAE ISO ISO_B Q[7] VDD VDDP VSSA VSS dubhe_column
xcol8 BL8 BLB8 WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8] WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0] PCH_B D[8] WEN CLK SAE ISO ISO_B Q[8] VDD VDDP VSSA VSS dubhe_column
xcol9 BL9 BLB9 WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8] WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0] PCH_B D[9] WEN CLK SAE ISO ISO_B Q[9] VDD VDDP VSSA VSS dubhe_column
xcol10 BL10 BLB10 WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8] WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0] PCH_B D[10] WEN CLK SAE ISO ISO_B Q[10] VDD VDDP VSSA VSS dubhe_column
xcol11 BL11 BLB11 WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8] WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0] PCH_B D[11] WEN CLK SAE ISO ISO_B Q[11] VDD VDDP VSSA VSS dubhe_column
xcol12 BL12 BLB12 WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8] WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0] PCH_B D[12] WEN CLK SAE ISO ISO_B Q[12] VDD VDDP VSSA VSS dubhe_column
xcol13 BL13 BLB13 WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8] WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0] PCH_B D[13] WEN CLK SAE ISO ISO_B Q[13] VDD VDDP VSSA VSS dubhe_column
xcol14 BL14 BLB14 WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8] WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0] PCH_B D[14] WEN CLK SAE ISO ISO_B Q[14] VDD VDDP VSSA VSS dubhe_column
xcol15 BL15 BLB15 WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8] WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0] PCH_B D[15] WEN CLK SAE ISO ISO_B Q[15] VDD VDDP VSSA VSS dubhe_column

.ends dubhe_array
