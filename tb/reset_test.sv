`timescale 1ns / 1ps

// Reset test stimulus: prints every output bit, and reg_rdata at every address, after reset
module reset_test;

  logic       clk;
  logic       rst_n;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       reg_write;
  logic [5:0] count;
  logic       early;
  wire        preset;
  wire        arm;
  wire  [6:0] coarse;
  wire  [8:0] fine;
  wire  [5:0] last;
  wire        locked;
  wire  [7:0] reg_rdata;

  kapwake_logic dut (.*);

  int samples = 0;

  // one REF period, 40 ns, rising edge first
  task automatic period();
    clk = 1'b1;
    #20;
    clk = 1'b0;
    #20;
  endtask

  // One line of raw values, taken in the first half of a high phase. The read
  // address walks all 16 values, 1 ns each.
  task automatic sample();
    string line;
    line = $sformatf("sample %0d preset=%b arm=%b coarse=%b fine=%b last=%b locked=%b", $time,
                     preset, arm, coarse, fine, last, locked);
    for (int a = 0; a < 16; a++) begin
      reg_addr = 4'(a);
      #1;
      line = {line, $sformatf(" rdata%h=%b", 4'(a), reg_rdata)};
    end
    reg_addr = 4'd0;
    $display("%s", line);
    samples++;
  endtask

  initial begin
    // everything unknown, reset and clock included
    clk = 1'bx;
    rst_n = 1'bx;
    reg_addr = 'x;
    reg_wdata = 'x;
    reg_write = 1'bx;
    count = 'x;
    early = 1'bx;
    #30;

    // reset asserted while the clock runs and the other inputs stay unknown
    rst_n = 1'b0;
    #10;
    repeat (3) period();

    // inputs defined, still in reset
    reg_addr = 4'd0;
    reg_wdata = 8'd0;
    reg_write = 1'b0;
    count = 6'd0;
    early = 1'b0;
    repeat (2) period();

    // release between falling edges, then idle
    clk = 1'b1;
    #10;
    rst_n = 1'b1;
    #10;
    clk = 1'b0;
    #20;
    repeat (6) begin
      clk = 1'b1;
      #1;
      sample();
      #3;
      clk = 1'b0;
      #20;
    end

    // enable, then bursts with a count near FCW and early toggling
    reg_addr = 4'd0;
    reg_wdata = 8'h01;
    reg_write = 1'b1;
    period();
    reg_write = 1'b0;
    count = 6'd24;
    repeat (16) begin
      clk = 1'b1;
      #1;
      sample();
      #3;
      clk = 1'b0;
      early = ~early;
      #20;
    end

    $display("samples = %0d", samples);
    $finish;
  end

endmodule
