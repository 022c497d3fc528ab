* row decoder: two 2-to-4 predecoders and 16 row drivers

.subckt dubhe_decoder AL[3] AL[2] AL[1] AL[0] WLEN ISO
+ WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8] WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0]
+ VDDP VDDC VSS

xpredecode_low AL[0] AL[1] PA3 PA2 PA1 PA0 VDDP VSS dubhe_predecoder
xpredecode_high AL[2] AL[3] PB3 PB2 PB1 PB0 VDDP VSS dubhe_predecoder

xrow0 PA0 PB0 WLEN ISO WL[0] VDDP VDDC VSS dubhe_row_driver
xrow1 PA1 PB0 WLEN ISO WL[1] VDDP VDDC VSS dubhe_row_driver
xrow2 PA2 PB0 WLEN ISO WL[2] VDDP VDDC VSS dubhe_row_driver
xrow3 PA3 PB0 WLEN ISO WL[3] VDDP VDDC VSS dubhe_row_driver
xrow4 PA0 PB1 WLEN ISO WL[4] VDDP VDDC VSS dubhe_row_driver
xrow5 PA1 PB1 WLEN ISO WL[5] VDDP VDDC VSS dubhe_row_driver
xrow6 PA2 PB1 WLEN ISO WL[6] VDDP VDDC VSS dubhe_row_driver
xrow7 PA3 PB1 WLEN ISO WL[7] VDDP VDDC VSS dubhe_row_driver
xrow8 PA0 PB2 WLEN ISO WL[8] VDDP VDDC VSS dubhe_row_driver
xrow9 PA1 PB2 WLEN ISO WL[9] VDDP VDDC VSS dubhe_row_driver
xrow10 PA2 PB2 WLEN ISO WL[10] VDDP VDDC VSS dubhe_row_driver
xrow11 PA3 PB2 WLEN ISO WL[11] VDDP VDDC VSS dubhe_row_driver
xrow12 PA0 PB3 WLEN ISO WL[12] VDDP VDDC VSS dubhe_row_driver
xrow13 PA1 PB3 WLEN ISO WL[13] VDDP VDDC VSS dubhe_row_driver
xrow14 PA2 PB3 WLEN ISO WL[14] VDDP VDDC VSS dubhe_row_driver
xrow15 PA3 PB3 WLEN ISO WL[15] VDDP VDDC VSS dubhe_row_driver

.ends dubhe_decoder
