* one bit column: 16 cells, precharge, write driver, sense amplifier
.subckt dubhe_column BL BLB WL[15] WL[14] WL[13] WL[12] WL[11] WL[10] WL[9] WL[8]
+ WL[7] WL[6] WL[5] WL[4] WL[3] WL[2] WL[1] WL[0]
+ PCH_B D WEN CLK SAE ISO ISO_B Q VDD VDDP VSSA VSS

xcell0 BL BLB WL[0] VDD VSSA VSS dubhe_bitcell
xcell1 BL BLB WL[1] VDD VSSA VSS dubhe_bitcell
xcell2 BL BLB WL[2] VDD VSSA VSS dubhe_bitcell
xcell3 BL BLB WL[3] VDD VSSA VSS dubhe_bitcell
xcell4 BL BLB WL[4] VDD VSSA VSS dubhe_bitcell
xcell5 BL BLB WL[5] VDD VSSA VSS dubhe_bitcell
xcell6 BL BLB WL[6] VDD VSSA VSS dubhe_bitcell
xcell7 BL BLB WL[7] VDD VSSA VSS dubhe_bitcell
xcell8 BL BLB WL[8] VDD VSSA VSS dubhe_bitcell
xcell9 BL BLB WL[9] VDD VSSA VSS dubhe_bitcell
xcell10 BL BLB WL[10] VDD VSSA VSS dubhe_bitcell
xcell11 BL BLB WL[11] VDD VSSA VSS dubhe_bitcell
xcell12 BL BLB WL[12] VDD VSSA VSS dubhe_bitcell
xcell13 BL BLB WL[13] VDD VSSA VSS dubhe_bitcell
xcell14 BL BLB WL[14] VDD VSSA VSS dubhe_bitcell
xcell15 BL BLB WL[15] VDD VSSA VSS dubhe_bitcell

xprecharge BL BLB PCH_B VDD dubhe_precharge
xwrite BL BLB D WEN CLK VDDP VSSA VSS ISO_B dubhe_write_driver
xsense BL BLB SAE ISO Q VDD VDDP VSS dubhe_sense_amp
.ends dubhe_column
