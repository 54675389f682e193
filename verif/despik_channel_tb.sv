// Channel model harness
`timescale 1ns/1ps

module despik_channel_tb #(
  parameter real BASELINE_MV = 676.981,
  parameter real GAIN_MV_FC = 17.7034,
  parameter real Q_FIT_FC = 4.0,
  parameter real GAIN20_RATIO = 0.984778,
  parameter real Q_BIG_FC = 20.0,
  parameter real TPEAK_NS = 51.766,
  parameter real RISE50_NS = 24.2158,
  parameter real FALL50_NS = 102.383,
  parameter int TP_CODE = 4,
  parameter real TAU_F_NS = 1124.14,
  parameter real CSA_MV_FC = 17.8333,
  parameter real TAIL_PCT = 0.0128454,
  parameter real VOFF_MV = -0.216827,
  parameter real LSB_MV = 2.26226,
  parameter real HYST_MV = 2.79621,
  parameter real HOFF_MV = 0.288351,
  parameter real DELAY10_NS = 3.95993,
  parameter real DELAY40_NS = 2.37538,
  parameter real NOISE_MV_RMS = 0.0,
  parameter real UNIT_SIGMA = 0.0,
  parameter int SEED = 1,
  parameter real STEP_NS = 0.5
);

  // Peak window after each pulse, and the run's length after the last one
  localparam real WINDOW_NS = 300.0;
  localparam real AFTER_NS = 5000.0;
  // Linearity pulses are this far apart. Each peak is read against SH just before
  // its pulse, so the residue of the one before needs only to be flat over the window.
  localparam real SPACING_NS = 8000.0;

  real        q_fc = 0.0;
  logic       q_strobe = 1'b0;
  real        vth_mv = 0.0;
  real        offset_mv = 0.0;
  logic [4:0] trim = 5'b10000;
  logic       half = 1'b0;
  logic       trim_en = 1'b0;
  logic       hyst_en = 1'b0;
  logic [2:0] tp = 3'(TP_CODE);
  logic       hit;
  real        sh_mv, csa_mv;

  despik_channel #(
    .BASELINE_MV(BASELINE_MV), .GAIN_MV_FC(GAIN_MV_FC), .Q_FIT_FC(Q_FIT_FC), .GAIN20_RATIO(GAIN20_RATIO),
    .Q_BIG_FC(Q_BIG_FC), .TPEAK_NS(TPEAK_NS), .RISE50_NS(RISE50_NS),
    .FALL50_NS(FALL50_NS), .TP_CODE(TP_CODE), .TAU_F_NS(TAU_F_NS), .CSA_MV_FC(CSA_MV_FC),
    .TAIL_PCT(TAIL_PCT), .VOFF_MV(VOFF_MV), .LSB_MV(LSB_MV), .HYST_MV(HYST_MV), .HOFF_MV(HOFF_MV),
    .DELAY10_NS(DELAY10_NS), .DELAY40_NS(DELAY40_NS), .NOISE_MV_RMS(NOISE_MV_RMS), .UNIT_SIGMA(UNIT_SIGMA),
    .SEED(SEED), .STEP_NS(STEP_NS)
  ) channel (.*);

  real pulse_time[$];
  real pulse_charge[$];
  real pulse_before[$];
  real pulse_lowest[$];
  int  started = 0;

  // Lowest SH inside each open window
  always @(sh_mv)
    for (int k = started - 1; k >= 0 && $realtime <= pulse_time[k] + WINDOW_NS + 1e-6; k--)
      if (sh_mv < pulse_lowest[k]) pulse_lowest[k] = sh_mv;

  // Inject through the model's task, which brings SH up to date first
  task automatic fire(input int k);
    #(pulse_time[k] - $realtime);
    channel.inject(pulse_charge[k]);
    pulse_before[k] = sh_mv;
    pulse_lowest[k] = sh_mv;
    started = k + 1;
  endtask

  function automatic real peak(input int k);
    return pulse_before[k] - pulse_lowest[k];
  endfunction

  task automatic read_pulses(input string name);
    int    file, count, line;
    string text;
    real   t, q;
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "despik_channel_tb: cannot read pulse file %s", name);
    line = 0;
    while ($fgets(text, file)) begin
      line++;
      if (text.len() == 0 || text == "\n" || text[0] == "#") continue;
      count = $sscanf(text, "%f %f", t, q);
      if (count != 2) $fatal(1, "despik_channel_tb: %s line %0d is not \"time_ns charge_fc\"", name, line);
      if (pulse_time.size() > 0 && t < pulse_time[$])
        $fatal(1, "despik_channel_tb: %s line %0d is out of time order", name, line);
      if (t < 0.0) $fatal(1, "despik_channel_tb: %s line %0d has a negative time", name, line);
      pulse_time.push_back(t);
      pulse_charge.push_back(q);
      pulse_before.push_back(0.0);
      pulse_lowest.push_back(0.0);
    end
    $fclose(file);
    if (pulse_time.size() == 0) $fatal(1, "despik_channel_tb: %s holds no pulse", name);
  endtask

  // Trace every 1 ns, 1 ps after the model's grid point so that it reads that point
  task automatic trace(input string name, input real stop);
    int file = $fopen(name, "w");
    if (file == 0) $fatal(1, "despik_channel_tb: cannot write trace file %s", name);
    #0.001;
    for (int n = 0; n <= int'($floor(stop)); n++) begin
      $fdisplay(file, "%0d %.7f %.7f", n, sh_mv, csa_mv);
      #1;
    end
    $fclose(file);
  endtask

  string pulses_name, trace_name;
  real   stop;
  real   reference, worst, error;

  initial begin
    if ($test$plusargs("linearity")) begin
      // Reference pulse at Q_FIT_FC, then 1 to 20 fC
      pulse_time.push_back(SPACING_NS);
      pulse_charge.push_back(Q_FIT_FC);
      for (int q = 1; q <= 20; q++) begin
        pulse_time.push_back(SPACING_NS * (q + 1));
        pulse_charge.push_back(q);
      end
      foreach (pulse_time[k]) begin
        pulse_before.push_back(0.0);
        pulse_lowest.push_back(0.0);
      end
      foreach (pulse_time[k]) fire(k);
      #(WINDOW_NS + 1.0);
      reference = peak(0) / Q_FIT_FC;
      worst = 0.0;
      for (int k = 1; k < pulse_time.size(); k++) begin
        $display("lin %0d %.6f", int'(pulse_charge[k]), peak(k));
        error = $abs(peak(k) / (pulse_charge[k] * reference) - 1.0) * 100.0;
        if (error > worst) worst = error;
      end
      $display("lin_err_pct = %.6f", worst);
      $finish;
    end

    if (!$value$plusargs("pulses=%s", pulses_name))
      $fatal(1, "despik_channel_tb: give +pulses=<file> or +linearity");
    read_pulses(pulses_name);
    stop = pulse_time[$] + AFTER_NS;
    if ($value$plusargs("trace=%s", trace_name))
      fork
        trace(trace_name, stop);
      join_none

    foreach (pulse_time[k]) fire(k);
    #(stop + 0.5 - $realtime);
    foreach (pulse_time[k])
      $display("pulse %0d %.3f %.6f %.6f", k + 1, pulse_time[k], pulse_charge[k], peak(k));
    $finish;
  end

endmodule
