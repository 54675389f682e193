Design review
=============

The plan of the channel was reviewed before design work by readers who had only the specification and
the plan. Each row below is a fault that was shown by a worked case, with its fix and the test or run
that covers it. A covering run marked *pending* is not built yet and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A sign-only search stops on the last code whose HIT disagrees, so up to one LSB plus DNL
       (0.30 fC at the low-gain corner) is left.
     - serious
     - A half-step cell in the trim DAC is on during the search only, so the search rounds; DNL at
       most 0.25 LSB; three majority samples spaced 3 cycles apart.
     - ``chan.err_fc`` over 10 seeds at every corner; the logic testbench checks the final code
       against known offsets, with HALF on during the search and off after it.
   * - The 20 MOhm res_xhigh_po feedback string carries about 1.9 Cf to substrate and acts as an RC
       line: 2.6 to 4 % undershoot and a 4 to 5 % gain pedestal with a lumped R2a.
     - serious
     - R2a is four parallel copies of the feedback string (same unit, same segment count), so both
       currents lag alike; Rf has at least 8 segments.
     - ``pulse.under_pct`` and ``pulse.gain_mv_fc`` at every corner; ``noise.enc_e`` with every
       segment's noise.
   * - At power-up the input charges through Rf x Ctot (about 30 us) and a search started 16 cycles
       after reset runs against a saturated preamplifier and ends at code 0 or 31.
     - serious
     - While RST_N is low the preamplifier closes a switch from IN to OUT and one across the
       reference filter resistor; the search waits 16 cycles after RST_N rises.
     - The chan bench starts from power-up. A copy of its tt run with the switch's gate tied low
       still counted every pulse, but its baseline sat 30 to 60 mV low through the search and no
       offset could be read, so ``chan.err_fc`` has no figure without the switch. The planted fault
       drives the switch with the wrong phase of the reset pair and must fail the ``gain`` row.
   * - With a 50 ns CR-RC constant the active parts add about 12 ns and the peak lands near 61.5 ns;
       at the slow corner the needed code falls outside the range.
     - serious
     - tau0 is 40 ns; tp[2:0] scales R3a and R7 together by 0.70 to 1.35 in 8 steps; every bench
       that holds the shaper first finds the code nearest 50 ns at 4 fC.
     - ``pulse.tpeak1_ns`` and ``pulse.tpeak4_ns`` at every corner, each run printing its chosen
       ``tp_code``.
   * - Above 3 MHz R3a hides C2, so the shaper op-amp sees a feedback factor of 0.5 to 1, not 0.28;
       compensated for 0.28 it has under 45 degrees and rings.
     - serious
     - The op-amp is unity-gain stable, second pole at least 2.2 x GBW, GBW 60 to 100 MHz.
     - ``stab.shaper_pm_deg``, the worse of tp codes 0 and 7, at every corner.
   * - ngspice models res_xhigh_po's body as a behavioural resistor that is silent in .noise, so the
       ENC figure drops about 80 electrons.
     - serious
     - The noise bench adds every res_xhigh_po segment's 4kT/R as a noise-only twin; the reference
       filter capacitor is at least 5 pF.
     - ``noise.enc_e``; the one-resistor test compares the twin with a plain resistor and with 4kTR.
   * - Standard-Vt PMOS pairs (\|Vt\| 1.05 V, 1.14 V cold) leave no tail headroom with inputs near
       0.7 V at 1.71 V.
     - serious
     - Every input pair is pfet_01v8_lvt with its well tied to its source; VREF is 0.65 to 0.70 V.
     - The project's rows ``csa_tail_headroom``, ``shaper_tail_headroom`` and
       ``disc_tail_headroom`` (tail Vsd at least 0.1 V at every corner, 0.31 V or more at ss_cold
       and 1.71 V); the crossings run.
   * - The untrimmed offset reaches 20 mV but the plan ramped VTH by only 15 mV, so the 50 % point
       is undefined and ``err_pre_fc`` is empty.
     - moderate
     - The ramp is 45 mV with EN = 0 before calibration and 15 mV after; the figure is read at 50 %
       HIT duty, and a ramp on which HIT never toggles gives no figure.
     - ``chan.err_pre_fc`` for all 10 seeds at every corner; the measurement test with a HIT that
       never toggles.
   * - Budget arithmetic: 3.7 mV at 20 mV/fC is 0.185 fC, not 0.15; the MIM corner is +15.8/-14.4 %;
       R2a's noise was missing.
     - minor
     - Corrected in the plan.
     - The figures themselves.
   * - A pulse just above threshold sits within the noise for about 30 ns, and a channel with no
       hysteresis can give two HIT edges for one photon; pulses of 2.5 and 0.4 fC never show it.
     - serious
     - The chan bench adds two pulses at 1.05 fC and counts every HIT edge beyond the first as
       ``chan.near_extra``. Hysteresis on HIT's release, off during the search and the ramps, is
       not built.
     - ``chan.near_extra`` in the project's own row ``double_edges``, judged at tt. Hysteresis
       stays on the list of parts not built.
   * - A 1 us supply ramp starts a constant-gm loop through gate coupling even when the start-up
       branch is too weak; a real supply ramps in 0.1 to 10 ms.
     - serious
     - The start-up bench must also ramp the supply over 1 ms and start from a forced zero-current
       state at full supply, failing unless every current settles in all three.
     - ``startup.settle_us``, the worst of a 1 us ramp, a 1 ms ramp and a start at full supply
       with the core held dead, at every corner.
   * - "cal_en = 0 holds the code" does not survive RST_N, which must give the trim a defined value,
       and an aborted search could leave a trial code with HALF on.
     - moderate
     - RST_N sets mid-code, HALF = 0 and cal_done = 0; a search starts 16 cycles after RST_N rises
       or after cal_en rises while idle; cal_en falling during a search returns mid-code with
       HALF = 0 and cal_done = 0.
     - The logic testbench runs each of these sequences.

Second round
------------

The first whole channel was reviewed against the specification and the revised plan. Each row is a
fault shown by a worked case or a run, with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The preamplifier's NMOS cascode gate came from a starved diode, so at ff_hot the input pair
       ran at Vsd 0.148 V against Vdsat 0.173 V, the charge gain fell 12 % and ENC was 533 e-.
     - serious
     - Cascode bias from a replica that tracks the pair's source, the folding current set
       directly, the PMOS mirror's pole moved from about 9 MHz to above 140 MHz.
     - The project's rows ``csa_pair_saturation``, ``shaper_pair_saturation`` and
       ``disc_pair_saturation`` (at least 50 mV at every corner); ``noise.enc_e``.
   * - With its body at VSS the NMOS follower's gate had to reach 1.68 V at 1.71 V, so the
       preamplifier saturated before 20 fC at ss_cold (12.8 against 16.5 mV/fC).
     - moderate
     - The follower sits in its own p-well with its body at OUT and a load of Vdsat at most 0.1 V.
     - ``pulse.gain20_ratio`` at every corner (printed, no row); the crossings run; the planted
       fault that places the follower as a standard-Vt device in the substrate must fail the
       ``model_agreement`` row, because the model's compression, fitted at 4 and 20 fC, then
       misses the transistors' 1 fC peak (5.9 % at ss_cold in ``signoff sim`` of the model
       testbench with the patch applied).
   * - Rf of 437 um was 3.22 MOhm a unit at tt, not 2.5, and eight R2a strings beside four C2 units
       put the zero at 0.54 us against Rf Cf of 1 us, a same-sign tail of about 9.6 %.
     - serious
     - Rf sized from the kit's card for 20 MOhm at tt; C2 is eight copies of Cf's MIM unit where
       R2a is eight strings, R3a and R7 scaled with them, and every value comment corrected.
     - The project's row ``tail`` (signed tail within 1 % at every corner); ``stab`` at every
       corner.
   * - The ENC budget did not close at ff_hot in its tt proportions (292 to 308 e-).
     - serious
     - The budget rebased on a per-device ``.noise`` at ff_hot with the pair in saturation;
       the attempts are recorded with their runs.
     - ``noise.enc_e`` at every corner, with the testbench's per-block breakdown.
   * - Hysteresis tied to cal_done alone was on during the offset ramps after calibration, where
       HIT only releases, so the trip read there moved by h/2 (0.28 fC at the worst corner).
     - serious
     - Hysteresis on HIT's release only while cal_done and the static pin HYST_EN are both 1; the
       testbench holds HYST_EN low through the ramps.
     - ``disc.h_mv`` and ``disc.assert_move_mv``; ``chan.err_fc``; the project's row
       ``double_edges`` at every corner.
   * - The trim LSB grew from 2.6 mV at tt to 3.6 mV at ff_hot, 0.114 fC of rounding alone, with
       DNL about 0.47 LSB at 3 sigma.
     - serious
     - The unit current comes from VREF across a poly resistor of the bias resistor's type, so the
       LSB at the discriminator input tracks the loads' gm; larger units for matching.
     - The project's rows ``trim_lsb``, ``trim_span`` and ``trim_dnl``; ``chan.err_fc``.
   * - A plain search with three votes on every bit cannot take back a wrong first decision near
       its trip point (ff_hot sample 4 at -0.253 fC).
     - serious
     - Five votes on the MSB and the LSB and three on the rest, the first 6 cycles after the trial,
       90 cycles in all.
     - ``calibration_cycles``; the logic testbench's searches against a noisy comparator model,
       which print the residual's rms and worst case.
   * - Every run used one noise record with times rounded to 4 digits, and the gain was read on a
       search pulse that sat on the pile-up of the earlier ones.
     - serious
     - Threshold noise drawn from each run's own seed at the corner's SH noise; the gain read on a
       pulse from a settled baseline; the offset read as the mean of a falling and a rising ramp.
     - ``chan.err_fc`` and ``chan.err_pre_fc`` at every corner and sample.
   * - One whole-channel run took 8 to 10 minutes and CI 54 minutes on 8 cores.
     - moderate
     - A tolerance and maximum step for the channel testbench, the clock only around the
       calibration.
     - The wall and CPU times that ``.ci/run`` prints.
   * - The pulse measurement read a same-sign pedestal as 0 % undershoot, accepted a peak on its
       window's edge and read nan as a number.
     - moderate
     - A signed tail figure; a peak on the window's edge and any nan are refused.
     - The measurement tests ``pulse-pedestal``, ``pulse-window-edge``, ``pulse-plain-step`` and
       ``table-nan``.
   * - R7 at about 2.1 R3a gives 16 mV/fC at tt and 13.2 to 13.9 mV/fC at ss_cold.
     - serious
     - R7 is 3.2 R3a at every code.
     - ``pulse.gain_mv_fc`` at every corner.
   * - The leaves were grids of symbols tied by labels, which no designer can read.
     - moderate
     - Each leaf is a drawn xschem schematic, and its netlist is what every testbench runs.
     - The leaf pictures that ``make`` draws into the documentation.
   * - A reset that is low from the start of a run gives the logic's simulator no falling edge, so
       with the clock started late the vote counter stayed unknown and the search kept no bit; an
       aborted trial also left its votes for the next search.
     - serious
     - The search clears its votes when it starts; the channel testbench clocks the logic three
       times while RST_N is low.
     - The logic testbench's restart after an abort with votes stored; ``chan.err_fc``.
   * - Every figure came from the schematic with estimated wire loads, while the specification
       asks for threshold error and discriminator delay from the extracted core.
     - serious
     - The discriminator and the trim DAC are drawn by Magic scripts (common-centroid input pair
       and unit array with dummies, guard rings, ports on metal), extracted, and every testbench
       that holds them runs their extraction.
     - ``signoff/core.toml``: DRC, LVS and one row on each block alone (delay; step and span);
       ``chan.err_fc`` at every corner and sample on the extracted core; the planted layout fault
       (one pair part's drain on the wrong load) must fail LVS.
   * - From 100 mV above the trip point a 10 mV overdrive took 5.07 ns at ss_cold, and about 20 ns
       from 200 mV.
     - moderate
     - Floor clamps on both loads, a lighter p3 mirror, hysteresis steered between the loads.
     - ``disc_delay``, step from 100 mV above.
   * - With slow transistors, high passives, 85 C and 1.71 V the gain read 14.95 mV/fC at tp code 0.
     - moderate
     - R7 is 3.2 R3a instead of 2.9.
     - ``pulse.gain_mv_fc`` at that corner in the crossings run.
   * - The datasheet set VTH from SH's baseline, which the trim already takes up, so each threshold
       stood 0.10 to 0.16 fC high.
     - moderate
     - VTH = VREF - Qth x gain; the datasheet's VTH rows from the pulse testbench's VREF.
     - The chan testbench counts with VTH = VREF - 1 fC x gain (row ``function``); the datasheet
       tests in ``make test``.

Channel model
-------------

Each row is a fault of the real-number model, its testbench or the test runner, shown by a run
against the transistors or by a test, with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A first-order CR-RC pulse about 125 ns wide at half height against the transistors' 78 ns,
       starting at the step, put pile-up and HIT timing of a chip simulation far off while the
       peaks still agreed.
     - serious
     - A CR-(RC)^n pulse with a start delay, fitted to the half-height times of the 4 fC pulse;
       each pulse normalised to its peak.
     - ``model.rise50_ns`` and ``model.fall50_ns`` printed at every corner; the model tests place
       the model's own half-height crossings within 0.1 ns of them.
   * - The model's compression law, a gain falling in proportion to the charge, can follow only a
       smooth compression. Slips inside a feedback loop (a tenfold Miller capacitor or a tenfold
       smaller tail in the shaper op-amp, a tenfold smaller mirror in the preamplifier, a tenfold
       smaller pull-down in the shaper) compressed 20 fC by 4 to 12 % in the pulse testbench. The
       model testbench met the mirror slip within 2.1 % at ss_cold; for the others only the pulse
       testbench ran, and their 1 fC gains lay within 0.9 % of their 4 fC gains. The agreement row
       cannot see such slips.
     - moderate
     - Agreement is judged at 1 and 10 fC, away from both fitting charges, and the linearity of the
       model is printed beside it.
     - ``model.peak_err_pct`` (row ``model_agreement``) and ``model.lin_err_pct`` (stretch row
       ``linearity``) at every corner; the pulse testbench's ``gain20_ratio``.
   * - A test file that stopped with an error while it loaded was counted as passed by the test
       runner.
     - moderate
     - The runner counts every file that stops and fails the run.
     - ``make test``, whose summary line names such files.
