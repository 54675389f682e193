Despik trim DAC step, span and DNL at the discriminator input

* The trip point of each code is where HIT rises on a slow falling ramp of INP with HYST low. Wide
* ramps at codes 0 and 31 and with the DAC disabled place a narrow ramp around every code's trip.
* The ramp's lag is the same on every narrow ramp, so it leaves the step and the DNL alone.
.param vref=0.675 start=0.12 stop=-0.12 slope=40e3 b0=0 b1=0 b2=0 b3=0 b4=0 half_on=0 en_on=1
.csparam hit_level = {vdd / 2}

* supply, threshold and reference at VREF through 1 kOhm
vsupply vdd 0 {vdd}
vth_source vth_drive 0 {vref}
rvth vth_drive vth 1k
vref_source vref_drive 0 {vref}
rvref vref_drive vref 1k

* falling ramp through 1 kOhm, after 0.2 us at its start
vin in_drive 0 pwl(0 {vref + start} 0.2u {vref + start} {0.2u + (start - stop) / slope} {vref + stop})
rin in_drive inp 1k

* code, enable, half step and hysteresis through standard cells
vbit0 bit0 0 {b0 * vdd}
vbit1 bit1 0 {b1 * vdd}
vbit2 bit2 0 {b2 * vdd}
vbit3 bit3 0 {b3 * vdd}
vbit4 bit4 0 {b4 * vdd}
vhalf half_drive 0 {half_on * vdd}
ven en_drive 0 {en_on * vdd}
vhyst hyst_drive 0 0
xdrv0 bit0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
xdrv1 bit1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
xdrv2 bit2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
xdrv3 bit3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
xdrv4 bit4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_1
xdrvh half_drive 0 0 vdd vdd half sky130_fd_sc_hd__buf_1
xdrven en_drive 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xdrvhyst hyst_drive 0 0 vdd vdd hyst sky130_fd_sc_hd__buf_1

* bias, trim DAC and discriminator, loaded by the hit buffer
xbias vdd 0 ib_csa ib_sh ib_disc ib_dac bias
xdisc vdd 0 inp vth trimp trimn ib_disc hyst hit disc
xdac vdd 0 d0 d1 d2 d3 d4 half en ib_dac trimp trimn vref trimdac
xhitbuf hit 0 0 vdd vdd hit_out sky130_fd_sc_hd__buf_2

* unused bias outputs into their blocks' diode loads
xload_csa ib_csa ib_csa vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xload_sh ib_sh ib_sh vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

.control
save v(hit) v(inp) v(vth)
setplot new
set results = $curplot
let trips = vector(34)
let wide = vector(3)

* place the trip points with wide ramps at codes 0 and 31 and with the DAC disabled
let run = 0
while run < 3
  setplot $results
  set index = $&run
  let level = run
  if run = 2
    let level = 0
    alterparam en_on = 0
  end
  alterparam b0 = $&level
  alterparam b1 = $&level
  alterparam b2 = $&level
  alterparam b3 = $&level
  alterparam b4 = $&level
  reset
  tran 5n 6.4u
  let margin = v(inp) - v(vth)
  meas tran t_trip when v(hit) = $&hit_level rise = 1
  meas tran trip find margin at = $&t_trip
  let {$results}.wide[$index] = trip
  setplot $results
  let run = run + 1
end
let step_guess = (wide[1] - wide[0]) / 31

* read every code on a 10 mV ramp at 5 mV/us, then the half step at mid code and the disabled DAC
alterparam slope = 5e3
let run = 0
while run < 34
  setplot $results
  set index = $&run
  let code = run
  let centre = wide[0] + run * step_guess
  if run > 31
    let code = 16
    let centre = wide[0] + 16 * step_guess
  end
  if run = 33
    let centre = wide[2]
  end
  let bits = vector(5)
  let rest = code
  let bit = 0
  while bit < 5
    let bits[bit] = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  let level0 = bits[0]
  let level1 = bits[1]
  let level2 = bits[2]
  let level3 = bits[3]
  let level4 = bits[4]
  alterparam b0 = $&level0
  alterparam b1 = $&level1
  alterparam b2 = $&level2
  alterparam b3 = $&level3
  alterparam b4 = $&level4
  let half_level = 0
  let en_level = 1
  if run = 32
    let half_level = 1
  end
  if run = 33
    let en_level = 0
  end
  alterparam half_on = $&half_level
  alterparam en_on = $&en_level
  let ramp_start = centre + 5m
  let ramp_stop = centre - 5m
  alterparam start = $&ramp_start
  alterparam stop = $&ramp_stop
  reset
  tran 5n 2.2u
  let margin = v(inp) - v(vth)
  meas tran t_trip when v(hit) = $&hit_level rise = 1
  meas tran trip find margin at = $&t_trip
  let {$results}.trips[$index] = trip
  echo "run $index trip $&trip"
  setplot $results
  let run = run + 1
end
let trip_half = trips[32]
let trip_en_off = trips[33]

* step, span about the disabled DAC's trip point, DNL and half step
setplot $results
let lsb = (trips[31] - trips[0]) / 31
let steps = vector(31)
let k = 0
while k < 31
  let steps[k] = (trips[k + 1] - trips[k]) / lsb - 1
  let k = k + 1
end
let lsb_mv = abs(lsb) * 1e3
let span_low = abs(trip_en_off - trips[0]) * 1e3
let span_high = abs(trips[31] - trip_en_off) * 1e3
let span_mv = span_low
if span_high < span_low
  let span_mv = span_high
end
let dnl_lsb = vecmax(abs(steps))
let half_lsb = (trip_half - trips[16]) / lsb
let offset_mv = trip_en_off * 1e3
echo "lsb_mv = $&lsb_mv"
echo "span_mv = $&span_mv"
echo "dnl_lsb = $&dnl_lsb"
echo "half_lsb = $&half_lsb"
echo "untrimmed_offset_mv = $&offset_mv"
.endc
.end
