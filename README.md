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
<!-- end of results -->

Every figure above is from the schematic (xschem leaves with estimated wire loads), or from the logic's
own simulation and flow; nothing is extracted yet. A row marked pending stands in `signoff/pending` with
its reason, and so does every part that is not built yet: the drawn and extracted core, the real-number
model, the crossings run and the hysteresis on HIT's release. The datasheet (doc/datasheet.rst) shows the main curves, and doc/ also holds the
design review table, the design notes and the record of attempts on missed rows.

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
| TP0 to TP2 | input | peaking-time code; scales the shaper's R3a and R7 by 0.70 to 1.35 in 8 steps |
| TRIM0 to TRIM4 | output | trim code from the calibration logic |
| CAL_DONE | output | search finished, code held |
| HIT | output | 1 while SH < VTH |

Hold RST_N low for 8 us from the start of a 1 us supply ramp, so that the bias, the preamplifier's
filtered bias lines and its input settle. Every testbench here releases it then. During a search VTH must equal
VREF and no charge may arrive. Before use, choose the TP code whose 4 fC peaking time lies nearest 50 ns,
as each testbench here does.

## Set-up

```
make            # schematics, netlists, the logic's simulation, the generated noise sources and probed loops
make test       # unit tests of the measurements and the logic; ends with 'N passed, N failed'
```

`make sim` runs the whole channel at the typical corner and draws `doc/chan_tt.png`; `make signoff` runs
every check.

## Tools

| tool | use |
|---|---|
| xschem | netlists the leaf schematics with the PDK's xschemrc |
| ngspice with XSPICE d_cosim | every testbench; the calibration logic runs inside the channel through Icarus |
| Icarus Verilog | the calibration logic and its testbench |
| Tcl 8.6 with tcltest | measurements, generators and their tests |
| gnuplot | the channel plot of `make sim` |
| Yosys and OpenROAD-flow-scripts | the calibration logic through the stock sky130hd flow (`make flow`) |
| signoff | the project's sign-off: runs every testbench at every corner and holds each figure to its limit |

The sign-off's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in `signoff/pending`.

## Files

| folder | contents |
|---|---|
| cells/ | leaf blocks: hand-written SPICE sources and the xschem schematics typed out from them |
| spice/ | the channel above the leaves |
| rtl/, verif/ | calibration logic and its testbench |
| benches/ | ngspice testbenches |
| tools/ | measurements and generators (Tcl) |
| tests/ | tcltest cases, test decks and planted faults |
| flow/ | OpenROAD-flow-scripts configuration and constraints of the calibration logic |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots |
