Despik datasheet
================

Despik is one hit-discriminator channel of a photon-counting pixel chip in SKY130. It runs from 1.71
to 1.89 V over -20 to 85 C and draws 1.45 mW at tt once calibrated. Unless a figure says otherwise, it
comes from the sign-off run (``signoff run signoff/despik.toml``) at tt, ss_cold (ss, 1.71 V, -20 C,
passives high) and ff_hot (ff, 1.89 V, 85 C, passives low). The discriminator and the trim DAC are
drawn and extracted in every testbench that holds them, and the other blocks are schematics. The
README's results table holds every row of the specification at each corner.

Operation
---------

Hold RST_N low for at least 8 us from the start of a 1 us supply ramp, so that the bias, its filtered
gate lines and the preamplifier's input settle. While RST_N is low the preamplifier's input is
shorted to its output through 0.5 MOhm.

When RST_N rises with CAL_EN high, the calibration waits 16 clock cycles and then runs a
successive-approximation search of the 5-bit trim code with VTH held at VREF and no charge
arriving. The MSB and the LSB are decided by a majority of five comparisons, the other bits by three,
and a half-step cell is on during the search so that the final code rounds to the nearest. CAL_DONE
rises 90 cycles of the 50 MHz clock after the search starts. You then move VTH to VREF minus the
threshold charge times the gain, and set HYST_EN if you want hysteresis on HIT's release. HIT is high
while SH is below VTH.

Before use, choose the tp code whose 4 fC peaking time lies nearest 50 ns: code 4 at tt, 1 at
ss_cold and 7 at ff_hot.

Pulse shape
-----------

.. image:: pulse.png

The shaper output after a 4 fC and a 1 fC step at the chosen tp code, at each corner, from the pulse
testbench of the sign-off run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - tp code
     - 4
     - 1
     - 7
   * - Peaking time at 4 fC (ns)
     - 51.1
     - 50.2
     - 48.9
   * - Peaking time at 1 fC (ns)
     - 51.0
     - 50.2
     - 48.9
   * - Gain at 4 fC (mV/fC)
     - 17.71
     - 15.06
     - 20.24
   * - Gain at 20 fC over gain at 4 fC
     - 0.986
     - 0.966
     - 0.991
   * - Undershoot (%)
     - 0.10
     - 0.92
     - 0.00
   * - Signed tail 0.3 to 5 us after the peak (%)
     - 0.19
     - 0.07
     - 0.37

The pole-zero network is eight copies of the feedback string in parallel against eight copies of the
feedback MIM unit. Each R2a string is 4.7 % longer than Rf's, which takes the same-sign tail to
zero at tt (the design notes give the runs).

Noise
-----

ENC from ``.noise`` at the operating point of a counting channel, with every res_xhigh_po segment's
thermal noise added by a noise-only twin, because the kit's model of that resistor is silent in
``.noise``. The contributions add in quadrature to the total.

.. list-table::
   :header-rows: 1

   * - Electrons rms
     - tt
     - ss_cold
     - ff_hot
   * - Preamplifier
     - 207
     - 190
     - 237
   * - Shaper op-amp
     - 96
     - 96
     - 98
   * - R2a, R3a and R7
     - 87
     - 78
     - 92
   * - Rf
     - 56
     - 51
     - 61
   * - VREF
     - 26
     - 24
     - 28
   * - Bias
     - 7
     - 5
     - 9
   * - Discriminator
     - 8
     - 7
     - 10
   * - Total ENC
     - 252.3
     - 233.9
     - 280.9
   * - SH noise (uV rms)
     - 715
     - 563
     - 910

Threshold, trim and hysteresis
------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Trim step at the discriminator input (mV)
     - 2.26
     - 2.28
     - 2.29
   * - Trim span, the smaller side (mV)
     - 35.1
     - 35.2
     - 35.4
   * - DNL, nominal (LSB)
     - 0.016
     - 0.032
     - 0.015
   * - Half step (LSB)
     - -0.50
     - -0.49
     - -0.50
   * - Delay at 10 mV overdrive (ns)
     - 3.98
     - 4.51
     - 3.32
   * - Hysteresis with HYST high (mV)
     - 2.64
     - 2.08
     - 3.46
   * - Move of the assertion trip with HYST high (mV)
     - -0.001
     - -0.000
     - 0.007

Over ten mismatch samples at tt the trim DAC's DNL is 0.029 to 0.090 LSB. The delay and hysteresis come from
the disc testbench, which finds the trip point with a slow ramp and then steps the input 10 mV past
it. Hysteresis acts on HIT's release only, while CAL_DONE and HYST_EN are both high.

The offset before and after the calibration over ten mismatch samples at each corner, read as the
mean trip of a falling and a rising threshold ramp and divided by the gain measured in the same run:

.. list-table::
   :header-rows: 1

   * - Error (fC)
     - tt
     - ss_cold
     - ff_hot
   * - Before trim, extracted core
     - -0.512 to 0.508
     - -0.608 to 0.507
     - -0.383 to 0.489
   * - After trim, extracted core
     - -0.053 to 0.082
     - -0.071 to 0.150
     - -0.095 to 0.100
   * - Before trim, schematic core
     - -0.226 to 0.684
     - -0.281 to 0.746
     - -0.130 to 0.632
   * - After trim, schematic core
     - -0.082 to 0.073
     - -0.100 to 0.167
     - -0.099 to 0.042

The extracted rows are from the sign-off run. The schematic rows are from an earlier run of the same
testbench on the schematics (``signoff sim signoff/despik.toml chan``, ten samples a corner), before
the trim DAC gained its output cascodes and the discriminator its slow hysteresis edge.

Whole channel
-------------

.. image:: chan_tt.png

The channel at tt from power-up (``make sim``): the peaking search with one 4 fC pulse per tp code,
the untrimmed offset ramps, the calibration (trim code in the lower panel, the half-step cell shown
as half a code), the trimmed ramps and the counting of 2.5, 0.4 and 1.05 fC pulses.

Layout
------

.. image:: disc_layout.png

.. image:: trimdac_layout.png

The discriminator (4566 um2) places each side of its input pair as three parts on the
diagonals of a 3 x 3 grid with dummies in the free places and at the row ends, so that both sides
share one centroid, with the loads and their mirrors mirrored about the same axis. The trim DAC
(21813 um2) places the unit current sources and the halves of its reference diode in a 16 x 5
array inside a ring of dummies, each bit's units in pairs mirrored through the centre; its switches
and output cascodes share one row beside the array. Both carry guard rings and their own taps, and
pass DRC and LVS in ``signoff run signoff/core.toml``.
