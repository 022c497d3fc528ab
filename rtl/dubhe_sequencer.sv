module dubhe_sequencer (
  input  logic CLK,
  input  logic RST_N,
  input  logic PD,
  output logic HDR_B,
  output logic FTR,
  output logic ISO,
  output logic READY
);

  // gray-coded ladder, one bit changes per step
  typedef enum logic [1:0] {
    SLEEP      = 2'b00,
    PERIPH_OFF = 2'b01,
    ISOLATED   = 2'b11,
    ACTIVE     = 2'b10
  } state_t;

  (* fsm_encoding = "none" *) state_t state;
  state_t state_next;

  // down one step with PD, up one step without it
  always_comb begin
    unique case (state)
      ACTIVE:     state_next = PD ? ISOLATED : ACTIVE;
      ISOLATED:   state_next = PD ? PERIPH_OFF : ACTIVE;
      PERIPH_OFF: state_next = PD ? SLEEP : ISOLATED;
      default:    state_next = PD ? SLEEP : PERIPH_OFF;
    endcase
  end

  // reset release needs no synchroniser: from SLEEP only state[0] can move
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) state <= SLEEP;
    else state <= state_next;
  end

  // switch decode
  // Each clocked step flips one state bit, so every output changes at most once.
  // The asynchronous reset from ISOLATED clears both bits at once and could pass
  // through ACTIVE, so ISO and READY are also gated by RST_N.
  assign HDR_B = !state[1];
  assign FTR   = state[1] || state[0];
  assign ISO   = !state[1] || state[0] || !RST_N;
  assign READY = (state == ACTIVE) && !PD && RST_N;

endmodule
