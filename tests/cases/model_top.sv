`timescale 1ns/1ps

module model_top;

  localparam real QUARTER = 5.0;
  localparam real HALF    = 10.0;
  localparam logic [15:0] WORD = 16'ha5c3;

  logic        clk   = 1'b0;
  logic        rst_n = 1'b1;
  logic        sleep = 1'b0;
  logic        ce    = 1'b0;
  logic        we    = 1'b0;
  logic [3:0]  addr  = 4'd0;
  logic [15:0] din   = 16'h0000;
  wire  [15:0] dout;
  wire         ready;
  realtime     edge_time;

  // The parameter file must stand on a line of its own for Icarus 13.
  haspr_model #(
    `include "haspr_params.svh"
  ) dut (
    .CLK(clk), .RST_N(rst_n), .SLEEP(sleep), .CE(ce), .WE(we),
    .ADDR(addr), .DIN(din), .DOUT(dout), .READY(ready)
  );

  task automatic tick();
    #(QUARTER);
    edge_time = $realtime;
    clk = 1'b1;
    #(HALF);
    clk = 1'b0;
    #(QUARTER);
  endtask

  initial begin
    // RESET AND WAKE
    #(2.0);
    rst_n = 1'b0;
    #(2.0);
    rst_n = 1'b1;
    tick();
    tick();
    $display("vgnd_active_mv = %0.4f", dut.vgnd_mv);
    $display("retention_active_na = %0.4f", dut.retention_na);

    // WRITE AND READ
    ce   = 1'b1;
    we   = 1'b1;
    addr = 4'd5;
    din  = WORD;
    tick();
    we  = 1'b0;
    din = 16'h0000;
    fork
      tick();
      begin
        @(posedge clk);
        @(dout);
        $display("read_delay_ns = %0.4f", $realtime - edge_time);
      end
    join
    $display("dout = %h", dout);
    ce = 1'b0;

    // SLEEP AND RELEASE
    sleep = 1'b1;
    tick();
    tick();
    $display("vgnd_sleep_mv = %0.4f", dut.vgnd_mv);
    $display("retention_sleep_na = %0.4f", dut.retention_na);
    $display("dout_sleep = %h", dout);
    sleep = 1'b0;
    tick();
    $display("vgnd_release_mv = %0.4f", dut.vgnd_mv);
    $display("retention_release_na = %0.4f", dut.retention_na);

    // EQUATIONS
    $display("access_ns = %0.4f", dut.access_ns);
    $display("develop_ns = %0.4f", dut.develop_ns);
    $display("split_mv = %0.4f", dut.split_mv);
    $display("read_fail = %b", dut.read_fail);
    $display("read_failures = %0d", dut.read_failures);
    $finish;
  end

endmodule
