Despik datasheet
================

Despik is one hit-discriminator channel of a photon-counting pixel chip in SKY130. It runs from 1.71
to 1.89 V over -20 to 85 C and draws 1.30 mW at tt once calibrated (``power.p_mw`` in
``signoff sim signoff/despik.toml power --corner tt``). The figures below are from the schematic
with estimated wire loads; the layout is not drawn yet. The results table of the README holds every
row of the specification at each corner, from the sign-off run that it names.

Operation
---------

You hold RST_N low for at least 8 us from the start of a 1 us supply ramp, so that the bias, its
filtered gate lines and the preamplifier's input settle. While RST_N is low the preamplifier's input
is shorted to its output.
When RST_N rises with CAL_EN high, the calibration waits 16 clock cycles and then runs a
successive-approximation search of the 5-bit trim code with VTH held at VREF and no charge arriving.
CAL_DONE rises within 90 cycles of the 50 MHz clock (78 cycles at tt in the whole-channel testbench).
You then move VTH to VREF minus the threshold charge times the gain. HIT is high while SH is below
VTH.

Before use, choose the tp code whose 4 fC peaking time lies nearest 50 ns. At tt that is code 3,
and codes 0 to 7 span about 42 to 58 ns.

Pulse shape
-----------

.. image:: pulse.png

The shaper output after a 4 fC and a 1 fC step at the chosen tp code, at each corner, from the
pulse testbench of the sign-off run. Peaking times lie between 49 and 51 ns. The gain is 19.3 mV/fC
at tt and near 16 mV/fC at ss_cold and ff_hot. At ff_hot the pulse returns through the baseline with
a small overshoot, which is the undershoot figure of that corner (2.98 %).

The analytic CR-RC height is Q/Cf times the shaper gain C2/C7 times 1/e. With the MIM area density
alone (2 fF/um2: Cf 50 fF, C2 190 fF, C7 67 fF) it gives 21.0 mV/fC, and tt gives 19.3 mV/fC.
Two causes account for most of the gap: the MIM capacitors' edge capacitance, which adds a larger
share to the small Cf and C7 than to C2, and the discharge of Cf through Rf (1 us) during the 50 ns
rise, about 5 %. The active stages also add about 25 ns to the peaking time, so the shaper's own
time constants are shorter than 50 ns. The real-number model that is to be compared with these
figures is not built yet.

Whole channel
-------------

.. image:: chan_tt.png

The channel at tt from power-up (the nominal tt run of the channel testbench in the sign-off run, which
``make sim`` repeats): the peaking search with one 4 fC pulse per tp code,
the untrimmed offset ramp, the calibration (trim code, lower panel, with the half-step cell shown
as half a code), the trimmed ramp and the counting of 2.5, 0.4 and 1.05 fC pulses.

Noise
-----

ENC is 324.6 electrons at tt, 310.0 at ss_cold and 533.3 at ff_hot (``noise.enc_e`` in the sign-off
run), over the 300 electron limit at every corner. Every res_xhigh_po
segment's thermal noise is added to the ``.noise`` analysis by a noise-only twin, because the kit's
model of that resistor is silent in ``.noise``. The largest contributors are the preamplifier's
input pair and the shaper op-amp. The attempts on this row are recorded in the design document on
attempts.
