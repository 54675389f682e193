Despik whole channel from power-up: peaking search, calibration, counting

.include ../spice/channel.spice

* timeline
* 18.9 mV of step per fC, as the injection MIM is 53 fF at tt (pulse testbench, 3.71 fC at 70 mV)
.param vref=0.675 vq_per_fc=0.0189 period=20n
.param t_release=8u t_first=8.5u spacing=0.5u
.param t_decide={t_first + 7 * spacing + 0.3u}
.param t_pre=12.6u ramp=1.5u pre_span=0.045 post_span=0.015
.param t_trim={t_pre + 2 * ramp + 0.1u} t_cal={t_pre + 2 * ramp + 0.2u}
.param t_gain={t_cal + 2.2u} t_post={t_gain + 0.6u}
.param t_hyst={t_post + 2 * ramp + 0.15u} t_count={t_post + 2 * ramp + 0.4u}
.param t_stop={t_count + 4u}
* The clock runs from 493 ns before CAL_EN rises, so the logic sees RST_N's release first
* and its edges sit 7 ns off every bench edge, and it stops 100 ns before the gain pulse.
* Outside that window the logic is idle, and with ideal supplies its edges reach no
* analog node, but each edge costs the simulator several time steps.
.param t_clock={t_cal - 493n} clock_cycles={floor((t_gain - 100n - t_clock) / period)}
.csparam t_first = {t_first}
.csparam spacing = {spacing}
.csparam t_decide = {t_decide}
.csparam t_count = {t_count}
.csparam t_stop = {t_stop}
.csparam step_4fc = {4 * vq_per_fc}
.csparam vdd_level = {vdd}
.csparam t_pre = {t_pre}
.csparam t_post = {t_post}
.csparam t_gain = {t_gain}
.csparam ramp = {ramp}
.csparam t_cal = {t_cal}
.csparam period = {period}

* supply and reference ramp from 0 V
vsupply vdd 0 pwl(0 0 1u {vdd})
vref_source vref_drive 0 pwl(0 0 1u {vref})
rvref vref_drive vref 1k

* Threshold: reference, a falling and a rising offset ramp before and after
* calibration, then the counting threshold, set from the gain measured in this
* run. Its step comes through 10 kOhm and 1 pF, a 10 ns edge as from a
* threshold DAC, because an ideal step kicks the discriminator.
vth_source vth_ramp 0 pwl(0 0 1u {vref}
+ {t_pre} {vref} {t_pre + 1n} {vref + pre_span} {t_pre + ramp} {vref - pre_span}
+ {t_pre + 2 * ramp} {vref + pre_span} {t_pre + 2 * ramp + 10n} {vref}
+ {t_post} {vref} {t_post + 1n} {vref + post_span} {t_post + ramp} {vref - post_span}
+ {t_post + 2 * ramp} {vref + post_span} {t_post + 2 * ramp + 10n} {vref})
vth_set vth_step_drive 0 dc 0
rvth_step vth_step_drive vth_step 10k
cvth_step vth_step 0 1p
evth_shift vth_set_out vth_ramp vth_step 0 1

* Threshold noise, drawn from this run's own seed. Gaussian steps of 20 ns
* through a CR-RC of 40 ns like the shaper's give sh_noise rms: this filter
* alone passes 0.30 of the steps' rms (400 us transients, two seeds). The
* steps start 15 ns before the first search pulse and fall 5 ns after the
* clock's rising edges, because breakpoints that coincide with the clock's
* stall the step control.
.param sh_noise=1.35m
vnoise_source noise_raw 0 dc 0 trrandom(2 20n {t_first - 15n} {sh_noise / 0.30} 0)
cnoise_high noise_raw noise_high 1p
rnoise_high noise_high 0 40k
enoise_buffer noise_buffered 0 noise_high 0 1
rnoise_low noise_buffered noise_low 40k
cnoise_low noise_low 0 1p
enoise vth_noisy vth_set_out noise_low 0 1
rvth vth_noisy vth 1k

* 50 MHz clock with 1 ns edges through 50 Ohm, around the calibration, after three
* cycles while RST_N is still low: the logic's simulator sees no falling edge of a
* reset that is low from its start, so without them its registers stay unknown
vclock clk_drive clk_reset pulse(0 {vdd} {t_clock} 1n 1n 9n {period} {clock_cycles})
vclock_reset clk_reset 0 pulse(0 {vdd} {t_release - 93n} 1n 1n 9n {period} 3)
rclock clk_drive clk 50

* Reset released once the bias has settled. Trim and calibration are enabled
* after the untrimmed offset ramps, hysteresis after the trimmed ones.
vreset rst_drive 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
rreset rst_drive rst_n 1k
vtrim_en trim_en_drive 0 pwl(0 0 {t_trim} 0 {t_trim + 1n} {vdd})
rtrim_en trim_en_drive trim_en 1k
vcal_en cal_en_drive 0 pwl(0 0 {t_cal} 0 {t_cal + 1n} {vdd})
rcal_en cal_en_drive cal_en 1k
vhyst_en hyst_en_drive 0 pwl(0 0 {t_hyst} 0 {t_hyst + 1n} {vdd})
rhyst_en hyst_en_drive hyst_en 1k

* peaking code, set by the search below
vtp0 tp0_drive 0 dc 0
vtp1 tp1_drive 0 dc 0
vtp2 tp2_drive 0 dc 0
rtp0 tp0_drive tp0 1k
rtp1 tp1_drive tp1 1k
rtp2 tp2_drive tp2 1k

* Test charge: a 4 fC pulse for each peaking code, a 4 fC pulse for the gain
* after calibration, then 2.5 fC (must hit), 0.4 fC (must not) and 1.05 fC
* (just above threshold) pulses. Steps fall, as electrons do.
.param s1={4 * vq_per_fc} s2={2.5 * vq_per_fc} s3={0.4 * vq_per_fc} s4={1.05 * vq_per_fc}
.param q_search={-8 * s1} q_gain={-9 * s1}
vstep step_drive 0 pwl(0 0
+ {t_first} 0 {t_first + 1n} {-s1}
+ {t_first + spacing} {-s1} {t_first + spacing + 1n} {-2 * s1}
+ {t_first + 2 * spacing} {-2 * s1} {t_first + 2 * spacing + 1n} {-3 * s1}
+ {t_first + 3 * spacing} {-3 * s1} {t_first + 3 * spacing + 1n} {-4 * s1}
+ {t_first + 4 * spacing} {-4 * s1} {t_first + 4 * spacing + 1n} {-5 * s1}
+ {t_first + 5 * spacing} {-5 * s1} {t_first + 5 * spacing + 1n} {-6 * s1}
+ {t_first + 6 * spacing} {-6 * s1} {t_first + 6 * spacing + 1n} {-7 * s1}
+ {t_first + 7 * spacing} {-7 * s1} {t_first + 7 * spacing + 1n} {q_search}
+ {t_gain} {q_search} {t_gain + 1n} {q_gain}
+ {t_count} {q_gain} {t_count + 1n} {q_gain - s2}
+ {t_count + 0.5u} {q_gain - s2} {t_count + 0.5u + 1n} {q_gain - 2 * s2}
+ {t_count + 1.0u} {q_gain - 2 * s2} {t_count + 1.0u + 1n} {q_gain - 3 * s2}
+ {t_count + 1.5u} {q_gain - 3 * s2} {t_count + 1.5u + 1n} {q_gain - 3 * s2 - s3}
+ {t_count + 2.0u} {q_gain - 3 * s2 - s3} {t_count + 2.0u + 1n} {q_gain - 3 * s2 - 2 * s3}
+ {t_count + 2.5u} {q_gain - 3 * s2 - 2 * s3} {t_count + 2.5u + 1n} {q_gain - 3 * s2 - 3 * s3}
+ {t_count + 3.0u} {q_gain - 3 * s2 - 3 * s3} {t_count + 3.0u + 1n} {q_gain - 3 * s2 - 3 * s3 - s4}
+ {t_count + 3.5u} {q_gain - 3 * s2 - 3 * s3 - s4} {t_count + 3.5u + 1n} {q_gain - 3 * s2 - 3 * s3 - 2 * s4})
rstep step_drive step 50
vcharge step inj 0
xcinj in inj sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mf=1
cdetector in 0 1p

* the channel; its trim pins and cal_done are loaded by their wires only
xchan vdd 0 in vref vth clk rst_n cal_en trim_en hyst_en tp0 tp1 tp2
+ trim0 trim1 trim2 trim3 trim4 cal_done hit despik_channel

* operating point started at the reference level on the signal path: from a cold
* start at ss_cold, Newton's first steps drive the xhigh poly body term of the
* shaper's input string out of range before gmin stepping
.nodeset v(xchan.xfront.csa_out)={vref} v(xchan.xfront.xshaper.vn)={vref} v(xchan.xfront.sh)={vref}

.control
save v(step) i(vcharge) v(xchan.xfront.sh) v(vth) v(vth_set_out) v(vref) v(hit) v(cal_en) v(cal_done)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xchan.half)

* stop once more to set the counting threshold, 300 ns before counting starts
let count_at = const.t_count - 300n
stop when time = $&count_at
.endc

.include tp_search_live.inc

.control
* set the counting threshold to 1 fC of the gain found above
let threshold = $gain_best * 1
let threshold_mv = threshold * 1e3
alter vth_set dc = -$&threshold
echo "threshold_mv = $&threshold_mv"
resume

* tell the post script where each phase lies
echo "timeline: first $&const.t_first spacing $&const.spacing pre $&const.t_pre post $&const.t_post ramp $&const.ramp cal $&const.t_cal gain $&const.t_gain count $&const.t_count period $&const.period"

set wr_singlescale
set wr_vecnames
wrdata chan.txt v(step) i(vcharge) v(xchan.xfront.sh) v(vth) v(vth_set_out) v(vref) v(hit) v(cal_en) v(cal_done)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xchan.half)
.endc
.end
