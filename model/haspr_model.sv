`timescale 1ns/1ps

// Real-number behavioural model of the Haspr macro around its RTL sequencer.
module haspr_model #(
  // Defaults: the model bench at tt_1p20V_25C on commit ade1ee2 (python3 -m haspr.model_defaults); each names its block run
  parameter real VDD_V               = 1.2,
  parameter real T_CLOCK_PULSE_NS    = 0.2685,  // control run: CLK to the access pulse
  parameter real T_PULSE_SAE_NS      = 0.4799,  // control run: access pulse to SAE, the sense chain
  parameter real T_PULSE_WORDLINE_NS = 0.3409,  // control run: access pulse to the wordline, decoder and driver
  parameter real T_RESOLVE_NS        = 0.0566,  // sense runs: SAE to the falling sense node
  parameter real T_OUTPUT_NS         = 0.5194,  // sense runs: sense node to DOUT, output latch and driver
  parameter real I_CELL_UA           = 41.13,   // cell run: bitline charge by SAE over the develop time
  parameter real C_BITLINE_FF        = 18.27,   // depletion-law module: bitline and sense node
  parameter real V_OFFSET_MV         = 111.8,   // offset runs: mean and six sigma of 40 samples
  parameter real V_GROUND_SLEEP_MV   = 241.2,   // sleep run: VGND settled, footer against array leakage
  parameter real I_ARRAY_NA          = 4.609,   // sleep run
  parameter real I_HEADER_NA         = 1.181,   // sleep run
  parameter real I_CLAMP_NA          = 0.05835, // sleep run
  parameter real I_SEQUENCER_NA      = 2.273,   // sequencer run
  parameter real I_PINS_NA           = 0.06283  // sleep run
) (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        SLEEP,
  input  logic        CE,
  input  logic        WE,
  input  logic [3:0]  ADDR,
  input  logic [15:0] DIN,
  output logic [15:0] DOUT,
  output logic        READY
);

  function automatic real larger(input real a, input real b);
    return (a > b) ? a : b;
  endfunction

  function automatic real smaller(input real a, input real b);
    return (a < b) ? a : b;
  endfunction

  // SEQUENCER
  logic wl_block, sleep_act, clamp;

  haspr_seq sequencer (
    .CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP),
    .READY(READY), .WL_BLOCK(wl_block), .SLEEP_ACT(sleep_act), .CLAMP(clamp)
  );

  // READ TIMING
  // The access pulse starts the sense chain and the row decoder together, so the
  // wordline path sets only how long the cell has to split the bitlines.
  real  access_ns  = T_CLOCK_PULSE_NS + T_PULSE_SAE_NS + T_RESOLVE_NS + T_OUTPUT_NS;
  real  develop_ns = larger(0.0, T_PULSE_SAE_NS - T_PULSE_WORDLINE_NS);
  real  split_mv   = smaller(VDD_V * 1000.0, I_CELL_UA * develop_ns / C_BITLINE_FF * 1000.0);  // uA*ns/fF = V
  logic read_fail  = split_mv < V_OFFSET_MV;
  int   read_failures = 0;

  // SLEEP FIGURES
  real vgnd_mv      = 0.0;
  real retention_na = 0.0;

  always @(sleep_act) begin
    vgnd_mv      = (sleep_act === 1'b1) ? V_GROUND_SLEEP_MV : 0.0;
    retention_na = (sleep_act === 1'b1)
                 ? I_ARRAY_NA + I_HEADER_NA + I_CLAMP_NA + I_SEQUENCER_NA + I_PINS_NA
                 : 0.0;
  end

  // PARAMETER CHECK
  // A parameter file can carry a unit slip, so an impossible value stops the run.
  initial begin
    if (VDD_V <= 0.0 || C_BITLINE_FF <= 0.0 || I_CELL_UA < 0.0 || V_OFFSET_MV < 0.0)
      $fatal(1, "haspr_model: VDD_V and C_BITLINE_FF must be positive, I_CELL_UA and V_OFFSET_MV not negative");
    if (T_CLOCK_PULSE_NS < 0.0 || T_PULSE_SAE_NS < 0.0 || T_PULSE_WORDLINE_NS < 0.0 ||
        T_RESOLVE_NS < 0.0 || T_OUTPUT_NS < 0.0)
      $fatal(1, "haspr_model: a delay parameter is negative");
  end

  // ARRAY
  logic [15:0] memory [16];

  task automatic spoil(input logic [3:0] address);
    if ($isunknown(address))
      foreach (memory[i]) memory[i] = 16'hxxxx;
    else
      memory[address] = 16'hxxxx;
  endtask

  // OUTPUT CLAMP
  always @(clamp)
    if (clamp !== 1'b0) DOUT = (clamp === 1'b1) ? 16'h0000 : 16'hxxxx;

  // READ
  task automatic sense(input logic [15:0] word);
    #(access_ns);
    if (read_fail) begin
      read_failures++;
      word = 16'hxxxx;
    end
    if (clamp === 1'b0) DOUT = word;
  endtask

  // ACCESS
  // READY reaches the CE latch through a hold delay in the macro, so an edge
  // sees the READY from before it. Here READY is a register, which moves only
  // after this block has read it.
  logic served;

  always @(posedge CLK) begin
    served = CE & READY & ~clamp;

    if (served === 1'b1 && WE === 1'b1 && !$isunknown(ADDR))
      memory[ADDR] = DIN;
    else if (served === 1'b1 && WE === 1'b0 && !$isunknown(ADDR))
      fork sense(memory[ADDR]); join_none
    else if (served !== 1'b0) begin
      // An unknown access may have written any word and drives DOUT unknown.
      if (WE !== 1'b0) spoil(ADDR);
      if (WE !== 1'b1) DOUT = 16'hxxxx;
    end
  end

endmodule
