`timescale 1ns/1ps

module seq_bench;

  localparam real QUARTER = 5.0;  // ns, a quarter of the 50 MHz period
  localparam real HALF    = 10.0;
  localparam int  RANDOM_CYCLES = 3000;
  localparam int  SHOWN_FAILURES = 40;

  typedef enum logic [2:0] {
    HOLD   = 3'b101,
    ACTIVE = 3'b000,
    ENTER  = 3'b100,
    ASLEEP = 3'b111
  } state_t;  // {WL_BLOCK, SLEEP_ACT, CLAMP}

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        sleep = 1'b0;
  logic        ce    = 1'b0;
  logic        we    = 1'b0;
  logic [3:0]  addr  = 4'd0;
  logic [15:0] din   = 16'h0000;
  wire  [15:0] dout;
  wire         ready;

  haspr_model dut (
    .CLK(clk), .RST_N(rst_n), .SLEEP(sleep), .CE(ce), .WE(we),
    .ADDR(addr), .DIN(din), .DOUT(dout), .READY(ready)
  );

  wire [2:0] sequencer = {dut.wl_block, dut.sleep_act, dut.clamp};

  // REFERENCE
  logic [15:0] reference [16];
  logic [15:0] expected_dout;
  state_t      state;
  logic        ready_expected;

  int checks   = 0;
  int failures = 0;
  int served_reads  = 0;
  int served_writes = 0;
  int ignored_accesses = 0;
  int clock_stops   = 0;
  int resets        = 0;

  function automatic state_t state_after(input state_t from, input logic sleep_value);
    case (from)
      HOLD:    return ACTIVE;
      ACTIVE:  if (sleep_value) return ENTER;
               else             return ACTIVE;
      ENTER:   return ASLEEP;
      default: if (sleep_value) return ASLEEP;
               else             return HOLD;
    endcase
  endfunction

  // CHECKS
  task automatic check(input logic good, input string message);
    checks++;
    if (good !== 1'b1) begin
      failures++;
      if (failures <= SHOWN_FAILURES) $display("FAIL at %0.3f ns: %s", $realtime, message);
    end
  endtask

  task automatic verify(input string step);
    check(ready === ready_expected,
          $sformatf("%s: READY %b, expected %b", step, ready, ready_expected));
    check(sequencer === state,
          $sformatf("%s: sequencer %b, expected %s", step, sequencer, state.name()));
    check(dout === expected_dout,
          $sformatf("%s: DOUT %h, expected %h", step, dout, expected_dout));
  endtask

  // CYCLES
  // Inputs change a quarter period ahead of the rising edge, and the pins are
  // checked a quarter period after the falling edge, long after the access time.
  task automatic cycle(input logic sleep_value, input logic ce_value, input logic we_value,
                       input logic [3:0] address, input logic [15:0] data, input string step);
    sleep = sleep_value;
    ce    = ce_value;
    we    = we_value;
    addr  = address;
    din   = data;
    #(QUARTER);

    if (ce_value && ready_expected) begin
      if (we_value) begin
        reference[address] = data;
        served_writes++;
      end else begin
        expected_dout = reference[address];
        served_reads++;
      end
    end else if (ce_value) begin
      ignored_accesses++;
    end
    state = state_after(state, sleep_value);
    ready_expected = state == ACTIVE;
    if (state == HOLD || state == ASLEEP) expected_dout = 16'h0000;

    clk = 1'b1;
    #(HALF);
    clk = 1'b0;
    #(QUARTER);
    verify(step);
  endtask

  task automatic idle(input logic sleep_value, input string step);
    cycle(sleep_value, 1'b0, 1'b0, 4'd0, 16'h0000, step);
  endtask

  task automatic write(input logic sleep_value, input logic [3:0] address, input logic [15:0] data,
                       input string step);
    cycle(sleep_value, 1'b1, 1'b1, address, data, step);
  endtask

  task automatic read(input logic sleep_value, input logic [3:0] address, input string step);
    cycle(sleep_value, 1'b1, 1'b0, address, 16'h0000, step);
  endtask

  // Reset pulse between edges, with the inputs left as they are.
  task automatic reset_pulse(input string step);
    resets++;
    rst_n = 1'b0;
    state = HOLD;
    ready_expected = 1'b0;
    expected_dout  = 16'h0000;
    #(1.0);
    verify({step, ", reset asserted"});
    rst_n = 1'b1;
    #(1.0);
    verify({step, ", reset released"});
  endtask

  // Reset half way through a served read, so the clamp meets a read in flight.
  task automatic read_then_reset(input logic [3:0] address, input string step);
    sleep = 1'b0;
    ce    = 1'b1;
    we    = 1'b0;
    addr  = address;
    #(QUARTER);
    if (ready_expected) served_reads++;
    resets++;
    clk = 1'b1;
    #(dut.access_ns / 2.0);
    rst_n = 1'b0;
    state = HOLD;
    ready_expected = 1'b0;
    expected_dout  = 16'h0000;
    #(2.0 * dut.access_ns);
    verify({step, ", reset during the read"});
    rst_n = 1'b1;
    #(HALF - 2.5 * dut.access_ns);
    clk = 1'b0;
    #(QUARTER);
    verify(step);
  endtask

  task automatic stop_clock(input realtime duration, input string step);
    clock_stops++;
    #(duration);
    verify(step);
  endtask

  task automatic read_all(input logic sleep_value, input string step);
    for (int a = 0; a < 16; a++) read(sleep_value, a[3:0], $sformatf("%s, word %0d", step, a));
  endtask

  task automatic write_all(input logic [15:0] seed_word, input string step);
    for (int a = 0; a < 16; a++)
      write(1'b0, a[3:0], seed_word ^ (16'h1111 * a[3:0]) ^ {a[3:0], 12'h000}, $sformatf("%s, word %0d", step, a));
  endtask

  // DIRECTED SEQUENCES
  int seed = 32'h5e9_b001;
  int choice;

  initial begin
    if ($test$plusargs("dump")) begin
      $dumpfile("seq_bench.vcd");
      $dumpvars(0, seq_bench);
    end
    foreach (reference[a]) reference[a] = 16'hxxxx;
    expected_dout = 16'hxxxx;

    // POWER-UP
    #(2.0);
    reset_pulse("power-up");
    write(1'b0, 4'd0, 16'hdead, "edge after reset, write ignored");
    write_all(16'h3c5a, "fill");
    read_all(1'b0, "fill read back");

    // DOUT HOLDS OVER WRITES
    read(1'b0, 4'd3, "read word 3");
    write(1'b0, 4'd4, 16'h0f0f, "write word 4 after a read");
    idle(1'b0, "idle after a write");
    read(1'b0, 4'd4, "read word 4");

    // ENTRY WITH WRITES, RELEASE WITH IGNORED ACCESSES
    write(1'b0, 4'd6, 16'h1234, "entry, edge n-1, write");
    write(1'b1, 4'd6, 16'h6666, "entry, edge n, write served");
    write(1'b1, 4'd7, 16'h7777, "entry, edge n+1, write ignored");
    write(1'b1, 4'd7, 16'hbad7, "asleep, write ignored");
    read(1'b1, 4'd6, "asleep, read ignored");
    read(1'b0, 4'd6, "release, edge m, read ignored");
    write(1'b0, 4'd8, 16'hbad8, "release, edge m+1, write ignored");
    read(1'b0, 4'd6, "release, edge m+2, read served");
    read(1'b0, 4'd7, "word 7 kept");
    read(1'b0, 4'd8, "word 8 kept");

    // ENTRY WITH READS
    read(1'b0, 4'd9, "entry, edge n-1, read");
    read(1'b1, 4'd10, "entry, edge n, read served");
    read(1'b1, 4'd11, "entry, edge n+1, read ignored");
    idle(1'b1, "asleep");
    write(1'b0, 4'd10, 16'hbada, "release, edge m, write ignored");
    read(1'b0, 4'd11, "release, edge m+1, read ignored");
    read(1'b0, 4'd10, "release, edge m+2, read served");
    read_all(1'b0, "after sleep with reads");

    // ONE-EDGE SLEEP PULSE
    read(1'b0, 4'd1, "pulse, edge n-1");
    read(1'b1, 4'd2, "pulse, edge n, read served");
    write(1'b0, 4'd2, 16'hbad2, "pulse, edge n+1, write ignored");
    read(1'b0, 4'd2, "pulse, edge n+2 = m, read ignored");
    write(1'b0, 4'd3, 16'hbad3, "pulse, edge m+1, write ignored");
    read(1'b0, 4'd2, "pulse, edge m+2, read served");
    read(1'b0, 4'd3, "pulse, word 3 kept");

    // SLEEP REQUEST AT THE FIRST SERVED EDGE
    idle(1'b1, "early, edge n");
    idle(1'b0, "early, edge n+1");
    idle(1'b0, "early, edge m");
    idle(1'b1, "early, edge m+1 with SLEEP high");
    read(1'b1, 4'd5, "early, re-entry at m+2 served");
    read(1'b0, 4'd5, "early, re-entry completes");
    idle(1'b0, "early, release");
    idle(1'b0, "early, held cycle");
    read(1'b0, 4'd5, "early, served after re-entry");

    // RESET DURING SLEEP
    idle(1'b1, "reset in sleep, edge n");
    idle(1'b1, "reset in sleep, edge n+1");
    reset_pulse("reset in ASLEEP");
    write(1'b1, 4'd12, 16'hbadc, "edge after reset in sleep, write ignored");
    read(1'b0, 4'd12, "second edge after reset in sleep, read served");
    read_all(1'b0, "after reset in sleep");

    // CLOCK STOPPED IN SLEEP
    idle(1'b1, "stopped clock, edge n");
    idle(1'b1, "stopped clock, edge n+1");
    sleep = 1'b1;
    ce    = 1'b1;
    we    = 1'b1;
    stop_clock(3000.0, "clock stopped, SLEEP high, write pending");
    sleep = 1'b0;
    din   = 16'hbadd;
    stop_clock(3000.0, "clock stopped, SLEEP low");
    sleep = 1'b1;
    stop_clock(2000.0, "clock stopped, SLEEP high again");
    write(1'b1, 4'd13, 16'hbadd, "clock restarts with SLEEP high, write ignored");
    stop_clock(5000.0, "second stop");
    read(1'b0, 4'd13, "clock restarts with release, read ignored");
    read(1'b0, 4'd13, "held cycle after a stopped clock, read ignored");
    read_all(1'b0, "after the stopped clock");

    // RESET WITH THE CLOCK STOPPED IN SLEEP
    idle(1'b1, "stopped reset, edge n");
    idle(1'b0, "stopped reset, edge n+1");
    stop_clock(2000.0, "stopped reset, clock stopped");
    reset_pulse("reset in ASLEEP, clock stopped");
    stop_clock(2000.0, "stopped reset, still stopped after reset");
    write(1'b0, 4'd14, 16'hbade, "first edge after the stopped reset, write ignored");
    read_all(1'b0, "after the stopped reset");

    // RESET WHILE ACTIVE
    read(1'b0, 4'd15, "active, before reset");
    reset_pulse("reset in ACTIVE");
    read(1'b0, 4'd15, "first edge after reset in ACTIVE, read ignored");
    read_all(1'b0, "after reset in ACTIVE");

    // RESET DURING A READ
    read(1'b0, 4'd9, "before the read cut by reset");
    read_then_reset(4'd10, "read cut by reset");
    idle(1'b0, "first edge after the cut read");
    read(1'b0, 4'd10, "word 10 after the cut read");

    // RANDOM RUN, FIXED SEED
    for (int k = 0; k < RANDOM_CYCLES; k++) begin
      choice = $unsigned($random(seed)) % 1000;
      if (choice < 5) begin
        reset_pulse($sformatf("random cycle %0d", k));
      end else if (choice < 10) begin
        stop_clock(500.0, $sformatf("random cycle %0d, clock stopped", k));
      end else begin
        if (choice % 9 == 0) sleep = ~sleep;
        cycle(sleep, choice[1] | choice[2], choice[3], $unsigned($random(seed)) % 16,
              $random(seed), $sformatf("random cycle %0d", k));
      end
    end
    idle(1'b0, "random run ends");
    idle(1'b0, "random run ends");
    idle(1'b0, "random run ends");
    read_all(1'b0, "after the random run");

    // SUMMARY
    $display("served_reads = %0d", served_reads);
    $display("served_writes = %0d", served_writes);
    $display("ignored_accesses = %0d", ignored_accesses);
    $display("resets = %0d", resets);
    $display("clock_stops = %0d", clock_stops);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
