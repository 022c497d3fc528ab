// a gate-level netlist cut off mid-instance
module dubhe_sequencer (CLK, RST_N, PD, HDR_B, FTR, ISO, READY);
 input CLK;
 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.CLK(CLK), .D(
