`timescale 1ns / 1fs

module model_tb;

  localparam logic [3:0] ADDRESS = 4'd5;
  localparam logic [15:0] WORD = 16'ha5c3;

  real VDD, VDDC, VSS;
  logic CLK, RST_N, PD, CE, WE;
  logic [3:0] A;
  logic [15:0] D;
  wire [15:0] Q;
  wire READY;

  real vdd, vdd_late, period, pd_delay;
  realtime read_edge, pd_fall, unknown_at, valid_at;
  logic q_unknown, armed, read_fail_first;
  logic [15:0] q_read, q_asleep, q_late;
  real access_ns, wake_ns, unknown_ns;

  dubhe_retain_model dut (
    .VDD(VDD), .VDDC(VDDC), .VSS(VSS), .CLK(CLK), .RST_N(RST_N), .PD(PD), .CE(CE), .WE(WE), .A(A), .D(D),
    .Q(Q), .READY(READY)
  );

  // first valid value after Q has been unknown, once armed
  always @(Q)
    if ($isunknown(Q)) begin
      if (armed && !q_unknown) unknown_at = $realtime;
      q_unknown = 1'b1;
    end else if (q_unknown) begin
      q_unknown = 1'b0;
      if (armed) valid_at = $realtime;
      armed = 1'b0;
    end

  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.2;
    if (!$value$plusargs("period=%f", period)) period = 20.0;
    if (!$value$plusargs("pd_delay=%f", pd_delay)) pd_delay = 0.1;
    if (!$value$plusargs("vdd_late=%f", vdd_late)) vdd_late = vdd;
    VDD = vdd;
    VDDC = vdd;
    VSS = 0.0;
    CLK = 1'b0;
    forever #(period / 2) CLK = ~CLK;
  end

  initial begin
    q_unknown = 1'b0;
    armed = 1'b0;
    valid_at = 0.0;
    RST_N = 1'b0;
    PD = 1'b0;
    CE = 1'b0;
    WE = 1'b0;
    A = ADDRESS;
    D = WORD;
    #(period / 4) RST_N = 1'b1;

    // wake from reset, then write
    repeat (3) @(posedge CLK);
    #0.3 CE = 1'b1;
    WE = 1'b1;
    @(posedge CLK);
    #0.3 WE = 1'b0;

    // one read in the active state
    @(posedge CLK);
    read_edge = $realtime;
    armed = 1'b1;
    #(period - 1.0);
    access_ns = valid_at - read_edge;
    unknown_ns = unknown_at - read_edge;
    q_read = Q;

    // sleep, then wake with a read offered at every edge
    CE = 1'b0;
    PD = 1'b1;
    repeat (6) @(posedge CLK);
    q_asleep = Q;
    #(pd_delay) PD = 1'b0;
    pd_fall = $realtime;
    CE = 1'b1;
    valid_at = 0.0;
    armed = 1'b1;
    repeat (12) @(posedge CLK);
    wake_ns = valid_at - pd_fall;

    // a supply change, then one more read
    read_fail_first = dut.read_fail;
    VDD = vdd_late;
    VDDC = vdd_late;
    @(posedge CLK);
    #(period - 1.0);
    q_late = Q;

    $display("access_ns = %0.6f", access_ns);
    $display("wake_ns = %0.6f", wake_ns);
    $display("model_wake_ns = %0.6f", dut.t_wake * 1.0e9);
    $display("q_read = %h", q_read);
    $display("q_unknown = %0d", $isunknown(q_read));
    $display("unknown_from_edge_ns = %0.6f", unknown_ns);
    $display("q_asleep = %h", q_asleep);
    $display("q_late = %h", q_late);
    $display("t_bitline_ns = %0.9f", dut.t_bitline * 1.0e9);
    $display("t_access_wordline_ns = %0.9f", dut.t_access_wordline * 1.0e9);
    $display("t_access_clock_ns = %0.9f", dut.t_access_clock * 1.0e9);
    $display("i_retention_na = %0.9f", dut.i_retention * 1.0e9);
    $display("i_always_on_na = %0.9f", dut.i_always_on * 1.0e9);
    $display("vssa_sleep_mv = %0.9f", dut.vssa_sleep * 1.0e3);
    $display("i_cell_leak_na = %0.9f", dut.i_cell_leak * 1.0e9);
    $display("i_column_leak_na = %0.9f", dut.i_column_leak * 1.0e9);
    $display("i_clamp_na = %0.9f", dut.i_clamp_sleep * 1.0e9);
    $display("i_footer_na = %0.9f", dut.i_footer_sleep * 1.0e9);
    $display("read_fail = %0d", read_fail_first);
    $display("read_fail_late = %0d", dut.read_fail);
    $display("sense_fail = %0d", dut.sense_fail);
    $display("margin_mean_mv = %0.9f", dut.margin_mean * 1.0e3);
    $display("margin_sigma_mv = %0.9f", dut.margin_sigma * 1.0e3);
    $display("margin_m4s_mv = %0.9f", dut.margin_m4s * 1.0e3);
    $display("supply_low_end_mv = %0.9f", dut.supply_low_end * 1.0e3);
    $finish;
  end

endmodule
