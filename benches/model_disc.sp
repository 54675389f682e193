Despik model bench: discriminator trip points, trim step, hysteresis and delay

* The first run ramps INP through the untrimmed trip point with HYST low and then high, and
* through the trip points of codes 0 and 31. The second run steps INP 10 mV and then 40 mV
* past the trip point with HYST high. Both ramps of a code pair share their slope, so the
* lag of the ramp leaves the trim step alone.
.param vref=0.675 ramp=1 hyst_start=0 trip=0 step_on=0
.csparam hit_level = {vdd / 2}

* supply, threshold and reference at VREF through 1 kOhm
vsupply vdd 0 {vdd}
vth_source vth_drive 0 {vref}
rvth vth_drive vth 1k
vref_source vref_drive 0 {vref}
rvref vref_drive vref 1k

* untrimmed ramps at 20 mV/us, code ramps at 40 mV/us, then two steps past the trip point
vramp ramp_out 0 pwl(0 {vref + ramp * 0.02} 0.3u {vref + ramp * 0.02} 2.3u {vref - ramp * 0.02}
+ 4.3u {vref + ramp * 0.02} 4.6u {vref + ramp * 0.02} 6.6u {vref - ramp * 0.02} 8.6u {vref + ramp * 0.02}
+ 8.8u {vref + ramp * 0.07} 9.1u {vref + ramp * 0.07} 10.85u {vref} 11.1u {vref} 12.85u {vref - ramp * 0.07})
vstep in_drive ramp_out pwl(0 {step_on * (trip + 0.05)} 20n {step_on * (trip + 0.05)} 21n {step_on * (trip - 0.01)}
+ 70n {step_on * (trip - 0.01)} 71n {step_on * (trip + 0.05)} 110n {step_on * (trip + 0.05)} 111n {step_on * (trip - 0.04)})
rin in_drive inp 1k

* HYST high over the second ramp pair, the trim enabled at code 0 and then 31
vhyst_source hyst_drive 0 pwl(0 {hyst_start * vdd} 4.4u {hyst_start * vdd} 4.401u {vdd} 8.7u {vdd} 8.701u 0)
ven_source en_drive 0 pwl(0 0 8.9u 0 8.901u {vdd})
vcode_source code 0 pwl(0 0 10.9u 0 10.901u {vdd})
vzero zero 0 0
xdrvhyst hyst_drive 0 0 vdd vdd hyst sky130_fd_sc_hd__buf_1
xdrven en_drive 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xdrv0 code 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
xdrv1 code 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
xdrv2 code 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
xdrv3 code 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
xdrv4 code 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_1
xdrvh zero 0 0 vdd vdd half sky130_fd_sc_hd__buf_1

* bias, trim DAC and discriminator, loaded by the hit buffer
xbias vdd 0 ib_csa ib_sh ib_disc ib_dac bias
xdisc vdd 0 inp vth trimp trimn ib_disc hyst hit disc
xdac vdd 0 d0 d1 d2 d3 d4 half en ib_dac trimp trimn vref trimdac
xhitbuf hit 0 0 vdd vdd hit_out sky130_fd_sc_hd__buf_2
cw_hit hit 0 10f
cw_trimp trimp 0 10f
cw_trimn trimn 0 10f
cw_hyst hyst 0 5f

* unused bias outputs into their blocks' diode loads
xload_csa ib_csa ib_csa vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xload_sh ib_sh ib_sh vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

.control
save v(inp) v(vth) v(hit)
set wr_singlescale
set wr_vecnames

* ramps for the trip points
tran 5n 12.9u
let margin = v(inp) - v(vth)
wrdata model_disc.txt margin v(hit)

* place the steps about the trip point with HYST high
meas tran t_assert_on when v(hit) = $&hit_level rise = 2
meas tran trip_on find margin at = $&t_assert_on
alterparam ramp = 0
alterparam step_on = 1
alterparam trip = $&trip_on
alterparam hyst_start = 1
reset
tran 0.1n 150n
let margin = v(inp) - v(vth)
wrdata model_delay.txt margin v(hit)
.endc
.end
