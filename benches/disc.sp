Despik discriminator delay at 10 mV overdrive

* threshold at the reference, trim disabled
.param vref=0.675 overdrive=0.01
.csparam hit_level = {vdd / 2}
vsupply vdd 0 {vdd}
vth_source vth_drive 0 {vref}
rvth vth_drive vth 1k

* input from 50 mV above the threshold to 10 mV below it, 1 ns edges through 1 kOhm
vin in_drive 0 pwl(0 {vref + 0.05} 1u {vref + 0.05} {1u + 1n} {vref - overdrive}
+ 1.5u {vref - overdrive} {1.5u + 1n} {vref + 0.05})
rin in_drive inp 1k

* trim inputs through the same standard cells as in the channel
ven en 0 0
vcode code 0 {vdd}
vzero zero 0 0
xdrv0 zero 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_1
xdrv1 zero 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_1
xdrv2 zero 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_1
xdrv3 zero 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_1
xdrv4 code 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_1
xdrvh zero 0 0 vdd vdd half sky130_fd_sc_hd__buf_1

* bias, trim DAC and discriminator, loaded by the hit buffer
xbias vdd 0 ib_csa ib_sh ib_disc ib_dac bias
xdisc vdd 0 inp vth trimp trimn ib_disc hit disc
xdac vdd 0 d0 d1 d2 d3 d4 half en ib_dac trimp trimn trimdac
xhitbuf hit 0 0 vdd vdd hit_out sky130_fd_sc_hd__buf_2
cw_hit hit 0 10f
cw_trimp trimp 0 10f
cw_trimn trimn 0 10f

* unused bias outputs into their blocks' diode loads
xload_csa ib_csa ib_csa vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xload_sh ib_sh ib_sh vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

.control
save v(inp) v(vth) v(hit)
tran 0.02n 2u 0.8u
meas tran cross_in when v(inp) = v(vth) fall = 1
meas tran cross_hit when v(hit) = $&hit_level rise = 1
meas tran back_in when v(inp) = v(vth) rise = 1
meas tran back_hit when v(hit) = $&hit_level fall = 1
let delay = (cross_hit - cross_in) * 1e9
let release = (back_hit - back_in) * 1e9
echo "delay_ns = $&delay"
echo "release_ns = $&release"
.endc
.end
