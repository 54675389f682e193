// Calibration logic testbench
`timescale 1ns/1ps

// Searches of one corner's channel from drawn offsets, each checked against the search's known answer
module calibration_corner #(
  parameter int KIND = 0,
  parameter real BASELINE_MV = 676.97,
  parameter real VOFF_MV = -0.250396,
  parameter real LSB_MV = 2.26285,
  parameter real HYST_MV = 2.6687,
  parameter real HOFF_MV = 0.131394,
  parameter real DELAY10_NS = 3.6104,
  parameter real NOISE_MV_RMS = 0.0,
  parameter real UNIT_SIGMA = 0.0,
  parameter int SEED = 1,
  parameter int SEARCHES = 100
) (
  input  logic clk,
  output bit   done,
  output int   passed,
  output int   failed,
  output int   x_cycles,
  output real  rms_mv,
  output real  worst_mv
);

  // A decision closer to the trip than this many noise sigmas may go either way
  localparam real NOISE_BAND = 5.0;
  localparam int DONE_LIMIT = 90;
  // Offsets drawn over the span and 1.5 LSB beyond it
  localparam real DRAW_LSB = 17.0;

  logic       rst_n = 1'b0;
  logic       cal_en = 1'b1;
  logic       hit;
  logic [4:0] trim;
  logic       half;
  logic       cal_done;
  real        offset_mv = 0.0;
  real        vth_mv = BASELINE_MV;
  real        q_fc = 0.0;
  logic       q_strobe = 1'b0;
  logic       trim_en = 1'b1;
  logic [2:0] tp = 3'd3;
  real        sh_mv, csa_mv;
  bit         watch_x = 1'b0;
  int         seed = SEED;

  despik_cal dut (.*);

  // The channel gates HYST_EN with CAL_DONE, so the search runs with hysteresis off
  despik_channel #(
    .BASELINE_MV(BASELINE_MV), .VOFF_MV(VOFF_MV), .LSB_MV(LSB_MV), .HYST_MV(HYST_MV), .HOFF_MV(HOFF_MV),
    .DELAY10_NS(DELAY10_NS), .NOISE_MV_RMS(NOISE_MV_RMS), .UNIT_SIGMA(UNIT_SIGMA), .SEED(SEED), .STEP_NS(2.0)
  ) channel (.hyst_en(cal_done), .*);

  always @(negedge clk)
    if (watch_x && ($isunknown(trim) || $isunknown(half) || $isunknown(cal_done))) x_cycles++;

  function automatic real units(input int code);
    real sum = 0.0;
    for (int k = 0; k < 5; k++)
      if (code[k])
        for (int unit = (1 << k) - 1; unit <= (1 << (k + 1)) - 2; unit++)
          sum += channel.weight[unit];
    return sum;
  endfunction

  // Trip at a code with the half step off: the offset left after calibration
  function automatic real residual(input int code, input real offset);
    return offset + (15.5 - units(code)) * LSB_MV;
  endfunction

  // Every code the search can end on: each trial keeps its bit while the trip (half step on)
  // is above zero, and a trial within the noise band or the release band may go either way
  function automatic bit [31:0] allowed_codes(input real offset);
    bit [31:0] partial = 32'b1;
    bit [31:0] next;
    int  trial;
    real trip;
    real above = 1e-6 + NOISE_BAND * NOISE_MV_RMS;
    real below = 1e-6 + NOISE_BAND * NOISE_MV_RMS + HOFF_MV;
    for (int k = 4; k >= 0; k--) begin
      next = '0;
      for (int code = 0; code < 32; code++)
        if (partial[code]) begin
          trial = code | (1 << k);
          trip = offset + (15.5 - units(trial) + 0.5 * channel.weight[31]) * LSB_MV;
          if (trip >= -below) next[trial] = 1'b1;
          if (trip <= above) next[code] = 1'b1;
        end
      partial = next;
    end
    return partial;
  endfunction

  int    cycles, counted;
  real   sum, square, offset, error;
  bit    [31:0] allowed;
  string name;

  initial begin
    case (KIND) 0: name = "tt"; 1: name = "ss_cold"; 2: name = "ff_hot"; default: name = "wide"; endcase
    counted = 0;
    sum = 0.0;
    square = 0.0;
    rms_mv = 0.0;
    worst_mv = 0.0;
    for (int n = 0; n < SEARCHES; n++) begin
      offset_mv = LSB_MV * DRAW_LSB * ($itor($urandom(seed) % 20001) / 10000.0 - 1.0);
      offset = VOFF_MV + offset_mv;
      @(negedge clk);
      rst_n = 1'b0;
      repeat (2) @(negedge clk);
      watch_x = 1'b1;
      rst_n = 1'b1;
      cycles = 0;
      while (!cal_done && cycles < 200) begin
        @(posedge clk);
        #1.0;
        cycles++;
      end

      allowed = allowed_codes(offset);
      if (cal_done === 1'b1 && !half && cycles <= DONE_LIMIT && allowed[trim]) begin
        passed++;
      end else begin
        failed++;
        if (failed <= 5)
          $display("FAIL corner %0s search %0d: offset %.3f mV, code %0d after %0d cycles, allowed %b",
                   name, n, offset, trim, cycles, allowed);
      end

      // Residual inside the span
      if ($abs(offset) <= 15.0 * LSB_MV) begin
        error = residual(trim, offset);
        counted++;
        sum += error;
        square += error * error;
        if ($abs(error) > worst_mv) worst_mv = $abs(error);
      end
    end

    rms_mv = $sqrt(square / counted);
    $display("corner %0s: LSB %.2f mV, noise %.2f mV rms, unit sigma %.3f, delay %.2f ns, %0d searches: residual %.3f mV rms, mean %.3f mV, worst %.3f mV, %0d failed",
             name, LSB_MV, NOISE_MV_RMS, UNIT_SIGMA, DELAY10_NS, SEARCHES, rms_mv, sum / counted, worst_mv, failed);

    // Without the half step the mean residual would be half an LSB
    if ($abs(sum / counted) < 0.15 * LSB_MV && rms_mv < 0.5 * LSB_MV) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL corner %0s: residual mean %.3f mV, rms %.3f mV", name, sum / counted, rms_mv);
    end
    done = 1'b1;
  end

endmodule

module despik_cal_tb;

  localparam real CLOCK_PERIOD = 20.0;
  localparam int DONE_LIMIT = 90;
  localparam int SEARCH_CYCLES = 72;
  // Two-flop reset synchroniser, then the 16-cycle settling wait
  localparam int START_CYCLES = 18;
  // Two-flop enable synchroniser and its edge detector, then the wait
  localparam int ENABLE_START_CYCLES = 19;

  // Channel of the sequence checks: tt figures, exact units, no noise
  localparam real BASELINE_MV = 676.97;
  localparam real VOFF_MV = -0.250396;
  localparam real LSB_MV = 2.26285;
  localparam real HOFF_MV = 0.131394;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cal_en = 1'b0;
  logic       hit;
  logic       channel_hit;
  logic [4:0] trim;
  logic       half;
  logic       cal_done;

  real        offset_mv = 0.0;
  real        vth_mv = BASELINE_MV;
  real        q_fc = 0.0;
  logic       q_strobe = 1'b0;
  logic       trim_en = 1'b1;
  logic       hyst_pin = 1'b1;
  logic [2:0] tp = 3'd3;
  real        sh_mv, csa_mv;

  bit  glitch_on = 1'b0;
  bit  glitch = 1'b0;
  bit  watch_x = 1'b0;
  int  passed = 0;
  int  failed = 0;
  int  x_cycles = 0;
  int  last_done_cycles = 0;

  despik_cal dut (.*);

  despik_channel #(.BASELINE_MV(BASELINE_MV), .VOFF_MV(VOFF_MV), .LSB_MV(LSB_MV), .HOFF_MV(HOFF_MV)) channel (
    .q_fc, .q_strobe, .vth_mv, .offset_mv, .trim, .half, .trim_en, .hyst_en(hyst_pin & cal_done), .tp,
    .hit(channel_hit), .sh_mv, .csa_mv
  );

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // Corners: the sign-off's tt, ss_cold and ff_hot trim and disc figures, and a wide LSB with a disc at
  // the delay limit; each with noise of 1.0 and 1.35 mV rms, and without noise but with its own unit draw
  localparam int CORNERS = 12;

  function automatic real lsb_of(input int kind);
    case (kind) 0: return 2.26285; 1: return 2.27985; 2: return 2.28899; default: return 2.8; endcase
  endfunction

  function automatic real hyst_of(input int kind);
    case (kind) 0: return 2.6687; 1: return 2.07453; 2: return 3.51187; default: return 2.6687; endcase
  endfunction

  function automatic real hoff_of(input int kind);
    case (kind) 0: return 0.131394; 1: return 0.181631; 2: return 0.0914372; default: return 0.2; endcase
  endfunction

  function automatic real delay_of(input int kind);
    case (kind) 0: return 3.6104; 1: return 4.1213; 2: return 3.0268; default: return 5.0; endcase
  endfunction

  function automatic real noise_of(input int variant);
    case (variant) 0: return 1.0; 1: return 1.35; default: return 0.0; endcase
  endfunction

  bit  corner_done[CORNERS];
  int  corner_passed[CORNERS];
  int  corner_failed[CORNERS];
  int  corner_x[CORNERS];
  real corner_rms[CORNERS];
  real corner_worst[CORNERS];

  for (genvar c = 0; c < CORNERS; c++) begin : corner
    localparam int KIND = c % 4;
    localparam int VARIANT = c / 4;
    calibration_corner #(
      .KIND(KIND), .LSB_MV(lsb_of(KIND)), .HYST_MV(hyst_of(KIND)), .HOFF_MV(hoff_of(KIND)),
      .DELAY10_NS(delay_of(KIND)), .NOISE_MV_RMS(noise_of(VARIANT)),
      .UNIT_SIGMA(KIND == 3 && VARIANT == 2 ? 0.03 : 0.015), .SEED(11 + c), .SEARCHES(VARIANT == 2 ? 150 : 600)
    ) bench (
      .clk, .done(corner_done[c]), .passed(corner_passed[c]), .failed(corner_failed[c]), .x_cycles(corner_x[c]),
      .rms_mv(corner_rms[c]), .worst_mv(corner_worst[c])
    );
  end

  assign hit = channel_hit ^ glitch;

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
  function automatic bit code_ok(input int code, input real offset);
    automatic real target = 15.5 + offset / LSB_MV;
    automatic real fraction = target - $floor(target);
    if (fraction > 0.5 - 1e-6 && fraction < 0.5 + 1e-6)
      return code == clip(int'($floor(target))) || code == clip(int'($floor(target)) + 1);
    return code == clip(int'($floor(target + 0.5)));
  endfunction

  // Set the channel's whole offset at the disc input
  task automatic set_offset(input real offset);
    offset_mv = offset - VOFF_MV;
  endtask

  function automatic real offset();
    return VOFF_MV + offset_mv;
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

  // Follow one search from its start, checking HALF, the hysteresis and the cycle count
  task automatic follow_search(input string what, input int expected_start = START_CYCLES,
                               input int limit = DONE_LIMIT);
    automatic int cycles = 0;
    automatic int half_cycles = 0;
    automatic bit half_ok = 1'b1;
    automatic bit hysteresis_off = 1'b1;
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
        if (channel.hyst_en !== 1'b0) hysteresis_off = 1'b0;
      end else if (seen_half && !cal_done) begin
        half_ok = 1'b0;
      end
    end
    last_done_cycles = cycles;
    check(expected_start == 0 || start_cycles == expected_start,
          $sformatf("%s: search starts at cycle %0d", what, start_cycles));
    check(cal_done === 1'b1, {what, ": cal_done asserted"});
    check(cycles <= limit, $sformatf("%s: cal_done after %0d cycles", what, cycles));
    check(seen_half && half_ok && half_cycles == SEARCH_CYCLES, $sformatf("%s: half held for %0d search cycles", what, half_cycles));
    check(hysteresis_off, {what, ": hysteresis off during the search"});
    check(half == 1'b0, {what, ": half released at cal_done"});
  endtask

  task automatic calibrate(input real offset_v, input bit with_glitch);
    automatic logic [4:0] code;
    set_offset(offset_v);
    glitch_on = with_glitch;
    apply_reset(1'b1);
    follow_search($sformatf("offset %.3f mV", offset_v));
    code = trim;
    check(code_ok(code, offset_v),
          $sformatf("offset %.3f mV: code %0d, expected round(%.3f)", offset_v, code, 15.5 + offset_v / LSB_MV));
    check(channel.hyst_en === 1'b1, "hysteresis on after cal_done");

    // Hold the code while the comparator moves
    set_offset(-offset_v);
    repeat (40) @(negedge clk);
    check(trim == code && cal_done && !half, "code held after cal_done");
    glitch_on = 1'b0;
  endtask

  real offsets[$];
  logic [4:0] held;
  real worst_rms = 0.0;
  real worst_residual = 0.0;

  initial begin
    $timeformat(-9, 1, " ns", 10);
    $display("despik_cal_tb: start");

    // Spread, both sides of each decision point clear of the release band, and beyond the span
    for (int k = -36; k <= 36; k++) begin
      offsets.push_back(k * 0.5 * LSB_MV);
      offsets.push_back(k * 0.5 * LSB_MV + HOFF_MV + 0.02);
      offsets.push_back(k * 0.5 * LSB_MV - HOFF_MV - 0.02);
    end
    offsets.push_back(45.0);
    offsets.push_back(-45.0);
    offsets.push_back(100.0);
    offsets.push_back(-100.0);

    $display("sweep: %0d offsets", offsets.size());
    foreach (offsets[i]) calibrate(offsets[i], 1'b0);
    $display("sweep: done, %0d passed, %0d failed so far, cal_done after %0d cycles",
             passed, failed, last_done_cycles);

    $display("glitches: one inverted HIT cycle in seven");
    foreach (offsets[i]) if (i % 5 == 0) calibrate(offsets[i], 1'b1);
    $display("glitches: done");

    // No search when cal_en is low at reset release
    $display("idle: cal_en low at reset release");
    set_offset(20.0);
    apply_reset(1'b0);
    repeat (150) @(negedge clk);
    check(trim == 5'b10000 && !half && !cal_done, "cal_en low: mid-code, no search");

    // Start from idle on a cal_en rise
    $display("recalibration: cal_en rises while idle");
    cal_en = 1'b1;
    follow_search("cal_en rise from idle", ENABLE_START_CYCLES, DONE_LIMIT + 1);
    check(code_ok(trim, offset()), $sformatf("idle start: code %0d", trim));

    // Hold with cal_en low after done, then recalibrate
    $display("recalibration: cal_en low after done, then high");
    held = trim;
    cal_en = 1'b0;
    set_offset(-10.0);
    repeat (60) @(negedge clk);
    check(trim == held && cal_done && !half, "cal_en low after done holds the code");
    cal_en = 1'b1;
    repeat (4) @(negedge clk);
    check(!cal_done, "cal_done drops on recalibration");
    follow_search("recalibration", 0);
    check(code_ok(trim, offset()), $sformatf("recalibration: code %0d", trim));

    // Abort halfway through a search
    $display("abort: cal_en falls mid-search");
    set_offset(12.0);
    apply_reset(1'b1);
    repeat (50) @(negedge clk);
    check(half == 1'b1, "search under way before abort");
    cal_en = 1'b0;
    repeat (4) @(negedge clk);
    check(trim == 5'b10000 && !half && !cal_done, "abort: mid-code, half 0, cal_done 0");
    repeat (100) @(negedge clk);
    check(trim == 5'b10000 && !half && !cal_done, "abort: state held");

    // Restart after an abort with votes of the first trial stored: every
    // vote of the aborted trial is a hit, every vote after the restart a miss
    $display("abort: restart with votes of the aborted trial stored");
    set_offset(30.0);
    apply_reset(1'b1);
    repeat (START_CYCLES + 13) @(negedge clk);
    cal_en = 1'b0;
    repeat (4) @(negedge clk);
    set_offset(-30.0);
    cal_en = 1'b1;
    follow_search("restart after abort", ENABLE_START_CYCLES, DONE_LIMIT + 1);
    check(code_ok(trim, offset()), $sformatf("restart after abort: code %0d", trim));
    cal_en = 1'b0;
    repeat (4) @(negedge clk);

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
    check(code_ok(trim, offset()), $sformatf("after mid-search reset: code %0d", trim));

    // Pulse RST_N for one cycle after a finished calibration
    $display("reset: rst_n pulse after calibration");
    set_offset(25.0);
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
    check(code_ok(trim, offset()), $sformatf("after reset pulse: code %0d", trim));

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

    // Corners run alongside from the start; collect them
    $display("corners: waiting for the noisy and spread searches");
    foreach (corner_done[c]) wait (corner_done[c]);
    foreach (corner_done[c]) begin
      passed += corner_passed[c];
      failed += corner_failed[c];
      x_cycles += corner_x[c];
      if (corner_rms[c] > worst_rms) worst_rms = corner_rms[c];
      if (corner_worst[c] > worst_residual) worst_residual = corner_worst[c];
    end
    $display("residual_rms_mv = %.4f", worst_rms);
    $display("residual_worst_mv = %.4f", worst_residual);

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("reset_x = %0d", x_cycles);
    $finish;
  end

  initial begin
    #100ms;
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "despik_cal_tb: timeout");
  end

endmodule
