Design notes
============

Each note below is a design failure met while the channel was built, with its cause and its fix.
Figures name the run that showed them.

Peaking code at the end of its range
------------------------------------

The first shaper put its 50 ns code at the top of the tp range at tt (code 7 gave 50.2 ns, code 0
gave 38.0 ns in ``signoff sim signoff/despik.toml pulse --corner tt``), so no code was left to
lengthen the pulse at a fast corner. The op-amps add about 25 ns of peaking that the code does not
scale, and the base R3a and R7 had been sized for the pure CR-RC constant. R3a and R7 and their trim
segments were lengthened by 1.335, with C2 trimmed by 0.8 % to keep C2 (R2a + R3a) = Rf Cf. The same
run then chose code 3 at 49.1 ns, with codes 0 to 7 spanning 42.8 to 57.8 ns.

False power-up operating point
------------------------------

The whole-channel testbench ramps VDD from 0 V. With VDD at 0 V every transistor is off and the
feedback network (IN, OUT, the Rf string and R2a) has no DC path but gmin, so the operating point
that ngspice found put 11 V on OUT and 1e15 V on the inner Rf nodes, where the res_xhigh_po
model's voltage coefficient turns negative. The preamplifier never recovered, and the peaking search
saw SH sink towards ground. The transient now starts with every node at 0 V (``uic``), which is the
physical state at power-up.

Bias noise in the preamplifier
------------------------------

The first noise run gave 3.3 mV rms at SH at tt, over 1000 electrons. A per-device breakdown of
``.noise`` showed the bias core and the preamplifier's own bias diodes as about 80 % of the noise
power. Their noise is common to both folding sinks and to the tail, and reached the output through
the load mirror's limited common-mode rejection at a few MHz. The folding sinks also had a gm as
large as the input pair's (0.99 mS against 1.14 mS). The fix filters both gate lines through one
2.5 MOhm unit into 5 pF, with the reset shorting each filter resistor so that the lines settle at
power-up, and raises the sinks' overdrive to about 0.5 V, with the cascode bias raised to keep the
fold nodes in saturation.

Noise analysis after a transient
--------------------------------

In the noise testbench ``.noise`` failed to find its operating point after the peaking search's
transients ("Too many iterations without convergence"). An ``op`` before ``.noise`` converges and
leaves the same operating point.

Bias start-up on a slow ramp
----------------------------

A start-up circuit that latched off once current flowed could power up already latched on a slow
supply ramp and never inject. The start-up branch now senses the core directly: it injects while
the mirror gate sits near the supply and stops once the core conducts, with no latch.
