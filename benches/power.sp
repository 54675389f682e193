Despik channel power, idle after calibration

.include ../spice/channel.spice

* timeline
* 18.9 mV of step per fC, as the injection MIM is 53 fF at tt (pulse testbench, 3.71 fC at 70 mV)
.param vref=0.675 vq_per_fc=0.0189 period=20n
.param t_release=8u t_first=8.5u spacing=0.5u
.param t_decide={t_first + 7 * spacing + 0.3u}
.param t_cal={t_decide + 0.2u} t_idle={t_cal + 2.2u} t_stop={t_idle + 1u}
.csparam t_first = {t_first}
.csparam spacing = {spacing}
.csparam t_decide = {t_decide}
.csparam t_idle = {t_idle}
.csparam t_stop = {t_stop}
.csparam step_4fc = {4 * vq_per_fc}
.csparam vdd_level = {vdd}

* supply and references ramp from 0 V; the threshold stays at the reference
vsupply vdd 0 pwl(0 0 1u {vdd})
vref_source vref_drive 0 pwl(0 0 1u {vref})
rvref vref_drive vref 1k
vth_source vth_drive 0 pwl(0 0 1u {vref})
rvth vth_drive vth 1k

* 50 MHz clock with 1 ns edges through 50 Ohm, from just before RST_N rises;
* its edges sit 7 ns off every bench edge
vclock clk_drive 0 pulse(0 {vdd} {t_release - 193n} 1n 1n 9n {period})
rclock clk_drive clk 50

* reset, then calibration after the peaking search
vreset rst_drive 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
rreset rst_drive rst_n 1k
vtrim_en trim_en_drive 0 pwl(0 0 {t_cal} 0 {t_cal + 1n} {vdd})
rtrim_en trim_en_drive trim_en 1k
vcal_en cal_en_drive 0 pwl(0 0 {t_cal} 0 {t_cal + 1n} {vdd})
rcal_en cal_en_drive cal_en 1k
vhyst_en hyst_en_drive 0 pwl(0 0 {t_cal} 0 {t_cal + 1n} {vdd})
rhyst_en hyst_en_drive hyst_en 1k

* peaking code, set by the search
vtp0 tp0_drive 0 dc 0
vtp1 tp1_drive 0 dc 0
vtp2 tp2_drive 0 dc 0
rtp0 tp0_drive tp0 1k
rtp1 tp1_drive tp1 1k
rtp2 tp2_drive tp2 1k

* one 4 fC pulse for each peaking code, then no input
.param s1={4 * vq_per_fc}
vstep step_drive 0 pwl(0 0
+ {t_first} 0 {t_first + 1n} {-s1}
+ {t_first + spacing} {-s1} {t_first + spacing + 1n} {-2 * s1}
+ {t_first + 2 * spacing} {-2 * s1} {t_first + 2 * spacing + 1n} {-3 * s1}
+ {t_first + 3 * spacing} {-3 * s1} {t_first + 3 * spacing + 1n} {-4 * s1}
+ {t_first + 4 * spacing} {-4 * s1} {t_first + 4 * spacing + 1n} {-5 * s1}
+ {t_first + 5 * spacing} {-5 * s1} {t_first + 5 * spacing + 1n} {-6 * s1}
+ {t_first + 6 * spacing} {-6 * s1} {t_first + 6 * spacing + 1n} {-7 * s1}
+ {t_first + 7 * spacing} {-7 * s1} {t_first + 7 * spacing + 1n} {-8 * s1})
rstep step_drive step 50
vcharge step inj 0
xcinj in inj sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1
cdetector in 0 1p

xchan vdd 0 in vref vth clk rst_n cal_en trim_en hyst_en tp0 tp1 tp2
+ trim0 trim1 trim2 trim3 trim4 cal_done hit despik_channel

* operating point started at the reference level on the signal path: from a cold
* start at ss_cold, Newton's first steps drive the xhigh poly body term of the
* shaper's input string out of range before gmin stepping
.nodeset v(xchan.xfront.csa_out)={vref} v(xchan.xfront.xshaper.vn)={vref} v(xchan.xfront.sh)={vref}

.control
save v(step) i(vcharge) v(xchan.xfront.sh) v(vdd) i(vsupply) v(cal_done)
.endc

.include tp_search_live.inc

.control
* mean supply power over 1 us of idle after calibration
let half_level = const.vdd_level / 2
meas tran done_at when v(cal_done) = $&half_level rise = 1
let done_us = done_at * 1e6
echo "cal_done_us = $&done_us"
let power = -v(vdd) * i(vsupply)
meas tran power_mean avg power from = $&const.t_idle to = $&const.t_stop
let p_mw = power_mean * 1e3
echo "p_mw = $&p_mw"
.endc
.end
