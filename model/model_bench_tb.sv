`timescale 1ns / 1fs

// two uses: with +points, the read-failure flag at each supply of the file (the floor check of
// bench model); without, a wake, a write and a read at +vdd (the access bench's comparison)
module model_bench_tb;

  localparam real PERIOD = 20.0;
  localparam logic [3:0] ADDRESS = 4'd15;
  localparam logic [15:0] WORD = 16'ha5c3;

  real VDD, VDDC, VSS;
  logic CLK, RST_N, PD, CE, WE;
  logic [3:0] A;
  logic [15:0] D;
  wire [15:0] Q;
  wire READY;

  real vdd, point;
  int count, file, found;
  string points;
  realtime read_edge, valid_at;

  dubhe_retain_model dut (
    .VDD(VDD), .VDDC(VDDC), .VSS(VSS), .CLK(CLK), .RST_N(RST_N), .PD(PD), .CE(CE), .WE(WE), .A(A), .D(D),
    .Q(Q), .READY(READY)
  );

  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_bench_tb: no +vdd");
    VDD = vdd;
    VDDC = vdd;
    VSS = 0.0;
    CLK = 1'b0;
    RST_N = 1'b0;
    PD = 1'b1;
    CE = 1'b0;
    WE = 1'b0;
    A = ADDRESS;
    D = WORD;
    if ($value$plusargs("points=%s", points)) floor_flags();
    else wake_and_read();
    $finish;
  end

  // the read-failure flag at each supply around the floor, the sequencer held in reset
  task automatic floor_flags();
    if (!$value$plusargs("count=%d", count)) $fatal(1, "model_bench_tb: no +count");
    file = $fopen(points, "r");
    if (file == 0) $fatal(1, "model_bench_tb: cannot open %s", points);
    #1;
    for (int i = 0; i < count; i++) begin
      found = $fscanf(file, "%f", point);
      if (found != 1) $fatal(1, "model_bench_tb: %s holds %0d supplies, not %0d", points, i, count);
      VDD = point;
      VDDC = point;
      #1;
      $display("point %0.9f %0d", point, dut.read_fail);
    end
    $fclose(file);
  endtask

  always #(PERIOD / 2) if (RST_N === 1'b1) CLK = ~CLK;

  task automatic wake_and_read();
    #(PERIOD / 4) RST_N = 1'b1;

    // asleep, then woken with PD falling 0.1 ns after an edge, as in the wake bench, and a read offered
    // at the first edge that READY allows: the sequencer's fourth after the fall
    repeat (2) @(posedge CLK);
    #0.1 PD = 1'b0;
    repeat (3) @(posedge CLK);
    #0.3;
    if (READY !== 1'b1) $fatal(1, "model_bench_tb: READY is not high three edges after PD fell");
    CE = 1'b1;
    WE = 1'b0;
    @(posedge CLK);
    #0.3 CE = 1'b0;
    @(posedge CLK);

    // a few idle cycles, so that the switches have settled before the read
    repeat (4) @(posedge CLK);
    #0.3 CE = 1'b1;
    WE = 1'b1;
    @(posedge CLK);
    #0.3 WE = 1'b0;
    @(posedge CLK);
    read_edge = $realtime;
    valid_at = 0.0;
    fork
      wait (Q === WORD) valid_at = $realtime;
      #(PERIOD - 1.0);
    join_any
    disable fork;
    #0.3 CE = 1'b0;

    $display("access_clock_ns = %0.9f", (valid_at > 0.0) ? valid_at - read_edge : -1.0);
    $display("t_decode_wordline_ns = %0.9f", dut.t_decode_wordline * 1.0e9);
    $display("t_access_wordline_ns = %0.9f", dut.t_access_wordline * 1.0e9);
    $display("q_read = %h", Q);
    $display("model_wake_ns = %0.9f", dut.t_wake * 1.0e9);
    $display("vssa_sleep_mv = %0.9f", dut.vssa_sleep * 1.0e3);
    $display("i_retention_na = %0.9f", dut.i_retention * 1.0e9);
    $display("i_always_on_na = %0.9f", dut.i_always_on * 1.0e9);
    $display("i_cell_leak_na = %0.9f", dut.i_cell_leak * 1.0e9);
    $display("i_column_leak_na = %0.9f", dut.i_column_leak * 1.0e9);
    $display("i_clamp_na = %0.9f", dut.i_clamp_sleep * 1.0e9);
    $display("i_footer_na = %0.9f", dut.i_footer_sleep * 1.0e9);
    $display("read_fail = %0d", dut.read_fail);
    $display("sense_fail = %0d", dut.sense_fail);
  endtask

endmodule
