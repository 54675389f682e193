// Channel model harness
`timescale 1ns/1ps

// The model's parameters reach the channel by defparam from a second top module,
// so the harness keeps no copy of their list
module despik_channel_tb;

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
  logic [2:0] tp = 3'(channel.TP_CODE);
  logic       hit;
  real        sh_mv, csa_mv;

  despik_channel channel (.*);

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
      // Reference pulse at the fitting charge, then 1 to 20 fC
      pulse_time.push_back(SPACING_NS);
      pulse_charge.push_back(channel.Q_FIT_FC);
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
      reference = peak(0) / channel.Q_FIT_FC;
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
