Despik equivalent noise charge from .noise

.include ../spice/channel.spice
.include front_rig.inc
.include xhigh_noise_source.spice
.include ../build/benches/xhigh_noise.inc

* ngspice runs .noise only with its Sparse solver, not with the KLU that the sign-off sets
.option sparse

* one 4 fC pulse for the gain; the reset is open from the start so that
* .noise sees the operating point of a counting channel
.param vref=0.675 vth_shift=-0.02 tp=3 code=16 trim_on=0
* 18.9 mV of step per fC, as the injection MIM is 53 fF at tt (pulse testbench, 3.71 fC at 70 mV)
.param vq_per_fc=0.0189 t_search=0.5u
.param step_4fc={4 * vq_per_fc}
.csparam t_search = {t_search}
.csparam gain_start = {t_search - 0.5u}
.csparam gain_stop = {t_search + 1u}
.csparam step_4fc = {step_4fc}
vstep step_drive 0 dc 0 ac 1 pwl(0 0 {t_search} 0 {t_search + 1n} {-step_4fc})
vreset rst_n 0 {vdd}

.include tp_search.inc

.control
* noise first, since the save list below would leave .noise nothing to keep
op

* preamplifier supply current and input pair headroom
let csa_supply = @m.xfront.xcsa.xmpb.msky130_fd_pr__pfet_01v8[id] + @m.xfront.xcsa.xmpt.msky130_fd_pr__pfet_01v8[id]
let csa_supply = csa_supply + @m.xfront.xcsa.xmpr.msky130_fd_pr__pfet_01v8[id] + @m.xfront.xcsa.xmpf.msky130_fd_pr__pfet_01v8[id]
let csa_supply = csa_supply + @m.xfront.xcsa.xm5.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xfront.xcsa.xm6.msky130_fd_pr__pfet_01v8_lvt[id]
let csa_supply_ua = (abs(csa_supply) + @m.xfront.xcsa.xmf.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
let margin_in = v(xfront.xcsa.tail) - v(xfront.xcsa.fa) - abs(@m.xfront.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_ref = v(xfront.xcsa.tail) - v(xfront.xcsa.fb) - abs(@m.xfront.xcsa.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let csa_pair_margin_v = margin_in
if margin_ref < margin_in
  let csa_pair_margin_v = margin_ref
end
echo "csa_supply_ua = $&csa_supply_ua"
echo "csa_pair_margin_v = $&csa_pair_margin_v"

* load mirror pole: the diode's gm over the gates and drains on its node
let mirror_c = @m.xfront.xcsa.xm5.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xfront.xcsa.xm6.msky130_fd_pr__pfet_01v8_lvt[cgg]
let mirror_c = mirror_c + @m.xfront.xcsa.xm6.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xfront.xcsa.xm4.msky130_fd_pr__nfet_01v8_lvt[cdd]
let csa_mirror_pole_mhz = @m.xfront.xcsa.xm6.msky130_fd_pr__pfet_01v8_lvt[gm] / (2 * pi * mirror_c) * 1e-6
echo "csa_mirror_pole_mhz = $&csa_mirror_pole_mhz"

* Integrate the output noise with one summary per device, so that the post
* script can split it by block
noise v(xfront.sh) vstep dec 20 1k 10g 1
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
let noise_sh_uv = onoise_total * 1e6
echo "noise_sh_uv = $&noise_sh_uv"
set filetype = ascii
write noise_parts.raw all

* gain from one 4 fC pulse
save v(step) i(vcharge) v(xfront.sh)
tran 0.2n $&const.gain_stop $&const.gain_start
set wr_singlescale
set wr_vecnames
wrdata noise_pulse.txt v(step) i(vcharge) v(xfront.sh)
.endc
.end
