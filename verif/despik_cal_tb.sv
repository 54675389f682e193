// Calibration logic testbench
`timescale 1ns/1ps

module despik_cal_tb;

  localparam real CLOCK_PERIOD = 20.0;
  localparam real COMPARATOR_DELAY = 25.0;
  localparam int DONE_LIMIT = 90;
  localparam int SEARCH_CYCLES = 72;
  // Shaped threshold noise: CR-RC of 40 ns, stepped every 2 ns
  localparam real NOISE_STEP = 2.0;
  localparam real NOISE_TAU = 40.0;
  // Unit current spread of the trim DAC, the design's 0.25 LSB DNL at 3 sigma over 31 units
  localparam real UNIT_SIGMA = 0.015;
  localparam int NOISY_SEARCHES = 2500;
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
  real lsb = 2.6e-3;
  real noise_rms = 0.0;
  real noise_v = 0.0;
  real noise_scale = 1.0;
  real weight[0:31];
  int  seed = 4711;

  // Corners of the noisy searches: LSB and rms noise at the disc input
  real corner_lsb[4] = '{2.6e-3, 2.6e-3, 3.6e-3, 3.6e-3};
  real corner_noise[4] = '{1.0e-3, 1.35e-3, 1.0e-3, 1.35e-3};
  real worst_rms = 0.0;
  real worst_residual = 0.0;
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

  // Trim in units: bit k steers units 2^k - 1 to 2^(k+1) - 2, the half step is unit 31
  function automatic real trim_units(input logic [4:0] code, input logic half_step);
    automatic real sum = 0.0;
    for (int k = 0; k < 5; k++)
      if (code[k])
        for (int unit = (1 << k) - 1; unit < (1 << (k + 1)) - 1; unit++)
          sum += weight[unit];
    if (half_step) sum -= 0.5 * weight[31];
    return sum;
  endfunction

  // Threshold error left at a code with the half step off
  function automatic real residual(input logic [4:0] code, input real offset_v);
    return (15.5 - trim_units(code, 1'b0)) * lsb + offset_v;
  endfunction

  // Behavioural channel: HIT while the threshold error and the noise are positive.
  // The DAC level follows the code after the comparator delay.
  real dac_level = 15.5 * 2.6e-3;

  always @(trim, half, lsb)
    dac_level <= #(COMPARATOR_DELAY) (15.5 - trim_units(trim, half)) * lsb;

  always @(dac_level, offset, noise_v)
    ideal_hit = (dac_level + offset + noise_v) > 0.0;

  // Shaped noise: a high pass and a low pass of white noise, scaled to noise_rms.
  // It is stepped in 2 ns sub-steps once a cycle, half a cycle before the synchroniser samples.
  real low = 0.0;
  real lower = 0.0;
  real decay;

  always @(negedge clk)
    if (noise_rms > 0.0) begin
      for (int k = 0; k < int'(CLOCK_PERIOD / NOISE_STEP); k++) begin
        low = decay * low + (1.0 - decay) * $itor($dist_normal(seed, 0, 1000000)) * 1e-6;
        lower = decay * lower + (1.0 - decay) * low;
      end
      noise_v = noise_rms * noise_scale * (low - lower);
    end else if (noise_v != 0.0) begin
      noise_v = 0.0;
    end

  // Scale of the shaped noise for unit rms, from a long record of the same filter
  function automatic real shaped_noise_scale(input int records);
    automatic real decay = $exp(-NOISE_STEP / NOISE_TAU);
    automatic real a = 0.0;
    automatic real b = 0.0;
    automatic real sum = 0.0;
    automatic int draw = 1234;
    for (int k = 0; k < records; k++) begin
      a = decay * a + (1.0 - decay) * $itor($dist_normal(draw, 0, 1000000)) * 1e-6;
      b = decay * b + (1.0 - decay) * a;
      if (k >= 1000) sum += (a - b) * (a - b);
    end
    return 1.0 / $sqrt(sum / (records - 1000));
  endfunction

  // Unit weights: exact, or drawn with the unit spread
  task automatic set_weights(input bit spread);
    for (int unit = 0; unit < 32; unit++)
      weight[unit] = spread ? 1.0 + UNIT_SIGMA * $itor($dist_normal(seed, 0, 1000000)) * 1e-6 : 1.0;
  endtask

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
    automatic real target = 15.5 + offset_v / lsb;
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
  task automatic follow_search(input string what, input int expected_start = START_CYCLES,
                               input int limit = DONE_LIMIT);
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
    check(cycles <= limit, $sformatf("%s: cal_done after %0d cycles", what, cycles));
    check(seen_half && half_ok && half_cycles == SEARCH_CYCLES, $sformatf("%s: half held for %0d search cycles", what, half_cycles));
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
          $sformatf("offset %.3f mV: code %0d, expected round(%.3f)", offset_v * 1e3, code, 15.5 + offset_v / lsb));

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
    decay = $exp(-NOISE_STEP / NOISE_TAU);
    set_weights(1'b0);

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
    follow_search("cal_en rise from idle", ENABLE_START_CYCLES, DONE_LIMIT + 1);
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

    // Restart after an abort with votes of the first trial stored: every
    // vote of the aborted trial is a hit, every vote after the restart a miss
    $display("abort: restart with votes of the aborted trial stored");
    offset = 30e-3;
    apply_reset(1'b1);
    repeat (START_CYCLES + 13) @(negedge clk);
    cal_en = 1'b0;
    repeat (4) @(negedge clk);
    offset = -30e-3;
    cal_en = 1'b1;
    follow_search("restart after abort", ENABLE_START_CYCLES, DONE_LIMIT + 1);
    check(code_ok(trim, offset), $sformatf("restart after abort: code %0d", trim));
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

    // Noisy searches at the corners' LSB and noise, with unit spread and delay
    noise_scale = shaped_noise_scale(200000);
    cal_en = 1'b1;
    foreach (corner_lsb[c]) noisy_searches(corner_lsb[c], corner_noise[c], c);
    noise_rms = 0.0;
    $display("residual_rms_mv = %.4f", worst_rms * 1e3);
    $display("residual_worst_mv = %.4f", worst_residual * 1e3);

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("reset_x = %0d", x_cycles);
    $finish;
  end

  // Search from offsets spread evenly over the span, a new unit draw every 50 searches
  task automatic noisy_searches(input real lsb_v, input real noise_v_rms, input int index);
    automatic real sum = 0.0;
    automatic real worst = 0.0;
    automatic real error_v;
    automatic int cycles;
    lsb = lsb_v;
    noise_rms = noise_v_rms;
    for (int n = 0; n < NOISY_SEARCHES; n++) begin
      if (n % 50 == 0) set_weights(1'b1);
      offset = lsb * 15.0 * ($itor($urandom(seed) % 20001) / 10000.0 - 1.0);
      @(negedge clk);
      rst_n = 1'b0;
      repeat (2) @(negedge clk);
      rst_n = 1'b1;
      cycles = 0;
      while (!cal_done && cycles < 200) begin
        @(posedge clk);
        #1.0;
        cycles++;
      end
      check(cal_done === 1'b1 && !half, $sformatf("noisy search %0d ends with cal_done", n));
      error_v = residual(trim, offset);
      sum += error_v * error_v;
      if ($abs(error_v) > worst) worst = $abs(error_v);
    end
    $display("noisy searches: LSB %.1f mV, noise %.2f mV rms, %0d searches: residual %.3f mV rms, worst %.3f mV",
             lsb * 1e3, noise_rms * 1e3, NOISY_SEARCHES, $sqrt(sum / NOISY_SEARCHES) * 1e3, worst * 1e3);
    if ($sqrt(sum / NOISY_SEARCHES) > worst_rms) worst_rms = $sqrt(sum / NOISY_SEARCHES);
    if (worst > worst_residual) worst_residual = worst;
  endtask

  initial begin
    #100ms;
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "despik_cal_tb: timeout");
  end

endmodule
