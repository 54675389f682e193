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

Starved sinks after the bias filters
------------------------------------

With the bias line filters in place, the whole-channel testbench powered up with a dead
preamplifier (gain near zero in every peaking code). The reset shorted each filter resistor through
one NMOS switch, but the sink gate line sits near 1.1 V, where that switch barely conducts, so at
the release of reset the sink gates were still 0.1 V low and settling with the filter's 12 us
constant. Each short is now a transmission gate driven from RST and its complement, and the lines
are settled when reset is released.

Noise analysis with nothing to save
-----------------------------------

In the noise testbench ``.noise`` stopped with "no data saved for Noise analysis" after the peaking
search. The save list that the gain transient needs also applied to ``.noise``. The noise analysis
now runs before that save list is set.

Loops inside the cells
----------------------

Cf, Rf, R7 and C7 lie inside the preamplifier and shaper cells, so a probe at a cell's output pin
would sit in series with the load and not in the loop. The stability testbench opens each loop in a
copy of the cell that ``tools/probe_loops.tcl`` types from the built netlist, between the output
devices and OUT.

Bias start-up on a slow ramp
----------------------------

A start-up circuit that latched off once current flowed could power up already latched on a slow
supply ramp and never inject. The start-up branch now senses the core directly: it injects while
the mirror gate sits near the supply and stops once the core conducts, with no latch.

Reset released before the bias lines settled
--------------------------------------------

In the whole-channel run the gain read from the peaking search rose from 13.5 to 19.2 mV/fC over the
eight search pulses, against 19.3 mV/fC in the pulse testbench. The filtered sink gate line charges
from the bias through its 5 pF and reached its final value only about 4 us after the supply ramp
began, while reset was released at 3 us. The 10 mV left on it then settled through the 2.5 MOhm
filter resistor with a 12 us constant, and the preamplifier ran short of cascode current. The
testbenches now hold reset until 5 us, inside the 10 us that the pin description asks for.

Simulation time of the whole channel
------------------------------------

A whole sign-off runs the channel testbench about 33 times. With the transient's print step at
0.2 ns one run took 10 minutes at one thread; at 0.5 ns it took 7 minutes and gave the same offsets,
calibration length and counts at tt (offset 0.418 against 0.420 mV, 78 cycles in both).

Preamplifier oscillation while reset is closed
----------------------------------------------

The whole-channel waveform showed SH moving by about 30 mV at some 40 to 60 MHz while RST_N was low.
The reset switch (about 8 kOhm) and the 1.9 pF at IN make a pole inside the loop, and in reset the
loop's feedback factor is 1 rather than Cf/Ctot, so it crosses near 100 MHz with two poles and no phase
margin. A copy of the pulse testbench at tt that holds reset to 6 us and sends 4 fC at 4 us showed a
47 MHz limit cycle of 277 mV peak to peak at OUT, and SH fell to 0.25 V when reset opened. In the
mismatch samples of the channel at tt (signoff run, before the fix) that kick at release left the
preamplifier and its filtered bias lines recovering for microseconds: the peaking search measured gains
of 3 to 15 mV/fC instead of 19, and the counting threshold set from them was wrong (tt_sample_6:
err_fc 0.331 fC, miscount 3).

Fix: a 0.5 MOhm res_xhigh_po unit in series with the reset switch. The reset path then has a zero at
1/(2 pi R Cf), near 6 MHz, below the loop's crossover, so at the crossover the loop sees Cf/Ctot as it
does while counting. The same copy of the pulse testbench at tt, for each series resistance: none, the
47 MHz limit cycle; 250 kOhm, three cycles of ringing, still after 200 ns; 0.5 MOhm, one overshoot,
still after 150 ns, and from the rail the reset settles in 0.9 us; 1 MOhm, no overshoot but a 1.7 us
reset. Earlier, 50 kOhm did not stop the oscillation and 2.5 MOhm did not settle the preamplifier before
the release. The reset testbench now holds this (rows reset_ripple and release_jump).

Reset released before the preamplifier's input had settled at ss_cold
----------------------------------------------------------------------

In the sign-off run of the channel with the 0.5 MOhm reset resistor, three of the ten ss_cold mismatch
samples (1, 6 and 10) saw no pulse in the peaking search: the error before trim read -7.4 to -8.4 fC
and sample 1 miscounted 5 pulses. A copy of the ss_cold sample 1 run with the preamplifier's inner
nets saved, and ngspice set up as the sign-off sets it, showed the cause. At ss_cold the bias core
settles about 2 us after the ramp starts, and the filtered sink gate line then charges its 5 pF from
10 uA, so the preamplifier only starts to amplify about 4.4 us after the ramp starts. Until then its
output sits near 0.2 V and pulls IN down with it through the reset path. IN then has to climb about
0.5 V through the 0.5 MOhm, and it was still 0.2 V short when RST_N rose at 5 us. With IN that far
off, the preamplifier stays saturated, because it can only recover through Rf times the 3 pF at IN.

Copies of the same run with reset held to 12 us showed IN settled at 5.9 us (sample 1), 5.6 us
(sample 6) and 5.8 us (sample 10). A pair of lvt PMOS diodes across the reset resistor was also tried
on sample 1. It brought IN to within about 50 mV of its final value by 5 us, which still left the
preamplifier saturated, so it was not kept.

Fix: RST_N is held low for 8 us from the start of the supply ramp, inside the 10 us that the pin
description allows for the bias, and the testbenches that power the channel up
(chan, power and reset) release it then. Copies of the three failing
ss_cold runs with the new timeline found the peaking code, trimmed and counted with no miss: error
after trim -0.045, -0.066 and -0.058 fC, error before trim 0.034, 0.047 and -0.251 fC.

The same runs show a limit of the preamplifier's output range at ss_cold. The eight 4 fC search
pulses arrive 0.5 us apart, and Rf Cf is about 1.5 us there (an operating point of one Rf unit at
res_high gives 3.7 MOhm), so the output piles up about 0.25 V
above VREF. The follower's gate then nears the PMOS load's limit, and the gain read by the search
falls from 15.6 mV/fC at the first code to 8.8 mV/fC at the last. The code chosen at ss_cold was 0, 1
or 2 in these runs, where the search read at most 6 % below the pulse testbench's 15.99 mV/fC.

The reset testbench had the same fault. It sent its charge at 4 us and released reset at 6 us, so at
ss_cold its ripple window still held the preamplifier's start-up: 807 uV in the sign-off run, against
16.5 uV at tt. It now sends the charge at 6 us and releases reset at 8 us, and ss_cold reads 43.6 uV
(``signoff sim signoff/despik.toml reset --corner ss_cold``).

False hit when the counting threshold was set
---------------------------------------------

In the sign-off run after the reset change, tt sample 8 and ss_cold sample 2 each counted one false
hit: a HIT pulse of about 0.3 ns at the instant the testbench moved VTH from VREF down to the counting
threshold. The testbench set the threshold by altering a DC source, an ideal step of 14 to 19 mV,
while the calibrated discriminator sat at its trip point, and the counting window opened at that same
instant. The threshold step now comes through 10 kOhm and 1 pF, a 10 ns edge as from a threshold DAC,
200 ns before the counting window opens. A copy of the tt sample 8 run with this change counted every
pulse with no false hit, and HIT fell cleanly as the threshold moved.

Threshold error at ff_hot, sample 4
-----------------------------------

In the sign-off run with the reset and threshold changes, every sample and corner trimmed to within
-0.158 to 0.119 fC except ff_hot sample 4, at -0.253 fC against the 0.25 fC limit. Its search cleared
the first bit at code 16 and ended at code 15 (trim code read from the run's waveform), with a residual
of -3.80 mV after trim against -2.96 mV before it, at 15.0 mV/fC. The threshold carries 1 mV rms of
seeded noise during the search, so a decision close to its trip point can go either way even with a
majority of three samples, and a plain successive approximation cannot take back its first bit. The
same sample gave 0.103 fC in the run before the reset change, when the noise fell differently on the
decisions. The row stays open. A final comparison at the neighbouring code, or a smaller LSB at
ff_hot, would bound the residual near half an LSB; neither is built.

Discriminator pair in triode at ff_hot
--------------------------------------

The first discriminator loads were diodes of W = 2 and L = 1 at 38 uA. At ff_hot their Vgs reached
0.975 V, which held the lvt pair's drains so high that its Vsd fell 52.7 mV below Vdsat (headroom
testbench, ff_hot). The loads and their 3x mirrors now run at W/L 8 (W = 4 and W = 12, both at
L = 0.5), and the pair keeps 329, 492 and 139 mV above Vdsat at tt, ss_cold and ff_hot
(``signoff sim signoff/despik.toml headroom``).

Operating point out of range at ss_cold
---------------------------------------

At ss_cold the operating point of the testbenches that hold the whole front end stopped with
"5.93756e+227 out of range for ^". Newton's first steps from a cold start drove the body term of
the shaper's res_xhigh_po input string out of range before gmin stepping could help. The benches
now start the preamplifier output, the shaper's summing node and SH at VREF with ``.nodeset``,
which is where they settle.

Shaper pair near triode and peaking code short at ff_hot
--------------------------------------------------------

With the shaper's NMOS mirror at W/L 8, its Vgs at ff_hot left the lvt input pair only 50 mV above
Vdsat, on the edge of the project's 50 mV row. At the same corner the 50 ns search picked code 7,
the end of the tp range, and still peaked at 46.0 ns. The mirror is now W/L 12 (W = 24, L = 2)
with its output device at W/L 36 to keep the 3x ratio, and R3a and R7 with their trim segments
are 15 % longer. The pair keeps 94 mV at ff_hot, and the search picks code 4 at 51.1 ns at tt,
code 1 at 50.2 ns at ss_cold and code 7 at 48.9 ns at ff_hot (``signoff sim
signoff/despik.toml pulse headroom``). Code 7 at ff_hot is still the end of the range, so a fast
corner slower than ff_hot would find no longer code.

Same-sign tail with R2a as exact copies of Rf
---------------------------------------------

With the eight R2a strings made exactly as Rf's string, the pulse testbench read a same-sign tail
of 0.76, 0.49 and 0.92 % at tt, ss_cold and ff_hot, and 0.81, 0.50 and 1.08 % once R3a and R7 were
lengthened, over the 1 % row at ff_hot. A trial with R2a 2.6 % shorter raised the tail to 1.19,
0.77 and 1.50 %, so the zero sits below the preamplifier's decay, as it does when the feedback
capacitance exceeds the MIM unit. That excess was not measured apart. The R2a segments are now
355 um against Rf's 339 um, 4.7 % more resistance, and the tail reads 0.19, 0.07 and 0.37 % with
the undershoot at most 0.92 % (``signoff sim signoff/despik.toml pulse``).

Calibration that kept no bit
----------------------------

After the trim DAC was redrawn, every whole-channel run ended its search at code 0 and left the
offset untrimmed. The TRIM4 pin sat at 0.9 V from the first decision on, which is the bridge's
level for an unknown bit. The testbench starts the clock long after RST_N rises to save time, and
the logic's simulator sees no falling edge of a reset that is low from its start, so the
asynchronous reset never ran. The state machine recovered through its default branch, but the vote
counter stayed unknown and made the MSB decision unknown. Two fixes went in. The search clears its
votes when it starts, which also keeps the votes of an aborted trial out of the next search (the
logic testbench has a case that fails without it), and the channel testbench gives the logic three
clock cycles while RST_N is low. The search then trimmed to -0.096, 0.063 and 0.010 fC at tt,
ss_cold and ff_hot (``signoff sim signoff/despik.toml chan --samples 0``).

Peaking range at the crossings
------------------------------

The crossings run (``make crossings``, doc/crossings.rst) found the tp range too narrow where the
passives move against the transistors. With high resistors and capacitors and fast transistors at
85 C, code 0 still peaked at 54.5 ns and the gain read 14.73 mV/fC, under the 15 mV/fC row. With
low passives and slow transistors at -20 C, code 7 peaked at only 41.9 ns, under 42.5 ns. The three
sign-off corners move passives and transistors together, so there the codes needed are 1, 3 and 7.
A wider range (about 0.64 to 1.6 of the base R3a and R7, from larger trim segments) would cover
both cases, and is not built. Both cases are met since R7 was raised to 3.2 R3a for the gain at slow
transistors and 85 C (below), which adds shaper gain and lengthens the peaking.

Discriminator delay with the drawn trim DAC
-------------------------------------------

With the trim DAC extracted, the discriminator's delay at 10 mV overdrive rose from 3.33 to 5.37 ns
at tt (the disc testbench of the drawn core's configuration), over the 5 ns limit. TRIMP and TRIMN
are the first stage's load nodes, and every bit's unit-drain wire, which must spread over the
common-centroid array, hung on them through the on switch with 37 to 97 fF of wiring each. Each
unit-drain net now reaches its switches through an lvt NMOS cascode placed beside them, so the long
wire sits on the cascode's source. The cascode gates come from a diode fed by a copy of the DAC's
input current, at a density that keeps every unit drain at least 0.29 V and every cascode's Vds at
least 0.34 V at tt, ss_cold and ff_hot (``.op`` of the trim testbench's blocks). With the switches
and cascodes gathered in one row, TRIMP and TRIMN carry 19 and 17 fF of wiring, and the delay with
the extracted DAC reads 3.43, 3.89 and 2.85 ns at tt, ss_cold and ff_hot (``signoff sim`` of the
disc testbench with the DAC's layout key and the discriminator's schematic).

Chatter when the hysteresis switched on
---------------------------------------

In the first whole-channel run with the extracted core, one of the 1.05 fC pulses gave three HIT
edges at tt (``chan.near_extra`` 1): HIT rose, fell 3 ns later, rose again and fell 1.7 ns after
that. When HIT asserts with hysteresis enabled, hyst_on rises and steers 0.7 uA away from TRIMN. Its
fast edge also kicked TRIMN through the switch's gate overlap and about 0.3 fF of wiring, against the
hit, so a pulse that had only just crossed the trip point flipped back. The inverter that drives
hyst_on now has L = 1, and a MOS capacitor of about 100 fF sits on hyst_on, so the edge takes several
nanoseconds and its coupled current stays well under the hysteresis current that comes with it. The
same run then gave one clean HIT pulse (``signoff sim signoff/despik.toml chan --corner tt
--samples 0``: near_extra 0, err_fc -0.106 fC). With both blocks extracted, the disc testbench of
``signoff run signoff/core.toml`` reads 3.98, 4.51 and 3.32 ns of delay and 2.64, 2.08 and 3.46 mV
of hysteresis at tt, ss_cold and ff_hot.

Discriminator delay from far above the trip point
-------------------------------------------------

From 100 mV above the trip point, where SH idles once the threshold passes about 6.6 fC at ss_cold,
a step to 10 mV overdrive took 5.07 ns at ss_cold on the drawn core (``signoff sim
signoff/despik.toml disc --corner ss_cold``), over the 5 ns limit, and 20.5 ns from 200 mV in a copy
of its step run. The starved load's mirror XM5 let p3 rise towards VDD, and 24 um2 of gate on p3 had
to discharge before XM8 could lift x. From 200 mV one side of the pair cut off and the trim DAC pulled
its load to 0.05 V. XM7 and XM8 now carry a quarter of that gate, and the floor clamps XM17 and XM18
hold each load within about 0.15 V of its balance level. With the faster second stage, the charge
that hyst_src dumped into TRIMN when the hysteresis switched on dipped HIT by 40 mV at the slow
ramp's trip (schematic, ss_cold), so the hysteresis current is now steered between the two loads.
The disc testbench steps from 100 mV above the trip point, and ``signoff run signoff/core.toml``
reads 3.61, 4.12 and 3.03 ns at tt, ss_cold and ff_hot, with 2.67, 2.07 and 3.51 mV of hysteresis.

Gain with slow transistors at 85 C and 1.71 V
---------------------------------------------

With slow transistors, high resistors and capacitors, 85 C and 1.71 V the pulse testbench read
14.95 mV/fC at tp code 0 (49.38 ns), under the 15 mV/fC row (``signoff sim benches/crossings.toml
pulse --corner ss_hot_low_supply``). R7 at 2.9 R3a had been sized for a peak about 5 % under
(Q/Cf) G_sh/e, but the datasheet's account of the gain put the transistor peak 18 to 23 % under it,
so the gain sat at 17.71 mV/fC at tt and 15.06 at ss_cold. Hot, the slow corner also needs the
shortest tp code, and fell under the row. R7 and its trim segments are now 3.2 times R3a and its
segments; C2, C7, R2a and R3a are as they were, so the pole-zero match is unchanged. The crossings
run (``make crossings``) reads 15.67 mV/fC there at code 0, 50.94 ns, and the sign-off run 18.39,
15.78 and 21.25 mV/fC at tt, ss_cold and ff_hot, with ENC 251.7, 234.5 and 275.1 electrons and the
linearity at ss_cold at 3.195 % (3.215 % before). The longer R7 C7 also met the crossings' two
other cases: 15.45 mV/fC with high passives and fast transistors at 85 C (code 0, 56.18 ns) and
43.32 ns at code 7 with low passives and slow transistors at -20 C.

Model pulse wider than the transistors'
---------------------------------------

The first channel model shaped every pulse as a first-order CR-RC with its peak at the measured
peaking time. Its peaks met the transistors' within 0.25 %, but its pulse was about 125 ns wide at
half height where the transistors' is about 78 ns, and it started rising at the step where the
transistors' starts about 10 ns later. In the model testbench at tt the two differed by 30.4 mV
on a 71 mV pulse 14 ns after the step, and the model still held 16 mV of a 4 fC pulse 200 ns after
it, so pile-up and HIT timing in a chip simulation would have been wrong. The preamplifier's rise and
the op-amps' poles make the pulse of a higher order than the CR-RC network alone. The model's pulse
is now a CR-(RC)^n pulse with a start delay, whose order and delay are fitted to the times at which
the transistors' 4 fC pulse crosses half its height on the rise and the fall. The same testbench
then gives n = 1.47, a delay of 11.9 ns, and at most 3.5 mV between the two pulses, on the rise
(``signoff sim signoff/despik.toml model --corner tt --samples 0``).

Model peak off its own fitting point
------------------------------------

The pole-zero residual was added to the unit CR-RC pulse after the pulse's height had been set, so
the model's 4 fC peak stood 0.2 to 0.4 % above the 4 fC peak that it had been fitted to. Each pulse is
now divided by the peak of the whole shape, found at start-up, so the fitting point is met to
0.003 % in the model testbench at tt.

Charge read after a corner of the step
--------------------------------------

The model testbench reads each pulse's charge as the integral of the injection capacitor's current.
With the step driven straight from a PWL corner, ngspice's restart at the corner put the 20 fC
integral 1.7 % off, which showed as compression that the transistors did not have. The step now
passes through a 2 ns RC filter before the injection capacitor. This moves the peaking time by
about 0.7 ns against the pulse testbench (51.77 against 51.05 ns at tt), and the chosen tp codes
are the same at every corner.

Compression fitted at the corner's charges
------------------------------------------

The injection capacitor follows the MIM corner, so the pulses meant as 4 and 20 fC carry 4.62 and
23.1 fC at ss_cold. Taking the measured gains as if they were at 4 and 20 fC set the model's
compression at the wrong charges, and the model missed the transistors by 0.94 % at ss_cold. The
gain and the 20 fC ratio are now interpolated to 4.0 and 20.0 fC with the model's own gain law, and
the same run gave 0.58 % (``signoff sim signoff/despik.toml model --corner ss_cold --samples 0``).

Threshold set from SH's baseline
--------------------------------

The datasheet's rule was VTH = SH baseline - Qth x gain. The calibration trims the trip point to VREF
with SH at rest, so SH's baseline, 1.6 to 3.5 mV above VREF, is already inside the trim, and the rule
raised every threshold by 0.10 to 0.16 fC (pulse testbench baselines and gains of
``signoff run signoff/despik.toml`` on a0536e5). With that run's largest error after trim, 0.122 fC,
the sum reached 0.23 fC of the 0.25 fC allowed. The rule is now VTH = VREF - Qth x gain, which is how
the chan testbench sets its counting threshold, and the datasheet's VTH rows are worked from VREF.
