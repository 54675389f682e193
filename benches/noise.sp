Despik equivalent noise charge from .noise

.include ../spice/channel.spice
.include front_rig.inc
.include xhigh_noise_source.spice
.include ../build/benches/xhigh_noise.inc

* one 4 fC pulse for the gain; the reset is open from the start so that
* .noise sees the operating point of a counting channel
.param vref=0.675 vth_shift=-0.02 tp=3 code=16 trim_on=0
* 18.9 mV of step per fC, as the injection MIM is 53 fF at tt (pulse testbench, 3.71 fC at 70 mV)
.param vq_per_fc=0.0189 t_search=2u
.param step_4fc={4 * vq_per_fc}
.csparam t_search = {t_search}
.csparam step_4fc = {step_4fc}
vstep step_drive 0 dc 0 ac 1 pwl(0 0 {t_search} 0 {t_search + 1n} {-step_4fc})
vreset rst_n 0 {vdd}

.include tp_search.inc

.control
* noise first, since the save list below would leave .noise nothing to keep
op
noise v(xfront.sh) vstep dec 20 1k 10g
setplot noise2
let noise_sh_uv = onoise_total * 1e6
echo "noise_sh_uv = $&noise_sh_uv"

* gain from one 4 fC pulse
save v(step) i(vcharge) v(xfront.sh)
tran 0.2n 3u 1.5u
set wr_singlescale
set wr_vecnames
wrdata noise_pulse.txt v(step) i(vcharge) v(xfront.sh)
.endc
.end
