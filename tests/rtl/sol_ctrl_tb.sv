`timescale 1ns / 1ps

module sol_ctrl_tb;

  localparam real PERIOD = 100.0;
  localparam real STEP_UA = 7.8125;    // one trim step, 0.25 LSB
  localparam real REF_UA = 500.0;
  localparam real OFFSET_UA = 10.0;    // comparator offset referred to the loads, 1.28 steps
  localparam int CAL_CYCLES = 364;
  localparam int PULSES = 120;         // eight decisions for each MSB

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        en = 1'b0;
  logic        trim_load = 1'b0;
  logic        dec = 1'b0;
  logic [7:0]  code = 8'h00;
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

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // MSB CURRENTS
  // Each MSB is given as the trim code, possibly off range, at which it
  // matches the reference. Set A reaches both ends of the range.
  real set_a [15] = '{-3.0, 20.0, 7.3, 8.0, 0.4, 14.6, 3.5, 11.2, 5.9, 9.5, 2.2, 12.8, 6.6, 1.1, 13.7};
  real set_b [15] = '{9.1, 4.4, 16.5, -0.7, 10.6, 2.9, 7.0, 12.2, 0.9, 5.5, 13.3, 8.6, 3.8, 11.7, 6.2};
  real balance [15];

  function automatic real msb_current(int index, int trim_code);
    return REF_UA + (real'(trim_code) - balance[index]) * STEP_UA;
  endfunction

  function automatic real source_current(int index);
    if (index == 15) return REF_UA;
    return msb_current(index, int'(trim[4 * index +: 4]));
  endfunction

  // Brute force over the 16 codes rather than a second SAR.
  function automatic int expected_code(int index);
    int direct = 0;
    int swapped = 0;
    for (int c = 0; c < 16; c++) begin
      if (!(msb_current(index, c) - REF_UA > OFFSET_UA)) direct = c;
      if (REF_UA - msb_current(index, c) > OFFSET_UA) swapped = c;
    end
    return (direct + swapped + 1) / 2;
  endfunction

  task automatic use_currents(input bit second);
    for (int i = 0; i < 15; i++) balance[i] = second ? set_b[i] : set_a[i];
  endtask

  task automatic check_trims(input string name);
    for (int i = 0; i < 15; i++)
      check(int'(trim[4 * i +: 4]) == expected_code(i),
            $sformatf("%s: trim of MSB %0d is %0d, expected %0d", name, i, trim[4 * i +: 4],
                      expected_code(i)));
  endtask

  // COMPARATOR MODEL
  // dec is valid from 5 ns after cmp_ck rises to 5 ns after the next CLK
  // rise, and inverted outside that window, so a decision sampled at the
  // wrong edge corrupts the code.
  real load_a;
  real load_b;
  realtime cmp_rise;
  realtime steering_change = 0.0;
  int pulses = 0;

  always @(trim or sel_a or sel_b) steering_change = $realtime;

  always @(posedge cmp_ck) begin
    cmp_rise = $realtime;
    pulses++;
    check(clk == 1'b0, "cmp_ck rose while CLK was high");
    check($countones(sel_a) == 1 && $countones(sel_b) == 1,
          $sformatf("cmp_ck with sel_a %h sel_b %h", sel_a, sel_b));
    check(sel_a[15] ^ sel_b[15], "reference not on exactly one load");
    check(therm == '0 && bin == '0, "sources steered to SUM during a decision");
    check($realtime - steering_change > 1.4 * PERIOD, "trial code settled for less than a cycle");
    load_a = 0.0;
    load_b = 0.0;
    for (int i = 0; i < 16; i++) begin
      if (sel_a[i]) load_a += source_current(i);
      if (sel_b[i]) load_b += source_current(i);
    end
    #5 dec = load_a - load_b > OFFSET_UA;
    @(posedge clk);
    check($realtime - cmp_rise > 49.0 && $realtime - cmp_rise < 51.0,
          "dec not sampled 50 ns after cmp_ck");
    #5 dec = ~dec;
  end

  always @(negedge cmp_ck)
    check($realtime - cmp_rise <= PERIOD + 0.1, "cmp_ck high for more than one cycle");

  // MONITORS
  // Sampled at the falling edge, so every value is the one after the last rise.
  int edges = 0;
  int start_edge = -1;
  int done_edge = -1;
  int done_rises = 0;
  int en_a_falls = 0;
  int gated_edges = 0;
  logic en_a_last = 1'b0;
  logic done_last = 1'b0;
  bit calibrating = 1'b0;

  always @(posedge clk) edges++;

  always @(posedge dut.gclk) gated_edges++;

  always @(negedge en_a) en_a_falls++;

  always @(negedge clk) begin
    if (en_a && !en_a_last) start_edge = edges + 1;
    if (done && !done_last) begin
      done_edge = edges;
      done_rises++;
    end
    if (calibrating && en_a && !done && start_edge >= 0 && edges >= start_edge)
      check(therm == '0 && bin == '0, "therm or bin not zero during calibration");
    if (!calibrating) check(sel_a == '0 && sel_b == '0, "sel raised outside calibration");
    en_a_last = en_a;
    done_last = done;
  end

  task automatic clear_monitors;
    done_edge = -1;
    done_rises = 0;
    en_a_falls = 0;
    pulses = 0;
  endtask

  // The extra 1 ns lets the monitors see this edge first.
  task automatic wait_done(input int limit);
    for (int n = 0; n < limit && !done; n++) @(negedge clk);
    #1;
    check(done == 1'b1, $sformatf("done not high within %0d cycles", limit));
  endtask

  task automatic check_calibration(input string name, input int falls);
    wait_done(CAL_CYCLES + 40);
    check(done_edge - start_edge == CAL_CYCLES,
          $sformatf("%s: calibration took %0d cycles", name, done_edge - start_edge));
    $display("%s: calibration took %0d cycles", name, done_edge - start_edge);
    check(done_rises == 1, $sformatf("%s: done rose %0d times", name, done_rises));
    check(en_a_falls == falls, $sformatf("%s: en_a fell %0d times, expected %0d", name,
                                         en_a_falls, falls));
    check_trims(name);
  endtask

  task automatic restart(input bit second);
    int rise_edge;
    en = 1'b0;
    repeat (4) @(negedge clk);
    check(en_a == 1'b0 && done == 1'b0, "en_a or done still high with EN low");
    use_currents(second);
    clear_monitors();
    en = 1'b1;
    rise_edge = edges;
    repeat (4) @(negedge clk);
    check(start_edge == rise_edge + 3, "en_a not two flops behind EN");
  endtask

  task automatic apply_codes(input string name);
    logic [7:0] codes [8];
    int gated_before;
    codes = '{8'h00, 8'h01, 8'h0f, 8'h10, 8'h7a, 8'h80, 8'hef, 8'hff};
    gated_before = gated_edges;
    for (int n = 0; n < 8; n++) begin
      code = codes[n];
      repeat (2) @(negedge clk);
      for (int i = 0; i < 15; i++)
        check(therm[i] == (int'(codes[n][7:4]) > i),
              $sformatf("%s: code %h gives therm %b", name, codes[n], therm));
      check(bin == codes[n][3:0], $sformatf("%s: code %h gives bin %b", name, codes[n], bin));
    end
    check(gated_edges == gated_before, $sformatf("%s: gated clock ran in hold", name));
  endtask

  // WATCHDOG
  initial begin
    #(PERIOD * 6000);
    $display("FAIL: bench did not finish");
    $display("failures = %0d", failures + 1);
    $finish;
  end

  // CASES
  initial begin
    logic [59:0] pattern;
    logic [15:0] reached;

    $timeformat(-9, 1, " ns", 12);
    pattern = 60'h0f1_e2d_3c4_b5a_697;
    reached = '0;
    use_currents(1'b0);
    for (int i = 0; i < 15; i++) reached[expected_code(i)] = 1'b1;
    check(reached[0] && reached[15] && reached[8],
          "current set A does not reach codes 0, 8 and 15");

    // start after reset with EN high
    // The reset is given a falling edge because a two-state simulator starts
    // it at 0 and would never apply the asynchronous reset.
    #1 rst_n = 1'b0;
    code = 8'hc3;
    en = 1'b1;
    repeat (3) @(negedge clk);
    check(trim == {15{4'd8}}, "trims not at 8 in reset");
    clear_monitors();
    calibrating = 1'b1;
    rst_n = 1'b1;
    check_calibration("reset start", 0);
    check(pulses == PULSES, $sformatf("reset start: %0d comparator clocks", pulses));
    calibrating = 1'b0;

    // codes after done
    apply_codes("after calibration");

    // restart on a rise of EN, with a stop in mid search
    calibrating = 1'b1;
    restart(1'b1);
    repeat (200) @(negedge clk);
    en = 1'b0;
    repeat (3) @(negedge clk);
    check(sel_a == '0 && sel_b == '0 && done == 1'b0, "search not stopped with EN low");
    restart(1'b1);
    check_calibration("EN restart", 0);
    check(pulses == PULSES, $sformatf("EN restart: %0d comparator clocks", pulses));

    // short EN pulse between two edges of a decide cycle
    restart(1'b0);
    repeat (37) @(posedge cmp_ck);
    #10 en = 1'b0;
    #30 en = 1'b1;
    check_calibration("pulse missed", 0);

    // short EN pulse across the edge that ends a decide cycle
    restart(1'b1);
    repeat (58) @(posedge cmp_ck);
    #20 en = 1'b0;
    #60 en = 1'b1;
    check_calibration("pulse caught", 1);
    calibrating = 1'b0;

    // trim load at reset release
    rst_n = 1'b0;
    en = 1'b1;
    trim_load = 1'b1;
    trim_in = pattern;
    clear_monitors();
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait_done(10);
    check(done_edge == start_edge, $sformatf("trim load took %0d cycles", done_edge - start_edge));
    check(trim == pattern, $sformatf("trim %h after load of %h", trim, pattern));
    check(pulses == 0, "comparator clocked during trim load");
    apply_codes("after trim load");

    // trim load on a rise of EN
    en = 1'b0;
    repeat (4) @(negedge clk);
    trim_in = ~pattern;
    clear_monitors();
    en = 1'b1;
    wait_done(10);
    check(trim == ~pattern, "trim not loaded on a rise of EN");
    check(pulses == 0, "comparator clocked during trim load");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
