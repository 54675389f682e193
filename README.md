# Despik

Despik is one hit-discriminator channel of a photon-counting pixel chip in SKY130 (1.8 V MOS, 1.71 to
1.89 V, -20 to 85 C). A charge-sensitive preamplifier with a MIM and res_xhigh_po feedback turns detector
charge into a step, a CR-RC shaper of 50 ns peaking time with pole-zero cancellation turns the step into a
pulse, and a continuous-time discriminator gives the hit bit. The cancellation network is built from the
same resistor string and capacitor type as the preamplifier's feedback, so its RC follows the feedback RC
over process and temperature. At every power-up a successive-approximation loop in SystemVerilog trims the
discriminator's offset through a 5-bit current-steering DAC.

```
 Cinj step ──┐                     VREF                        VTH
 Cdet 1 pF ──┤                      │                           │
         IN ─┴─[ csa ]── OUT ──[ shaper (PZ + CR-RC) ]── SH ──[ disc ]── HIT
              Cf ∥ Rf             tp[2:0]                    ▲ TRIMP/TRIMN
                                                             │
 [ bias: constant-gm + start-up ] ── IB to every block   [ trimdac ]◄── trim[4:0], half, trim_en
 CLK, RST_N, CAL_EN ──► [ despik_cal ] ──► trim[4:0], half, cal_done      ◄── HIT
```

## Results

<!-- results: typed by tools/results_table.tcl from a sign-off run; do not edit -->

| row | limit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|
| peaking_1fc | at least 42.5, at most 57.5 ns | 48.97 | 51.81 | 50.58 | schematic, disc and trimdac extracted | met on the schematic |
| peaking_4fc | at least 42.5, at most 57.5 ns | 48.99 | 51.84 | 50.59 | schematic, disc and trimdac extracted | met on the schematic |
| gain | at least 15, at most 25 mV/fC | 18.39 | 15.78 | 21.25 | schematic, disc and trimdac extracted | met on the schematic |
| undershoot | at most 3 % | 0.1965 | 0.8489 | 0 | schematic, disc and trimdac extracted | met on the schematic |
| enc | at most 300 e- | 251.7 | 234.5 | 275.1 | schematic, disc and trimdac extracted | met on the schematic |
| threshold_error | at least -0.25, at most 0.25 fC | -0.1145 to 0.1218 (10 seeds) | -0.05519 to 0.08527 (10 seeds) | -0.04525 to 0.07024 (10 seeds) | schematic, disc and trimdac extracted | met on the schematic |
| threshold_error_untrimmed | no limit fC | -0.3773 to 0.5398 (10 seeds) | -0.4661 to 0.5888 (10 seeds) | -0.287 to 0.521 (10 seeds) | schematic, disc and trimdac extracted | measured on the schematic (stretch) |
| calibration_cycles | at most 100 cycles | 90.42 | 90.42 | 90.42 | schematic, disc and trimdac extracted | met on the schematic |
| function_typical | at most 0 pulses | 0 | not run | not run | schematic, disc and trimdac extracted | met on the schematic |
| function | at most 0 pulses | 0 | 0 | 0 | schematic, disc and trimdac extracted | met on the schematic |
| disc_delay | at most 5 ns | 3.61 | 4.121 | 3.027 | schematic, disc and trimdac extracted | met on the schematic |
| power | at most 1.6 mW | 1.468 | not run | not run | schematic, disc and trimdac extracted | met on the schematic |
| csa_phase_margin | at least 45 deg | 78.69 | 76.61 | 80.67 | schematic, disc and trimdac extracted | met on the schematic |
| shaper_phase_margin | at least 45 deg | 86.39 | 89.55 | 82.95 | schematic, disc and trimdac extracted | met on the schematic |
| bias_startup | at most 10 us | 0.2131 | 0.482 | 0.1557 | schematic | met on the schematic |
| model_agreement | at most 5 % | 0.214 | 0.7286 | 0.357 | schematic, disc and trimdac extracted | met on the schematic |
| logic_bench | at most 0 failures | 0 | not run | not run | configured | met |
| logic_reset | at most 0 outputs | 0 | not run | not run | configured | met |
| flow_violations | at most 0 violations | 0 | not run | not run | configured | met |
| slack_slow | at least 0 ns | 0.245 | not run | not run | configured | met |
| slack_fast | at least 0 ns | 0.136 | not run | not run | configured | met |
| double_pulse | at least 2 hits | 2 | 2 | 2 | schematic, disc and trimdac extracted | met on the schematic (stretch) |
| linearity | at most 2 % | 1.482 | 3.195 | 1.312 | schematic, disc and trimdac extracted | missed on the schematic (stretch) |
| tail | at most 1 % | 0.1378 | 0.05287 | 0.3693 | schematic, disc and trimdac extracted | met on the schematic |
| trim_lsb | at least 1.8, at most 2.8 mV | 2.263 | 2.28 | 2.289 | schematic, disc and trimdac extracted | met on the schematic |
| trim_span | at least 28 mV | 35.06 | 35.24 | 35.38 | schematic, disc and trimdac extracted | met on the schematic |
| trim_dnl | at most 0.25 LSB | 0.02339 to 0.08555 (10 seeds) | not run | not run | schematic, disc and trimdac extracted | met on the schematic |
| double_edges | at most 0 edges | 0 | 0 | 0 | schematic, disc and trimdac extracted | met on the schematic |
| csa_tail_headroom | at least 0.1 V | 0.7048 | 0.4579 | 0.9518 | schematic, disc and trimdac extracted | met on the schematic |
| shaper_tail_headroom | at least 0.1 V | 0.7025 | 0.4512 | 0.9595 | schematic, disc and trimdac extracted | met on the schematic |
| disc_tail_headroom | at least 0.1 V | 0.5299 | 0.308 | 0.7507 | schematic, disc and trimdac extracted | met on the schematic |
| csa_pair_saturation | at least 50 mV | 335.1 | 450.4 | 185.8 | schematic, disc and trimdac extracted | met on the schematic |
| shaper_pair_saturation | at least 50 mV | 290.5 | 458.7 | 93.99 | schematic, disc and trimdac extracted | met on the schematic |
| disc_pair_saturation | at least 50 mV | 327.8 | 489.9 | 138.1 | schematic, disc and trimdac extracted | met on the schematic |
| reset_ripple | at most 1000 uV | 3.493 | 13.27 | 0.2263 | schematic, disc and trimdac extracted | met on the schematic |
| release_jump | at most 10 mV | 3.364 | 2.356 | 4.683 | schematic, disc and trimdac extracted | met on the schematic |

Every figure above is from "signoff run signoff/despik.toml" (run folder build/signoff/despik, commit 3a9527e).
<!-- end of results -->

The netlist column says where each figure comes from. The sign-off words a figure "on the schematic"
while any block of its testbench is a schematic, so the column also names the blocks that ran as
Magic's extraction (read from the header of each run's netlist). The discriminator and the trim DAC are drawn
by Magic scripts (layout/) and extracted, so every row measured on the whole channel (threshold error,
function, calibration) and the discriminator delay run on the extracted core, with the rest of the
channel as schematics. The drawn core's own configuration, `signoff/core.toml`, holds DRC, LVS and
one row on each drawn block alone. The rows model_agreement and linearity come from the channel
model: the model testbench fits it to short transistor runs of the same netlists at each corner and
compares the two, so its netlist column names the transistor netlists it was fitted to. A row marked
pending stands in `signoff/pending` with its reason, and so do the cases found outside the sign-off's
corners and any stretch row missed. The datasheet (doc/datasheet.rst, generated by `make datasheet`
from the same run as this table) shows the main curves, and doc/ also holds the design review
table, the design notes, the crossings run and the record of attempts on missed rows.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IN | input | detector input, negative charge (electron collection) |
| VREF | input | reference, 0.65 to 0.70 V, from a source of about 1 kOhm |
| VTH | input | threshold; equal to VREF during calibration, VREF - Qth x gain while counting |
| CLK | input | 50 MHz calibration clock |
| RST_N | input | low: preamplifier reset closed, trim at mid-code 16, HALF = 0, CAL_DONE = 0 |
| CAL_EN | input | 1: a search runs 16 cycles after RST_N rises, or after CAL_EN rises while idle; falling during a search returns mid-code |
| TRIM_EN | input | 0: the DAC splits every unit evenly (no trim) |
| HYST_EN | input | 1: about 2 to 3.5 mV of hysteresis on HIT's release, once CAL_DONE is high; hold it low while measuring a trip point |
| TP0 to TP2 | input | peaking-time code; scales the shaper's R3a and R7 by 0.70 to 1.35 in 8 steps |
| TRIM0 to TRIM4 | output | trim code from the calibration logic |
| CAL_DONE | output | search finished, code held |
| HIT | output | 1 while SH < VTH |

Hold RST_N low for 8 us from the start of a 1 us supply ramp, so that the bias, the preamplifier's
filtered bias lines and its input settle. The testbenches that start from an unpowered channel (chan, power
and reset) release it then; the others start from an operating point. During a search VTH must equal
VREF and no charge may arrive. The search takes 90 cycles of CLK: it decides the MSB and the LSB by a
majority of five votes and the other bits by three. Before use, choose the TP code whose 4 fC peaking time lies nearest 50 ns,
as each testbench here does.

## Channel model

model/despik_channel.sv is a real-number SystemVerilog model of the channel for pixel-matrix
simulations (Icarus or any simulator with real ports; it is not synthesised). Each hit is an event:
drive `q_fc` with the charge in fC and raise `q_strobe`, or call the task `inject(q)`. SH is the sum of
every pulse in closed form, so pile-up adds exactly, and HIT follows SH against `vth_mv` with the trim
DAC's code, the half step, the hysteresis and the discriminator's delay at the overdrive reached.

| port | type | use |
|---|---|---|
| q_fc, q_strobe | real, logic | charge of the next hit (fC, electrons positive); each rising edge of q_strobe injects it |
| vth_mv | real | VTH in mV, absolute |
| offset_mv | real | the pixel's own input offset, added to the fitted one; draw it per pixel |
| trim[4:0], half, trim_en | logic | as the channel's trim pins |
| hyst_en | logic | hysteresis on; the channel gates HYST_EN with CAL_DONE, so drive it that way |
| tp[2:0] | logic | the model is fitted at one code, TP_CODE, and warns once at any other |
| hit | logic | HIT |
| sh_mv, csa_mv | real | SH (absolute) and the preamplifier's step above its rest level |

A pulse of charge Q peaks at A(Q) = G0 Q (1 - kappa Q) below the baseline, with G0 and kappa from the
gain at 4 fC and the peak at 20 fC. Its shape is a CR-(RC)^n pulse with a start delay, whose order and
delay come from the peaking time and the half-height times, plus the pole-zero residual that decays
with the preamplifier's Rf Cf. The noise at SH is white noise through a band-pass of the same time
constant, scaled to the fitted rms and drawn from `SEED` (off when NOISE_MV_RMS is 0).

The parameters come from the `model` testbench of the sign-off (tools/model_bench.tcl), which runs
short pulse, discriminator and noise simulations of the transistor channel at a corner and prints
each parameter with the run that gave it. Its file model_params.txt in the run folder holds them in
the model's own names, ready to pass as parameters. The model's defaults are the figures at tt.

| parameter | from |
|---|---|
| BASELINE_MV, GAIN_MV_FC, GAIN20_RATIO, TPEAK_NS, RISE50_NS, FALL50_NS, TP_CODE | pulse run at 4 and 20 fC, after the peaking-code search |
| TAU_F_NS, CSA_MV_FC, TAIL_PCT | pulse run, preamplifier output and SH 1 to 2 us after the 4 fC step |
| VOFF_MV, LSB_MV, HYST_MV, HOFF_MV | discriminator run: trip with the trim off, codes 0 and 31, hysteresis on and off |
| DELAY10_NS, DELAY40_NS | discriminator run, steps to 10 and 40 mV overdrive |
| NOISE_MV_RMS | .noise at SH |
| UNIT_SIGMA, SEED, STEP_NS | yours: unit current spread of the DAC, seed, evaluation step (0.5 ns) |

The same testbench drives the model with the transistor run's own charges and times and prints
`model.peak_err_pct`, the worst difference of the peaks at 1 and 10 fC (the row model_agreement, at
most 5 %), and `model.lin_err_pct`, the linearity over 1 to 20 fC on the model (the stretch row
linearity). The calibration logic's testbench, verif/despik_cal_tb.sv, runs despik_cal around the
model at the sign-off's corner figures.

## Set-up

```
make sim     # builds everything, runs the whole channel at the typical corner, draws doc/chan_tt.png
make test    # unit tests of the measurements and the logic; ends with 'N passed, N failed'
```

`make signoff` runs every check of `signoff/despik.toml`, and `signoff run signoff/core.toml` those of
the drawn core. `make crossings` runs each block's shortest testbench at the crossings and rewrites
doc/crossings.rst. `.ci/run` installs what it needs and runs all of it.

## Tools

| tool | use |
|---|---|
| xschem | netlists the leaf schematics with the PDK's xschemrc |
| ngspice with XSPICE d_cosim | every testbench; the calibration logic runs inside the channel through Icarus |
| Icarus Verilog | the calibration logic, its testbench and the channel model |
| Tcl 8.6 with tcltest | measurements, generators and their tests |
| Magic, netgen, KLayout | layout scripts, extraction, DRC and LVS of the drawn core (through signoff) |
| rsvg-convert (librsvg2-bin), netpbm | the schematic, layout and datasheet pictures in doc/ (the plots are drawn as SVG by tools/plot_svg.tcl) |
| Yosys and OpenROAD-flow-scripts | the calibration logic through the stock sky130hd flow (`make flow`) |
| signoff | the project's sign-off, which the project needs: it runs every testbench at every corner, holds each figure to its limit, and checks the drawn core's DRC and LVS |

The sign-off's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in `signoff/pending`.

## Files

| folder | contents |
|---|---|
| cells/ | leaf blocks as drawn xschem schematics, with the sizing reasons beside the devices |
| layout/ | Magic Tcl scripts of the discriminator and the trim DAC |
| spice/ | the channel above the leaves |
| rtl/, verif/ | calibration logic, its testbench around the channel model, and the model's harness |
| model/ | real-number SystemVerilog model of the channel |
| benches/ | ngspice testbenches |
| tools/ | measurements and generators (Tcl) |
| tests/ | tcltest cases, test decks and planted faults |
| flow/ | OpenROAD-flow-scripts configuration and constraints of the calibration logic |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots |
