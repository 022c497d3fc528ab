// a hand-written gate-level netlist in the flow's form: fill and antenna cells, a net named _0_
module dubhe_sequencer (CLK, RST_N, PD, HDR_B, FTR, ISO, READY);
 input CLK;
 input RST_N;
 input PD;
 output HDR_B;
 output FTR;
 output ISO;
 output READY;

 wire _0_;
 wire \state[0] ;

 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.CLK(CLK), .D(_0_), .RESET_B(RST_N), .Q(\state[0] ));
 sg13g2_inv_1 _1_ (.A(\state[0] ), .Y(_0_));
 sg13g2_buf_1 output1 (.A(\state[0] ), .X(HDR_B));
 sg13g2_buf_1 output2 (.A(_0_), .X(FTR));
 sg13g2_buf_1 output3 (.A(PD), .X(ISO));
 sg13g2_buf_1 output4 (.A(PD), .X(READY));
 sg13g2_antennanp ANTENNA_1 (.A(PD));
 sg13g2_fill_2 FILLER_0 ();
endmodule
