`timescale 1ns / 1ps

module sol_ctrl_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        en = 1'b0;
  logic        trim_load = 1'b0;
  logic        dec = 1'b0;
  logic [7:0]  code = 8'h5a;
  logic [59:0] trim_in = '0;
  logic [14:0] therm;
  logic [3:0]  bin;
  logic [59:0] trim;
  logic [15:0] sel_a;
  logic [15:0] sel_b;
  logic        en_a;
  logic        cmp_ck;
  logic        done;

  sol_ctrl dut (.*);

  always #50 clk = ~clk;

  int unknown = 0;

  task automatic count_unknown(input string when);
    logic [113:0] outputs;
    outputs = {therm, bin, trim, sel_a, sel_b, en_a, cmp_ck, done};
    for (int i = 0; i < 114; i++)
      if ($isunknown(outputs[i])) begin
        unknown++;
        $display("unknown %s: output bit %0d", when, i);
      end
  endtask

  // CHECKS
  // In reset before any clock edge, after three clocks in reset, and idle
  // with EN low after release.
  initial begin
    #10 rst_n = 1'b0;
    #1 count_unknown("in reset");
    repeat (3) @(negedge clk);
    count_unknown("in reset with clock");
    rst_n = 1'b1;
    repeat (5) @(negedge clk);
    count_unknown("after release");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
