Despik model bench: pulse response at 4, 1, 10 and 20 fC

.include ../spice/channel.spice
.include front_rig.inc

* 4 fC at t_search for the tp search and the fit, 1 fC and 10 fC to compare, 20 fC for compression
* The 1 fC pulse waits until the 4 fC tail window (1.0 to 2.0 us after its step) has closed.
* The 20 fC pulse comes 3 us after the 10 fC one, because the preamplifier output left over
* from 10 fC compresses it (1.2 us after, its gain read 1.1 % lower at tt).
.param vref=0.675 vth_shift=-0.02 tp=3 code=16 trim_on=0
* 18.9 mV of step per fC, as the injection MIM is 53 fF at tt
.param vq_per_fc=0.0189 t_search=0.3u t_small=2.4u t_medium=3.2u t_large=6.2u t_stop=6.6u
.param step_4fc={4 * vq_per_fc}
.csparam t_search = {t_search}
.csparam step_4fc = {step_4fc}
.csparam t_stop = {t_stop}

* A PWL corner restarts ngspice's integration with one backward Euler step, which put the
* integral of a current jumping there 1.7 % off at 20 fC. The step is filtered to a 2 ns
* edge, so that the injection current starts and ends smoothly.
vstep step_source 0 pwl(0 0 {t_search} 0 {t_search + 1n} {-step_4fc}
+ {t_small} {-step_4fc} {t_small + 1n} {-5 * vq_per_fc}
+ {t_medium} {-5 * vq_per_fc} {t_medium + 1n} {-15 * vq_per_fc}
+ {t_large} {-15 * vq_per_fc} {t_large + 1n} {-35 * vq_per_fc})
rfilter step_source step_drive 1k
cfilter step_drive 0 2p

* reset open from the start, so every run begins at the counting operating point
vreset rst_drive 0 {vdd}
rreset rst_drive rst_n 1k

.save v(step) i(vcharge) v(xfront.sh) v(xfront.csa_out)

.include tp_search.inc

.control
* a 2 ns maximum step keeps every peak within 0.1 % of a 1 ns run's
tran 1n $&const.t_stop 0 2n
set wr_singlescale
set wr_vecnames
wrdata model_pulse.txt v(step) i(vcharge) v(xfront.sh) v(xfront.csa_out)
.endc
.end
