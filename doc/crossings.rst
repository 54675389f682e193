Crossings
=========

Each block's shortest testbench was run once at the corners beyond the sign-off's three,
as the specification's ranges allow them: slow and cold, fast and hot at 1.71 V, slow and hot
at 1.71 V, and the resistors and capacitors at one extreme against the transistors at the other.
Every figure below, failures too, was typed by tools/crossings.tcl from
"signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0"; do not edit it.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Testbench
     - Corner
     - Figures and rows
   * - headroom (every block's operating point)
     - ss_cold
     - csa_tail_vsd=0.45787, shaper_tail_vsd=0.4512, disc_tail_vsd=0.30798, csa_pair_vsd=0.5314, shaper_pair_vsd=0.51431, csa_pair_margin_mv=450.43, shaper_pair_margin_mv=458.73, disc_pair_margin_mv=489.93, csa_fold_v=0.72073, csa_out_v=0.67446, sh_v=0.67667

       csa_tail_headroom: met on the schematic: 0.457872 V (at least 0.1)

       shaper_tail_headroom: met on the schematic: 0.451199 V (at least 0.1)

       disc_tail_headroom: met on the schematic: 0.307979 V (at least 0.1)

       csa_pair_saturation: met on the schematic: 450.43 mV (at least 50)

       shaper_pair_saturation: met on the schematic: 458.733 mV (at least 50)

       disc_pair_saturation: met on the schematic: 489.931 mV (at least 50)
   * - headroom (every block's operating point)
     - ff_hot_low_supply
     - csa_tail_vsd=0.77524, shaper_tail_vsd=0.78169, disc_tail_vsd=0.57465, csa_pair_vsd=0.36882, shaper_pair_vsd=0.20909, csa_pair_margin_mv=192.85, shaper_pair_margin_mv=95.797, disc_pair_margin_mv=141.55, csa_fold_v=0.56594, csa_out_v=0.67565, sh_v=0.67841

       csa_tail_headroom: met on the schematic: 0.775243 V (at least 0.1)

       shaper_tail_headroom: met on the schematic: 0.781687 V (at least 0.1)

       disc_tail_headroom: met on the schematic: 0.574647 V (at least 0.1)

       csa_pair_saturation: met on the schematic: 192.849 mV (at least 50)

       shaper_pair_saturation: met on the schematic: 95.7971 mV (at least 50)

       disc_pair_saturation: met on the schematic: 141.546 mV (at least 50)
   * - headroom (every block's operating point)
     - ss_hot_low_supply
     - csa_tail_vsd=0.61085, shaper_tail_vsd=0.63027, disc_tail_vsd=0.44614, csa_pair_vsd=0.42336, shaper_pair_vsd=0.35593, csa_pair_margin_mv=286.61, shaper_pair_margin_mv=266.16, disc_pair_margin_mv=303.46, csa_fold_v=0.67578, csa_out_v=0.67506, sh_v=0.6772

       csa_tail_headroom: met on the schematic: 0.61085 V (at least 0.1)

       shaper_tail_headroom: met on the schematic: 0.630266 V (at least 0.1)

       disc_tail_headroom: met on the schematic: 0.44614 V (at least 0.1)

       csa_pair_saturation: met on the schematic: 286.605 mV (at least 50)

       shaper_pair_saturation: met on the schematic: 266.158 mV (at least 50)

       disc_pair_saturation: met on the schematic: 303.46 mV (at least 50)
   * - headroom (every block's operating point)
     - ff_passives_high
     - csa_tail_vsd=0.99563, shaper_tail_vsd=0.99147, disc_tail_vsd=0.79948, csa_pair_vsd=0.36619, shaper_pair_vsd=0.21676, csa_pair_margin_mv=214.25, shaper_pair_margin_mv=118.63, disc_pair_margin_mv=172.48, csa_fold_v=0.52818, csa_out_v=0.67639, sh_v=0.67794

       csa_tail_headroom: met on the schematic: 0.995631 V (at least 0.1)

       shaper_tail_headroom: met on the schematic: 0.991469 V (at least 0.1)

       disc_tail_headroom: met on the schematic: 0.799475 V (at least 0.1)

       csa_pair_saturation: met on the schematic: 214.248 mV (at least 50)

       shaper_pair_saturation: met on the schematic: 118.629 mV (at least 50)

       disc_pair_saturation: met on the schematic: 172.484 mV (at least 50)
   * - headroom (every block's operating point)
     - ss_passives_low
     - csa_tail_vsd=0.42516, shaper_tail_vsd=0.42615, disc_tail_vsd=0.2736, csa_pair_vsd=0.5258, shaper_pair_vsd=0.50768, csa_pair_margin_mv=427.02, shaper_pair_margin_mv=443.95, disc_pair_margin_mv=464.71, csa_fold_v=0.75904, csa_out_v=0.67437, sh_v=0.67676

       csa_tail_headroom: met on the schematic: 0.425162 V (at least 0.1)

       shaper_tail_headroom: met on the schematic: 0.426148 V (at least 0.1)

       disc_tail_headroom: met on the schematic: 0.273604 V (at least 0.1)

       csa_pair_saturation: met on the schematic: 427.019 mV (at least 50)

       shaper_pair_saturation: met on the schematic: 443.949 mV (at least 50)

       disc_pair_saturation: met on the schematic: 464.712 mV (at least 50)
   * - startup (bias)
     - ss_cold
     - final=4.4417e-06..8.9013e-06, settle_us=0.48195

       bias_startup: met on the schematic: 0.481951 us (at most 10)
   * - startup (bias)
     - ff_hot_low_supply
     - final=7.9188e-06..1.5852e-05, settle_us=0.15449

       bias_startup: met on the schematic: 0.154488 us (at most 10)
   * - startup (bias)
     - ss_hot_low_supply
     - final=5.8525e-06..1.172e-05, settle_us=0.20563

       bias_startup: met on the schematic: 0.205629 us (at most 10)
   * - startup (bias)
     - ff_passives_high
     - final=5.2945e-06..1.0603e-05, settle_us=0.27669

       bias_startup: met on the schematic: 0.276694 us (at most 10)
   * - startup (bias)
     - ss_passives_low
     - final=6.8567e-06..1.3733e-05, settle_us=0.4687

       bias_startup: met on the schematic: 0.468705 us (at most 10)
   * - reset (preamplifier)
     - ss_cold
     - ripple=1.3265e-05, sh_before=0.67665, sh_low=0.6743, sh_high=0.67668, ripple_uv=13.265, release_jump_mv=2.3561

       reset_ripple: met on the schematic: 13.2653 uV (at most 1000)

       release_jump: met on the schematic: 2.3561 mV (at most 10)
   * - reset (preamplifier)
     - ff_hot_low_supply
     - ripple=2.2655e-07, sh_before=0.67841, sh_low=0.67475, sh_high=0.67841, ripple_uv=0.22655, release_jump_mv=3.6593

       release_jump: met on the schematic: 3.6593 mV (at most 10)
   * - reset (preamplifier)
     - ss_hot_low_supply
     - ripple=1.8231e-05, sh_before=0.67718, sh_low=0.67465, sh_high=0.6772, ripple_uv=18.231, release_jump_mv=2.5349

       reset_ripple: met on the schematic: 18.2306 uV (at most 1000)

       release_jump: met on the schematic: 2.5349 mV (at most 10)
   * - reset (preamplifier)
     - ff_passives_high
     - ripple=1.7449e-05, sh_before=0.67793, sh_low=0.67405, sh_high=0.67795, ripple_uv=17.449, release_jump_mv=3.8795

       reset_ripple: met on the schematic: 17.4493 uV (at most 1000)

       release_jump: met on the schematic: 3.8795 mV (at most 10)
   * - reset (preamplifier)
     - ss_passives_low
     - ripple=2.0616e-07, sh_before=0.67676, sh_low=0.67388, sh_high=0.67676, ripple_uv=0.20616, release_jump_mv=2.8755

       release_jump: met on the schematic: 2.8755 mV (at most 10)
   * - stab (preamplifier and shaper loops)
     - ss_cold
     - first_hz=1.648e+07..2.1942e+07, first_deg=-103.39..-89.85, last_hz=1.648e+07..2.1942e+07, last_deg=-103.39..-89.85, csa_pm0_deg=76.809, csa_pm7_deg=76.609, csa_unity0_mhz=16.48, csa_unity7_mhz=16.98, csa_dc0_db=50.766, shaper_pm0_deg=89.547, shaper_pm7_deg=90.15, shaper_unity0_mhz=17.171, shaper_unity7_mhz=21.942, shaper_dc0_db=67.335, csa_pm_deg=76.609, shaper_pm_deg=89.547

       csa_phase_margin: met on the schematic: 76.609 deg (at least 45)

       shaper_phase_margin: met on the schematic: 89.5471 deg (at least 45)
   * - stab (preamplifier and shaper loops)
     - ff_hot_low_supply
     - first_hz=1.4933e+07..2.8028e+07, first_deg=-98.905..-93.43, last_hz=1.4933e+07..2.8028e+07, last_deg=-98.905..-93.43, csa_pm0_deg=81.095, csa_pm7_deg=81.458, csa_unity0_mhz=14.933, csa_unity7_mhz=15.338, csa_dc0_db=49, shaper_pm0_deg=82.863, shaper_pm7_deg=86.57, shaper_unity0_mhz=22.451, shaper_unity7_mhz=28.028, shaper_dc0_db=59.825, csa_pm_deg=81.095, shaper_pm_deg=82.863

       csa_phase_margin: met on the schematic: 81.0947 deg (at least 45)

       shaper_phase_margin: met on the schematic: 82.8629 deg (at least 45)
   * - stab (preamplifier and shaper loops)
     - ss_hot_low_supply
     - first_hz=1.4943e+07..2.2478e+07, first_deg=-102.48..-91.733, last_hz=1.4943e+07..2.2478e+07, last_deg=-102.48..-91.733, csa_pm0_deg=77.659, csa_pm7_deg=77.525, csa_unity0_mhz=14.943, csa_unity7_mhz=15.377, csa_dc0_db=50.251, shaper_pm0_deg=87.944, shaper_pm7_deg=88.267, shaper_unity0_mhz=18.118, shaper_unity7_mhz=22.478, shaper_dc0_db=65.373, csa_pm_deg=77.525, shaper_pm_deg=87.944

       csa_phase_margin: met on the schematic: 77.5248 deg (at least 45)

       shaper_phase_margin: met on the schematic: 87.9443 deg (at least 45)
   * - stab (preamplifier and shaper loops)
     - ff_passives_high
     - first_hz=1.3102e+07..1.9444e+07, first_deg=-101.59..-90.051, last_hz=1.3102e+07..1.9444e+07, last_deg=-101.59..-90.051, csa_pm0_deg=78.408, csa_pm7_deg=78.42, csa_unity0_mhz=13.102, csa_unity7_mhz=13.479, csa_dc0_db=50, shaper_pm0_deg=89.215, shaper_pm7_deg=89.949, shaper_unity0_mhz=15.451, shaper_unity7_mhz=19.444, shaper_dc0_db=61.946, csa_pm_deg=78.408, shaper_pm_deg=89.215

       csa_phase_margin: met on the schematic: 78.4076 deg (at least 45)

       shaper_phase_margin: met on the schematic: 89.2149 deg (at least 45)
   * - stab (preamplifier and shaper loops)
     - ss_passives_low
     - first_hz=1.9615e+07..3.5036e+07, first_deg=-101.95..-93.874, last_hz=1.9615e+07..3.5036e+07, last_deg=-101.95..-93.874, csa_pm0_deg=78.054, csa_pm7_deg=78.124, csa_unity0_mhz=19.615, csa_unity7_mhz=20.215, csa_dc0_db=51.261, shaper_pm0_deg=83.384, shaper_pm7_deg=86.126, shaper_unity0_mhz=27.581, shaper_unity7_mhz=35.035, shaper_dc0_db=66.914, csa_pm_deg=78.054, shaper_pm_deg=83.384

       csa_phase_margin: met on the schematic: 78.0537 deg (at least 45)

       shaper_phase_margin: met on the schematic: 83.3843 deg (at least 45)
   * - pulse (preamplifier and shaper)
     - ss_cold
     - search_step=5.005e-07..5.005e-07, search_peak=5.1525e-07..5.5872e-07, tp_code=1, q4_fc=-4.6219, q1_fc=-1.1638, q20_fc=-23.076, tpeak4_ns=51.84, tpeak1_ns=51.805, tpeak20_ns=52.256, gain_mv_fc=15.782, gain1_mv_fc=15.709, gain20_mv_fc=15.254, gain20_ratio=0.96653, under_pct=0.84895, tail_pct=-0.052867, tail_size_pct=0.052867, baseline_mv=676.64

       peaking_1fc: met on the schematic: 51.8054 ns (at least 42.5, at most 57.5)

       peaking_4fc: met on the schematic: 51.8397 ns (at least 42.5, at most 57.5)

       gain: met on the schematic: 15.7816 mV/fC (at least 15, at most 25)

       undershoot: met on the schematic: 0.848947 % (at most 3)

       tail: met on the schematic: 0.052867 % (at most 1)
   * - pulse (preamplifier and shaper)
     - ff_hot_low_supply
     - search_step=5.005e-07, search_peak=5.4313e-07..5.5165e-07, tp_code=6, q4_fc=-3.4251, q1_fc=-0.85631, q20_fc=-17.102, tpeak4_ns=49.492, tpeak1_ns=49.496, tpeak20_ns=49.178, gain_mv_fc=21.011, gain1_mv_fc=21.049, gain20_mv_fc=20.26, gain20_ratio=0.96425, under_pct=0, tail_pct=0.40068, tail_size_pct=0.40068, baseline_mv=678.47

       peaking_1fc: met on the schematic: 49.4964 ns (at least 42.5, at most 57.5)

       peaking_4fc: met on the schematic: 49.4915 ns (at least 42.5, at most 57.5)

       gain: met on the schematic: 21.0111 mV/fC (at least 15, at most 25)

       undershoot: met on the schematic: 0 % (at most 3)

       tail: met on the schematic: 0.400677 % (at most 1)
   * - pulse (preamplifier and shaper)
     - ss_hot_low_supply
     - search_step=5.005e-07, search_peak=5.5123e-07..5.6124e-07, tp_code=0, q4_fc=-4.6215, q1_fc=-1.1554, q20_fc=-23.077, tpeak4_ns=50.938, tpeak1_ns=50.934, tpeak20_ns=51.093, gain_mv_fc=15.67, gain1_mv_fc=15.709, gain20_mv_fc=15.177, gain20_ratio=0.96851, under_pct=0.9721, tail_pct=0.070597, tail_size_pct=0.070597, baseline_mv=677.16

       peaking_1fc: met on the schematic: 50.9339 ns (at least 42.5, at most 57.5)

       peaking_4fc: met on the schematic: 50.9378 ns (at least 42.5, at most 57.5)

       gain: met on the schematic: 15.67 mV/fC (at least 15, at most 25)

       undershoot: met on the schematic: 0.972096 % (at most 3)

       tail: met on the schematic: 0.0705967 % (at most 1)
   * - pulse (preamplifier and shaper)
     - ff_passives_high
     - search_step=5.005e-07, search_peak=5.5666e-07..5.6725e-07, tp_code=0, q4_fc=-4.6215, q1_fc=-1.1554, q20_fc=-23.102, tpeak4_ns=56.176, tpeak1_ns=56.156, tpeak20_ns=56.687, gain_mv_fc=15.451, gain1_mv_fc=15.469, gain20_mv_fc=15.303, gain20_ratio=0.99045, under_pct=1.192, tail_pct=0.095004, tail_size_pct=0.095004, baseline_mv=677.91

       peaking_1fc: met on the schematic: 56.1555 ns (at least 42.5, at most 57.5)

       peaking_4fc: met on the schematic: 56.1765 ns (at least 42.5, at most 57.5)

       gain: met on the schematic: 15.4508 mV/fC (at least 15, at most 25)

       undershoot: met on the schematic: 1.19202 % (at most 3)

       tail: met on the schematic: 0.0950042 % (at most 1)
   * - pulse (preamplifier and shaper)
     - ss_passives_low
     - search_step=5.005e-07, search_peak=5.3649e-07..5.4404e-07, tp_code=7, q4_fc=-3.4273, q1_fc=-0.85687, q20_fc=-17.111, tpeak4_ns=43.323, tpeak1_ns=43.298, tpeak20_ns=43.228, gain_mv_fc=21.73, gain1_mv_fc=21.762, gain20_mv_fc=20.873, gain20_ratio=0.96058, under_pct=0.0070358, tail_pct=0.19971, tail_size_pct=0.19971, baseline_mv=676.82

       peaking_1fc: met on the schematic: 43.2981 ns (at least 42.5, at most 57.5)

       peaking_4fc: met on the schematic: 43.3228 ns (at least 42.5, at most 57.5)

       gain: met on the schematic: 21.7299 mV/fC (at least 15, at most 25)

       undershoot: met on the schematic: 0.00703584 % (at most 3)

       tail: met on the schematic: 0.199711 % (at most 1)
   * - disc (discriminator)
     - ss_cold
     - t_assert_off=5.9836e-06, t_release_off=1.6035e-05, t_assert_on=2.6984e-05, t_release_on=3.7224e-05, trip_off=0.00016563, release_off=0.00034726, trip_on=0.00016277, release_on=0.0022373, trip_mv=0.16563, h_off_mv=0.18163, h_mv=2.0745, assert_move_mv=-0.0028628, disc_tail_vsd=0.27725..0.27725, disc_pair_vsd=0.68131..0.68131, i_disc=0.0001802, i_dac=1.5959e-05, disc_ua=180.2, dac_ua=15.959, t_cross=1.0111e-07, t_hit=1.0523e-07, delay_ns=4.1213

       disc_delay: met on the schematic: 4.1213 ns (at most 5)
   * - disc (discriminator)
     - ff_hot_low_supply
     - t_assert_off=5.9939e-06, t_release_off=1.6015e-05, t_assert_on=2.6994e-05, t_release_on=3.7348e-05, trip_off=6.3363e-05, release_off=0.00014774, trip_on=6.5607e-05, release_on=0.0034795, trip_mv=0.063363, h_off_mv=0.084373, h_mv=3.4139, assert_move_mv=0.0022441, disc_tail_vsd=0.54378..0.54378, disc_pair_vsd=0.42907, i_disc=0.00036106, i_dac=2.5565e-05, disc_ua=361.06, dac_ua=25.564, t_cross=1.0121e-07, t_hit=1.0422e-07, delay_ns=3.0145

       disc_delay: met on the schematic: 3.0145 ns (at most 5)
   * - disc (discriminator)
     - ss_hot_low_supply
     - t_assert_off=5.9543e-06, t_release_off=1.6061e-05, t_assert_on=2.6954e-05, t_release_on=3.7299e-05, trip_off=0.00045942, release_off=0.00060298, trip_on=0.0004602, release_on=0.002986, trip_mv=0.45942, h_off_mv=0.14356, h_mv=2.5258, assert_move_mv=0.0007833, disc_tail_vsd=0.41483..0.41483, disc_pair_vsd=0.55136..0.55136, i_disc=0.00025715, i_dac=1.8937e-05, disc_ua=257.15, dac_ua=18.937, t_cross=1.0116e-07, t_hit=1.0508e-07, delay_ns=3.918

       disc_delay: met on the schematic: 3.918 ns (at most 5)
   * - disc (discriminator)
     - ff_passives_high
     - t_assert_off=6.095e-06, t_release_off=1.5919e-05, t_assert_on=2.7104e-05, t_release_on=3.7234e-05, trip_off=-0.00094803, release_off=-0.00081607, trip_on=-0.0010405, release_on=0.0023387, trip_mv=-0.94803, h_off_mv=0.13196, h_mv=3.3792, assert_move_mv=-0.09252, disc_tail_vsd=0.76845..0.76845, disc_pair_vsd=0.42591..0.42591, i_disc=0.00024856, i_dac=1.813e-05, disc_ua=248.56, dac_ua=18.13, t_cross=1.0117e-07, t_hit=1.0528e-07, delay_ns=4.1141

       disc_delay: met on the schematic: 4.1141 ns (at most 5)
   * - disc (discriminator)
     - ss_passives_low
     - t_assert_off=5.9351e-06, t_release_off=1.608e-05, t_assert_on=2.6934e-05, t_release_on=3.7277e-05, trip_off=0.00065054, release_off=0.00079806, trip_on=0.00066012, release_on=0.0027721, trip_mv=0.65053, h_off_mv=0.14753, h_mv=2.1119, assert_move_mv=0.0095855, disc_tail_vsd=0.24355..0.24356, disc_pair_vsd=0.68244..0.68244, i_disc=0.00026597, i_dac=2.3039e-05, disc_ua=265.97, dac_ua=23.039, t_cross=1.0115e-07, t_hit=1.0411e-07, delay_ns=2.9622

       disc_delay: met on the schematic: 2.9622 ns (at most 5)
   * - trim (trim DAC)
     - ss_cold
     - t_trip=9.514e-07..4.0813e-06, trip=-0.035244..0.035648, lsb_mv=2.2799, span_mv=35.239, dnl_lsb=0.032109, half_lsb=-0.49312, untrimmed_offset_mv=0.21221

       trim_lsb: met on the schematic: 2.27985 mV (at least 1.8, at most 2.8)

       trim_span: met on the schematic: 35.2391 mV (at least 28)
   * - trim (trim DAC)
     - ff_hot_low_supply
     - t_trip=9.236e-07..4.1076e-06, trip=-0.036295..0.036168, lsb_mv=2.3331, span_mv=36.083, dnl_lsb=0.014606, half_lsb=-0.49787, untrimmed_offset_mv=0.085142

       trim_lsb: met on the schematic: 2.33312 mV (at least 1.8, at most 2.8)

       trim_span: met on the schematic: 36.0831 mV (at least 28)
   * - trim (trim DAC)
     - ss_hot_low_supply
     - t_trip=9.5495e-07..4.0233e-06, trip=-0.032924..0.033788, lsb_mv=2.1455, span_mv=33.22, dnl_lsb=0.013321, half_lsb=-0.49698, untrimmed_offset_mv=0.49628

       trim_lsb: met on the schematic: 2.14552 mV (at least 1.8, at most 2.8)

       trim_span: met on the schematic: 33.2198 mV (at least 28)
   * - trim (trim DAC)
     - ff_passives_high
     - t_trip=9.1535e-07..4.1237e-06, trip=-0.036942..0.034776, lsb_mv=2.3069, span_mv=35.691, dnl_lsb=0.017282, half_lsb=-0.49719, untrimmed_offset_mv=-0.91444

       trim_lsb: met on the schematic: 2.30693 mV (at least 1.8, at most 2.8)

       trim_span: met on the schematic: 35.6907 mV (at least 28)
   * - trim (trim DAC)
     - ss_passives_low
     - t_trip=9.9301e-07..4.0393e-06, trip=-0.033564..0.035248, lsb_mv=2.2143, span_mv=34.086, dnl_lsb=0.032296, half_lsb=-0.49511, untrimmed_offset_mv=0.68966

       trim_lsb: met on the schematic: 2.21434 mV (at least 1.8, at most 2.8)

       trim_span: met on the schematic: 34.0858 mV (at least 28)
