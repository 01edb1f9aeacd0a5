`timescale 1ns/1ps

module seq_tb;

  localparam real QUARTER = 5.0;  // ns, a quarter of the 50 MHz period
  localparam real HALF    = 10.0;
  localparam real SETTLE  = 1.0;  // outputs may move only this long after an event
  localparam int  RANDOM_CYCLES = 4000;

  // {READY, WL_BLOCK, SLEEP_ACT, CLAMP}
  localparam logic [3:0] HOLD   = 4'b0101;
  localparam logic [3:0] ACTIVE = 4'b1000;
  localparam logic [3:0] ENTER  = 4'b0100;
  localparam logic [3:0] ASLEEP = 4'b0111;

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic sleep = 1'b0;
  logic ce    = 1'b0;  // host access request, gated by WL_BLOCK ahead of the macro latches

  wire ready, wl_block, sleep_act, clamp;
  wire [3:0] outputs = {ready, wl_block, sleep_act, clamp};

  int checks   = 0;
  int failures = 0;
  int unknowns = 0;
  int served   = 0;  // accesses the macro would have started
  logic last_served;
  logic reset_seen = 1'b0;
  realtime last_event = 0.0;

  haspr_seq dut (
    .CLK(clk), .RST_N(rst_n), .SLEEP(sleep),
    .READY(ready), .WL_BLOCK(wl_block), .SLEEP_ACT(sleep_act), .CLAMP(clamp)
  );

  // CHECKS
  function automatic string name_of(input logic [3:0] value);
    case (value)
      HOLD:    return "HOLD";
      ACTIVE:  return "ACTIVE";
      ENTER:   return "ENTER";
      ASLEEP:  return "ASLEEP";
      default: return $sformatf("%b", value);
    endcase
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  task automatic expect_state(input logic [3:0] want, input string step);
    checks++;
    if ($isunknown(outputs)) begin
      unknowns++;
      fail($sformatf("%s: unknown output %b", step, outputs));
    end else if (outputs !== want) begin
      fail($sformatf("%s: %s, expected %s", step, name_of(outputs), name_of(want)));
    end
  endtask

  task automatic expect_served(input logic want, input string step);
    checks++;
    if (last_served !== want)
      fail($sformatf("%s: access %s", step, want ? "not served" : "served while blocked"));
  endtask

  // Outputs move only right after a rising edge or a reset assertion, once each.
  // The stimulus marks each event before driving it, to avoid a race with the
  // monitors in the same time step.
  int toggles [4];
  string output_names [4] = '{"CLAMP", "SLEEP_ACT", "WL_BLOCK", "READY"};

  task automatic mark_event();
    last_event = $realtime;
    foreach (toggles[i]) toggles[i] = 0;
  endtask

  for (genvar i = 0; i < 4; i++) begin : monitor
    always @(outputs[i]) begin
      if (reset_seen) begin
        toggles[i]++;
        if ($isunknown(outputs[i])) begin
          unknowns++;
          fail($sformatf("%s went unknown", output_names[i]));
        end
        if ($realtime - last_event > SETTLE)
          fail($sformatf("%s moved %0.3f ns after the last edge", output_names[i], $realtime - last_event));
        if (toggles[i] > 1)
          fail($sformatf("%s toggled %0d times on one edge", output_names[i], toggles[i]));
      end
    end
  end

  // STIMULUS PRIMITIVES
  // Inputs change a quarter period ahead of the rising edge, and tick returns
  // a quarter period after the falling edge.
  task automatic tick();
    #(QUARTER);
    last_served = ce && !wl_block;
    if (last_served) served++;
    mark_event();
    clk = 1'b1;
    #(HALF);
    clk = 1'b0;
    #(QUARTER);
  endtask

  task automatic step(input logic sleep_value, input logic [3:0] want, input string what);
    sleep = sleep_value;
    tick();
    expect_state(want, what);
  endtask

  task automatic reset_now(input string what);
    mark_event();
    rst_n = 1'b0;
    #(SETTLE);
    expect_state(HOLD, {what, ", reset asserted"});
    #(SETTLE);
    rst_n = 1'b1;
    #(SETTLE);
    expect_state(HOLD, {what, ", reset released"});
  endtask

  // Reset pulse inside the high phase, so release meets no edge.
  task automatic tick_reset_high(input logic [3:0] want_after_edge, input string what);
    #(QUARTER);
    mark_event();
    clk = 1'b1;
    #(SETTLE);
    expect_state(want_after_edge, {what, ", rising edge"});
    #(SETTLE);
    reset_now({what, " in the high phase"});
    #(HALF - 5 * SETTLE);
    clk = 1'b0;
    #(QUARTER);
    expect_state(HOLD, {what, " in the high phase, after the falling edge"});
  endtask

  task automatic stop_clock(input realtime duration);
    #(duration);
  endtask

  task automatic go_to(input logic [3:0] target);
    sleep = 1'b0;
    reset_now("go_to");
    if (target == HOLD) return;
    step(1'b0, ACTIVE, "go_to ACTIVE");
    if (target == ACTIVE) return;
    step(1'b1, ENTER, "go_to ENTER");
    if (target == ENTER) return;
    step(1'b1, ASLEEP, "go_to ASLEEP");
  endtask

  // REFERENCE FOR THE RANDOM RUN
  function automatic logic [3:0] reference_next(input logic [3:0] state, input logic sleep_value);
    case (state)
      HOLD:    return ACTIVE;
      ACTIVE:  return sleep_value ? ENTER : ACTIVE;
      ENTER:   return ASLEEP;
      ASLEEP:  return sleep_value ? ASLEEP : HOLD;
      default: return 4'bxxxx;
    endcase
  endfunction

  // DIRECTED SEQUENCES
  logic [3:0] states [4] = '{HOLD, ACTIVE, ENTER, ASLEEP};
  logic [3:0] model;
  int seed = 32'h5e9_0001;
  int choice;
  int visits [4];  // random-run edges that left each state, in the order of states

  initial begin
    if ($test$plusargs("dump")) begin
      $dumpfile("seq_tb.vcd");
      $dumpvars(0, seq_tb);
    end

    // Power-up with the clock stopped
    #(2.0);
    mark_event();
    rst_n = 1'b0;
    #(SETTLE);
    reset_seen = 1'b1;
    expect_state(HOLD, "power-up reset, clock stopped");

    // Reset held across edges
    step(1'b1, HOLD, "reset held, SLEEP high");
    step(1'b0, HOLD, "reset held, SLEEP low");
    step(1'b1, HOLD, "reset held, SLEEP high again");
    sleep = 1'b0;
    #(SETTLE);
    rst_n = 1'b1;
    #(SETTLE);
    expect_state(HOLD, "reset released between edges");

    // HOLD goes to ACTIVE whatever SLEEP is
    step(1'b1, ACTIVE, "HOLD to ACTIVE with SLEEP high");
    step(1'b1, ENTER, "ACTIVE to ENTER");
    step(1'b1, ASLEEP, "ENTER to ASLEEP with SLEEP high");
    step(1'b0, HOLD, "ASLEEP to HOLD at release");
    step(1'b0, ACTIVE, "HOLD to ACTIVE with SLEEP low");

    // ACTIVE stays while SLEEP is low
    for (int k = 0; k < 10; k++) step(1'b0, ACTIVE, $sformatf("ACTIVE holds, edge %0d", k));

    // One-edge SLEEP pulse enters at n+1 and releases at n+2
    step(1'b1, ENTER, "pulse, edge n");
    step(1'b0, ASLEEP, "pulse, edge n+1 with SLEEP low");
    step(1'b0, HOLD, "pulse, edge n+2 releases");
    step(1'b0, ACTIVE, "pulse, edge n+3");
    step(1'b0, ACTIVE, "pulse, edge n+4");

    // SLEEP held high across many edges
    step(1'b1, ENTER, "long sleep, edge n");
    for (int k = 1; k <= 50; k++) step(1'b1, ASLEEP, $sformatf("long sleep, edge n+%0d", k));
    step(1'b0, HOLD, "long sleep, release edge m");
    step(1'b1, ACTIVE, "long sleep, edge m+1 with SLEEP high");
    step(1'b1, ENTER, "long sleep, re-entry at m+2");
    step(1'b0, ASLEEP, "long sleep, re-entry completes");
    step(1'b0, HOLD, "long sleep, second release");
    step(1'b0, ACTIVE, "long sleep, after second release");

    // Clock stopped low in ASLEEP while SLEEP moves
    go_to(ASLEEP);
    stop_clock(2000.0);
    expect_state(ASLEEP, "clock stopped, SLEEP high");
    sleep = 1'b0;
    stop_clock(3000.0);
    expect_state(ASLEEP, "clock stopped, SLEEP low");
    sleep = 1'b1;
    stop_clock(1000.0);
    expect_state(ASLEEP, "clock stopped, SLEEP high again");
    step(1'b1, ASLEEP, "clock restarts with SLEEP high");
    stop_clock(5000.0);
    sleep = 1'b0;
    stop_clock(5000.0);
    expect_state(ASLEEP, "second stop, SLEEP low");
    step(1'b0, HOLD, "clock restarts with SLEEP low, release");
    step(1'b0, ACTIVE, "first edge after the held cycle");

    // Reset in every state, in the low and the high phase
    foreach (states[s]) begin
      go_to(states[s]);
      expect_state(states[s], {"reached ", name_of(states[s])});
      sleep = 1'b1;
      reset_now({"reset from ", name_of(states[s]), " with SLEEP high"});
      step(1'b0, ACTIVE, {"after reset from ", name_of(states[s])});

      go_to(states[s]);
      sleep = states[s] == ASLEEP;
      tick_reset_high(reference_next(states[s], sleep), {"reset from ", name_of(states[s])});
      step(1'b0, ACTIVE, {"after high-phase reset from ", name_of(states[s])});
    end

    // Reset in ASLEEP with the clock stopped
    go_to(ASLEEP);
    stop_clock(1000.0);
    mark_event();
    rst_n = 1'b0;
    #(SETTLE);
    expect_state(HOLD, "reset in ASLEEP, clock stopped");
    stop_clock(1000.0);
    rst_n = 1'b1;
    stop_clock(1000.0);
    expect_state(HOLD, "reset released, clock still stopped");
    step(1'b1, ACTIVE, "first edge after a stopped-clock reset");
    step(1'b0, ACTIVE, "ACTIVE after a stopped-clock reset");

    // Access requested on every edge across entry and release
    go_to(ACTIVE);
    ce = 1'b1;
    step(1'b0, ACTIVE, "access, edge n-1");
    expect_served(1'b1, "access at n-1");
    step(1'b1, ENTER, "access, edge n");
    expect_served(1'b1, "access at n");
    step(1'b0, ASLEEP, "access, edge n+1");
    expect_served(1'b0, "access at n+1");
    step(1'b1, ASLEEP, "access, edge n+2");
    expect_served(1'b0, "access at n+2");
    step(1'b0, HOLD, "access, release edge m");
    expect_served(1'b0, "access at m");
    step(1'b0, ACTIVE, "access, edge m+1");
    expect_served(1'b0, "access at m+1");
    step(1'b0, ACTIVE, "access, edge m+2");
    expect_served(1'b1, "access at m+2");
    ce = 1'b0;

    // Random run against the reference, fixed seed
    go_to(HOLD);
    model = HOLD;
    for (int k = 0; k < RANDOM_CYCLES; k++) begin
      choice = $unsigned($random(seed)) % 100;
      if (choice < 2) begin
        reset_now($sformatf("random reset, cycle %0d", k));
        model = HOLD;
      end else if (choice < 3) begin
        sleep = ~sleep;
        tick_reset_high(reference_next(model, sleep), $sformatf("random reset, cycle %0d", k));
        model = HOLD;
      end else if (choice < 5) begin
        stop_clock(200.0);
        expect_state(model, $sformatf("random clock stop, cycle %0d", k));
      end else begin
        if (choice % 7 == 0) sleep = ~sleep;
        ce = choice[0];
        foreach (states[s]) if (model == states[s]) visits[s]++;
        tick();
        expect_served(ce && model == ACTIVE, $sformatf("random access, cycle %0d", k));
        model = reference_next(model, sleep);
        expect_state(model, $sformatf("random cycle %0d", k));
      end
    end
    foreach (states[s])
      if (visits[s] < 50) fail($sformatf("random run left %s only %0d times", name_of(states[s]), visits[s]));

    // SUMMARY
    $display("checks = %0d", checks);
    $display("served_accesses = %0d", served);
    foreach (states[s]) $display("random_edges_%s = %0d", name_of(states[s]), visits[s]);
    $display("unknown_outputs = %0d", unknowns);
    $display("failures = %0d", failures);
    if (failures != 0 || unknowns != 0)
      $fatal(1, "sequencer bench failed");
    $finish;
  end

endmodule
