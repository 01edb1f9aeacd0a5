// Power-mode sequencer of the Haspr macro, on the always-on supply.
module haspr_seq (
  input  logic CLK,
  input  logic RST_N,
  input  logic SLEEP,
  output logic READY,
  output logic WL_BLOCK,
  output logic SLEEP_ACT,
  output logic CLAMP
);

  // The state code is the output word {WL_BLOCK, SLEEP_ACT, CLAMP}, so every
  // output is a flip-flop pin with no decode behind it.
  typedef enum logic [2:0] {
    HOLD   = 3'b101,
    ACTIVE = 3'b000,
    ENTER  = 3'b100,
    ASLEEP = 3'b111
  } state_t;

  state_t state, state_next;
  logic   ready_q;

  // NEXT STATE
  always_comb begin
    case (state)
      HOLD:    state_next = ACTIVE;
      ACTIVE:  if (SLEEP) state_next = ENTER;
               else       state_next = ACTIVE;
      ENTER:   state_next = ASLEEP;
      ASLEEP:  if (SLEEP) state_next = ASLEEP;
               else       state_next = HOLD;
      default: state_next = HOLD;
    endcase
  end

  // REGISTERS
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state   <= HOLD;
      ready_q <= 1'b0;
    end else begin
      state   <= state_next;
      ready_q <= (state_next == ACTIVE);
    end
  end

  // OUTPUTS
  assign WL_BLOCK  = state[2];
  assign SLEEP_ACT = state[1];
  assign CLAMP     = state[0];
  assign READY     = ready_q;

endmodule
