Despik discriminator trip point, hysteresis and delay at 10 mV overdrive

* The first run ramps INP slowly down and up, with HYST low and then high, for the trip points.
* The second run steps INP from 100 mV above the trip point to 10 mV below it, with HYST high.
.param vref=0.675 ramp=1 step_high=0 step_low=0 hyst_start=0
.csparam hit_level = {vdd / 2}
.csparam vdd_level = {vdd}

* supplies, one ammeter for each block
vsupply vdd 0 {vdd}
vdisc_supply vdd vdd_disc 0
vdac_supply vdd vdd_dac 0

* threshold and reference at VREF through 1 kOhm
vth_source vth_drive 0 {vref}
rvth vth_drive vth 1k
vref_source vref_drive 0 {vref}
rvref vref_drive vref 1k

* INP ramps 100 mV in 10 us each way, then a 1 ns step, through 1 kOhm
vramp ramp_out 0 pwl(0 {vref + 0.05 * ramp} 1u {vref + 0.05 * ramp} 11u {vref - 0.05 * ramp}
+ 21u {vref + 0.05 * ramp} 22u {vref + 0.05 * ramp} 32u {vref - 0.05 * ramp} 42u {vref + 0.05 * ramp})
vstep in_drive ramp_out pwl(0 {step_high} 100n {step_high} 101n {step_low})
rin in_drive inp 1k

* HYST rises between the two ramp pairs, through a standard cell
vhyst_source hyst_drive 0 pwl(0 {hyst_start} 21.5u {hyst_start} {21.5u + 1n} {vdd})
xdrvhyst hyst_drive 0 0 vdd vdd hyst sky130_fd_sc_hd__buf_1

* trim disabled at mid code, every input through a standard cell
ven_source en_drive 0 0
vcode code 0 {vdd}
vzero zero 0 0
xdrven en_drive 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xdrv0 zero 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
xdrv1 zero 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
xdrv2 zero 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
xdrv3 zero 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
xdrv4 code 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_1
xdrvh zero 0 0 vdd vdd half sky130_fd_sc_hd__buf_1

* bias, trim DAC and discriminator, loaded by the hit buffer
xbias vdd 0 ib_csa ib_sh ib_disc ib_dac bias
xdisc vdd_disc 0 inp vth trimp trimn ib_disc hyst hit disc
xdac vdd_dac 0 d0 d1 d2 d3 d4 half en ib_dac trimp trimn vref trimdac
xhitbuf hit 0 0 vdd vdd hit_out sky130_fd_sc_hd__buf_2
cw_hit hit 0 10f
cw_trimp trimp 0 10f
cw_trimn trimn 0 10f
cw_hyst hyst 0 5f

* unused bias outputs into their blocks' diode loads
xload_csa ib_csa ib_csa vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xload_sh ib_sh ib_sh vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

.control
save v(inp) v(vth) v(hit) v(vdd) v(trimp) v(xdisc.tail) i(vdisc_supply) i(vdac_supply)

* ramp for the trip points
tran 5n 42u
let margin = v(inp) - v(vth)
meas tran t_assert_off when v(hit) = $&hit_level rise = 1
meas tran t_release_off when v(hit) = $&hit_level fall = 1
meas tran t_assert_on when v(hit) = $&hit_level rise = 2
meas tran t_release_on when v(hit) = $&hit_level fall = 2
meas tran trip_off find margin at = $&t_assert_off
meas tran release_off find margin at = $&t_release_off
meas tran trip_on find margin at = $&t_assert_on
meas tran release_on find margin at = $&t_release_on
let trip_mv = trip_off * 1e3
let h_off_mv = (release_off - trip_off) * 1e3
let h_mv = (release_on - trip_on) * 1e3
let assert_move_mv = (trip_on - trip_off) * 1e3
echo "trip_mv = $&trip_mv"
echo "h_off_mv = $&h_off_mv"
echo "h_mv = $&h_mv"
echo "assert_move_mv = $&assert_move_mv"

* idle operating point of the ramp's first microsecond
let tail_vsd = v(vdd) - v(xdisc.tail)
let pair_vsd = v(xdisc.tail) - v(trimp)
meas tran disc_tail_vsd find tail_vsd at = 0.9u
meas tran disc_pair_vsd find pair_vsd at = 0.9u
meas tran i_disc avg i(vdisc_supply) from = 0.5u to = 0.9u
meas tran i_dac avg i(vdac_supply) from = 0.5u to = 0.9u
let disc_ua = i_disc * 1e6
let dac_ua = i_dac * 1e6
echo "disc_tail_vsd = $&disc_tail_vsd"
echo "disc_pair_vsd = $&disc_pair_vsd"
echo "disc_ua = $&disc_ua"
echo "dac_ua = $&dac_ua"

* step to 10 mV past the trip point with HYST high
let high = trip_on + 0.1
let low = trip_on - 0.01
set trip_level = $&trip_on
alterparam ramp = 0
alterparam step_high = $&high
alterparam step_low = $&low
alterparam hyst_start = $&vdd_level
reset
tran 0.02n 300n
let margin = v(inp) - v(vth)
meas tran t_cross when margin = $trip_level fall = 1
meas tran t_hit when v(hit) = $&hit_level rise = 1
let delay_ns = (t_hit - t_cross) * 1e9
echo "delay_ns = $&delay_ns"
.endc
.end
