* a few lines in the form of the extracted column, for the model bench's readers
.subckt dubhe_column BL BLB WL[0] PCH_B D WEN CLK SAE ISO Q VDD VDDP VSSA VSS
X1 xsense_x1 xsense_inl xsense_tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 xsense_tail xsense_inl xsense_x1 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 xsense_x2 xsense_inr xsense_tail VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 xsense_outl xsense_outr xsense_x1 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.4u pre_layout=0
X5 xsense_outr xsense_outl xsense_x2 VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.4u pre_layout=0
X6 xsense_outl xsense_outr VDDP VDDP sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.3u pre_layout=0
X7 VDDP xsense_outl xsense_outr VDDP sg13_lv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.3u pre_layout=0
X8 BL WL[0] xcell0_q VSS sg13_lv_nmos ad=73.5f pd=0.98u as=56.25f ps=0.71u w=0.15u l=0.13u pre_layout=0
Cw0 BL BLB 1e-15
Cw1 BL VSS 2e-15
Cw2 xcell0_q BL 0.5f
Cw3 BLB VDD 4e-15
Cw4 xsense_outl xsense_outr 3e-15
.ends dubhe_column
