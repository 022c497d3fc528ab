`timescale 1ns / 1fs

module sequencer_tb;

  localparam real PERIOD = 20.0;
  localparam real LAUNCH = 0.3;
  localparam real SETTLE = 2.0;
  localparam real BEFORE = 0.5;
  localparam int LONGEST = 4;

  localparam logic [2:0] ACTIVE = 3'b010;  // {HDR_B, FTR, ISO}
  localparam logic [2:0] ISOLATED = 3'b011;
  localparam logic [2:0] PERIPH_OFF = 3'b111;
  localparam logic [2:0] SLEEP = 3'b101;

  localparam int TABLE = 0;
  localparam int UNKNOWN = 1;
  localparam int READY_STATE = 2;
  localparam int ORDER = 3;
  localparam int ONE_OUTPUT = 4;
  localparam int CYCLES = 5;
  localparam int ACCESS = 6;
  localparam int DATA = 7;
  localparam int ISOLATION = 8;
  localparam int COVERAGE = 9;
  localparam int CHECKS = 10;

  real VDD, VDDC, VSS;
  logic CLK, RST_N, PD, CE, WE;
  logic [3:0] A;
  logic [15:0] D;
  wire [15:0] Q;
  wire READY;

  dubhe_retain_model dut (
    .VDD(VDD), .VDDC(VDDC), .VSS(VSS), .CLK(CLK), .RST_N(RST_N), .PD(PD), .CE(CE), .WE(WE), .A(A), .D(D),
    .Q(Q), .READY(READY)
  );

  int seed, cycles;
  int failed [0:CHECKS-1];
  int shown;
  int worst_cycles;

  // coverage
  int wakes, power_downs, reversals, resets, reads_checked, writes, refused;

  // reference ladder: 0 sleep to 3 active
  int level;
  always @(posedge CLK or negedge RST_N)
    if (!RST_N) level <= 0;
    else if (PD) level <= (level > 0) ? level - 1 : 0;
    else level <= (level < 3) ? level + 1 : 3;

  function automatic logic [2:0] switches_at(int step);
    case (step)
      3: return ACTIVE;
      2: return ISOLATED;
      1: return PERIPH_OFF;
      default: return SLEEP;
    endcase
  endfunction

  function automatic string check_name(int check);
    case (check)
      TABLE: return "table";
      UNKNOWN: return "unknown";
      READY_STATE: return "ready";
      ORDER: return "order";
      ONE_OUTPUT: return "one_output";
      CYCLES: return "cycles";
      ACCESS: return "access";
      DATA: return "data";
      ISOLATION: return "isolation";
      default: return "coverage";
    endcase
  endfunction

  task automatic fail(int check, string message);
    failed[check]++;
    if (shown < 20) $display("sequencer_tb: %0.2f ns: %s: %s", $realtime, check_name(check), message);
    shown++;
  endtask

  function automatic logic [2:0] switches();
    return {dut.HDR_B, dut.FTR, dut.ISO};
  endfunction

  function automatic int pick(int range);
    return $unsigned($random(seed)) % range;
  endfunction

  // state table, READY, switch order and isolated Q at one instant
  task automatic check_now(string when);
    logic [2:0] now;
    logic [3:0] outputs;
    logic expected_ready;
    now = switches();
    outputs = {now, READY};
    if ($isunknown(outputs)) begin
      fail(UNKNOWN, $sformatf("%s: HDR_B FTR ISO READY = %b%b", when, now, READY));
      return;
    end
    expected_ready = level == 3 && !PD && RST_N;
    if (now !== switches_at(level) || READY !== expected_ready)
      fail(TABLE, $sformatf("%s: HDR_B FTR ISO READY = %b%b, state %0d with PD %b wants %b%b", when, now, READY,
                            level, PD, switches_at(level), expected_ready));
    if (READY && !(now == ACTIVE && !PD))
      fail(READY_STATE, $sformatf("%s: READY high with HDR_B FTR ISO = %b and PD %b", when, now, PD));
    if (now[2] == 1'b0 && now[1] == 1'b0)
      fail(ORDER, $sformatf("%s: header on with the footer off", when));
    if (now[0] == 1'b0 && (now[2] == 1'b1 || now[1] == 1'b0))
      fail(ORDER, $sformatf("%s: isolation released with HDR_B FTR = %b%b", when, now[2], now[1]));
    if (now[0] == 1'b1 && Q !== '0)
      fail(ISOLATION, $sformatf("%s: Q = %h while isolated", when, Q));
  endtask

  // what one edge did to the switches
  task automatic check_step(logic [2:0] prior, logic [2:0] settled, logic request, bit moved);
    logic [2:0] changed;
    int count;
    changed = prior ^ settled;
    count = changed[0] + changed[1] + changed[2];
    if (moved && count != 1 || !moved && count != 0)
      fail(ONE_OUTPUT, $sformatf("HDR_B FTR ISO went %b to %b with PD %b", prior, settled, request));
    if (changed[1] && settled[1] && request)
      fail(ORDER, "footer on with PD high");
    if (changed[2] && !settled[2] && (request || !prior[1]))
      fail(ORDER, $sformatf("header on with PD %b and FTR %b", request, prior[1]));
    if (changed[0] && !settled[0] && (request || !prior[1] || prior[2]))
      fail(ORDER, $sformatf("isolation released with PD %b, HDR_B FTR %b%b", request, prior[2], prior[1]));
    if (changed[0] && settled[0] && !request)
      fail(ORDER, "isolation set with PD low");
    if (changed[2] && settled[2] && (!request || !prior[0]))
      fail(ORDER, $sformatf("header off with PD %b and ISO %b", request, prior[0]));
    if (changed[1] && !settled[1] && (!request || !prior[2] || !prior[0]))
      fail(ORDER, $sformatf("footer off with PD %b, HDR_B ISO %b%b", request, prior[2], prior[0]));
  endtask

  // power-down and wake lengths, counted in edges from the first edge that sees the request
  bit open;
  logic direction;
  int length;
  bit flagged;

  function automatic bit reached(logic [2:0] now, logic request);
    return request ? now === SLEEP : now === ACTIVE;
  endfunction

  task automatic count_edge(logic [2:0] prior, logic request);
    if (open && direction !== request) begin
      open = 0;
      reversals++;
    end
    if (!open && !reached(prior, request)) begin
      open = 1;
      direction = request;
      length = 0;
      flagged = 0;
    end
    if (open) length++;
  endtask

  task automatic count_settled(logic [2:0] settled);
    if (!open) return;
    if (length > worst_cycles) worst_cycles = length;
    if (reached(settled, direction)) begin
      open = 0;
      if (direction) power_downs++;
      else wakes++;
    end else if (length >= LONGEST && !flagged) begin
      fail(CYCLES, $sformatf("%s still under way after %0d edges", direction ? "power-down" : "wake", length));
      flagged = 1;
    end
  endtask

  // resets at random times, asserted and released off the 0.1 ns grid of the other events
  bit reset_seen;
  initial begin
    RST_N = 1'b0;
    #5.05 RST_N = 1'b1;
    forever begin
      @(posedge CLK);
      if (pick(150) == 0) begin
        #(0.05 + 0.1 * (1 + pick(198)));
        RST_N = 1'b0;
        reset_seen = 1;
        resets++;
        open = 0;
        #0.1 check_now("reset asserted");
        #(0.1 * (1 + pick(400)));
        RST_N = 1'b1;
        #0.1 check_now("reset released");
      end
    end
  end

  initial begin
    CLK = 1'b0;
    #(PERIOD / 2);
    forever #(PERIOD / 2) CLK = ~CLK;
  end

  logic [15:0] shadow [0:15];

  initial begin
    logic [2:0] prior, settled;
    logic request, rst_at_edge, ce_at_edge, we_at_edge, expected_take;
    logic [3:0] address;
    logic [15:0] data, expected_q;
    int level_before, run, total;
    bit read_pending;
    real mid;

    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "sequencer_tb: no +seed=N");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "sequencer_tb: no +cycles=N");
    for (int i = 0; i < CHECKS; i++) failed[i] = 0;
    shown = 0;
    worst_cycles = 0;
    wakes = 0;
    power_downs = 0;
    reversals = 0;
    resets = 0;
    reads_checked = 0;
    writes = 0;
    refused = 0;
    open = 0;
    reset_seen = 0;
    for (int i = 0; i < 16; i++) shadow[i] = 'x;
    VDD = 1.2;
    VDDC = 1.2;
    VSS = 0.0;
    PD = 1'b0;
    CE = 1'b1;
    WE = 1'b0;
    A = '0;
    D = '0;
    run = 4;

    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge CLK);
      prior = switches();
      request = PD;
      rst_at_edge = RST_N;
      ce_at_edge = CE;
      we_at_edge = WE;
      address = A;
      data = D;
      level_before = level;
      reset_seen = 0;
      if (rst_at_edge) count_edge(prior, request);

      // the access that the macro must take at this edge
      expected_take = rst_at_edge && level_before == 3 && !request && ce_at_edge;
      read_pending = 0;
      if (expected_take && we_at_edge) begin
        shadow[address] = data;
        writes++;
      end else if (expected_take) begin
        expected_q = shadow[address];
        read_pending = 1;
      end else if (ce_at_edge) begin
        refused++;
      end

      // inputs launched after the edge; PD runs of random length, reversed part-way or held past saturation
      mid = 0.0;
      #(LAUNCH);
      CE = 1'b1;
      WE = pick(2);
      A = pick(16);
      D = pick(65536);
      run--;
      if (run <= 0) begin
        case (pick(6))
          0, 1: run = 1 + pick(2);
          2: run = 3;
          3, 4: run = 4 + pick(5);
          default: run = 9 + pick(22);
        endcase
        if (pick(10) == 0) mid = 0.1 * (25 + pick(150));
        else PD = ~PD;
      end

      #(SETTLE - LAUNCH);
      settled = switches();
      if (rst_at_edge && !reset_seen) begin
        check_step(prior, settled, request, level != level_before);
        count_settled(settled);
        if (dut.access_taken !== expected_take)
          fail(ACCESS, $sformatf("access %s with PD %b and HDR_B FTR ISO %b before the edge",
                                 dut.access_taken ? "taken" : "refused", request, prior));
      end
      check_now("after the edge");

      // PD toggled mid-cycle, for READY's path from PD
      if (mid > 0.0) begin
        #(mid - SETTLE);
        PD = ~PD;
        #0.1 check_now("after PD changed");
        #(PERIOD - BEFORE - mid - 0.1);
      end else begin
        #(PERIOD - BEFORE - SETTLE);
      end
      check_now("before the edge");

      if (read_pending && !reset_seen) begin
        reads_checked++;
        if (Q !== expected_q) fail(DATA, $sformatf("word %0d read as %h, written as %h", address, Q, expected_q));
      end
    end

    if (wakes == 0 || power_downs == 0 || reversals == 0 || resets == 0 || reads_checked == 0 || writes == 0 ||
        refused == 0)
      fail(COVERAGE, "a case was never reached");
    $display("sequencer_tb: %0d wakes, %0d power-downs, %0d reversals, %0d resets, %0d reads checked, %0d writes, %0d accesses refused",
             wakes, power_downs, reversals, resets, reads_checked, writes, refused);
    total = 0;
    for (int i = 0; i < CHECKS; i++) begin
      $display("sequencer_tb: %s failures %0d", check_name(i), failed[i]);
      total += failed[i];
    end
    $display("failures = %0d", total);
    $display("worst_cycles = %0d", worst_cycles);
    $finish;
  end

endmodule
