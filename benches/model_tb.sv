// Model bench top: the words and reads of the transistor access, then a settled sleep.
`timescale 1ns/1ps

module model_tb;

  localparam real PERIOD = 20.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        sleep = 1'b0;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] din = '0;
  wire  [15:0] dout;
  wire         ready;

  realtime edge_time;
  realtime last_change;
  real     worst_access = 0.0;
  int      wrong_words = 0;

  haspr_model #(
`include "haspr_params.svh"
  ) dut (
    .CLK(clk), .RST_N(rst_n), .SLEEP(sleep), .CE(ce), .WE(we), .ADDR(addr), .DIN(din),
    .DOUT(dout), .READY(ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(dout) last_change = $realtime;

  // HOST
  // Inputs change a quarter period after the rising edge, as a host flip-flop launches them.
  task automatic cycle(input logic c, input logic w, input logic [3:0] a, input logic [15:0] d);
    @(posedge clk);
    #(PERIOD / 4);
    ce = c; we = w; addr = a; din = d;
  endtask

  task automatic timed_read(input logic [3:0] a, input logic [15:0] expected);
    cycle(1'b1, 1'b0, a, '0);
    @(posedge clk);
    edge_time = $realtime;
    last_change = edge_time;
    #(PERIOD * 0.9);
    if (last_change - edge_time > worst_access) worst_access = last_change - edge_time;
    if (dout !== expected) wrong_words++;
  endtask

  initial begin
    #(PERIOD * 1.25) rst_n = 1'b1;
    repeat (2) cycle(1'b0, 1'b0, '0, '0);

    // WORDS
    cycle(1'b1, 1'b1, 4'd0, 16'hAAAA);
    cycle(1'b1, 1'b1, 4'd1, 16'h5555);

    // READS
    timed_read(4'd1, 16'h5555);
    timed_read(4'd0, 16'hAAAA);
    timed_read(4'd1, 16'h5555);

    // SETTLED SLEEP
    @(posedge clk);
    #(PERIOD / 4);
    ce = 1'b0;
    sleep = 1'b1;
    repeat (4) @(posedge clk);
    #(PERIOD / 4);

    $display("model_access_ns = %.4f", worst_access);
    $display("model_split_mv = %.3f", dut.split_mv);
    $display("model_read_failures = %0d", wrong_words);
    $display("model_vgnd_mv = %.3f", dut.vgnd_mv);
    $display("model_retention_na = %.4f", dut.retention_na);
    $finish;
  end

endmodule
