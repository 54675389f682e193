// Calibration logic testbench
`timescale 1ns/1ps

module despik_cal_tb;

  localparam real CLOCK_PERIOD = 20.0;
  localparam real LSB = 2.6e-3;
  localparam real COMPARATOR_DELAY = 25.0;
  localparam int DONE_LIMIT = 90;
  // Two-flop reset synchroniser, then the 16-cycle settling wait
  localparam int START_CYCLES = 18;
  // Two-flop enable synchroniser and its edge detector, then the wait
  localparam int ENABLE_START_CYCLES = 19;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic       hit;
  logic [4:0] trim;
  logic       half;
  logic       cal_done;

  real offset = 0.0;
  bit  glitch_on = 1'b0;
  bit  glitch = 1'b0;
  bit  watch_x = 1'b0;
  bit  ideal_hit = 1'b0;
  int  passed = 0;
  int  failed = 0;
  int  x_cycles = 0;
  int  last_done_cycles = 0;

  despik_cal dut (.*);

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // Behavioural channel: HIT while the threshold error at code x is positive
  function automatic bit comparator(input logic [4:0] code, input logic half_step, input real offset_v);
    return ((15.5 - ($itor(code) - 0.5 * half_step)) * LSB + offset_v) > 0.0;
  endfunction

  always @(trim, half, offset)
    ideal_hit <= #(COMPARATOR_DELAY) comparator(trim, half, offset);

  assign hit = ideal_hit ^ glitch;

  // Invert HIT for one clock period in every seven, so at most one vote is hit
  initial begin
    #3.0;
    forever begin
      #(6 * CLOCK_PERIOD);
      if (glitch_on) glitch = 1'b1;
      #(CLOCK_PERIOD);
      glitch = 1'b0;
    end
  end

  // Flag any unknown output after the first reset
  // Icarus gives a wrong $isunknown on a concatenation, so each output is tested alone.
  always @(negedge clk)
    if (watch_x && ($isunknown(trim) || $isunknown(half) || $isunknown(cal_done))) begin
      if (x_cycles < 3) $display("X at %0t: %b %b %b", $realtime, trim, half, cal_done);
      x_cycles++;
    end

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %0t: %s (trim %0d half %b cal_done %b)", $realtime, what, trim, half, cal_done);
    end
  endtask

  function automatic int clip(input int code);
    return code < 0 ? 0 : (code > 31 ? 31 : code);
  endfunction

  // Accept either neighbour at an exact half
  function automatic bit code_ok(input int code, input real offset_v);
    automatic real target = 15.5 + offset_v / LSB;
    automatic real fraction = target - $floor(target);
    if (fraction > 0.5 - 1e-6 && fraction < 0.5 + 1e-6)
      return code == clip(int'($floor(target))) || code == clip(int'($floor(target)) + 1);
    return code == clip(int'($floor(target + 0.5)));
  endfunction

  task automatic apply_reset(input bit enable);
    @(negedge clk);
    rst_n = 1'b0;
    cal_en = enable;
    repeat (3) @(negedge clk);
    #3.0;
    check(trim == 5'b10000 && half == 1'b0 && cal_done == 1'b0, "reset state");
    watch_x = 1'b1;
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Follow one search from its start, checking HALF and the cycle count
  task automatic follow_search(input string what, input int expected_start = START_CYCLES);
    automatic int cycles = 0;
    automatic int half_cycles = 0;
    automatic bit half_ok = 1'b1;
    automatic bit seen_half = 1'b0;
    automatic int start_cycles = 0;
    while (!cal_done && cycles < 200) begin
      @(posedge clk);
      #1.0;
      cycles++;
      if (half) begin
        if (!seen_half) start_cycles = cycles;
        seen_half = 1'b1;
        half_cycles++;
      end else if (seen_half && !cal_done) begin
        half_ok = 1'b0;
      end
    end
    last_done_cycles = cycles;
    check(expected_start == 0 || start_cycles == expected_start,
          $sformatf("%s: search starts at cycle %0d", what, start_cycles));
    check(cal_done === 1'b1, {what, ": cal_done asserted"});
    check(cycles <= DONE_LIMIT, $sformatf("%s: cal_done after %0d cycles", what, cycles));
    check(seen_half && half_ok && half_cycles == 60, $sformatf("%s: half held for %0d search cycles", what, half_cycles));
    check(half == 1'b0, {what, ": half released at cal_done"});
  endtask

  task automatic calibrate(input real offset_v, input bit with_glitch);
    automatic logic [4:0] code;
    offset = offset_v;
    glitch_on = with_glitch;
    apply_reset(1'b1);
    follow_search($sformatf("offset %.3f mV", offset_v * 1e3));
    code = trim;
    check(code_ok(code, offset_v),
          $sformatf("offset %.3f mV: code %0d, expected round(%.3f)", offset_v * 1e3, code, 15.5 + offset_v / LSB));

    // Hold the code while the comparator moves
    offset = -offset_v;
    repeat (40) @(negedge clk);
    check(trim == code && cal_done && !half, "code held after cal_done");
    glitch_on = 1'b0;
  endtask

  real offsets[$];
  logic [4:0] held;

  initial begin
    $timeformat(-9, 1, " ns", 10);
    $display("despik_cal_tb: start");

    // Spread, decision points and beyond the span
    for (int k = -36; k <= 36; k++) begin
      offsets.push_back(k * 1.3e-3);
      offsets.push_back(k * 1.3e-3 + 0.02e-3);
      offsets.push_back(k * 1.3e-3 - 0.02e-3);
    end
    offsets.push_back(45e-3);
    offsets.push_back(-45e-3);
    offsets.push_back(100e-3);
    offsets.push_back(-100e-3);

    $display("sweep: %0d offsets", offsets.size());
    foreach (offsets[i]) calibrate(offsets[i], 1'b0);
    $display("sweep: done, %0d passed, %0d failed so far, cal_done after %0d cycles",
             passed, failed, last_done_cycles);

    $display("glitches: one inverted HIT cycle in seven");
    foreach (offsets[i]) if (i % 5 == 0) calibrate(offsets[i], 1'b1);
    $display("glitches: done");

    // No search when cal_en is low at reset release
    $display("idle: cal_en low at reset release");
    offset = 20e-3;
    apply_reset(1'b0);
    repeat (150) @(negedge clk);
    check(trim == 5'b10000 && !half && !cal_done, "cal_en low: mid-code, no search");

    // Start from idle on a cal_en rise
    $display("recalibration: cal_en rises while idle");
    cal_en = 1'b1;
    follow_search("cal_en rise from idle", ENABLE_START_CYCLES);
    check(code_ok(trim, offset), $sformatf("idle start: code %0d", trim));

    // Hold with cal_en low after done, then recalibrate
    $display("recalibration: cal_en low after done, then high");
    held = trim;
    cal_en = 1'b0;
    offset = -10e-3;
    repeat (60) @(negedge clk);
    check(trim == held && cal_done && !half, "cal_en low after done holds the code");
    cal_en = 1'b1;
    repeat (4) @(negedge clk);
    check(!cal_done, "cal_done drops on recalibration");
    follow_search("recalibration", 0);
    check(code_ok(trim, offset), $sformatf("recalibration: code %0d", trim));

    // Abort halfway through a search
    $display("abort: cal_en falls mid-search");
    offset = 12e-3;
    apply_reset(1'b1);
    repeat (50) @(negedge clk);
    check(half == 1'b1, "search under way before abort");
    cal_en = 1'b0;
    repeat (4) @(negedge clk);
    check(trim == 5'b10000 && !half && !cal_done, "abort: mid-code, half 0, cal_done 0");
    repeat (100) @(negedge clk);
    check(trim == 5'b10000 && !half && !cal_done, "abort: state held");

    // Asynchronous reset in the middle of a search
    $display("reset: rst_n asserted mid-search");
    cal_en = 1'b1;
    repeat (40) @(negedge clk);
    check(half == 1'b1, "search under way before reset");
    #4.0;
    rst_n = 1'b0;
    #1.0;
    check(trim == 5'b10000 && !half && !cal_done, "asynchronous reset clears at once");
    #20.0;
    rst_n = 1'b1;
    follow_search("after mid-search reset");
    check(code_ok(trim, offset), $sformatf("after mid-search reset: code %0d", trim));

    // Pulse RST_N for one cycle after a finished calibration
    $display("reset: rst_n pulse after calibration");
    offset = 25e-3;
    apply_reset(1'b1);
    follow_search("before reset pulse");
    held = trim;
    check(held != 5'b10000 && cal_done, $sformatf("calibrated away from mid-code: code %0d", held));
    @(negedge clk);
    rst_n = 1'b0;
    #1.0;
    check(trim == 5'b10000 && !half && !cal_done, "reset pulse after calibration clears at once");
    @(negedge clk);
    rst_n = 1'b1;
    follow_search("after reset pulse");
    check(code_ok(trim, offset), $sformatf("after reset pulse: code %0d", trim));

    // Pulse RST_N with cal_en low, so the code must stay at mid-code
    cal_en = 1'b0;
    repeat (10) @(negedge clk);
    rst_n = 1'b0;
    #1.0;
    check(trim == 5'b10000 && !half && !cal_done, "reset pulse with cal_en low clears at once");
    @(negedge clk);
    rst_n = 1'b1;
    repeat (150) @(negedge clk);
    check(trim == 5'b10000 && !half && !cal_done, "reset pulse with cal_en low: mid-code, no search");

    check(x_cycles == 0, $sformatf("no X or Z output (%0d bad cycles)", x_cycles));

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("reset_x = %0d", x_cycles);
    $finish;
  end

  initial begin
    #5ms;
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "despik_cal_tb: timeout");
  end

endmodule
