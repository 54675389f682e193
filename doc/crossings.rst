Crossings
=========

Each block's shortest testbench was run once at the corners beyond the sign-off's three,
as the specification's ranges allow them: slow and cold, fast and hot at 1.71 V, and the
resistors and capacitors at one extreme against the transistors at the other. Every figure
below, failures too, was typed by tools/crossings.tcl from
"signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0"; do not edit it.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Testbench
     - Corner
     - Figures and rows
   * - headroom (every block's operating point)
     - ss_cold
     - csa_tail_vsd=0.45787, shaper_tail_vsd=0.4512, disc_tail_vsd=0.30782, csa_pair_vsd=0.5314, shaper_pair_vsd=0.51431, csa_pair_margin_mv=450.43, shaper_pair_margin_mv=458.73, disc_pair_margin_mv=491.6, csa_fold_v=0.72073, csa_out_v=0.67446, sh_v=0.67666

       csa_tail_headroom: met on the schematic: 0.457872 V (at least 0.1)

       shaper_tail_headroom: met on the schematic: 0.451199 V (at least 0.1)

       disc_tail_headroom: met on the schematic: 0.307815 V (at least 0.1)

       csa_pair_saturation: met on the schematic: 450.43 mV (at least 50)

       shaper_pair_saturation: met on the schematic: 458.733 mV (at least 50)

       disc_pair_saturation: met on the schematic: 491.599 mV (at least 50)
   * - headroom (every block's operating point)
     - ff_hot_low_supply
     - csa_tail_vsd=0.77524, shaper_tail_vsd=0.78169, disc_tail_vsd=0.57432, csa_pair_vsd=0.36882, shaper_pair_vsd=0.20909, csa_pair_margin_mv=192.85, shaper_pair_margin_mv=95.797, disc_pair_margin_mv=142.06, csa_fold_v=0.56594, csa_out_v=0.67565, sh_v=0.67839

       csa_tail_headroom: met on the schematic: 0.775243 V (at least 0.1)

       shaper_tail_headroom: met on the schematic: 0.781687 V (at least 0.1)

       disc_tail_headroom: met on the schematic: 0.574317 V (at least 0.1)

       csa_pair_saturation: met on the schematic: 192.849 mV (at least 50)

       shaper_pair_saturation: met on the schematic: 95.7969 mV (at least 50)

       disc_pair_saturation: met on the schematic: 142.064 mV (at least 50)
   * - headroom (every block's operating point)
     - ff_passives_high
     - csa_tail_vsd=0.99563, shaper_tail_vsd=0.99147, disc_tail_vsd=0.79926, csa_pair_vsd=0.36619, shaper_pair_vsd=0.21676, csa_pair_margin_mv=214.25, shaper_pair_margin_mv=118.63, disc_pair_margin_mv=173.76, csa_fold_v=0.52818, csa_out_v=0.67639, sh_v=0.67793

       csa_tail_headroom: met on the schematic: 0.995631 V (at least 0.1)

       shaper_tail_headroom: met on the schematic: 0.991468 V (at least 0.1)

       disc_tail_headroom: met on the schematic: 0.799264 V (at least 0.1)

       csa_pair_saturation: met on the schematic: 214.248 mV (at least 50)

       shaper_pair_saturation: met on the schematic: 118.629 mV (at least 50)

       disc_pair_saturation: met on the schematic: 173.761 mV (at least 50)
   * - headroom (every block's operating point)
     - ss_passives_low
     - csa_tail_vsd=0.42516, shaper_tail_vsd=0.42615, disc_tail_vsd=0.27337, csa_pair_vsd=0.5258, shaper_pair_vsd=0.50768, csa_pair_margin_mv=427.02, shaper_pair_margin_mv=443.95, disc_pair_margin_mv=465.35, csa_fold_v=0.75904, csa_out_v=0.67437, sh_v=0.67674

       csa_tail_headroom: met on the schematic: 0.425162 V (at least 0.1)

       shaper_tail_headroom: met on the schematic: 0.426148 V (at least 0.1)

       disc_tail_headroom: met on the schematic: 0.273373 V (at least 0.1)

       csa_pair_saturation: met on the schematic: 427.019 mV (at least 50)

       shaper_pair_saturation: met on the schematic: 443.949 mV (at least 50)

       disc_pair_saturation: met on the schematic: 465.353 mV (at least 50)
   * - startup (bias)
     - ss_cold
     - final=4.4417e-06..8.9013e-06, settle_us=0.48195

       bias_startup: met on the schematic: 0.481951 us (at most 10)
   * - startup (bias)
     - ff_hot_low_supply
     - final=7.9188e-06..1.5852e-05, settle_us=0.15449

       bias_startup: met on the schematic: 0.154488 us (at most 10)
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
     - ripple=1.3261e-05, sh_before=0.67664, sh_low=0.67439, sh_high=0.67666, ripple_uv=13.261, release_jump_mv=2.2503

       reset_ripple: met on the schematic: 13.2611 uV (at most 1000)

       release_jump: met on the schematic: 2.2503 mV (at most 10)
   * - reset (preamplifier)
     - ff_hot_low_supply
     - ripple=2.2646e-07, sh_before=0.67839, sh_low=0.6749, sh_high=0.67841, ripple_uv=0.22646, release_jump_mv=3.4838

       release_jump: met on the schematic: 3.4838 mV (at most 10)
   * - reset (preamplifier)
     - ff_passives_high
     - ripple=1.746e-05, sh_before=0.67792, sh_low=0.67422, sh_high=0.67796, ripple_uv=17.46, release_jump_mv=3.6993

       reset_ripple: met on the schematic: 17.4598 uV (at most 1000)

       release_jump: met on the schematic: 3.6993 mV (at most 10)
   * - reset (preamplifier)
     - ss_passives_low
     - ripple=2.0582e-07, sh_before=0.67674, sh_low=0.674, sh_high=0.67675, ripple_uv=0.20583, release_jump_mv=2.7431

       release_jump: met on the schematic: 2.7431 mV (at most 10)
   * - stab (preamplifier and shaper loops)
     - ss_cold
     - first_hz=1.6478e+07..2.1984e+07, first_deg=-103.39..-90.305, last_hz=1.6478e+07..2.1984e+07, last_deg=-103.39..-90.305, csa_pm0_deg=76.842, csa_pm7_deg=76.614, csa_unity0_mhz=16.479, csa_unity7_mhz=16.981, csa_dc0_db=50.766, shaper_pm0_deg=88.445, shaper_pm7_deg=89.695, shaper_unity0_mhz=17.303, shaper_unity7_mhz=21.984, shaper_dc0_db=67.373, csa_pm_deg=76.614, shaper_pm_deg=88.445

       csa_phase_margin: met on the schematic: 76.6141 deg (at least 45)

       shaper_phase_margin: met on the schematic: 88.445 deg (at least 45)
   * - stab (preamplifier and shaper loops)
     - ff_hot_low_supply
     - first_hz=1.492e+07..2.811e+07, first_deg=-98.87..-94.075, last_hz=1.492e+07..2.811e+07, last_deg=-98.87..-94.075, csa_pm0_deg=81.13, csa_pm7_deg=81.472, csa_unity0_mhz=14.92, csa_unity7_mhz=15.337, csa_dc0_db=49, shaper_pm0_deg=81.497, shaper_pm7_deg=85.925, shaper_unity0_mhz=22.736, shaper_unity7_mhz=28.11, shaper_dc0_db=59.867, csa_pm_deg=81.13, shaper_pm_deg=81.497

       csa_phase_margin: met on the schematic: 81.1296 deg (at least 45)

       shaper_phase_margin: met on the schematic: 81.4974 deg (at least 45)
   * - stab (preamplifier and shaper loops)
     - ff_passives_high
     - first_hz=1.3099e+07..1.9484e+07, first_deg=-101.57..-90.513, last_hz=1.3099e+07..1.9484e+07, last_deg=-101.57..-90.513, csa_pm0_deg=78.443, csa_pm7_deg=78.427, csa_unity0_mhz=13.099, csa_unity7_mhz=13.48, csa_dc0_db=50, shaper_pm0_deg=88.091, shaper_pm7_deg=89.487, shaper_unity0_mhz=15.576, shaper_unity7_mhz=19.484, shaper_dc0_db=61.988, csa_pm_deg=78.427, shaper_pm_deg=88.091

       csa_phase_margin: met on the schematic: 78.4267 deg (at least 45)

       shaper_phase_margin: met on the schematic: 88.0906 deg (at least 45)
   * - stab (preamplifier and shaper loops)
     - ss_passives_low
     - first_hz=1.9602e+07..3.5109e+07, first_deg=-101.9..-94.432, last_hz=1.9602e+07..3.5109e+07, last_deg=-101.9..-94.432, csa_pm0_deg=78.1, csa_pm7_deg=78.136, csa_unity0_mhz=19.602, csa_unity7_mhz=20.215, csa_dc0_db=51.261, shaper_pm0_deg=82.122, shaper_pm7_deg=85.568, shaper_unity0_mhz=27.864, shaper_unity7_mhz=35.109, shaper_dc0_db=66.952, csa_pm_deg=78.1, shaper_pm_deg=82.122

       csa_phase_margin: met on the schematic: 78.1 deg (at least 45)

       shaper_phase_margin: met on the schematic: 82.1222 deg (at least 45)
   * - pulse (preamplifier and shaper)
     - ss_cold
     - search_step=5.005e-07, search_peak=5.4772e-07..5.6986e-07, tp_code=1, q4_fc=-4.6219, q1_fc=-1.1555, q20_fc=-23.077, tpeak4_ns=50.185, tpeak1_ns=50.151, tpeak20_ns=50.571, gain_mv_fc=15.057, gain1_mv_fc=15.098, gain20_mv_fc=14.55, gain20_ratio=0.96627, under_pct=0.9176, tail_pct=0.066738, tail_size_pct=0.066738, baseline_mv=676.63

       peaking_1fc: met on the schematic: 50.1514 ns (at least 42.5, at most 57.5)

       peaking_4fc: met on the schematic: 50.1847 ns (at least 42.5, at most 57.5)

       gain: met on the schematic: 15.0574 mV/fC (at least 15, at most 25)

       undershoot: met on the schematic: 0.917597 % (at most 3)

       tail: met on the schematic: 0.0667379 % (at most 1)
   * - pulse (preamplifier and shaper)
     - ff_hot_low_supply
     - search_step=5.005e-07, search_peak=5.3625e-07..5.4991e-07, tp_code=7, q4_fc=-3.425, q1_fc=-0.8563, q20_fc=-17.102, tpeak4_ns=49.325, tpeak1_ns=49.329, tpeak20_ns=48.983, gain_mv_fc=20.076, gain1_mv_fc=20.11, gain20_mv_fc=19.369, gain20_ratio=0.96481, under_pct=0, tail_pct=0.42998, tail_size_pct=0.42998, baseline_mv=678.46

       peaking_1fc: met on the schematic: 49.3288 ns (at least 42.5, at most 57.5)

       peaking_4fc: met on the schematic: 49.3253 ns (at least 42.5, at most 57.5)

       gain: met on the schematic: 20.0755 mV/fC (at least 15, at most 25)

       undershoot: met on the schematic: 0 % (at most 3)

       tail: met on the schematic: 0.429981 % (at most 1)
   * - pulse (preamplifier and shaper)
     - ff_passives_high
     - search_step=5.005e-07, search_peak=5.5485e-07..5.7975e-07, tp_code=0, q4_fc=-4.6216, q1_fc=-1.1554, q20_fc=-23.102, tpeak4_ns=54.476, tpeak1_ns=54.456, tpeak20_ns=54.951, gain_mv_fc=14.726, gain1_mv_fc=14.744, gain20_mv_fc=14.581, gain20_ratio=0.99016, under_pct=1.2897, tail_pct=0.10995, tail_size_pct=0.10995, baseline_mv=677.9

       peaking_1fc: met on the schematic: 54.4564 ns (at least 42.5, at most 57.5)

       peaking_4fc: met on the schematic: 54.4758 ns (at least 42.5, at most 57.5)

       gain: missed on the schematic: 14.7256 mV/fC (at least 15, at most 25)

       undershoot: met on the schematic: 1.28967 % (at most 3)

       tail: met on the schematic: 0.109953 % (at most 1)
   * - pulse (preamplifier and shaper)
     - ss_passives_low
     - search_step=5.005e-07, search_peak=5.303e-07..5.4241e-07, tp_code=7, q4_fc=-3.4273, q1_fc=-0.85687, q20_fc=-17.111, tpeak4_ns=41.854, tpeak1_ns=41.828, tpeak20_ns=41.74, gain_mv_fc=20.704, gain1_mv_fc=20.736, gain20_mv_fc=19.891, gain20_ratio=0.96074, under_pct=0.006597, tail_pct=0.19781, tail_size_pct=0.19781, baseline_mv=676.8

       peaking_1fc: missed on the schematic: 41.8284 ns (at least 42.5, at most 57.5)

       peaking_4fc: missed on the schematic: 41.8541 ns (at least 42.5, at most 57.5)

       gain: met on the schematic: 20.7041 mV/fC (at least 15, at most 25)

       undershoot: met on the schematic: 0.00659701 % (at most 3)

       tail: met on the schematic: 0.197805 % (at most 1)
   * - disc (discriminator)
     - ss_cold
     - t_assert_off=5.9926e-06, t_release_off=1.6023e-05, t_assert_on=2.699e-05, t_release_on=3.7213e-05, trip_off=7.5225e-05, release_off=0.00023148, trip_on=0.00010473, release_on=0.0021314, trip_mv=0.075225, h_off_mv=0.15625, h_mv=2.0267, assert_move_mv=0.029503, disc_tail_vsd=0.27709..0.27709, disc_pair_vsd=0.68986..0.68986, i_disc=0.00015917, i_dac=1.1559e-05, disc_ua=159.17, dac_ua=11.559, t_cross=1.0099e-07, t_hit=1.0472e-07, delay_ns=3.7312

       disc_delay: met on the schematic: 3.7312 ns (at most 5)
   * - disc (discriminator)
     - ff_hot_low_supply
     - t_assert_off=5.9805e-06, t_release_off=1.6027e-05, t_assert_on=2.6978e-05, t_release_on=3.7368e-05, trip_off=0.00019706, release_off=0.00027094, trip_on=0.00022121, release_on=0.0036768, trip_mv=0.19706, h_off_mv=0.073888, h_mv=3.4556, assert_move_mv=0.02415, disc_tail_vsd=0.54344..0.54344, disc_pair_vsd=0.43106..0.43106, i_disc=0.00034714, i_dac=1.7739e-05, disc_ua=347.14, dac_ua=17.739, t_cross=1.0104e-07, t_hit=1.0374e-07, delay_ns=2.6988

       disc_delay: met on the schematic: 2.6988 ns (at most 5)
   * - disc (discriminator)
     - ff_passives_high
     - t_assert_off=6.0436e-06, t_release_off=1.5968e-05, t_assert_on=2.7043e-05, t_release_on=3.7289e-05, trip_off=-0.00043433, release_off=-0.00031987, trip_on=-0.00042802, release_on=0.0028859, trip_mv=-0.43433, h_off_mv=0.11447, h_mv=3.3139, assert_move_mv=0.0063176, disc_tail_vsd=0.76823..0.76823, disc_pair_vsd=0.42952..0.42952, i_disc=0.00023929, i_dac=1.284e-05, disc_ua=239.29, dac_ua=12.84, t_cross=1.0102e-07, t_hit=1.0476e-07, delay_ns=3.737

       disc_delay: met on the schematic: 3.737 ns (at most 5)
   * - disc (discriminator)
     - ss_passives_low
     - t_assert_off=5.96e-06, t_release_off=1.6052e-05, t_assert_on=2.6959e-05, t_release_on=3.725e-05, trip_off=0.00040142, release_off=0.00052128, trip_on=0.00041289, release_on=0.002496, trip_mv=0.40142, h_off_mv=0.11985, h_mv=2.0831, assert_move_mv=0.011464, disc_tail_vsd=0.24336, disc_pair_vsd=0.6873..0.6873, i_disc=0.00024466, i_dac=1.6276e-05, disc_ua=244.66, dac_ua=16.276, t_cross=1.0101e-07, t_hit=1.0361e-07, delay_ns=2.6013

       disc_delay: met on the schematic: 2.6013 ns (at most 5)
   * - trim (trim DAC)
     - ss_cold
     - t_trip=9.4379e-07..4.0987e-06, trip=-0.035942..0.036152, lsb_mv=2.3184, span_mv=35.837, dnl_lsb=0.034203, half_lsb=-0.49368, untrimmed_offset_mv=0.11881

       trim_lsb: met on the schematic: 2.3184 mV (at least 1.8, at most 2.8)

       trim_span: met on the schematic: 35.8373 mV (at least 28)
   * - trim (trim DAC)
     - ff_hot_low_supply
     - t_trip=9.2303e-07..4.1149e-06, trip=-0.036587..0.036743, lsb_mv=2.3618, span_mv=36.526, dnl_lsb=0.014455, half_lsb=-0.49764, untrimmed_offset_mv=0.2164

       trim_lsb: met on the schematic: 2.36176 mV (at least 1.8, at most 2.8)

       trim_span: met on the schematic: 36.5261 mV (at least 28)
   * - trim (trim DAC)
     - ff_passives_high
     - t_trip=9.1692e-07..4.1227e-06, trip=-0.0369..0.035784, lsb_mv=2.3385, span_mv=36.19, dnl_lsb=0.016127, half_lsb=-0.49663, untrimmed_offset_mv=-0.40541

       trim_lsb: met on the schematic: 2.33854 mV (at least 1.8, at most 2.8)

       trim_span: met on the schematic: 36.1898 mV (at least 28)
   * - trim (trim DAC)
     - ss_passives_low
     - t_trip=9.9252e-07..4.0564e-06, trip=-0.03425..0.03547, lsb_mv=2.2449, span_mv=34.558, dnl_lsb=0.034305, half_lsb=-0.49562, untrimmed_offset_mv=0.43501

       trim_lsb: met on the schematic: 2.24493 mV (at least 1.8, at most 2.8)

       trim_span: met on the schematic: 34.5576 mV (at least 28)
