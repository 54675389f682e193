Despik double pulse, two 4 fC pulses 300 ns apart

.include ../spice/channel.spice
.include front_rig.inc

* threshold at 1 fC of the nominal gain, trim at mid-code
.param vref=0.675 vth_shift=-0.02 tp=3 code=16 trim_on=1
* 18.9 mV of step per fC, as the injection MIM is 53 fF at tt (pulse testbench, 3.71 fC at 70 mV)
.param vq_per_fc=0.0189 t_search=0.5u t_pair=2.5u
.param step_4fc={4 * vq_per_fc}
.csparam t_search = {t_search}
.csparam step_4fc = {step_4fc}
.csparam t_pair = {t_pair}
vstep step_drive 0 pwl(0 0 {t_search} 0 {t_search + 1n} {-step_4fc}
+ {t_pair} {-step_4fc} {t_pair + 1n} {-2 * step_4fc}
+ {t_pair + 300n} {-2 * step_4fc} {t_pair + 301n} {-3 * step_4fc})
* reset open from the start, so every run begins at the counting operating point
vreset rst_drive 0 {vdd}
rreset rst_drive rst_n 1k

.include tp_search.inc

.control
save v(hit) v(xfront.sh)
tran 0.5n 3.5u 0.28u
set wr_singlescale
set wr_vecnames
wrdata dpulse.txt v(hit) v(xfront.sh)
.endc
.end
