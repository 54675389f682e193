// Despik channel model
`timescale 1ns/1ps

`ifndef SYNTHESIS

module despik_channel #(
  // pulse run, mean of SH before the first step
  parameter real BASELINE_MV = 676.981,
  // pulse run, 4 fC step
  parameter real GAIN_MV_FC = 17.7105,
  parameter real Q_FIT_FC = 4.0,
  // pulse run, 20 fC step
  parameter real GAIN20_RATIO = 0.985842,
  parameter real Q_BIG_FC = 20.0,
  // pulse run, 4 fC step
  parameter real TPEAK_NS = 51.0543,
  // pulse run, tp search
  parameter int TP_CODE = 4,
  // pulse run, csa_out after the 4 fC step
  parameter real TAU_F_NS = 1061.0,
  // pulse run, csa_out at 4 fC
  parameter real CSA_MV_FC = 18.85,
  // pulse run, SH from 1.0 to 2.0 us after the 4 fC step
  parameter real TAIL_PCT = 0.191249,
  // disc run, trim_en low
  parameter real VOFF_MV = -0.113069,
  // disc run, codes 0 and 31
  parameter real LSB_MV = 2.26267,
  // disc run, hysteresis on
  parameter real HYST_MV = 2.64084,
  // disc run, hysteresis off
  parameter real HOFF_MV = 0.150675,
  // disc run, 10 mV overdrive
  parameter real DELAY10_NS = 3.9767,
  // disc run, 40 mV overdrive
  parameter real DELAY40_NS = 2.5,
  // noise run (.noise at SH)
  parameter real NOISE_MV_RMS = 0.0,
  // set by the testbench
  parameter real UNIT_SIGMA = 0.0,
  parameter int SEED = 1,
  parameter real STEP_NS = 0.5
) (
  input  real        q_fc,
  input  logic       q_strobe,
  input  real        vth_mv,
  input  real        offset_mv,
  input  logic [4:0] trim,
  input  logic       half,
  input  logic       trim_en,
  input  logic       hyst_en,
  input  logic [2:0] tp,
  output logic       hit,
  output real        sh_mv,
  output real        csa_mv
);

  // Pulses older than this are dropped once their residue is below 1 uV
  localparam real LIFE_NS = 40.0 * TPEAK_NS;
  localparam real RESIDUE_MV = 1e-3;
  // Time rounding of the 1 ps timescale
  localparam real SLACK_NS = 1e-3;

  real weight[0:31];
  real kappa, g0, rho;
  real delay_a, delay_b;

  real pulse_time[$];
  real pulse_amplitude[$];
  real pulse_charge[$];

  integer seed = SEED;
  real noise_decay, noise_scale;
  real noise_low = 0.0;
  real noise_lower = 0.0;
  real noise_mv = 0.0;
  real next_grid = 0.0;

  real last_time = 0.0;
  real last_distance = 0.0;
  real last_trip = 0.0;
  real last_untrip = 0.0;
  real last_vth = 0.0;
  bit  pending = 1'b0;
  real cross_time = 0.0;
  real overdrive = 0.0;
  real fire_time = 0.0;
  bit  tp_warned = 1'b0;
  bit  known = 1'b0;
  bit  twin = $abs(TAU_F_NS - TPEAK_NS) < 1e-9 * TPEAK_NS;
  real trip_now = 0.0;

  event wake, arm;

  initial hit = 1'b0;

  // Integral of the residual from 0 to t
  function automatic real residual_area(input real t);
    if ($abs(TAU_F_NS - TPEAK_NS) < 1e-9 * TPEAK_NS)
      return TPEAK_NS - (t + TPEAK_NS) * $exp(-t / TPEAK_NS);
    return TAU_F_NS / (TAU_F_NS - TPEAK_NS)
         * (TAU_F_NS * (1.0 - $exp(-t / TAU_F_NS)) - TPEAK_NS * (1.0 - $exp(-t / TPEAK_NS)));
  endfunction

  function automatic real amplitude(input real q);
    return g0 * q * (1.0 - kappa * q);
  endfunction

  // Units steered by the code: bit k takes units 2^k - 1 to 2^(k+1) - 2
  function automatic real units(input logic [4:0] code);
    real sum = 0.0;
    for (int k = 0; k < 5; k++)
      if (code[k])
        for (int unit = (1 << k) - 1; unit <= (1 << (k + 1)) - 2; unit++)
          sum += weight[unit];
    return sum;
  endfunction

  function automatic real trip_level();
    real level = VOFF_MV + offset_mv;
    if (trim_en)
      level += (15.5 - units(trim) + (half ? 0.5 * weight[31] : 0.0)) * LSB_MV;
    return level;
  endfunction

  // Fit the shape and draw the units
  initial begin
    real mean_residual, power, response;
    kappa = (1.0 - GAIN20_RATIO) / (Q_BIG_FC - GAIN20_RATIO * Q_FIT_FC);
    g0 = GAIN_MV_FC / (1.0 - kappa * Q_FIT_FC);
    mean_residual = (residual_area(2000.0) - residual_area(1000.0)) / 1000.0;
    rho = TAIL_PCT / 100.0 / mean_residual;

    // Delay a + b / sqrt(od) through the 10 and 40 mV points
    delay_b = (DELAY10_NS - DELAY40_NS) / (1.0 / $sqrt(10.0) - 1.0 / $sqrt(40.0));
    delay_a = DELAY10_NS - delay_b / $sqrt(10.0);

    for (int unit = 0; unit < 32; unit++)
      weight[unit] = 1.0 + UNIT_SIGMA * $itor($dist_normal(seed, 0, 1000000)) * 1e-6;

    // Scale the band-pass noise to unit rms from its impulse response
    noise_decay = $exp(-STEP_NS / TPEAK_NS);
    power = 0.0;
    for (int n = 0; n < 100.0 * TPEAK_NS / STEP_NS + 100; n++) begin
      response = (1.0 - noise_decay) * noise_decay ** n * (1.0 - (1.0 - noise_decay) * (n + 1));
      power += response * response;
    end
    noise_scale = 1.0 / $sqrt(power);

    // Start the noise from its settled state
    if (NOISE_MV_RMS > 0.0)
      for (int n = 0; n < 20.0 * TPEAK_NS / STEP_NS; n++)
        step_noise();
  end

  // Band-pass of white noise: a low pass less its own low pass, like the CR-RC band
  task step_noise();
    noise_low = noise_decay * noise_low + (1.0 - noise_decay) * $itor($dist_normal(seed, 0, 1000000)) * 1e-6;
    noise_lower = noise_decay * noise_lower + (1.0 - noise_decay) * noise_low;
    noise_mv = NOISE_MV_RMS * noise_scale * (noise_low - noise_lower);
  endtask

  // One static task with the shape written out, because Icarus calls are slow; it never waits
  task evaluate();
    real now, sh, csa, age, tail, preamp;
    real untrip, distance, level;
    bit  same;
    now = $realtime;
    sh = BASELINE_MV;
    csa = 0.0;

    // Advance the noise on the grid only, so that its draw does not depend on other events
    if (now >= next_grid - SLACK_NS) begin
      if (NOISE_MV_RMS > 0.0) step_noise();
      next_grid = ($floor(now / STEP_NS + SLACK_NS) + 1.0) * STEP_NS;
    end

    // Superpose every live pulse in closed form, so pile-up adds exactly
    for (int k = pulse_time.size() - 1; k >= 0; k--) begin
      age = now - pulse_time[k];
      tail = pulse_amplitude[k] * rho * (twin ? age / TPEAK_NS * $exp(-age / TPEAK_NS)
             : TAU_F_NS / (TAU_F_NS - TPEAK_NS) * ($exp(-age / TAU_F_NS) - $exp(-age / TPEAK_NS)));
      preamp = CSA_MV_FC * pulse_charge[k] * $exp(-age / TAU_F_NS);
      if (age > LIFE_NS && $abs(tail) < RESIDUE_MV && $abs(preamp) < RESIDUE_MV) begin
        pulse_time.delete(k);
        pulse_amplitude.delete(k);
        pulse_charge.delete(k);
      end else begin
        sh -= pulse_amplitude[k] * (age / TPEAK_NS) * $exp(1.0 - age / TPEAK_NS) + tail;
        csa += preamp;
      end
    end
    sh_mv = sh + noise_mv;
    csa_mv = csa;

    // Discriminator: assert below the trip, release above the release level
    if (known) begin
      untrip = trip_now + (hyst_en ? HYST_MV : HOFF_MV);
      level = hit ? untrip : trip_now;
      distance = sh_mv - vth_mv - level;
      same = trip_now == last_trip && untrip == last_untrip && vth_mv == last_vth;

      if (hit ? distance > 0.0 : distance < 0.0) begin
        if (!pending) begin
          pending = 1'b1;
          overdrive = 0.0;
          // Interpolate the crossing between evaluations, unless a level stepped
          if (same && now > last_time && (hit ? last_distance <= 0.0 : last_distance >= 0.0))
            cross_time = last_time + (now - last_time) * last_distance / (last_distance - distance);
          else
            cross_time = now;
        end

        // Delay set by the overdrive reached so far
        if ($abs(distance) > overdrive) overdrive = $abs(distance);
        fire_time = cross_time + delay_a + delay_b / $sqrt(overdrive < 1.0 ? 1.0 : overdrive);
        if (fire_time < cross_time) fire_time = cross_time;
        if (now >= fire_time - SLACK_NS) begin
          hit = !hit;
          pending = 1'b0;
        end else begin
          -> arm;
        end
      end else begin
        pending = 1'b0;
      end

      last_time = now;
      last_distance = sh_mv - vth_mv - (hit ? untrip : trip_now);
      last_trip = trip_now;
      last_untrip = untrip;
      last_vth = vth_mv;
    end
  endtask

  task inject(input real q);
    evaluate();
    pulse_time.push_back($realtime);
    pulse_amplitude.push_back(amplitude(q));
    pulse_charge.push_back(q);
    -> wake;
  endtask

  always @(posedge q_strobe) inject(q_fc);

  always @(trim, half, trim_en, hyst_en, vth_mv, offset_mv) begin
    known = !$isunknown(trim) && !$isunknown(half) && !$isunknown(trim_en) && !$isunknown(hyst_en);
    if (known) trip_now = trip_level();
    evaluate();
    -> wake;
  end

  always @(tp)
    if (!$isunknown(tp) && tp != 3'(TP_CODE) && !tp_warned) begin
      $display("despik_channel: warning: tp = %0d, but the model is fitted at tp = %0d only; keeping that shape",
               tp, TP_CODE);
      tp_warned = 1'b1;
    end

  // Step while a pulse or the noise is alive, else sleep until the next charge or input
  initial begin
    #0;
    evaluate();
    forever begin
      if (NOISE_MV_RMS > 0.0 || pulse_time.size() > 0)
        #(next_grid - $realtime);
      else
        @(wake);
      evaluate();
    end
  end

  // Fire a pending HIT edge on time; a new overdrive or input re-arms it
  always @(arm)
    while (pending) begin
      fork
        #(fire_time > $realtime + SLACK_NS ? fire_time - $realtime : SLACK_NS);
        @(arm);
      join_any
      disable fork;
      if (pending && $realtime >= fire_time - SLACK_NS) evaluate();
    end

endmodule

`endif
