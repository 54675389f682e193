Despik pulse response at 1, 4 and 20 fC

.include ../spice/channel.spice
.include front_rig.inc

* 4 fC at t_search, 1 fC at t_small, 20 fC at t_large; steps fall, as electrons do
.param vref=0.675 vth_shift=-0.02 tp=3 code=16 trim_on=0
* 18.9 mV of step per fC, as the injection MIM is 53 fF at tt (pulse testbench, 3.71 fC at 70 mV)
.param vq_per_fc=0.0189 t_search=0.5u t_small=6u t_large=7.5u
.param step_4fc={4 * vq_per_fc}
.csparam t_search = {t_search}
.csparam step_4fc = {step_4fc}
vstep step_drive 0 pwl(0 0 {t_search} 0 {t_search + 1n} {-step_4fc}
+ {t_small} {-step_4fc} {t_small + 1n} {-5 * vq_per_fc}
+ {t_large} {-5 * vq_per_fc} {t_large + 1n} {-25 * vq_per_fc})

* reset open from the start, so every run begins at the counting operating point
vreset rst_drive 0 {vdd}
rreset rst_drive rst_n 1k

.include tp_search.inc

.control
tran 0.5n 8.9u 0.28u
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(step) i(vcharge) v(xfront.sh) v(xfront.csa_out)
.endc
.end
