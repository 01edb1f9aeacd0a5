// Sleep entry and release of the sequencer, recorded for the datasheet's timing diagram.
`timescale 1ns/1ps

module timing_tb;

  localparam real QUARTER = 5.0;   // ns, 50 MHz clock
  localparam real HALF    = 10.0;
  localparam real ACCESS  = 1.35;  // ns, DOUT drawn at the access time of tt
  localparam real STOP    = 60.0;  // ns, clock held low in sleep

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic sleep = 1'b0;
  logic ce    = 1'b0;
  logic [15:0] dout = 16'h0000;

  wire ready, wl_block, sleep_act, clamp;

  haspr_seq dut (
    .CLK(clk), .RST_N(rst_n), .SLEEP(sleep),
    .READY(ready), .WL_BLOCK(wl_block), .SLEEP_ACT(sleep_act), .CLAMP(clamp)
  );

  // OUTPUT LATCH
  // A read is served when READY was high ahead of the edge, since READY gates CE before the input
  // latches. The output latch is forced low while CLAMP is high and holds between reads.
  int reads = 0;

  always @(posedge clamp) dout = 16'h0000;

  task automatic tick(input string label);
    logic served;
    #(QUARTER);
    served = ce && ready;
    $display("edge,%0.3f,%s", $realtime, label);
    if (ce) $display("access,%0.3f,%s,%0s", $realtime, label, served ? "served" : "ignored");
    clk = 1'b1;
    if (served) begin
      reads++;
      fork
        begin
          automatic logic [15:0] word = 16'h1111 * reads[3:0];
          #(ACCESS);
          if (!clamp) dout = word;
        end
      join_none
    end
    #(HALF);
    clk = 1'b0;
    #(QUARTER);
  endtask

  initial begin
    $monitor("row,%0.3f,%b,%b,%b,%b,%b,%b,%b,%h", $realtime,
             clk, sleep, ready, wl_block, sleep_act, clamp, ce, dout);

    // RESET
    #(1.0);
    rst_n = 1'b0;
    #(QUARTER - 1.0);
    rst_n = 1'b1;
    #(QUARTER);

    // ACTIVE
    tick("");
    ce = 1'b1;
    tick("n-1");

    // ENTRY
    sleep = 1'b1;
    tick("n");
    sleep = 1'b0;
    tick("n+1");

    // CLOCK STOPPED
    $display("gap,%0.3f,%0.3f", $realtime + 2.0, $realtime + STOP - 2.0);
    #(STOP);

    // RELEASE
    tick("m");
    tick("m+1");
    tick("m+2");
    tick("m+3");
    #(QUARTER);
    $finish;
  end

endmodule
