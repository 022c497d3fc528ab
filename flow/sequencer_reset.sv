`timescale 1ns/10ps

module sequencer_reset;

  localparam int CASES = 5;
  localparam int OUTPUTS = 4;
  localparam real END_NS = 300.0;

  // case 0: clock stopped low through reset and release, then running
  // case 1: clock running, release 1 ns before a rising edge
  // case 2: clock running, release 1 ns after a rising edge
  // case 3: clock running, PD high through reset and release, then low
  // case 4: clock stopped high through reset and release, then running
  logic [CASES-1:0] clk;
  logic [CASES-1:0] rst_n;
  logic [CASES-1:0] pd;
  wire [CASES-1:0] hdr_b, ftr, iso, ready;

  // one copy for each case, flip-flops and inputs unknown at the start
  for (genvar k = 0; k < CASES; k++) begin : copy
    dubhe_sequencer dut (
      .CLK(clk[k]), .RST_N(rst_n[k]), .PD(pd[k]),
      .HDR_B(hdr_b[k]), .FTR(ftr[k]), .ISO(iso[k]), .READY(ready[k])
    );
  end

  // 50 MHz, rising edges at 10, 30, 50 ns and on
  logic running_clock;
  initial begin
    #1 running_clock = 0;
    forever #9 begin
      running_clock = 1;
      #10 running_clock = 0;
      #1;
    end
  end

  initial begin
    #1;
    clk[0] = 0; pd[0] = 0;
    #4 rst_n[0] = 0;
    #40 rst_n[0] = 1;
    #15 forever #10 clk[0] = !clk[0];
  end

  always @(running_clock) begin
    clk[1] = running_clock;
    clk[2] = running_clock;
    clk[3] = running_clock;
  end

  initial begin
    #1 pd[1] = 0; pd[2] = 0; pd[3] = 1;
    #4 rst_n[1] = 0; rst_n[2] = 0; rst_n[3] = 0;
    #40 rst_n[3] = 1;
    #4 rst_n[1] = 1;
    #2 rst_n[2] = 1;
    #59.3 pd[3] = 0;
  end

  initial begin
    #1 clk[4] = 0; pd[4] = 0;
    #2 clk[4] = 1;
    #2 rst_n[4] = 0;
    #40 rst_n[4] = 1;
    #15 clk[4] = 0;
    forever #10 clk[4] = !clk[4];
  end

  // for the log: SLEEP is 1 0 1 0
  initial begin
    #44.75;
    for (int k = 0; k < CASES; k++)
      $display("case %0d in reset: HDR_B FTR ISO READY %b %b %b %b", k, hdr_b[k], ftr[k], iso[k], ready[k]);
  end

  function automatic bit unknown(logic value);
    return value === 1'bx || value === 1'bz;
  endfunction

  string names[OUTPUTS] = '{"HDR_B", "FTR", "ISO", "READY"};
  bit [CASES-1:0] armed;
  bit [OUTPUTS-1:0] seen;

  // Once a case has driven RST_N low, its outputs are sampled every 0.5 ns, off the stimulus'
  // 1 ns grid. An output that is X or Z at any sample in any case counts once.
  initial begin
    logic [OUTPUTS-1:0] values;
    armed = '0;
    seen = '0;
    #0.25;
    while ($realtime < END_NS) begin
      for (int k = 0; k < CASES; k++) begin
        if (rst_n[k] === 1'b0 && !armed[k]) begin
          armed[k] = 1;
          $display("case %0d: RST_N low at %0.2f ns", k, $realtime);
        end
        values = {hdr_b[k], ftr[k], iso[k], ready[k]};
        for (int j = 0; j < OUTPUTS; j++) begin
          if (armed[k] && unknown(values[OUTPUTS - 1 - j]) && !seen[j]) begin
            seen[j] = 1;
            $display("case %0d: %s unknown (%b) at %0.2f ns", k, names[j], values[OUTPUTS - 1 - j], $realtime);
          end
        end
      end
      #0.5;
    end
    for (int k = 0; k < CASES; k++) begin
      $display("case %0d at the end: HDR_B FTR ISO READY %b %b %b %b", k, hdr_b[k], ftr[k], iso[k], ready[k]);
      if (!armed[k]) begin
        $display("case %0d never drove RST_N low", k);
        $fatal(1);
      end
    end
    $display("unknown_outputs = %0d", $countones(seen));
    $finish;
  end

endmodule
