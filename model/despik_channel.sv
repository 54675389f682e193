// Despik channel model
`timescale 1ns/1ps

`ifndef SYNTHESIS

module despik_channel #(
  // Defaults are the model testbench's figures at tt, the noise excepted

  // pulse run, mean of SH before the first step
  parameter real BASELINE_MV = 676.982,
  // pulse run, 4 fC step
  parameter real GAIN_MV_FC = 18.3793,
  parameter real Q_FIT_FC = 4.0,
  // pulse run, 20 fC step
  parameter real GAIN20_RATIO = 0.985182,
  parameter real Q_BIG_FC = 20.0,
  // pulse run, 4 fC step
  parameter real TPEAK_NS = 49.697,
  // pulse run, half height of the 4 fC step on the rise and on the fall
  parameter real RISE50_NS = 22.947,
  parameter real FALL50_NS = 98.7224,
  // pulse run, tp search
  parameter int TP_CODE = 3,
  // pulse run, csa_out after the 4 fC step
  parameter real TAU_F_NS = 1123.21,
  // pulse run, csa_out at 4 fC
  parameter real CSA_MV_FC = 17.8474,
  // pulse run, SH from 1.0 to 2.0 us after the 4 fC step
  parameter real TAIL_PCT = 0.0263809,
  // disc run, trim_en low
  parameter real VOFF_MV = -0.308419,
  // disc run, codes 0 and 31
  parameter real LSB_MV = 2.26258,
  // disc run, hysteresis on
  parameter real HYST_MV = 2.81893,
  // disc run, hysteresis off
  parameter real HOFF_MV = 0.251795,
  // disc run, 10 mV overdrive
  parameter real DELAY10_NS = 3.32384,
  // disc run, 40 mV overdrive
  parameter real DELAY40_NS = 2.06843,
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
  real order, width, lag, integrator, peak;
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
  bit  ready = 1'b0;
  bit  twin = 1'b0;
  real trip_now = 0.0;

  event wake, arm;

  initial hit = 1'b0;

  // Half-height point of x^n exp(n (1 - x)), x_r < 1 or x_f > 1, where ln x + 1 - x = -ln 2 / n
  function automatic real half_point(input real n, input bit falling);
    real low, high, middle, target;
    target = -$ln(2.0) / n;
    low = falling ? 1.0 : 0.0;
    high = falling ? 2.0 : 1.0;
    while (falling && $ln(high) + 1.0 - high > target) high *= 2.0;
    repeat (64) begin
      middle = 0.5 * (low + high);
      if ((middle > 0.0 && $ln(middle) + 1.0 - middle > target) == falling) low = middle; else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Rise over fall of the half-height points about the peak, a function of n alone
  function automatic real skew(input real n);
    return (1.0 - half_point(n, 1'b0)) / (half_point(n, 1'b1) - 1.0);
  endfunction

  // Residual through the integrator: g(s) = tau_f / (tau_f - tau_i) (exp(-s/tau_f) - exp(-s/tau_i)), s = t - t0
  function automatic real residual(input real t);
    real s = t - lag;
    if (s <= 0.0) return 0.0;
    if (twin) return s / integrator * $exp(-s / integrator);
    return TAU_F_NS / (TAU_F_NS - integrator) * ($exp(-s / TAU_F_NS) - $exp(-s / integrator));
  endfunction

  // Integral of the residual from the step to t
  function automatic real residual_area(input real t);
    real s = t - lag;
    if (s <= 0.0) return 0.0;
    if (twin) return integrator - (s + integrator) * $exp(-s / integrator);
    return TAU_F_NS / (TAU_F_NS - integrator)
         * (TAU_F_NS * (1.0 - $exp(-s / TAU_F_NS)) - integrator * (1.0 - $exp(-s / integrator)));
  endfunction

  // CR-(RC)^n body h(t) = x^n exp(n (1 - x)), x = (t - t0) / T, unit peak at TPEAK_NS
  function automatic real body(input real t);
    real x = (t - lag) / width;
    if (x <= 0.0) return 0.0;
    return $exp(order * ($ln(x) + 1.0 - x));
  endfunction

  // Unnormalised pulse h + rho g
  function automatic real pulse(input real t);
    return body(t) + rho * residual(t);
  endfunction

  // Highest point of the pulse: a scan, then golden sections around the best sample
  task automatic find_peak(output real value, output real at);
    real step, best, low, high, a, b, golden;
    int  index;
    step = 10.0 * width / 500.0;
    best = -1.0e30;
    index = 1;
    for (int k = 1; k <= 500; k++)
      if (pulse(lag + k * step) > best) begin
        best = pulse(lag + k * step);
        index = k;
      end
    low = lag + (index - 1) * step;
    high = lag + (index + 1) * step;
    golden = 0.5 * ($sqrt(5.0) - 1.0);
    repeat (60) begin
      a = high - golden * (high - low);
      b = low + golden * (high - low);
      if (pulse(a) > pulse(b)) high = b; else low = a;
    end
    at = 0.5 * (low + high);
    value = pulse(at);
  endtask

  // Time at which the pulse crosses 'level' between two times that straddle it
  function automatic real crossing(input real level, input real from, input real to);
    bit  rising = pulse(from) < level;
    real middle;
    repeat (100) begin
      middle = 0.5 * (from + to);
      if ((pulse(middle) < level) == rising) from = middle; else to = middle;
    end
    return 0.5 * (from + to);
  endfunction

  // Order, width, start, residual and peak of a pulse whose h crosses half height at
  // 'rise_at' and 'fall_at' and peaks at 'peak_at'
  task automatic fit_shape(input real rise_at, input real peak_at, input real fall_at);
    real wanted, low, high, rise, fall, mean_residual, previous, at;

    // Order n from the skew of the half-height points, by bisection
    if (!(rise_at > 0.0 && rise_at < peak_at && fall_at > peak_at))
      $fatal(1, "despik_channel: the half-height times %g and %g ns do not lie either side of the peak at %g ns",
             RISE50_NS, FALL50_NS, TPEAK_NS);
    wanted = (peak_at - rise_at) / (fall_at - peak_at);
    low = 0.3;
    high = 12.0;
    if (wanted < skew(low) || wanted > skew(high))
      $fatal(1, "despik_channel: no pulse order from %g to %g fits the half-height times %g and %g ns",
             low, high, RISE50_NS, FALL50_NS);
    repeat (60) begin
      order = 0.5 * (low + high);
      if (skew(order) < wanted) low = order; else high = order;
    end
    order = 0.5 * (low + high);

    // T = (FALL50 - RISE50) / (x_f - x_r), t0 = TPEAK - T
    rise = half_point(order, 1'b0);
    fall = half_point(order, 1'b1);
    width = (fall_at - rise_at) / (fall - rise);
    lag = peak_at - width;

    // Take a start within 0.1 % of TPEAK before the step as the step itself, because
    // rounding of the measured times alone puts a first-order pulse a few ps early
    if (lag < 0.0 && lag > -1e-3 * TPEAK_NS) begin
      lag = 0.0;
      width = peak_at;
    end
    if (lag < 0.0)
      $fatal(1, "despik_channel: the half-height times %g and %g ns need the pulse to start %g ns before its step",
             RISE50_NS, FALL50_NS, -lag);
    integrator = width / order;
    twin = $abs(TAU_F_NS - integrator) < 1e-9 * integrator;

    // Residual scaled to the tail of the 4 fC pulse, whose peak the residual itself lifts
    mean_residual = (residual_area(2000.0) - residual_area(1000.0)) / 1000.0;
    peak = 1.0;
    rho = 0.0;
    for (int k = 0; k < 50; k++) begin
      previous = peak;
      rho = TAIL_PCT / 100.0 * peak / mean_residual;
      find_peak(peak, at);
      if ($abs(peak - previous) < 1e-12) break;
    end
  endtask

  // Height A(Q) = G0 Q (1 - kappa Q). Far beyond the 20 fC fit the parabola would turn
  // down, so the height holds at its top from Q = 1 / (2 kappa) on, as a saturated preamplifier does.
  function automatic real amplitude(input real q);
    if (kappa > 0.0 && q > 0.5 / kappa)
      q = 0.5 / kappa;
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
    real power, response;
    real rise_at, peak_at, fall_at, top, top_time, end_time, shift_rise, shift_peak, shift_fall;
    kappa = (1.0 - GAIN20_RATIO) / (Q_BIG_FC - GAIN20_RATIO * Q_FIT_FC);
    g0 = GAIN_MV_FC / (1.0 - kappa * Q_FIT_FC);

    // Fit h to the measured times less the shift of its crossings and peak that the
    // residual brings, because at a tail of 0.2 % the fall alone moves by 0.4 ns
    rise_at = RISE50_NS;
    peak_at = TPEAK_NS;
    fall_at = FALL50_NS;
    for (int k = 0; k < 30; k++) begin
      fit_shape(rise_at, peak_at, fall_at);
      find_peak(top, top_time);
      end_time = top_time;
      while (pulse(end_time) > 0.5 * top && end_time < lag + 100.0 * width) end_time += 0.1 * width;
      if (pulse(end_time) > 0.5 * top)
        $fatal(1, "despik_channel: a tail of %g %% keeps the pulse above half its height", TAIL_PCT);
      shift_rise = crossing(0.5 * top, lag, top_time) - lag - width * half_point(order, 1'b0);
      shift_peak = top_time - lag - width;
      shift_fall = crossing(0.5 * top, top_time, end_time) - lag - width * half_point(order, 1'b1);
      if ($abs(RISE50_NS - shift_rise - rise_at) + $abs(TPEAK_NS - shift_peak - peak_at)
          + $abs(FALL50_NS - shift_fall - fall_at) < 1e-6) break;
      rise_at = RISE50_NS - shift_rise;
      peak_at = TPEAK_NS - shift_peak;
      fall_at = FALL50_NS - shift_fall;
    end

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
    ready = 1'b1;
  end

  // Band-pass of white noise: a low pass less its own low pass, like the CR-RC band
  task step_noise();
    noise_low = noise_decay * noise_low + (1.0 - noise_decay) * $itor($dist_normal(seed, 0, 1000000)) * 1e-6;
    noise_lower = noise_decay * noise_lower + (1.0 - noise_decay) * noise_low;
    noise_mv = NOISE_MV_RMS * noise_scale * (noise_low - noise_lower);
  endtask

  // One static task with the shape written out, because Icarus calls are slow; it never waits
  task evaluate();
    real now, sh, csa, age, shifted, x, body_mv, tail, preamp;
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
      shifted = age - lag;
      preamp = CSA_MV_FC * pulse_charge[k] * $exp(-age / TAU_F_NS);
      if (shifted > 0.0) begin
        tail = pulse_amplitude[k] * rho * (twin ? shifted / integrator * $exp(-shifted / integrator)
               : TAU_F_NS / (TAU_F_NS - integrator) * ($exp(-shifted / TAU_F_NS) - $exp(-shifted / integrator)));
        x = shifted / width;
        body_mv = pulse_amplitude[k] * $exp(order * ($ln(x) + 1.0 - x));
      end else begin
        tail = 0.0;
        body_mv = 0.0;
      end
      if (age > LIFE_NS && $abs(tail) < RESIDUE_MV && $abs(preamp) < RESIDUE_MV) begin
        pulse_time.delete(k);
        pulse_amplitude.delete(k);
        pulse_charge.delete(k);
      end else begin
        sh -= body_mv + tail;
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
    end else begin
      pending = 1'b0;
    end
  endtask

  task inject(input real q);
    wait (ready);
    evaluate();
    pulse_time.push_back($realtime);
    // Divide by the peak of h + rho g, so that A(Q) stays the peak height
    pulse_amplitude.push_back(amplitude(q) / peak);
    pulse_charge.push_back(q);
    -> wake;
  endtask

  always @(posedge q_strobe) inject(q_fc);

  // Trip level of the pins; HIT holds while any of them is unknown
  task read_pins();
    known = !$isunknown(trim) && !$isunknown(half) && !$isunknown(trim_en) && !$isunknown(hyst_en);
    if (known) trip_now = trip_level();
  endtask

  // Pin events before the fit are read again once it is done
  always @(trim, half, trim_en, hyst_en, vth_mv, offset_mv) if (ready) begin
    read_pins();
    evaluate();
    -> wake;
  end

  task check_tp();
    if (!$isunknown(tp) && tp != 3'(TP_CODE) && !tp_warned) begin
      $display("despik_channel: warning: tp = %0d, but the model is fitted at tp = %0d only; keeping that shape",
               tp, TP_CODE);
      tp_warned = 1'b1;
    end
  endtask

  always @(tp) check_tp();

  // Step while a pulse or the noise is alive, else sleep until the next charge or input
  initial begin
    // Pins set by initialisers give no event, so read them once
    wait (ready);
    #0;
    read_pins();
    check_tp();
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
